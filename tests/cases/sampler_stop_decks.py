"""Writes short decks of the sampler as the loop's settling run drives it, with seeded random DIV timing, and
counts the decks that stop with "timestep too small" under each time step setting."""
import argparse
import concurrent.futures
import os
import random
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.loop import EDGE, PERIOD  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CYCLES = 3
START = 1e-9               # first REF rising edge at the source
SPREAD = 30e-12            # DIV edge against the REF edge, either side
# The DIV source's ramp midpoint is placed this much before the REF source's, so that DIV and REF cross
# together at the sampler with no spread: the two chains differ in cells and input edges (tt, measured),
# by divider ramp.
CHAIN_ADVANCES = {100e-12: 15e-12, 20e-12: 3e-12}
GRID = 10e-15              # source corners on a 10 fs grid, and kept 50 fs or more apart
CLEARANCE = 50e-15
# STEP GUARD
# A triangle oscillator that drives nothing runs fast for a short while after each edge of the guarded nodes,
# and at GUARD_IDLE_HZ elsewhere. Each corner is a time point, where ngspice restarts at first order.
GUARD_LEVEL = 0.035        # node against its lagged copy, volts, below which the guard runs slow
GUARD_IDLE_HZ = 1e6

# SETTINGS
# Each: step limit, charge tolerance and other options, the divider bridge's edges, and the guarded nodes
# with the guard's time between corners, its lag and its kind (a triangle's corners, or a sine's truncation error).
# step20 is the settling run's setting before the step guard, edge20_s160t25_step100_start its own.
OUTPUTS = ("REF", "DIV")
RAW = ("SOURCE", "REF", "DIVRAW", "DIV")
SOURCES = ("SOURCE", "DIVRAW")
STEP20 = {"step": 20e-12, "chgtol": 1e-16, "options": "", "divider_edge": 100e-12, "chain_advance": 15e-12,
          "guarded": (), "guard_corners": 20e-12, "guard_tau": 50e-12, "wave": False, "guard_start": 0.0}
# The first settings with 20 ps ramps kept the 100 ps ramp's advance, so DIV met REF from 42 ps early to 18 ps late.
EDGE20 = {"divider_edge": 20e-12}
S80T25 = EDGE20 | {"step": 200e-12, "guarded": SOURCES, "guard_corners": 80e-12, "guard_tau": 25e-12}
S160T25 = S80T25 | {"guard_corners": 160e-12}
SETTINGS = {name: STEP20 | changes for name, changes in {
    "step20": {},
    "edge20_s160t25_step100_advance3": S160T25 | {"step": 100e-12, "chain_advance": CHAIN_ADVANCES[20e-12]},
    "edge20_s160t25_step100_start": S160T25 | {"step": 100e-12, "chain_advance": CHAIN_ADVANCES[20e-12], "guard_start": 1e-9},
    "edge20_step100_advance3": EDGE20 | {"step": 100e-12, "chain_advance": CHAIN_ADVANCES[20e-12]},
    "edge20_s160t25_advance3": S160T25 | {"chain_advance": CHAIN_ADVANCES[20e-12]},
    "step50": {"step": 50e-12},
    "step100": {"step": 100e-12},
    "step200": {"step": 200e-12},
    "xmu4": {"options": "xmu=0.4"},
    "xmu3": {"options": "xmu=0.3"},
    "outputs100": {"step": 100e-12, "guarded": OUTPUTS, "guard_tau": 100e-12},
    "outputs200": {"step": 200e-12, "guarded": OUTPUTS, "guard_tau": 100e-12},
    "raw100": {"step": 100e-12, "guarded": RAW},
    "raw200": {"step": 200e-12, "guarded": RAW},
    "raw100_10": {"step": 100e-12, "guarded": RAW, "guard_corners": 10e-12},
    "wave100": {"step": 100e-12, "guarded": RAW, "wave": True},
    "wave200": {"step": 200e-12, "guarded": RAW, "wave": True},
    "sources200": {"step": 200e-12, "guarded": SOURCES},
    "edge20": EDGE20,
    "edge20_step100": EDGE20 | {"step": 100e-12},
    "edge20_step200": EDGE20 | {"step": 200e-12},
    "edge20_step100_trtol1": EDGE20 | {"step": 100e-12, "options": "trtol=1"},
    "edge20_step100_trtol10": EDGE20 | {"step": 100e-12, "options": "trtol=10"},
    "edge20_step100_reltol2m": EDGE20 | {"step": 100e-12, "options": "reltol=2e-3"},
    "edge20_sources200": EDGE20 | {"step": 200e-12, "guarded": SOURCES},
    "edge20_sources200_10": EDGE20 | {"step": 200e-12, "guarded": SOURCES, "guard_corners": 10e-12},
    "edge20_raw200_10": EDGE20 | {"step": 200e-12, "guarded": RAW, "guard_corners": 10e-12},
    "edge20_sources200_40": EDGE20 | {"step": 200e-12, "guarded": SOURCES, "guard_corners": 40e-12},
    "edge20_sources200_80": EDGE20 | {"step": 200e-12, "guarded": SOURCES, "guard_corners": 80e-12},
    "edge20_sources200_tau25": EDGE20 | {"step": 200e-12, "guarded": SOURCES, "guard_tau": 25e-12},
    "edge20_s80t25": S80T25,
    "edge20_s80t25_chg1f": S80T25 | {"chgtol": 1e-15},
    "edge20_s80t25_chg05f": S80T25 | {"chgtol": 5e-16},
    "edge20_s20t50_chg1f": EDGE20 | {"step": 200e-12, "guarded": SOURCES, "chgtol": 1e-15},
    "edge20_s80t25_reltol2m": S80T25 | {"options": "reltol=2e-3"},
    "edge20_s80t25_trtol10": S80T25 | {"options": "trtol=10"},
    "edge20_s80t25_trtol14": S80T25 | {"options": "trtol=14"},
    "edge20_s20t25_trtol10": S80T25 | {"guard_corners": 20e-12, "options": "trtol=10"},
    "edge20_s160t25": S160T25,
    "edge20_s160t25_reltol2m": S160T25 | {"options": "reltol=2e-3"},
    "edge20_s160t25_gear": S160T25 | {"options": "method=gear"},
    "edge20_s160t25_step100": S160T25 | {"step": 100e-12},
}.items()}


