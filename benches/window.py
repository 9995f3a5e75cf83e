import numpy as np
from scipy.interpolate import PchipInterpolator

from benches import mismatch, ring
from benches.spice import ROOT, Context, SimulationError, Workers, figures
from benches.tuning import (PARENTS, RESET_BAND, RESET_CODE, TUNING, TUNING_PARENTS, fallback_count, operating_point,
                            path_frequency, reset_load, ring_frequency, slow_part, source_body)

# SEEDS
SEEDS = range(1, 21)            # fixed
BLOCKS = ("bias_gen", "dac9", "regulator")
WORKERS = 2                     # ngspice runs at once, each in a folder of its own
RING_BLOCKS = ("vco_stage",)

# OPERATING POINTS
CODES = (0, 511)
HEAVY_LOAD = 2                  # the second load, in ring currents, that gives the regulator's output resistance

# RING TABLE
TABLE_POINTS = 4                # VREG points a band, over the seeds' whole span
TABLE_MARGIN = 0.01             # volts beyond the windows' ends, for the bands' own VREG
FINE_STEP = 0.03                # VFINE step for the fine sensitivity
BAND_STEPS = (1.15, 1.25)       # least and greatest band step at any corner (bench ring: 16 to 25%)
NO_OVERLAP = -100.0             # a pair of bands with no window at all: a gap of a whole band


# REGULATOR AS A SOURCE
def output_resistance(light, heavy):
    """The regulator's DC output resistance in ohms from two (VREG, current) points at one code."""
    (light_volts, light_amps), (heavy_volts, heavy_amps) = light, heavy
    if not all(np.isfinite([light_volts, light_amps, heavy_volts, heavy_amps])) or not heavy_amps > light_amps > 0:
        raise SimulationError(f"load points {light} and {heavy}: the second must draw more current, both finite")
    resistance = (light_volts - heavy_volts) / (heavy_amps - light_amps)
    if not resistance > 0:
        raise SimulationError(f"VREG rises with load ({light_volts:.5f} V to {heavy_volts:.5f} V): no output resistance")
    return resistance


# RING
def vreg_grid(windows, points=TABLE_POINTS):
    """VREG points from the lowest to the highest window end of any seed."""
    ends = np.asarray([end for window in windows for end in window], dtype=float)
    if ends.size == 0 or not np.all(np.isfinite(ends)):
        raise SimulationError("no window ends to span")
    low, high = float(ends.min()), float(ends.max())
    if high - low < 1e-3:
        low, high = low - 5e-4, high + 5e-4
    return np.linspace(low, high, points)


def band_chain(context, band, grid, vbias, body, stop=ring.STOP):
    """One band's ring runs up the VREG points: the first, slowest, over stop, each later one only as long as
    the frequency of the point below it needs, since it runs faster."""
    runs = []
    for index, vreg in enumerate(grid):
        runs.append(ring_frequency(context, band, vreg, vbias, f"table_b{band}_p{index}", body, stop=stop))
        stop = ring.short_stop(runs[-1][0], share=1)
    return runs


def first_stop(band, reset_ghz):
    """Run length of a band's slowest table point from the reset band's frequency there, with the band taken
    as slow as the band steps allow, so that the run is seldom too short."""
    least, most = BAND_STEPS
    return ring.short_stop(reset_ghz * (least if band > RESET_BAND else most) ** (band - RESET_BAND))


