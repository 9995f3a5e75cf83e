import argparse
import re

import numpy as np

from benches import ring, tuning
from benches.measure import MeasureError, crossings, time_average, tone_amplitude
from benches.spice import Context, SimulationError, Workers, figures, last_point, raw_point

# RIPPLE
# The ripple source sits behind the supply grid's resistance. Its DC level is raised by the grid's drop at
# the chip's mean current (the slow part's with the ring from its operating point, the buffers' from a ring
# run), so that VDD at the chip sits where the operating point put it and no step starts the run.
RIPPLE_HZ = 100e6
RIPPLE_PP = 10e-3          # at the chip's VDD
SOURCE_PP = 10.1e-3        # the chip's current takes about 0.8% of the source's ripple over the grid at tt
GRID_OHM = 1.0
RIPPLE_TOLERANCE = 0.02    # 100 MHz ripple at the chip against RIPPLE_PP, share
SUPPLY_LINE = "Vdd VDD 0 {vdd}"
CLOCK_SUPPLY = "VDDCK"     # the buffers' and the divider stage's supply, split off only to find a cause
TARGETS = ("all", "clock", "tuning")

# RUNS
# The whole path starts running (see ripple_body), and edges count from SETTLE on, over whole ripple periods.
CODES = (0, 511)
TOP_BAND = max(ring.BANDS)
PERIODS = 3
SETTLE = 1e-9
STOP = SETTLE + PERIODS / RIPPLE_HZ + 0.4e-9
WORKERS = 2
TARGET_GHZ = 4.0
LOAD_SHARE = 0.002         # move of the ring's load at the operating point's VREG that takes the point again
VREG_MATCH = 0.5e-3        # the slow part's VREG against the ring run's, volts
LOAD_ATTEMPTS = 3
# The ring bench from its conflict start moves 150 ppm between 6 and 16 ns as VFINE and the idle band plates
# settle, and less than 10 ppm after (tt, band 4, code 0); its running state is taken after RUNNING_STOP.
RUNNING_STOP = 20e-9
RUNNING = re.compile(r"p[0-7]|ck(0|90|180|270|div)|div[ab]|x(ring|buffer|div0)\.[\w.%]+")

# PUMP GUESS
# The whole path solves the pump and VFINE around the idle detector with every other node held. The slow part's
# own values were taken with the detector half reset, where the pump's switch nodes sit near VFINE; the idle pump
# leaves them near the rails. From there plain Newton failed at tt and ff, and gmin stepping took about 40 s of
# each whole-path run. The slow part alone with the detector held idle gives the guess in about 5 s, within
# 0.02 mV of the whole path's own solution (tt).
PUMP_STOP = 1e-12
# KLU factors the whole path's 4,031 equations in about 60% of Sparse's time, with the same figures to the last
# printed digit (tt, code 511).
SOLVER = ".option klu"

# EDGES
LEAST_EDGES = 8
REGULAR_SPREAD = 0.25      # a period this far from the median means a missing or extra edge


# MEASUREMENT
def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < LEAST_EDGES:
        raise MeasureError(f"{edges.size} edges; at least {LEAST_EDGES} needed")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("an edge time is not finite")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("edge times do not rise")
    median = np.median(periods)
    if np.any(np.abs(periods / median - 1) > REGULAR_SPREAD):
        raise MeasureError(f"periods of {periods.min() * 1e12:.4g} to {periods.max() * 1e12:.4g} ps around "
                           f"{median * 1e12:.4g} ps: an edge is missing or extra")
    return edges


def deviation(edges):
    """Each edge's deviation from the least-squares line through the edge times (an ideal clock at the edges'
    mean frequency), and that frequency in Hz."""
    edges = _edges(edges)
    index = np.arange(edges.size, dtype=float)
    slope, intercept = np.polyfit(index, edges, 1)
    return edges - (intercept + slope * index), 1 / slope


