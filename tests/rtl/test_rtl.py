import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / name for name in ("thermometer.sv", "integrator.sv", "integral_top.sv")]


@pytest.mark.parametrize("bench", ["integrator_tb", "integral_top_tb"])
def test_bench_passes(bench, tmp_path):
    vvp = tmp_path / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-s", bench, "-o", str(vvp), *map(str, RTL),
                    str(ROOT / "tests" / "rtl" / f"{bench}.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    last = done.stdout.strip().splitlines()[-1]
    tally = re.fullmatch(r"(\d+) passed, (\d+) failed", last)
    assert tally, f"no tally line: {last!r}"
    assert int(tally[1]) > 0 and int(tally[2]) == 0 and done.returncode == 0, done.stdout


def test_synthesis_has_no_latch(tmp_path):
    sources = " ".join(str(path) for path in RTL)
    script = f"read_slang {sources}; synth -top integral_top; check -assert; select -assert-none t:$_DLATCH* t:$dlatch*"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