def ring_table(pool, grid, vbias, middle):
    """Frequency in GHz and VREG current of every band at every VREG point with VFINE at VBIAS, the ring's
    relative fine sensitivity (per volt of VFINE) at the reset band and a VREG in the middle of the window,
    and the frequency measured there.

    A seed's VBIAS moves every band by about the same share, so one band's sensitivity serves all:
    the overlap of adjacent bands hardly moves with it, only the range's ends do.
    """
    body = source_body(0)
    # The reset band runs first, at the ring bench's length, and sets the others' first run lengths.
    chains = {RESET_BAND: pool.submit(band_chain, RESET_BAND, grid, vbias, body)}
    centre = pool.submit(ring_frequency, RESET_BAND, middle, vbias, "table_fine_centre", body)
    fine = pool.submit(ring_frequency, RESET_BAND, middle, vbias + FINE_STEP, "table_fine", body)
    slowest = chains[RESET_BAND].result()[0][0]
    chains |= {band: pool.submit(band_chain, band, grid, vbias, body, first_stop(band, slowest))
               for band in ring.BANDS if band != RESET_BAND}
    table = {band: np.array([ghz for ghz, _ in chain.result()]) for band, chain in chains.items()}
    currents = {band: np.array([amperes for _, amperes in chain.result()]) for band, chain in chains.items()}
    centre, fine = centre.result()[0], fine.result()[0]
    return table, currents, (fine - centre) / FINE_STEP / centre, centre


# FIGURES
def band_windows(grid, currents, window, load_ohm, resistances):
    """Each band's VREG at a seed's two window ends, found with the load load_ohm: each end moves by the
    regulator's output resistance at that end times the band's current less the load's."""
    grid = np.asarray(grid, dtype=float)
    if len(window) != 2 or len(resistances) != 2 or not load_ohm > 0 or not all(resistance >= 0 for resistance in resistances):
        raise SimulationError(f"window {window}, load {load_ohm} ohm, output resistances {resistances}")
    result = {}
    for band, amps in currents.items():
        amps = np.asarray(amps, dtype=float)
        if amps.shape != grid.shape or not np.all(np.isfinite(amps)) or np.any(amps < 0):
            raise SimulationError(f"band {band}: the current table holds {amps.size} usable points for {grid.size} VREG points")
        ends = []
        for vreg, resistance in zip(window, resistances):
            if not grid[0] - 1e-9 <= vreg <= grid[-1] + 1e-9:
                raise SimulationError(f"VREG {vreg:.4f} V lies outside the table, {grid[0]:.4f} to {grid[-1]:.4f} V")
            ends.append(vreg - resistance * (float(np.interp(vreg, grid, amps)) - vreg / load_ohm))
        result[band] = tuple(ends)
    return result


def band_frequencies(grid, table, sensitivity, window, vbias, vbias_table):
    """Each band's frequency in GHz at a seed's two window ends, from the corner's table.

    window holds the two ends, or maps each band to its own. VFINE rests at the seed's VBIAS; the table
    was taken at the corner's own VBIAS, so each band is moved by the ring's fine sensitivity.
    """
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise SimulationError("the table's VREG points must rise")
    result = {}
    for band, frequencies in table.items():
        frequencies = np.asarray(frequencies, dtype=float)
        if frequencies.shape != grid.shape or not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0):
            raise SimulationError(f"band {band}: the table holds {frequencies.size} usable points for {grid.size} VREG points")
        curve = PchipInterpolator(grid, frequencies, extrapolate=False)
        values = []
        for vreg in (window[band] if isinstance(window, dict) else window):
            if not grid[0] - 1e-9 <= vreg <= grid[-1] + 1e-9:
                raise SimulationError(f"VREG {vreg:.4f} V lies outside the table, {grid[0]:.4f} to {grid[-1]:.4f} V")
            values.append(float(curve(min(max(vreg, grid[0]), grid[-1]))) * (1 + sensitivity * (vbias - vbias_table)))
        result[band] = tuple(values)
    return result


def least_overlap(bands):
    """Least overlap of adjacent bands in percent of the wider, and the slower band of that pair.

    bands maps each band to its frequencies at code 0 and code 511. A gap of a whole band width or
    more, and a pair in which neither band has a window (code 511 not above code 0), count as NO_OVERLAP.
    """
    order = sorted(bands)
    if len(order) < 2 or order != list(range(order[0], order[0] + len(order))):
        raise SimulationError(f"bands {order} are not adjacent")
    shares = []
    for band in order[:-1]:
        (slow_low, slow_high), (fast_low, fast_high) = bands[band], bands[band + 1]
        width = max(slow_high - slow_low, fast_high - fast_low)
        share = 100 * (slow_high - fast_low) / width if width > 0 else NO_OVERLAP
        shares.append((max(share, NO_OVERLAP), band))
    return min(shares)