def ripple_window(edges, start, periods=PERIODS, ripple_hz=RIPPLE_HZ):
    """The edges from start over whole ripple periods; the record must hold them all. Edges before start (the
    ring's start-up) are not judged."""
    if not periods >= PERIODS:
        raise MeasureError(f"{periods} ripple periods; at least {PERIODS} needed")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("an edge time is not finite")
    stop = start + periods / ripple_hz
    inside = _edges(edges[(edges >= start) & (edges <= stop)])
    period = np.median(np.diff(inside))
    if inside[0] > start + period or inside[-1] < stop - period:
        raise MeasureError(f"the edges span {inside[0] * 1e9:.4g} to {inside[-1] * 1e9:.4g} ns, not the "
                           f"{periods} ripple periods from {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    return inside


def supply_jitter(edges, start, periods=PERIODS, ripple_hz=RIPPLE_HZ):
    """Peak-to-peak deviation in seconds of the rising edges over whole ripple periods from start, from an ideal
    clock at their mean frequency, and that frequency in Hz."""
    residual, hz = deviation(ripple_window(edges, start, periods, ripple_hz))
    return float(np.ptp(residual)), hz


def drift_ppm(edges, start, periods=PERIODS, ripple_hz=RIPPLE_HZ):
    """Mean period over the last ripple period of the window against the first, in ppm: each averages the
    ripple out, so what is left is the run's own settling."""
    edges = ripple_window(edges, start, periods, ripple_hz)
    span = 1 / ripple_hz
    first = edges[edges <= edges[0] + span]
    last = edges[edges >= edges[-1] - span]
    return float(1e6 * (np.mean(np.diff(last)) / np.mean(np.diff(first)) - 1))


def worst(values):
    """The name and value of the greatest of several figures; every one must be a finite number."""
    if not values:
        raise MeasureError("no figures to take the worst of")
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    name = max(values, key=values.get)
    return name, values[name]


def ripple_pp(time, wave, start, stop, ripple_hz=RIPPLE_HZ):
    """Peak-to-peak of the ripple tone in a supply record between start and stop, resampled evenly."""
    if (stop - start) * ripple_hz < 1:
        raise MeasureError("the window holds less than one ripple period")
    time = np.asarray(time, dtype=float)
    if not time.size or not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the record")
    grid = np.linspace(start, stop, int(np.ceil((stop - start) * ripple_hz * 200)) + 1)
    return 2 * abs(tone_amplitude(grid, np.interp(grid, time, wave), ripple_hz))


def ripple_checked(ripples_mv, expected_mv=RIPPLE_PP * 1e3, tolerance=RIPPLE_TOLERANCE):
    """Every run's ripple at the chip, in mV pp, must read the specification's within tolerance."""
    if not len(ripples_mv):
        raise MeasureError("no ripple read at VDD")
    wrong = [value for value in ripples_mv if not abs(value / expected_mv - 1) <= tolerance]
    if wrong:
        raise MeasureError(f"the ripple at VDD reads {', '.join(f'{value:.4g}' for value in wrong)} mV pp, not "
                           f"{expected_mv:.4g} mV")


# BAND
def reach_vreg(ends, window, target=TARGET_GHZ):
    """The VREG at which a band reaches the target on the line through its frequencies at the window's ends,
    (GHz at the bottom, GHz at the top), or None where the target lies outside them."""
    low, high = ends
    if not (np.isfinite(low) and np.isfinite(high) and high > low):
        raise SimulationError(f"a band does not rise over the window: {low:.4g} to {high:.4g} GHz")
    if not low <= target <= high:
        return None
    return window[0] + (target - low) / (high - low) * (window[1] - window[0])


def nearest_band(ends, window, target=TARGET_GHZ):
    """The band that reaches the target nearest mid-window; ends maps bands to their frequencies at the window's
    ends."""
    middle = (window[0] + window[1]) / 2
    reached = {band: reach_vreg(pair, window, target) for band, pair in ends.items()}
    reached = {band: vreg for band, vreg in reached.items() if vreg is not None}
    if not reached:
        raise SimulationError(f"no band of {sorted(ends)} reaches {target} GHz inside the window")
    return min(reached, key=lambda band: abs(reached[band] - middle))


def ring_run(context, band, vreg, vfine, name, stop=ring.STOP, state=False):
    """The ring bench with VREG held at vreg: GHz, the ring's current, the buffers' and divider stage's current
    from VDD, and with state every node of the ring, buffers and loads at the run's last instant. A ring too
    slow for the run is run once more, as long as its periods need."""
    for length in range(2):
        raw = context.folder / f"{name}.raw"
        commands = ("set filetype=ascii", f"write {raw.name}") if state else ()
        body = tuning.source_body(0)(ring.deck_body(context, band, vreg, vfine, stop))
        run = context.simulate(name, body, parents=ring.PARENTS, vectors=("v(p0)", "i(vreg)", "i(vdd)"), stop=stop,
                               commands=commands)
        try:
            ghz, amperes = ring.frequency_and_current(run.data["time"], run.data["v(p0)"], run.data["i(vreg)"],
                                                      vreg / 2)
        except ring.ShortRun as short:
            if length:
                raise
            stop, name = short.longer(stop), f"{name}_long"
            continue
        time = run.data["time"]
        clock = -time_average(time, run.data["i(vdd)"], time[-1] - 4e-9 / ghz, time[-1])
        found = {"ghz": ghz, "amperes": amperes, "clock_amperes": clock, "vreg": vreg}
        if state:
            _, nodes = last_point(raw)
            raw.unlink()
            found["nodes"] = running_nodes(nodes)
        return found


def running_nodes(nodes):
    """The nodes of the ring, its buffers and their loads, from every node of a ring bench instant."""
    kept = {node: value for node, value in nodes.items() if RUNNING.fullmatch(node)}
    missing = [f"p{phase}" for phase in range(8) if f"p{phase}" not in kept]
    if missing or not any(node.startswith("xring.") for node in kept) or "ck0" not in kept:
        raise SimulationError(f"the ring's state lacks {', '.join(missing) or 'its inner or buffer nodes'}")
    return kept


def choose_band(context, window, vbias):
    """The band that reaches 4 GHz nearest mid-window, from ring runs at the window's ends: from the reset band
    towards 4 GHz until a band reaches it, then the neighbour that would reach it nearer the middle. Returns
    the band and every band's runs."""
    runs, band = {}, ring.RESET_BAND

    def ends(band):
        if band not in runs:
            runs[band] = [ring_run(context, band, vreg, vbias, f"band{band}_code{code}")
                          for vreg, code in zip(window, CODES)]
        return tuple(run["ghz"] for run in runs[band])

    while reach_vreg(ends(band), window) is None:
        step = 1 if ends(band)[1] < TARGET_GHZ else -1
        if band + step not in ring.BANDS or band + step in runs:
            raise SimulationError(f"no band reaches {TARGET_GHZ} GHz inside the window {window[0]:.4f} to "
                                  f"{window[1]:.4f} V")
        band += step
    # A faster band reaches the target lower in the window.
    other = band + 1 if reach_vreg(ends(band), window) > sum(window) / 2 else band - 1
    if other in ring.BANDS:
        ends(other)
    return nearest_band({band: ends(band) for band in runs}, window), runs


# DECK
def grid_lines(net, name, level, ripple):
    return (f"V{name} {name.upper()} 0 DC {level:.6g} SIN({level:.6g} {ripple / 2:.6g} {RIPPLE_HZ:.6g})\n"
            f"R{name} {name.upper()} {net} {GRID_OHM:g} $ supply grid")


def idle_pump(context, code, load_ohm, start, name):
    """The pump's nodes and VFINE with the detector as a reset leaves it, every other node of the slow part
    solved from start (slow_part's nodes): an operating point of rivclk_tuning alone, with the ring as load_ohm,
    taken at the start of a transient so that the detector's nodes can be held."""
    detector = tuning.PFD_HIGH + tuning.PFD_LOW
    if missing := [node for node in detector if node not in start]:
        raise SimulationError(f"{name}: the start holds no value for the detector's {', '.join(missing)}")
    guess = {node: value for node, value in start.items() if node not in detector}
    held = "\n".join(f".ic v({node})={context.vdd if node in tuning.PFD_HIGH else 0:.6g}" for node in detector)
    body = tuning.op_body(code, load_ohm, guess=guess)
    if body.count("\n.op\n") != 1:
        raise SimulationError(f"{name}: the slow part's deck has no single .op line")
    raw = context.folder / f"{name}.raw"
    context.simulate(name, body.replace("\n.op\n", f"\n{held}\n.tran {PUMP_STOP:g} {PUMP_STOP:g}\n"),
                     parents=tuning.PARENTS, commands=("set filetype=ascii", f"write {raw.name}"))
    _, nodes = raw_point(raw, 0)
    raw.unlink()
    return pump_nodes(nodes, start, context.vdd, name)


def pump_nodes(nodes, start, vdd, name):
    """The nodes of nodes that the whole path solves (the pump's and VFINE), each finite and within the supply's
    reach; start must hold the same ones."""
    solved = {node for node in start if tuning.PUMP_SOLVED.fullmatch(node)}
    found = {node: value for node, value in nodes.items() if tuning.PUMP_SOLVED.fullmatch(node)}
    if not solved or set(found) != solved:
        raise SimulationError(f"{name}: the pump's nodes ({', '.join(sorted(found)) or 'none'}) are not the "
                              f"start's ({', '.join(sorted(solved)) or 'none'})")
    return tuning.checked_point(found, vdd, name)


def ripple_body(context, band, code, start, running, stop, levels, ripple=SOURCE_PP, target="all", pump=None):
    """The whole path with the supply behind the grid's resistance, rippled at target: all of it, only the
    buffers and divider stage (clock), or only rivclk_tuning and the control lines (tuning). Control lines held
    high follow VDD through 1 kOhm, as a gate's output would. levels are the sources' DC levels: the tuning
    side's and the clock side's, added where they share one grid.

    Every node starts where it runs: the slow part at start, its operating point, and the ring, buffers and
    loads at running, an instant of the ring bench. The transient starts from an operating point with all of
    them held, not with uic: under uic the models' inner nodes start at 0 V, and their charge kicked VREF by
    0.4 mV, which its 30 ns filter then carried through the whole run. The pump and VFINE are solved from pump,
    idle_pump's nodes, where given, and from start's otherwise."""
    if target not in TARGETS:
        raise SimulationError(f"ripple target {target!r}, not one of {', '.join(TARGETS)}")
    text = tuning.path_body(context, band, code, start, stop)
    guess = {node: value for node, value in start.items() if tuning.PUMP_SOLVED.fullmatch(node)}
    if pump is not None:
        guess = pump_nodes(pump, start, context.vdd, "the pump's guess")
    if text.count(f"\n{SUPPLY_LINE}\n") != 1:
        raise SimulationError(f"the whole path's deck has no single line {SUPPLY_LINE!r}")
    lines, started, replaced = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        node = re.fullmatch(r"\.ic v\(([^)]+)\)=(\S+)", line)
        if line == SUPPLY_LINE:
            continue
        if node and node[1] in tuning.PFD_HIGH + tuning.PFD_LOW:
            replaced += 1
            continue
        if node and tuning.PUMP_SOLVED.fullmatch(node[1]):
            line = f".nodeset v({node[1]})={guess[node[1]]:.6g}"
        if len(words) == 4 and words[0].lower().startswith("v") and words[2:] == ["0", "{vdd}"]:
            line = f"R{words[0][1:]} {words[1]} VDD 1k $ control line held high"
        elif target != "all" and words and words[0] in ("Xbuffer", "Xdiv0"):
            line = " ".join([words[0], CLOCK_SUPPLY, *words[2:]])
        elif words and words[0].lower() == ".ic" and words[1].lower().startswith("v(p0)"):
            started += 1
            continue
        elif words and words[0].lower() == ".tran":
            if words[-1].lower() != "uic":
                raise SimulationError(f"the whole path's transient does not start with uic: {line}")
            line = "\n".join([SOLVER, " ".join(words[:-1])])
        lines.append(line)
    if started != 1:
        raise SimulationError(f"the whole path's deck has {started} ring start lines, not one")
    detector = tuning.PFD_HIGH + tuning.PFD_LOW
    if replaced != len(detector):
        raise SimulationError(f"the slow part's start holds {replaced} of the detector's {len(detector)} nodes")
    if target == "all":
        supplies = grid_lines("VDD", "grid", levels[0] + levels[1] - context.vdd, ripple)
    else:
        supplies = "\n".join([grid_lines("VDD", "grid", levels[0], ripple if target == "tuning" else 0),
                              grid_lines(CLOCK_SUPPLY, "gridck", levels[1], ripple if target == "clock" else 0),
                              f".ic v({CLOCK_SUPPLY})={start['vdd']:.6g}"])
    held = "\n".join(f".ic v({node})={value:.6g}" for node, value in running.items())
    idle = "\n".join(f".ic v({node})={context.vdd if node in tuning.PFD_HIGH else 0:.6g}" for node in detector)
    return ("* SUPPLY GRID\n" + supplies + "\n" + "\n".join(lines) + "\n* RING AT A RUNNING INSTANT\n" + held
            + "\n* IDLE DETECTOR\n" + idle + "\n")


def tuning_amperes(context, code, load_ohm, start, name):
    """Supply current of rivclk_tuning at its operating point, with the ring as load_ohm, from start's nodes."""
    body = tuning.op_body(code, load_ohm, guess=start)
    run = tuning.simulate_op(context, name, body, tuning.PARENTS, ("let supply_amperes = -i(vdd)", "print supply_amperes"))
    try:
        amperes = run["supply_amperes"]
    except KeyError:
        raise SimulationError(f"{name}: no supply current; see {run.log}") from None
    if not amperes > start["vreg"] / load_ohm:
        raise SimulationError(f"{name}: the supply current {amperes * 1e3:.4g} mA is less than the ring's")
    return amperes


def ripple_run(context, band, code, load, name, ripple=SOURCE_PP, target="all", guess=None):
    """Supply jitter of CK0 at one band and code, the ring first taken as load ohms: figures in ps, GHz and mV.

    The ring runs at the slow part's VREG for its running state and its current, and the slow part's operating
    point is taken again with that current as its load until the two agree."""
    start = tuning.slow_part(context, code, load, f"{name}_op", guess=guess)
    for attempt in range(LOAD_ATTEMPTS):
        state = ring_run(context, band, start["vreg"], start["vfine"], f"{name}_ring{attempt}", RUNNING_STOP, True)
        measured = start["vreg"] / state["amperes"]
        if abs(measured / load - 1) <= LOAD_SHARE:
            break
        load = measured
        start = tuning.slow_part(context, code, load, f"{name}_op{attempt + 1}", guess=start)
        if abs(start["vreg"] - state["vreg"]) <= VREG_MATCH:
            break
    else:
        raise SimulationError(f"{name}: the ring's load does not settle: {load:.5g} ohm after {LOAD_ATTEMPTS} runs")
    levels = (context.vdd + GRID_OHM * tuning_amperes(context, code, load, start, f"{name}_supply"),
              context.vdd + GRID_OHM * state["clock_amperes"])
    pump = idle_pump(context, code, load, start, f"{name}_pump")
    sensed = "vdd" if target in ("all", "tuning") else CLOCK_SUPPLY.lower()
    run = context.simulate(name, ripple_body(context, band, code, start, state["nodes"], STOP, levels, ripple, target,
                                             pump),
                           parents=tuning.PARENTS, vectors=("v(ck0)", f"v({sensed})", "v(vreg)"), stop=STOP)
    time = run.data["time"]
    edges = crossings(time, run.data["v(ck0)"], context.vdd / 2)
    try:
        jitter, hz = supply_jitter(edges, SETTLE)
        drift = drift_ppm(edges, SETTLE)
    except MeasureError as error:
        raise SimulationError(f"run {name} (band {band}, code {code}): {error}") from None
    end = SETTLE + PERIODS / RIPPLE_HZ
    supply = run.data[f"v({sensed})"]
    return {"ps": jitter * 1e12, "ghz": hz / 1e9, "drift_ppm": drift,
            "ripple_mv": 1e3 * ripple_pp(time, supply, SETTLE, end),
            "vdd_mean_v": time_average(time, supply, SETTLE, end),
            "vreg_mean_v": time_average(time, run.data["v(vreg)"], SETTLE, end),
            "vreg_start_v": start["vreg"], "vreg_ring_mv": 1e3 * (start["vreg"] - state["vreg"])}


def measure(context, ripple=SOURCE_PP, target="all", top=False, chosen=None):
    # WINDOW
    load = tuning.reach_load(context)
    ends = [tuning.slow_part(context, code, load, f"window_code{code}") for code in CODES]
    window = [point["vreg"] for point in ends]
    vbias = ends[0]["xtuning.vbias"]
    band, runs = choose_band(context, window, vbias)

    # POINTS
    points = {f"code{code}": (band, index) for index, code in enumerate(CODES)}
    if top and band != TOP_BAND:
        points["top"] = (TOP_BAND, 1)
        if TOP_BAND not in runs:
            runs[TOP_BAND] = [None, ring_run(context, TOP_BAND, window[1], vbias, f"band{TOP_BAND}_code511")]
    if chosen is not None and not set(chosen) <= set(points):
        raise SimulationError(f"points {', '.join(sorted(set(chosen) - set(points)))} are not run here")
    points = {label: point for label, point in points.items() if chosen is None or label in chosen}
    jobs = {}
    with Workers(context, WORKERS) as pool:
        for label, (band_of, index) in points.items():
            load = window[index] / runs[band_of][index]["amperes"]
            jobs[label] = pool.submit(ripple_run, band_of, CODES[index], load, f"ripple_{label}", ripple, target,
                                      ends[index])
        results = {label: job.result() for label, job in jobs.items()}
    if "code0" in results and "code511" in results and not (
            results["code0"]["ghz"] <= TARGET_GHZ <= results["code511"]["ghz"]):
        raise SimulationError(f"band {band} does not reach {TARGET_GHZ} GHz inside the window: "
                              f"{results['code0']['ghz']:.4g} to {results['code511']['ghz']:.4g} GHz")

    values = {"band": band, "grid_ohm": GRID_OHM, "ripple_source_mv": ripple * 1e3}
    for label, result in results.items():
        values[f"sij_{label}_ps"] = result["ps"]
        values[f"ghz_{label}"] = result["ghz"]
        values[f"drift_{label}_ppm"] = result["drift_ppm"]
        values[f"ripple_{label}_mv"] = result["ripple_mv"]
        values[f"vdd_{label}_v"] = result["vdd_mean_v"]
        values[f"vreg_{label}_v"] = result["vreg_mean_v"]
        values[f"vreg_move_{label}_mv"] = 1e3 * (result["vreg_mean_v"] - result["vreg_start_v"])
        values[f"vreg_ring_{label}_mv"] = result["vreg_ring_mv"]
    _, values["sij_ps"] = worst({label: result["ps"] for label, result in results.items()})
    ripples = [result["ripple_mv"] for result in results.values()]
    values["ripple_vdd_mv"] = min(ripples)
    if target == "all" and np.isclose(ripple, SOURCE_PP):
        ripple_checked(ripples)
    values["operating_point_fallbacks"] = tuning.fallback_count(context.folder)
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ripple-mv", type=float, default=SOURCE_PP * 1e3, help="source ripple, mV pp")
    parser.add_argument("--target", choices=TARGETS, default="all", help="supplies that carry the ripple")
    parser.add_argument("--top", action="store_true", help="add the top band at code 511")
    parser.add_argument("--points", help="the points to run, of code0, code511 and top, comma-separated")
    options = parser.parse_args()
    chosen = options.points.split(",") if options.points else None
    figures(measure(Context.from_environment(), options.ripple_mv * 1e-3, options.target, options.top, chosen))


if __name__ == "__main__":
    main()
