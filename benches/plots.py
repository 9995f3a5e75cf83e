import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def lock_transient(settling, transistor, model, output, corner, controls=None):
    # The controller's code and LOCK go in a lower panel when the run folder has them.
    if controls is not None and controls.exists():
        figure, (axes, lower) = plt.subplots(2, 1, figsize=(5, 5.4), sharex=True, height_ratios=(3, 2))
    else:
        figure, axes = plt.subplots(figsize=(5, 3.6))
        lower = None
    # The settling run's trajectory is there only when that run ended, the model's only when the
    # bench's model comparison ran.
    runs = [(settling, "settling run (behavioural oscillator and divider)", None)] if settling.exists() else []
    runs.append((transistor, "transistor run (every block transistors)", "."))
    if model.exists():
        runs.append((model, "model from the transistor run's start", "x"))
    for path, label, marker in runs:
        table = np.loadtxt(path, ndmin=2)
        axes.plot(table[:, 0], table[:, 1], marker=marker, label=label)
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("reference cycle after the start")
    axes.set_ylabel("phase error (ps), divided clock lagging")
    axes.set_title(f"Settling run from a tenth-period error, transistor run\nwith a quarter-period step, "
                   f"schematic, {corner} (bench loop)", fontsize=8)
    axes.legend(fontsize=7)
    if lower is not None:
        table = np.loadtxt(controls, ndmin=2)
        if table.shape[1] != 4:
            raise ValueError(f"{controls}: four columns expected, got {table.shape[1]}")
        lower.step(table[:, 0], table[:, 1], where="post", label="code")
        lower.fill_between(table[:, 0], 0, 1, where=table[:, 3] == 1, step="post", color="0.85", zorder=0,
                           transform=lower.get_xaxis_transform(), label="LOCK high")
        lower.set_xlabel("reference cycle after the start")
        lower.set_ylabel("DAC code")
        lower.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    # The tuning curves come from make bands-doc; this draws the lock transient alone.
    parser = argparse.ArgumentParser(description="Lock transient plot, from a run folder of bench loop.")
    parser.add_argument("--loop", type=Path, required=True, help="run folder of bench loop")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    # The transistor run and the model comparison write into the bench folder's own transistor folder.
    side = arguments.loop / "transistor"
    lock_transient(arguments.loop / "settling_phase_error.txt", side / "transistor_phase_error.txt",
                   side / "model_phase_error.txt", arguments.output / "lock_transient.png", arguments.corner,
                   arguments.loop / "settling_controls.txt")


if __name__ == "__main__":
    main()