def seed_figures(bands, window, vdd):
    """Lowest and highest frequency, least overlap, and the headroom of the window's top against VDD."""
    overlap, pair = least_overlap(bands)
    low_band = min(bands, key=lambda band: min(bands[band]))
    high_band = max(bands, key=lambda band: max(bands[band]))
    return {"fmin_ghz": min(bands[low_band]), "fmin_band": low_band,
            "fmax_ghz": max(bands[high_band]), "fmax_band": high_band,
            "overlap_pct": overlap, "overlap_band": pair, "headroom_mv": 1e3 * (vdd - max(window))}


def seed_band_rows(grid, table, sensitivity, seeds, vbias_table):
    """Each seed's bands at its code 0 end, the middle and its code 511 end, VFINE at the seed's VBIAS: the
    three points a band takes in the real-number model."""
    rows = ["# Generated by benches/window.py: band frequencies of each seed at its window's ends and middle",
            "# seed band ghz_code0 ghz_middle ghz_code511"]
    for seed, found in seeds.items():
        points = {band: (low, (low + high) / 2, high) for band, (low, high) in found["band_windows"].items()}
        bands = band_frequencies(grid, table, sensitivity, points, found["vbias"], vbias_table)
        rows += [f"{seed} {band} " + " ".join(f"{ghz:.5f}" for ghz in bands[band]) for band in sorted(bands)]
    return "\n".join(rows) + "\n"


WORST = {"fmin_ghz": max, "fmax_ghz": min, "overlap_pct": min, "headroom_mv": min}


def worst(per_seed, figure):
    """The seed with the worst value of a figure, and that value; the first seed wins a tie."""
    if not per_seed:
        raise SimulationError("no seeds")
    pick = WORST[figure]
    seed = pick(per_seed, key=lambda seed: per_seed[seed][figure])
    return seed, per_seed[seed][figure]


def window_sigma_mv(windows):
    """Sample standard deviation over seeds of the window's middle, in mV."""
    middles = np.array([sum(window) / 2 for window in windows], dtype=float)
    if middles.size < 2 or not np.all(np.isfinite(middles)):
        raise SimulationError("the window's spread needs at least two seeds")
    return 1e3 * float(np.std(middles, ddof=1))


# MISMATCH COPIES
def tuning_copies(folder, netlist, seed, blocks=BLOCKS):
    """rivclk_tuning with blocks (by default bias_gen, dac9 and regulator) mismatched for one seed, written to
    folder. A copy with fewer blocks is named after them; each offset is that of the full draw."""
    text = (ROOT / TUNING_PARENTS[0]).read_text()
    result = mismatch.mismatched_parent(netlist, text, TUNING, blocks, seed)
    tag = "tuning" if tuple(blocks) == BLOCKS else "_".join(blocks)
    if tag != "tuning":
        copy = f"{TUNING}_{tag}_s{seed}"
        result.text = result.text.replace(f"{TUNING}_s{seed}", copy)
        result.names[TUNING] = copy
    return result, result.write(folder / f"mismatch_{tag}_s{seed}.sp")


def ring_copies(folder, netlist, seed):
    """vco_ring with every stage mismatched, and the quadrature buffer, for one seed."""
    text = (ROOT / ring.PARENTS[0]).read_text()
    stages = mismatch.mismatched_parent(netlist, text, "vco_ring", RING_BLOCKS, seed)
    buffer = mismatch.draw(netlist, [("xbuffer", "quad_buffer")], seed)
    stages.text += buffer.text
    stages.names.update(buffer.names)
    stages.offsets.update(buffer.offsets)
    return stages, stages.write(folder / f"mismatch_ring_s{seed}.sp")


