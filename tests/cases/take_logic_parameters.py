"""Writes tests/cases/logic_parameters.txt, the logic bench's model parameters, from a bench blocks run at tt."""
import argparse
import subprocess
import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "rivclk.sim.blocks" / "spec" / "blocks" / "tt"
TARGET = Path(__file__).resolve().parent / "logic_parameters.txt"


def take(run, target, commit):
    source = Path(run) / "model_parameters.txt"
    if not source.exists():
        raise FileNotFoundError(f"{source}: no model parameters; run bench blocks at tt first")
    if Path(run).name != "tt":
        raise ValueError(f"{run}: the logic bench takes its parameters from a run at tt")
    lines = [line for line in source.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or any(len(line.split()) != 2 for line in lines):
        raise ValueError(f"{source}: not one 'name value' pair a line")
    folder = Path(run).resolve()
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    header = ["# Model parameters of the logic bench, written by tests/cases/take_logic_parameters.py.",
              f"# From bench blocks at tt (signoff sim signoff/rivclk.toml blocks --corner tt), run folder",
              f"# {shown}, sources at commit {commit}, taken {date.today()}."]
    Path(target).write_text("\n".join(header + lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="bench blocks run folder at tt")
    parser.add_argument("--commit", help="commit of the run's sources, if not this checkout's HEAD")
    arguments = parser.parse_args()
    commit = arguments.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                                text=True).stdout.strip()
    take(arguments.run, TARGET, commit or "unknown")
    return 0


if __name__ == "__main__":
    sys.exit(main())