def guard(nodes, corners, tau, wave, start=0.0):
    """A step guard on nodes, or its sine variant, with 20 ps corners over the first start seconds; each node is
    read by a controlled source."""
    lines = ["* STEP GUARD"]
    for node in nodes:
        lines += [f"Bguard_{node.lower()} GUARD_{node} 0 V = v({node})",
                  f"Rguard_{node.lower()} GUARD_{node} GUARD_{node}_LAG {tau / 1e-15:g}",
                  f"Cguard_{node.lower()} GUARD_{node}_LAG 0 1f"]
    moved = f"abs(v(GUARD_{nodes[0]})-v(GUARD_{nodes[0]}_LAG))"
    for node in nodes[1:]:
        moved = f"max({moved},abs(v(GUARD_{node})-v(GUARD_{node}_LAG)))"
    lines.append(f"Bguard_moved GUARD_MOVED 0 V = {moved}")
    if wave:
        # A sine on a capacitor that drives nothing holds the step near a 7.5th of its period (measured alone).
        window = f"max(0,min(1,(v(GUARD_MOVED)-{0.8 * GUARD_LEVEL:g})/{0.2 * GUARD_LEVEL:g}))"
        return "\n".join(lines + [f"Bguard_wave GUARD_WAVE 0 V = {window}*sin({6.283185307179586 / (7.5 * corners):.8g}*time)",
                                   "Cguard_wave GUARD_WAVE 0 1f"])
    if start:
        fast, first = 0.5 / corners, 0.5 / 20e-12
        return "\n".join(lines + [
            f"Bguard_start GUARD_START 0 V = time < {start:g} ? 10 : 0",
            "Bguard_control GUARD_CONTROL 0 V = v(GUARD_MOVED) + v(GUARD_START)",
            "aguard GUARD_CONTROL GUARD_CLOCK guard_clock",
            f".model guard_clock triangle(cntl_array=[0 {0.8 * GUARD_LEVEL:g} {GUARD_LEVEL:g} 5 10 20] freq_array=[{GUARD_IDLE_HZ:g} "
            f"{GUARD_IDLE_HZ:g} {fast:g} {fast:g} {first:g} {first:g}] out_low=0 out_high=1 duty_cycle=0.5)",
            "Rguard_clock GUARD_CLOCK 0 1k"])
    return "\n".join(lines + [
        "aguard GUARD_MOVED GUARD_CLOCK guard_clock",
        f".model guard_clock triangle(cntl_array=[0 {0.8 * GUARD_LEVEL:g} {GUARD_LEVEL:g} 10] freq_array=[{GUARD_IDLE_HZ:g} "
        f"{GUARD_IDLE_HZ:g} {0.5 / corners:g} {0.5 / corners:g}] out_low=0 out_high=1 duty_cycle=0.5)",
        "Rguard_clock GUARD_CLOCK 0 1k"])


def snapped(when):
    return round(when / GRID) * GRID


def offsets(seed, count):
    """DIV edge against REF edge for each REF edge of a deck, seconds."""
    generator = random.Random(seed)
    return [generator.uniform(-SPREAD, SPREAD) for _ in range(count)]


def sources(timing, vdd, divider_edge, chain_advance):
    """REF and DIVRAW source points: REF edges of EDGE, DIV ramps of divider_edge, each DIV edge moved by its
    offset against the REF edge of the same sense. The sources start low, as REF and DIVRAW do."""
    ref, div = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, offset in enumerate(timing):
        middle = START + index * PERIOD / 2
        level = vdd if index % 2 == 0 else 0.0
        ref += [(snapped(middle - EDGE / 2), vdd - level), (snapped(middle + EDGE / 2), level)]
        shifted = middle + offset - chain_advance
        low, high = snapped(shifted - divider_edge / 2), snapped(shifted + divider_edge / 2)
        for corner, _ in ref[-2:]:
            if abs(low - corner) < CLEARANCE:
                low = corner + CLEARANCE
            if abs(high - corner) < CLEARANCE:
                high = corner + CLEARANCE
        div += [(low, vdd - level), (high, level)]
    return ref, div