def mismatched_body(names):
    """A rewrite of the ring bench's deck that calls the mismatched ring and buffer."""
    targets = {"Xring": ("vco_ring", names["vco_ring"]), "Xbuffer": ("quad_buffer", names["xbuffer"])}

    def rewrite(text):
        lines, done = [], set()
        for line in text.splitlines():
            words = line.split()
            if words and words[0] in targets and words[-1] == targets[words[0]][0]:
                line = " ".join(words[:-1] + [targets[words[0]][1]])
                done.add(words[0])
            lines.append(line)
        if missing := sorted(set(targets) - done):
            raise SimulationError(f"the ring bench's deck has no {', '.join(missing)} line to mismatch")
        return "\n".join(lines)
    return rewrite


# CONFIRMATION
def band_load(grid, currents, band, vreg):
    """The band's ring as a resistor on VREG, from the table's current at that VREG."""
    amperes = float(np.interp(vreg, np.asarray(grid, dtype=float), np.asarray(currents[band], dtype=float)))
    if not amperes > 0:
        raise SimulationError(f"band {band} draws {amperes:.4g} A at VREG {vreg:.4f} V in the table")
    return vreg / amperes


def confirm(pool, netlist, seed, found, points, grid, currents, cache, folder, guesses):
    """Ring runs on the whole path at (band, end) points of one seed's window: bias_gen, dac9 and the
    regulator of the seed's mismatched copy feed the seed's mismatched ring and buffer. Each run lasts as
    long as the table's frequency there needs, and its slow part starts from guesses (nodes by code)."""
    if seed not in cache:
        draw, path = ring_copies(folder, netlist, seed)
        cache[seed] = {"draw": draw, "path": path}
    entry = cache[seed]
    mismatched = mismatched_body(entry["draw"].names)
    cell, tuning_path = found["tuning"]
    jobs = {}
    for band, end in points:
        if (band, end) not in entry:
            load = band_load(grid, currents, band, found["band_windows"][band][end])
            stop = ring.short_stop(found["bands"][band][end])
            jobs[(band, end)] = pool.submit(path_frequency, band, CODES[end], load,
                                            f"confirm_s{seed}_b{band}_code{CODES[end]}", cell,
                                            (*PARENTS, tuning_path, entry["path"]), mismatched, stop,
                                            guesses[CODES[end]])
    for point, job in jobs.items():
        entry[point] = job.result()
    return {point: entry[point]["ghz"] for point in points}


def table_check(context, grid, table, sensitivity, seeds, cache, vbias_table):
    """The table against a ring run without mismatch, at the confirmed point that lies farthest from the
    table's points."""
    points = [(seed, *key) for seed in cache for key in cache[seed] if isinstance(key, tuple)]
    if not points:
        raise SimulationError("no confirmed point to check the table at")
    seed, band, end = max(points, key=lambda point: np.min(np.abs(grid - seeds[point[0]]["band_windows"][point[1]][point[2]])))
    vreg, vbias = seeds[seed]["band_windows"][band][end], seeds[seed]["vbias"]
    measured, _ = ring_frequency(context, band, vreg, vbias, f"table_check_s{seed}_b{band}_code{CODES[end]}",
                                 source_body(0))
    looked_up = band_frequencies(grid, {band: table[band]}, sensitivity, (vreg, vreg), vbias, vbias_table)[band][0]
    return {"table_check_vreg_v": vreg, "table_check_band": band, "table_check_ghz": measured,
            "table_error_pct": 100 * (looked_up - measured) / measured}


def resistance_at(context, code, load, vreg, name, tuning=TUNING, parents=TUNING_PARENTS, guess=None):
    """The regulator's output resistance at one code, from VREG with the ring's load and with HEAVY_LOAD times it."""
    heavy = operating_point(context, code, load / HEAVY_LOAD, name, tuning, parents, guess)["vreg"]
    return output_resistance((vreg, vreg / load), (heavy, heavy * HEAVY_LOAD / load))


