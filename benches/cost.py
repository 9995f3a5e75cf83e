import argparse
import re
from collections import defaultdict
from pathlib import Path

from benches.spice import NUMBER, SimulationError, read_cost

# PURPOSES
# The first pattern that matches a run's folder and name, both relative to its bench and corner, names its purpose.
PURPOSES = {
    "loop": (("model runs", r"transistor/model/"),
             ("block runs", r"^model/"),
             ("transistor start and probe", r"^transistor/(divider_start|transistor\d+_probe(_long)?(_retry)?)$"),
             ("transistor run", r"^transistor/transistor\d+$"),
             ("settling start and probe", r"^settling\d+_(start|probe)(_retry)?$"),
             ("settling run", r"^settling\d+(_retry)?$"),
             ("preset", r"^(reach_|preset_|fit\d)")),
    "loop_cost": (("transistor start and probe", r"^(divider_start|transistor\d+_probe(_long)?(_retry)?)$"),
                  ("transistor run", r"^transistor\d+$"),
                  ("preset", r"^(reach_|preset_|fit\d)")),
    "blocks": (("noisy cold starts", r"(^|/)model_noisy_lock"),
               ("transfers under noise", r"(^|/)model_noise_"),
               ("model runs", r"(^|/)model_(build|lock|transfer|supply_ramp)"),
               ("whole path", r"(^|/)path_b\d"),
               ("block runs", r"")),
    "supply": (("ring state", r"(^|/)ripple_code\d+_ring\d+"),
               ("operating points and pump guess", r"(^|/)ripple_code\d+_(op\d*|supply|pump)(_\w+)?$"),
               ("whole path with ripple", r"(^|/)ripple_code\d+$"),
               ("window and band runs", r"")),
    "window": (("ring table", r"(^|/)table_(b\d|fine)"),
               ("confirmation", r"(^|/)(confirm|table_check)_"),
               ("load ring", r"(^|/)load_ring"),
               ("spread by block", r"(^|/)spread_"),
               ("operating points", r"")),
}
OTHER = "runs"


class CostError(RuntimeError):
    pass


def time_points(log):
    """Transient time points of an ngspice run from its log, 0 for another analysis or a model run."""
    if not log.exists():
        return 0
    found = re.findall(r"Transient timepoints = (\d+)", log.read_text(errors="replace"))
    return int(found[-1]) if found else 0


def purpose(bench, relative):
    for name, pattern in PURPOSES.get(bench, ()):
        if re.search(pattern, relative):
            return name
    return OTHER


def place(path, root):
    """(check, bench, corner, run relative to the corner) of a run's cost file under a signoff folder:
    check is 'spec' for the specification's runs and the fault's folder for a fault's rerun."""
    parts = path.relative_to(root).parts
    if "spec" not in parts:
        raise CostError(f"{path}: not under a spec folder")
    index = len(parts) - 1 - parts[::-1].index("spec")
    if len(parts) < index + 4:
        raise CostError(f"{path}: no bench and corner folder")
    check = "/".join(parts[:index]) or "spec"
    return check, parts[index + 1], parts[index + 2], "/".join(parts[index + 3:])[:-len(".cost")]


def stored_seconds(path):
    """CPU seconds of the run that a stored run stands for, or None for a run that ran."""
    found = re.search(rf"(?m)^stored_cpu_seconds = ({NUMBER})$", Path(path).read_text())
    return float(found[1]) if found else None


def table(root):
    """Runs, CPU seconds, time points, summed wall seconds and runs taken from the run store by check, bench,
    corner and purpose."""
    root = Path(root)
    rows = defaultdict(lambda: [0, 0.0, 0, 0.0, 0])
    for path in sorted(root.rglob("*.cost")):
        check, bench, corner, relative = place(path, root)
        try:
            cpu, wall = read_cost(path)
        except SimulationError as error:
            raise CostError(str(error)) from None
        row = rows[(check, bench, corner, purpose(bench, relative))]
        row[0] += 1
        row[1] += cpu
        row[2] += time_points(path.with_suffix(".log"))
        row[3] += wall
        row[4] += stored_seconds(path) is not None
    if not rows:
        raise CostError(f"no run cost files under {root}")
    return dict(rows)


def bench_times(root):
    """Wall seconds of each bench and corner, from the first to the last file written in its folder."""
    root = Path(root)
    times = {}
    for log in sorted(root.rglob("command.log")):
        folder = log.parent
        stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
        check, bench, corner, _ = place(folder / "x.cost", root)
        times[(check, bench, corner)] = max(stamps) - min(stamps)
    return times


# YARDSTICK
def yardstick(folder):
    """CPU and wall seconds of the yardstick run (bench ring's nominal deck at tt, benches.ring --yardstick) in
    its run folder."""
    path = Path(folder) / "yardstick.cost"
    if not path.exists():
        raise CostError(f"no yardstick run in {folder}")
    try:
        cpu, wall = read_cost(path)
    except SimulationError as error:
        raise CostError(str(error)) from None
    if not cpu > 0:
        raise CostError(f"{path}: the yardstick took no CPU")
    return cpu, wall


def markdown(rows, times, unit):
    """The tables, each time also in yardstick runs: unit is the yardstick's (CPU, wall) seconds."""
    cpu_unit, wall_unit = unit
    lines = [f"Yardstick (bench ring's nominal deck at tt, one ngspice process): {cpu_unit:.2f} CPU s, "
             f"{wall_unit:.2f} wall s; 'ys' columns give times in yardstick runs.", "",
             "| Check | Bench | Corner | Purpose | Runs | Stored | CPU s | CPU ys | Time points | Run wall s |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (check, bench, corner, name), (runs, cpu, points, wall, stored) in sorted(rows.items()):
        lines.append(f"| {check} | {bench} | {corner} | {name} | {runs} | {stored} | {cpu:.0f} | {cpu / cpu_unit:.0f} "
                     f"| {points} | {wall:.0f} |")
    lines += ["", "| Check | Bench | Corner | Wall s | Wall ys | CPU s of its runs | CPU ys |", "|---|---|---|---|---|---|---|"]
    for key, wall in sorted(times.items()):
        cpu = sum(row[1] for found, row in rows.items() if found[:3] == key)
        lines.append(f"| {key[0]} | {key[1]} | {key[2]} | {wall:.0f} | {wall / wall_unit:.0f} | {cpu:.0f} "
                     f"| {cpu / cpu_unit:.0f} |")
    total = sum(row[1] for row in rows.values())
    lines += ["", f"CPU of every run: {total:.0f} s ({total / 60:.0f} minutes, {total / cpu_unit:.0f} yardstick runs)"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="CPU and wall time of every run of a signoff output folder.")
    parser.add_argument("folder", type=Path, help="a signoff output folder, such as build/signoff/rivclk")
    parser.add_argument("--yardstick", type=Path, required=True,
                        help="the yardstick's run folder, such as build/signoff/rivclk.sim.yardstick/spec/yardstick/tt")
    arguments = parser.parse_args()
    print(markdown(table(arguments.folder), bench_times(arguments.folder), yardstick(arguments.yardstick)))


if __name__ == "__main__":
    try:
        main()
    except CostError as error:
        raise SystemExit(f"cost: {error}")