def pwl(points):
    return " ".join(f"{when:.8e} {level:g}" for when, level in points)


def deck(corner_folder, index, timing, setting, vdd):
    chosen = SETTINGS[setting]
    ref, div = sources(timing, vdd, chosen["divider_edge"], chosen["chain_advance"])
    stop = START + CYCLES * PERIOD
    lines = [f"* sampler stop deck {index}, {Path(corner_folder).name}, setting {setting}",
             f'.include "{Path(corner_folder) / "header.spice"}"',
             f'.include "{Path(corner_folder) / "cells.spice"}"',
             f'.include "{ROOT / "analog" / "bb_sampler.sp"}"',
             "Vdd VDD 0 {vdd}",
             "Vdrive DRIVE 0 {vdd}",
             "* REFERENCE",
             f"Vsource SOURCE 0 PWL({pwl(ref)})",
             "xsource1 0 DRIVE SOURCE SOURCEB INVx2_ASAP7_75t_R",
             "xsource2 0 DRIVE SOURCEB REF INVx2_ASAP7_75t_R",
             "* DIVIDED CLOCK",
             f"Vdivider DIVRAW 0 PWL({pwl(div)})",
             "xdivider1 0 DRIVE DIVRAW DIVB INVx1_ASAP7_75t_R",
             "xdivider2 0 DRIVE DIVB DIV INVx1_ASAP7_75t_R",
             "* SAMPLER AND LOAD",
             "xsampler VDD 0 REF DIV BB bb_sampler",
             "xcontroller 0 DRIVE BB BBB INVx1_ASAP7_75t_R",
             *(f"Cw_{name.lower()} {name} 0 {{1f*wires}}" for name in ("REF", "DIV", "BB"))]
    if chosen["guarded"]:
        lines.append(guard(chosen["guarded"], chosen["guard_corners"], chosen["guard_tau"], chosen["wave"],
                           chosen["guard_start"]))
    lines += [f".option chgtol={chosen['chgtol']:g}" + (f" {chosen['options']}" if chosen["options"] else ""),
              f".tran 1p {stop:.6e} 0 {chosen['step']:.3e}",
              ".control", "set num_threads=1", "run", "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write(corners, out, setting, count, seed):
    """Deck i runs at corner i mod 3 with seed seed + i; returns the deck files."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    files = []
    for index in range(count):
        corner = corners[CORNERS[index % len(CORNERS)]]
        vdd = vdd_of(corner)
        timing = offsets(seed + index, 2 * CYCLES)
        path = out / f"{setting}_{index:03d}.sp"
        path.write_text(deck(corner, index, timing, setting, vdd))
        files.append(path)
    return files


def vdd_of(corner_folder):
    for line in (Path(corner_folder) / "header.spice").read_text().splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=")[1])
    raise ValueError(f"{corner_folder}: no vdd in header.spice")


def verdict(log):
    """stop, ran or failed: a log with no end of analysis is a failure, never a pass."""
    text = log.read_text(errors="replace") if log.exists() else ""
    if "timestep too small" in text.lower():
        return "stop"
    if "Transient analysis time" in text and "error" not in text.lower().replace("rel. error", ""):
        return "ran"
    return "failed"


def run(deck_file, init):
    log = deck_file.with_suffix(".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    with open(log, "w") as output:
        subprocess.run(["ngspice", "-b", deck_file.name], cwd=deck_file.parent, stdout=output,
                       stderr=subprocess.STDOUT, env=environment, check=False)
    return deck_file, verdict(log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs=3, required=True, metavar=("TT", "SS", "FF"),
                        help="folders holding header.spice and cells.spice of each corner")
    parser.add_argument("--spice", required=True, help="folder of the .spiceinit that loads the models")
    parser.add_argument("--out", required=True)
    parser.add_argument("--setting", choices=SETTINGS, required=True)
    parser.add_argument("--decks", type=int, default=30)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--write-only", action="store_true")
    args = parser.parse_args()
    corners = dict(zip(CORNERS, (Path(one).resolve() for one in args.corners)))
    files = write(corners, args.out, args.setting, args.decks, args.seed)
    if args.write_only:
        return
    counts = {"stop": 0, "ran": 0, "failed": 0}
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        for deck_file, result in pool.map(lambda one: run(one, Path(args.spice).resolve()), files):
            counts[result] += 1
            print(f"{deck_file.name} {result}", flush=True)
    print(f"{args.setting}: {counts['stop']} of {len(files)} stopped, {counts['failed']} failed")


if __name__ == "__main__":
    main()
