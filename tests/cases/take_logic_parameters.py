"""Writes tests/cases/logic_parameters.txt, the logic bench's model parameters, from a bench blocks run at tt."""
import argparse
import subprocess
import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "rivclk.sim.blocks" / "spec" / "blocks" / "tt"
TARGET = Path(__file__).resolve().parent / "logic_parameters.txt"


def run_name(run):
    """A run folder by its part from its build or spec folder on, never a machine's path; the last three folders
    of one that has neither."""
    parts = Path(run).resolve().parts
    for marker in ("build", "spec"):
        if marker in parts:
            return str(Path(*parts[parts.index(marker):]))
    return str(Path(*parts[-3:]))


def head_commit():
    """This checkout's commit, shortened."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def take(run, target, commit):
    source = Path(run) / "model_parameters.txt"
    if not source.exists():
        raise FileNotFoundError(f"{source}: no model parameters; run bench blocks at tt first")
    if Path(run).name != "tt":
        raise ValueError(f"{run}: the logic bench takes its parameters from a run at tt")
    lines = [line for line in source.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or any(len(line.split()) != 2 for line in lines):
        raise ValueError(f"{source}: not one 'name value' pair a line")
    header = ["# Model parameters of the logic bench, written by tests/cases/take_logic_parameters.py.",
              f"# From bench blocks at tt, run folder {run_name(run)},",
              f"# sources at commit {commit}, taken {date.today()}."]
    Path(target).write_text("\n".join(header + lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="bench blocks run folder at tt")
    parser.add_argument("--commit", help="commit of the run's sources, if not this checkout's HEAD")
    arguments = parser.parse_args()
    take(arguments.run, TARGET, arguments.commit or head_commit())
    return 0


if __name__ == "__main__":
    sys.exit(main())
