"""Writes tests/cases/noise_sweep.txt, the model's jitter transfer over the sigma sweep at tt, ss and ff, from the
run folders of make model-sweep; bench blocks reruns each corner's worst points from it."""
import argparse
import subprocess
import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "model_sweep"
TARGET = Path(__file__).resolve().parent / "noise_sweep.txt"
CORNERS = ("tt", "ss", "ff")
COLUMNS = 13


def run_name(run):
    """A run folder by its part from its build folder on, never a machine's path."""
    parts = Path(run).resolve().parts
    return str(Path(*parts[parts.index("build"):])) if "build" in parts else str(Path(*parts[-3:]))


def head_commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def table_lines(path):
    """The comment lines and the point lines of one corner's sweep table; a short or garbled line fails."""
    if not Path(path).exists():
        raise FileNotFoundError(f"{path}: no sweep table; run make model-sweep at this corner first")
    comments, points = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#"):
            comments.append(line)
            continue
        words = line.split()
        try:
            if len(words) != COLUMNS:
                raise ValueError
            [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable sweep line {line!r}") from None
        points.append(line)
    if not points:
        raise ValueError(f"{path}: no sweep points")
    return comments, points


def take(runs, target, commit, parameters, rtl="the controller RTL of that commit"):
    header = ["# Jitter transfer of the model over the sigma sweep, by corner, written by tests/cases/take_noise_sweep.py",
              "# from the run folders of make model-sweep; bench blocks reruns each corner's worst points.",
              "# corner reference_mhz band trim code injected_ps sigma_ps tone_sigma_ps bw_low_mhz bw_high_mhz peaking_db "
              "bw_low_scatter_mhz bw_high_scatter_mhz peaking_scatter_db"]
    lines = []
    for corner in CORNERS:
        run = Path(runs) / corner
        comments, points = table_lines(run / "noise_sweep.txt")
        header.append(f"# {corner}: run folder {run_name(run)}, sources at commit {commit} with {rtl}, model "
                      f"parameters {parameters.format(corner=corner)}.")
        header += [f"# {corner}: {comment[2:]}" for comment in comments[1:3]]
        lines += [f"{corner} {point}" for point in points]
    header.append(f"# Taken {date.today()}.")
    Path(target).write_text("\n".join(header + lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder holding make model-sweep's tt, ss and ff runs")
    parser.add_argument("--commit", help="commit of the runs' sources, if not this checkout's HEAD")
    parser.add_argument("--parameters", required=True,
                        help="where each corner's parameters came from, with {corner} for the corner")
    parser.add_argument("--rtl", default="the controller RTL of that commit", help="which controller RTL ran")
    arguments = parser.parse_args()
    take(arguments.runs, TARGET, arguments.commit or head_commit(), arguments.parameters, arguments.rtl)
    return 0


if __name__ == "__main__":
    sys.exit(main())
