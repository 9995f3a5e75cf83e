"""Writes tests/cases/noise_sizes.txt, the model's noise sizes by corner, from bench noise's runs at tt, ss and ff."""
import argparse
import math
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff" / "rivclk.sim.noise" / "spec" / "noise"
TARGET = Path(__file__).resolve().parent / "noise_sizes.txt"
CORNERS = ("tt", "ss", "ff")
FIGURES = ("ring_walk_s2_per_s", "sampler_jitter_ps", "sigma_sampler_ps", "proportional_crossover_hz")

# PROVISIONAL SIZES
# From the architecture's jitter budget, until bench noise has run: the ring's 1.8 ps rms at the lowest planned
# bandwidth, 5.5 MHz, read as white FM under a first-order high-pass at that bandwidth (sigma^2 = c / (4 pi fc)),
# the sampler with the divider's and buffers' 0.5 ps share, and about 2 ps rms at the sampler in all. The same
# sizes stand at every corner.
PROVISIONAL_RING_PS = 1.8
PROVISIONAL_BANDWIDTH_HZ = 5.5e6
PROVISIONAL_SAMPLER_PS = 0.5
PROVISIONAL_SIGMA_PS = 2.0


def run_name(run):
    """A run folder by its part from its build or spec folder on, never a machine's path."""
    parts = Path(run).resolve().parts
    for marker in ("build", "spec"):
        if marker in parts:
            return str(Path(*parts[parts.index(marker):]))
    return str(Path(*parts[-3:]))


def head_commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def figures_of(log):
    """The three figures from a bench noise command.log, each printed once as 'name = value'."""
    if not Path(log).exists():
        raise FileNotFoundError(f"{log}: no bench noise log")
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", Path(log).read_text(errors="replace"))
        if len(values) != 1:
            raise ValueError(f"{log}: {name} printed {len(values)} times, once expected")
        try:
            value = float(values[0])
        except ValueError:
            raise ValueError(f"{log}: {name} = {values[0]!r} is not a number") from None
        if not math.isfinite(value) or value < 0 or (value == 0 and name != "sampler_jitter_ps"):
            raise ValueError(f"{log}: {name} = {value}")
        found[name] = value
    return found


def sizes_of(figures):
    """The model's one random walk stands for every source bench noise estimates. Its white FM fitted from 10 kHz
    to 1 MHz would hold the regulator's and DAC's plateau past their poles, so the walk is the one that leaves
    bench noise's sigma at the sampler under a first-order loop at its crossover: c = 4 pi fc sigma^2."""
    walk = 4 * math.pi * figures["proportional_crossover_hz"] * (figures["sigma_sampler_ps"] * 1e-12) ** 2
    return {"noise_ring_walk_s2_per_s": walk,
            "noise_sampler_jitter_s": figures["sampler_jitter_ps"] * 1e-12,
            "noise_sampler_sigma_s": figures["sigma_sampler_ps"] * 1e-12}


def provisional_figures():
    walk = 4 * math.pi * PROVISIONAL_BANDWIDTH_HZ * (PROVISIONAL_RING_PS * 1e-12) ** 2
    return {"ring_walk_s2_per_s": walk, "sampler_jitter_ps": PROVISIONAL_SAMPLER_PS,
            "sigma_sampler_ps": PROVISIONAL_SIGMA_PS,
            "proportional_crossover_hz": walk / (4 * math.pi * (PROVISIONAL_SIGMA_PS * 1e-12) ** 2)}


def take(runs, target, commit, provisional=False):
    header = ["# Noise sizes of the model by corner, written by tests/cases/take_noise_sizes.py.",
              "# corner name value"]
    lines = []
    for corner in CORNERS:
        if provisional:
            figures = provisional_figures()
            header.append(f"# {corner}: PROVISIONAL, from the architecture's jitter budget, not from bench noise.")
        else:
            run = Path(runs) / corner
            figures = figures_of(run / "command.log")
            header.append(f"# {corner}: bench noise, run folder {run_name(run)}, sources at commit {commit}.")
        lines += [f"{corner} {name} {value:.6g}" for name, value in sizes_of(figures).items()]
    header.append(f"# Taken {date.today()}.")
    Path(target).write_text("\n".join(header + lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder holding bench noise's tt, ss and ff runs")
    parser.add_argument("--commit", help="commit of the runs' sources, if not this checkout's HEAD")
    parser.add_argument("--provisional", action="store_true", help="the architecture's budget instead of runs")
    arguments = parser.parse_args()
    take(arguments.runs, TARGET, arguments.commit or head_commit(), arguments.provisional)
    return 0


if __name__ == "__main__":
    sys.exit(main())
