import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from benches.controller import ROOT, SOURCES

RESET_BENCH = ROOT / "tests" / "rtl" / "reset_tb.sv"
RESULT = re.compile(r"^unknown_outputs = (\d+)$", re.M)


class LogicError(RuntimeError):
    pass


def unknown_outputs(folder, rtl=ROOT / "rtl"):
    """Output bits of rivclk_ctrl found unknown after reset in Icarus (tests/rtl/reset_tb.sv), from the RTL in rtl."""
    folder = Path(folder)
    vvp = folder / "reset_tb.vvp"
    sources = [str(Path(rtl) / Path(source).name) for source in SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(vvp), *sources, str(RESET_BENCH)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not vvp.exists():
        raise LogicError(f"iverilog failed: {done.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_tb.log").write_text(done.stdout + done.stderr)
    found = RESULT.findall(done.stdout)
    if done.returncode != 0 or len(found) != 1:
        raise LogicError(f"reset test gave no single result (exit {done.returncode}): {done.stdout.strip()[-400:]}")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description="Logic bench: the controller's Icarus reset test.")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the controller's RTL")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            count = unknown_outputs(folder, arguments.rtl)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                count = unknown_outputs(scratch, arguments.rtl)
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    # The self-checking bench around the model is not built yet, so no failures or cases are printed.
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
