"""Writes tests/cases/logic_parameters_worst_seed.txt: the logic bench's parameters with the ring's band table of the
bench window seed of least band overlap."""
import argparse
import importlib.util
import math
import sys
import textwrap
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BASE = Path(__file__).resolve().parent / "logic_parameters.txt"
TARGET = Path(__file__).resolve().parent / "logic_parameters_worst_seed.txt"
BANDS = range(8)

# The run's name and the commit as the logic bench's own parameter script writes them.
SPEC = importlib.util.spec_from_file_location("take_logic_parameters", Path(__file__).resolve().parent / "take_logic_parameters.py")
parameters_script = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(parameters_script)


def read_rows(path, columns=None):
    """Rows of numbers, each with the given count of columns if one is given; '#' lines are comments."""
    if not Path(path).exists():
        raise FileNotFoundError(f"{path}: not in the run folder; run bench window at tt with a benches/window.py "
                                "that writes it")
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if columns is not None and len(words) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns, found {line!r}")
        rows.append([float(word) for word in words])
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def worst_seed(run):
    """The seed of least band overlap in window_seeds.txt and its overlap in percent; the first seed wins a tie,
    as in bench window."""
    # Seed rows hold seed, VREG at codes 0 and 511, VBIAS, fmin, fmax, overlap and headroom; the ring table's
    # rows after them hold VREG and eight bands.
    rows = [row for row in read_rows(Path(run) / "window_seeds.txt") if len(row) == 8]
    if not rows:
        raise ValueError(f"{run}/window_seeds.txt: no seed rows")
    seed = min(rows, key=lambda row: row[6])
    return int(seed[0]), seed[6]


def seed_bands(run, seed):
    """Band frequencies in GHz of one seed at its code 0 end, the middle and its code 511 end."""
    bands = {}
    for row in read_rows(Path(run) / "window_seed_bands.txt", 5):
        if int(row[0]) == seed:
            band = int(row[1])
            if band in bands:
                raise ValueError(f"seed {seed}: band {band} given twice")
            bands[band] = row[2:]
    if sorted(bands) != list(BANDS):
        raise ValueError(f"seed {seed}: bands {sorted(bands)} in the run, expected 0 to 7")
    for band, ghz in bands.items():
        if not all(math.isfinite(value) and value > 0 for value in ghz) or not ghz[0] < ghz[1] < ghz[2]:
            raise ValueError(f"seed {seed}, band {band}: {ghz} GHz do not rise from code 0 to code 511")
    return bands


def take(run, base, target, commit):
    run = Path(run)
    if run.name != "tt":
        raise ValueError(f"{run}: the logic bench takes its band table from a run at tt")
    seed, overlap = worst_seed(run)
    bands = seed_bands(run, seed)
    names = {f"ring_band{band}_ghz{index}": ghz for band in BANDS for index, ghz in enumerate(bands[band])}
    lines = [line for line in Path(base).read_text().splitlines() if line and not line.startswith("#")]
    if any(len(line.split()) != 2 for line in lines):
        raise ValueError(f"{base}: not one 'name value' pair a line")
    found = {line.split()[0] for line in lines}
    if missing := sorted(set(names) - found):
        raise ValueError(f"{base}: no {', '.join(missing)}")
    lines = [f"{line.split()[0]} {names[line.split()[0]]:.5f}" if line.split()[0] in names else line for line in lines]
    source = [line for line in Path(base).read_text().splitlines() if line.startswith("#")][1:]
    about = (f"Model parameters of the logic bench with the worst seed's band table, written by "
             f"tests/cases/take_worst_seed_bands.py. The ring's band table (ring_band{{b}}_ghz{{0,1,2}}) is that of seed "
             f"{seed}, the seed of least band overlap in bench window's seed table ({overlap:.2f}%), from bench window "
             f"at tt (signoff sim signoff/rivclk.toml window --corner tt), run folder {parameters_script.run_name(run)}, sources at commit "
             f"{commit}, taken {date.today()}. Each band is taken at the seed's own code 0 end, middle and code 511 "
             f"end, with VFINE at the seed's VBIAS, and set at the model's VREG points of codes 0 and 511 and their "
             f"middle. The rest is tests/cases/logic_parameters.txt:")
    header = [f"# {line}" for line in textwrap.wrap(about, 110)] + source
    Path(target).write_text("\n".join(header + lines) + "\n")
    return seed, overlap


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="bench window run folder at tt")
    parser.add_argument("--commit", help="commit of the run's sources, if not this checkout's HEAD")
    arguments = parser.parse_args()
    seed, overlap = take(arguments.run, BASE, TARGET, arguments.commit or parameters_script.head_commit())
    print(f"seed {seed}, least band overlap {overlap:.2f}%: {TARGET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