# SPREAD BY BLOCK
def block_spread(pool, folder, netlist, load, guess=None):
    """VREG at the reset code for every seed with each block alone mismatched, by block; guess starts each
    operating point."""
    jobs = {}
    for block in BLOCKS:
        for seed in SEEDS:
            draw, path = tuning_copies(folder, netlist, seed, (block,))
            jobs[(block, seed)] = pool.submit(operating_point, RESET_CODE, load, f"spread_{block}_s{seed}",
                                              draw.names[TUNING], (*TUNING_PARENTS, path), guess)
    return {block: [jobs[(block, seed)].result()["vreg"] for seed in SEEDS] for block in BLOCKS}


def spread_mv(values):
    """Sample standard deviation in mV of one block's VREG over the seeds."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SimulationError("a block's spread needs at least two finite seeds")
    return 1e3 * float(np.std(values, ddof=1))


def measure(context):
    netlist = context.netlist.read_text()
    values = {}

    # RING LOAD AND NOMINAL WINDOW
    load, current, reset = reset_load(context)
    # Every node of the nominal points, which start the seeds' operating points.
    guesses = {code: slow_part(context, code, load, f"nominal_code{code}") for code in (*CODES, RESET_CODE)}
    nominal = [{"vreg": guesses[code]["vreg"], "vref": guesses[code]["xtuning.vref"],
                "vbias": guesses[code]["xtuning.vbias"]} for code in CODES]
    resistances = [resistance_at(context, code, load, nominal[end]["vreg"], f"nominal_heavy_code{code}", guess=guesses[code])
                   for end, code in enumerate(CODES)]
    vbias_table = reset["vbias"]
    values.update({"ring_load_ua": current * 1e6, "load_ohm": load, "vbias_v": vbias_table,
                   "vreg_code0_v": nominal[0]["vreg"], "vreg_code511_v": nominal[1]["vreg"],
                   "output_resistance_code0_ohm": resistances[0], "output_resistance_code511_ohm": resistances[1]})

    with Workers(context, WORKERS) as pool:
        # SEEDS
        seeds, offsets, jobs = {}, [], {}
        for seed in SEEDS:
            draw, path = tuning_copies(context.folder, netlist, seed)
            offsets += draw.offsets.values()
            seeds[seed] = {"tuning": (draw.names[TUNING], path)}
            jobs[seed] = [pool.submit(operating_point, code, load, f"seed{seed}_code{code}", draw.names[TUNING],
                                      (*TUNING_PARENTS, path), guesses[code]) for code in CODES]
        spread = block_spread(pool, context.folder, netlist, load, guesses[RESET_CODE])
        for seed, (low, high) in jobs.items():
            low, high = low.result(), high.result()
            seeds[seed] |= {"window": (low["vreg"], high["vreg"]), "vbias": low["vbias"]}

        # TABLE
        # The table spans every seed's window and the window without mismatch, and the bands' own VREG
        # about them, which lie within a few mV.
        ends = [seed["window"] for seed in seeds.values()] + [(nominal[0]["vreg"], nominal[1]["vreg"])]
        grid = vreg_grid(ends + [(min(map(min, ends)) - TABLE_MARGIN, max(map(max, ends)) + TABLE_MARGIN)])
        table, currents, sensitivity, centre = ring_table(pool, grid, vbias_table, reset["vreg"])
        middle = band_frequencies(grid, {RESET_BAND: table[RESET_BAND]}, sensitivity, (reset["vreg"],) * 2,
                                  vbias_table, vbias_table)[RESET_BAND][0]
        values["table_error_middle_pct"] = 100 * (middle - centre) / centre
        per_seed = {}
        rows = ["# seed vreg_code0_v vreg_code511_v vbias_v fmin_ghz fmax_ghz overlap_pct headroom_mv"]
        for seed, found in seeds.items():
            found["band_windows"] = band_windows(grid, currents, found["window"], load, resistances)
            found["bands"] = band_frequencies(grid, table, sensitivity, found["band_windows"], found["vbias"], vbias_table)
            per_seed[seed] = seed_figures(found["bands"], found["window"], context.vdd)
            figure = per_seed[seed]
            rows.append(f"{seed} {found['window'][0]:.5f} {found['window'][1]:.5f} {found['vbias']:.5f} "
                        f"{figure['fmin_ghz']:.4f} {figure['fmax_ghz']:.4f} {figure['overlap_pct']:.2f} {figure['headroom_mv']:.1f}")
        rows.append("# VREG_V " + " ".join(f"band{band}_ghz" for band in ring.BANDS) + " (table, VFINE at the corner's VBIAS)")
        rows += [f"{vreg:.5f} " + " ".join(f"{table[band][index]:.4f}" for band in ring.BANDS) for index, vreg in enumerate(grid)]
        (context.folder / "window_seeds.txt").write_text(
            "# Generated by benches/window.py: window of each seed from operating points and the ring table\n" + "\n".join(rows) + "\n")
        (context.folder / "window_seed_bands.txt").write_text(seed_band_rows(grid, table, sensitivity, seeds, vbias_table))

        windows = [found["window"] for found in seeds.values()]
        values["seeds"] = len(seeds)
        values["table_low_v"], values["table_high_v"] = float(grid[0]), float(grid[-1])
        values["window_sigma_mv"] = window_sigma_mv(windows)
        values["vreg_code0_sigma_mv"] = 1e3 * float(np.std([window[0] for window in windows], ddof=1))
        values["vreg_code511_sigma_mv"] = 1e3 * float(np.std([window[1] for window in windows], ddof=1))
        values["window_least_mv"] = 1e3 * min(window[1] - window[0] for window in windows)
        values["vbias_sigma_mv"] = 1e3 * float(np.std([found["vbias"] for found in seeds.values()], ddof=1))
        for block in BLOCKS:
            values[f"spread_{block}_mv"] = spread_mv(spread[block])
        values["spread_blocks_rss_mv"] = float(np.sqrt(sum(values[f"spread_{block}_mv"] ** 2 for block in BLOCKS)))

        # CONFIRMATION ON THE WHOLE PATH
        # The table only chooses each figure's worst seed and band; the figure is that seed's run with its
        # own bias_gen, dac9 and regulator on transistors feeding its own ring and buffer.
        cache = {}
        for figure, key in (("fmin_ghz", "fmin"), ("fmax_ghz", "fmax"), ("overlap_pct", "overlap")):
            seed, table_value = worst(per_seed, figure)
            found, band = seeds[seed], per_seed[seed][f"{key}_band"]
            if key == "overlap":
                points = [(band, 0), (band, 1), (band + 1, 0), (band + 1, 1)]
                measured = confirm(pool, netlist, seed, found, points, grid, currents, cache, context.folder,
                                   guesses)
                confirmed, _ = least_overlap({band: (measured[(band, 0)], measured[(band, 1)]),
                                              band + 1: (measured[(band + 1, 0)], measured[(band + 1, 1)])})
            else:
                ends = found["bands"][band]
                end = int(np.argmin(ends) if key == "fmin" else np.argmax(ends))
                confirmed = confirm(pool, netlist, seed, found, [(band, end)], grid, currents, cache,
                                    context.folder, guesses)[(band, end)]
            values[f"{key}_seed"] = seed
            values[f"{key}_band"] = band
            values[f"{key}_table_{figure.split('_')[1]}"] = table_value
            values[figure] = confirmed
    for seed in cache:
        offsets += cache[seed]["draw"].offsets.values()
    values.update(table_check(context, grid, table, sensitivity, seeds, cache, vbias_table))
    values["headroom_seed"], values["headroom_mv"] = worst(per_seed, "headroom_mv")
    values["fine_sensitivity_pct_per_10mv"] = sensitivity * 0.01 * 100
    values["vth_sigma_mv"] = mismatch.rms_mv(offsets)
    values["offsets_drawn"] = len(offsets)
    values["operating_point_fallbacks"] = fallback_count(context.folder)
    return values


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
