import argparse
import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import controller, fits, model, ring
from benches.measure import (MeasureError, average_power, crossings, lock_verdict, model_error_pct, phase_errors,
                             quadrature_spacing, time_average)
from benches.pump import TRIM_TABLE, table_trim
from benches.spice import NUMBER, Context, SimulationError, figures, last_point, raw_point, read_cost
from benches.tuning import (BAND, BINARY, CODE, PARENTS, THERMOMETER, TUNING_PORTS, idle_detector, reach_load,
                            slow_part, static_lines)

# OPERATING POINT
REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 16
TARGET_HZ = REFERENCE_HZ * RATIO
PRESET_TOLERANCE = 0.002   # ring frequency at the preset against the target, share
PRESET_STEPS = 4           # ring runs allowed to bring the preset inside the tolerance
CODE_STEPS = 6             # operating points allowed to find the code for a VREG
VREG_MATCH = 0.3e-3        # ring bench VREG node against the slow part's VREG, volts
VREG_STEP = 0.01           # either side of the preset for Kreg and the ring's conductance, volts
VFINE_STEP = 0.1           # either side of VBIAS for Kf, volts

# RUNS
# The settling run lasts as long as preset mode needs at the latest for LOCK (controller note, loop
# bench wrapper), then LOCK_HOLD more: the reset synchroniser, the wrapper's start slot, the hold slot,
# the 1/8-LSB walk at its longest, two detection windows, and LOCK's own register.
RELEASE_CYCLES = 2
PRESET_START_CYCLES = 8    # preset_top's START_CYCLES
HOLD_CYCLES = 12           # rivclk_ctrl's APPROACH_CYCLES
GEAR_MEDIUM_LIMIT = 192
LIMIT_TURNS = 2            # turns on the limit's cycle move the walk's end by one cycle each, two at most
DETECT_WINDOWS = 2

PHASE_ERROR = 0.1          # settling run's start error, share of the reference period; the divided clock lags
# The transistor run starts in lock, takes two cycles that show the offset and error the preset leaves,
# then a quarter-period step of the reference: with a tenth-period step a 0.2% preset offset let a model
# of half the bandwidth score as well as the right one.
STEP_CYCLE = 2
PHASE_STEP = 0.25          # the reference moves earlier by this share of the period; the divided clock lags
EDGE = 20e-12              # reference source edges
SETTLING_MAX_STEP = 100e-12
DIVIDER_EDGE = 20e-12      # the behavioural divider bridge's edges
# STEP GUARD
# A triangle oscillator that drives nothing runs fast for about 80 ps after each edge of the guarded nodes,
# and at GUARD_IDLE_HZ elsewhere. Each corner is a time point, where ngspice restarts at first order.
# Over the first GUARD_START it runs faster still: the operating point can leave the PFD's reset loop
# balanced at mid-rail, and a step that grows past 40 ps while it resolves stops the run (ff).
GUARD_NODES = ("SOURCE", "DIVRAW")
GUARD_CORNERS = 160e-12    # between corners after an edge
GUARD_START = 1e-9
GUARD_START_CORNERS = 20e-12
GUARD_TAU = 25e-12         # lag of each guarded node's copy
GUARD_LEVEL = 0.035        # node against its lagged copy, volts, below which the guard runs slow
GUARD_IDLE_HZ = 1e6
# The transistor run's tolerance: at the default reltol it stopped with "timestep too small" at ff (design
# note on the loop time step). The settling run keeps the default: its stops at 1e-3 came after near ties
# at the sampler, which the sampler's hold devices now resolve, and at 1e-4 it ran past the bench's 90 minutes.
RELTOL = 1e-4
# A settling or probe run that stops with "timestep too small" is run again with the step limit divided
# by this, once: before the guard's start term the ff settling run stopped at 43 ps and ran at 25 ps (design
# note on the loop time step). The transistor run is not, since a retry there would cost as much again.
STEP_RETRY = 4
TRANSISTOR_MAX_STEP = 2e-12
# ngspice lowers trtol from its default of 7 to 1 in any circuit with XSPICE devices (here the controller and its
# bridges) unless the control variable xtrtol is set. At 1 with reltol 1e-4 the truncation error held the transistor
# run's step under the 2 ps limit for a third of the run and rejected 4,580 points; at 7 it takes 26% fewer points,
# none rejected, and 36% less CPU for phase errors within 1.7 ps (design note on the loop time step, attempt 12).
# The settling run keeps 1: the sampler's short decks stop far more often at 2 and above.
TRANSISTOR_TRTOL = 7
PROBE_STOP = 14e-9         # long enough for three divided edges after the start
# The transistor run's divider starts from its own operating point, so its first edge is a counted one;
# its probe needs two edges a divided period apart, and is run once more at PROBE_STOP if it has none.
TRANSISTOR_PROBE_STOP = 9e-9
REGULAR_SPACING = 0.05     # spacing of two counted divided edges against the reference period, share
START_SKIP = 0.5e-9        # output edges left out of the frequency before the step

# SETTLING RUN CRITERIA
LOCK_HOLD = 32             # cycles LOCK must hold at the end of the run
DETECTOR_CYCLES = 128      # the lock detector's window for bang-bang sign changes
SIGN_CHANGES = 2           # least sign changes of the bang-bang bit in that window
MEDIAN_LIMIT = 20e-12      # median phase error over the last 32 cycles, seconds
LOCK_LATEST = HOLD_CYCLES + GEAR_MEDIUM_LIMIT + LIMIT_TURNS + DETECT_WINDOWS * DETECTOR_CYCLES
SETTLING_CYCLES = RELEASE_CYCLES + PRESET_START_CYCLES + LOCK_LATEST + 1 + LOCK_HOLD

# TRANSISTOR RUN CRITERIA
COUNT_TOLERANCE = 0.01     # output periods per divided period, against 16
CORRECTION_SHARE = 0.5     # share of the start error left after CORRECTION_CYCLES, at most
CORRECTION_CYCLES = 10     # the specification's ten cycles on transistors
TRANSISTOR_CYCLES = STEP_CYCLE + CORRECTION_CYCLES

# PRESET
def band_reach(context, band, window, vbias):
    return tuple(ring.frequency(context, band, vreg, vbias, f"preset_band{band}_{label}")[0] * 1e9
                 for vreg, label in zip(window, ("low", "high")))


def vreg_reach(context):
    """VREG at DAC codes 0 and 511, through bias, DAC and regulator, with the ring's load at mid-window,
    and VBIAS, where VFINE rests when the pump is idle."""
    load = reach_load(context)
    low, high = (slow_part(context, code, load, f"reach_code{code}") for code in (0, 511))
    return (low["vreg"], high["vreg"]), low["xtuning.vbias"]


def choose_band(context, window, vbias):
    """The band whose VREG for the target sits nearest the middle of the DAC's VREG window, and that VREG.

    The search walks from band 4 towards the target and then weighs the bands on either side.
    """
    ends, band = {}, 4
    while 0 <= band <= 7 and band not in ends:
        ends[band] = band_reach(context, band, window, vbias)
        low, high = ends[band]
        if low <= TARGET_HZ <= high:
            for other in (band - 1, band + 1):
                if 0 <= other <= 7 and other not in ends:
                    ends[other] = band_reach(context, other, window, vbias)
            break
        band += 1 if high < TARGET_HZ else -1
    middle, found = sum(window) / 2, []
    for band, (low, high) in ends.items():
        if low < TARGET_HZ < high:
            slope = (high - low) / (window[1] - window[0])
            found.append((band, window[0] + (TARGET_HZ - low) / slope, slope))
    if not found:
        raise SimulationError(f"no band reaches {TARGET_HZ / 1e9:g} GHz inside the DAC's VREG window "
                              f"{window[0]:.4f}..{window[1]:.4f} V")
    band, vreg, slope = min(found, key=lambda one: abs(one[1] - middle))
    # One Newton step from the straight line through the window's ends.
    frequency = ring.frequency(context, band, vreg, vbias, "preset_band_check")[0] * 1e9
    return band, vreg + (TARGET_HZ - frequency) / slope


def oscillator_points(vreg, vbias):
    """VREG and VFINE of the oscillator fit's ring runs: the preset, then VREG and then VFINE either side of it."""
    return [(vreg, vbias), (vreg - VREG_STEP, vbias), (vreg + VREG_STEP, vbias), (vreg, vbias - VFINE_STEP),
            (vreg, vbias + VFINE_STEP)]


def oscillator_lines(vreg, vbias, runs):
    """Frequency in Hz and supply current in A as straight lines in VREG and VFINE, from the ring's GHz and A
    at oscillator_points. Kf is quoted positive, since raising VFINE lowers the frequency."""
    runs = np.asarray(runs, dtype=float)
    if runs.shape != (5, 2) or not np.all(np.isfinite(runs)):
        raise SimulationError(f"the oscillator fit needs a finite frequency and current at five points, not {runs.tolist()}")
    (f0, i0), (f_low, i_low), (f_high, i_high), (f_fine_low, _), (f_fine_high, _) = runs
    fit = {"vreg": vreg, "vfine": vbias, "hz": f0 * 1e9, "amperes": i0,
           "kreg": (f_high - f_low) * 1e9 / (2 * VREG_STEP), "kf": (f_fine_low - f_fine_high) * 1e9 / (2 * VFINE_STEP),
           "siemens": (i_high - i_low) / (2 * VREG_STEP)}
    if not (f0 > 0 and i0 > 0 and fit["kreg"] > 0 and fit["kf"] > 0):
        raise SimulationError(f"ring at the preset {f0:.4g} GHz and {i0:.3g} A, Kreg {fit['kreg'] / 1e9:.4g} GHz/V, "
                              f"Kf {fit['kf'] / 1e9:.4g} GHz/V; all must be positive")
    return fit


def fit_oscillator(context, band, vreg, vbias):
    """Frequency and supply current of the transistor ring near the preset, as straight lines in VREG and VFINE."""
    runs = [ring.frequency(context, band, supply, fine, f"fit{index}")
            for index, (supply, fine) in enumerate(oscillator_points(vreg, vbias))]
    return oscillator_lines(vreg, vbias, runs)


def choose_code(context, vreg, load_ohm, trim):
    """The DAC code whose operating point gives the VREG nearest vreg, that operating point, and the
    VREG at codes 0 and 511.

    The DAC and regulator are not straight enough for an interpolation between the end codes (at ss
    it left VREG 6 mV off), so the code is bracketed by operating points and narrowed by interpolation
    between the nearest codes on either side.
    """
    points = {code: slow_part(context, code, load_ohm, f"preset_code{code}", trim) for code in (0, 511)}
    low, high = points[0]["vreg"], points[511]["vreg"]
    if not low <= vreg <= high:
        raise SimulationError(f"VREG {vreg:.4f} V lies outside the DAC's reach {low:.4f}..{high:.4f} V")
    for _ in range(CODE_STEPS):
        below = max((code for code in points if points[code]["vreg"] <= vreg), key=lambda code: points[code]["vreg"])
        above = min((code for code in points if points[code]["vreg"] >= vreg), key=lambda code: points[code]["vreg"])
        if above - below <= 1:
            break
        share = (vreg - points[below]["vreg"]) / (points[above]["vreg"] - points[below]["vreg"])
        code = min(max(round(below + share * (above - below)), below + 1), above - 1)
        points[code] = slow_part(context, code, load_ohm, f"preset_code{code}", trim)
    code = min(points, key=lambda code: abs(points[code]["vreg"] - vreg))
    return code, points[code], low, high


# RING STATE
def clock_nodes(nodes, prefix):
    """Ring and quadrature buffer nodes of the ring bench under their names in a deck that holds
    rivclk_clock as prefix; the serializer clocks keep their top-level names. Other nodes are left out.
    """
    mapped = {}
    for node, value in nodes.items():
        if re.fullmatch(r"ck(0|90|180|270)", node):
            mapped[node] = value
        elif re.fullmatch(r"p[0-7]|ckdiv|x(ring|buffer)\.[\w.]+", node):
            mapped[prefix + node] = value
    missing = [f"p{phase}" for phase in range(8) if f"{prefix}p{phase}" not in mapped]
    if missing or not any(node.endswith(".fp") for node in mapped) or not any(node.endswith(".s0p") for node in mapped):
        raise SimulationError(f"ring state lacks ring nodes ({', '.join(missing) or 'fine or band capacitors'})")
    return mapped


def ring_state(context, band, vreg, vfine, name):
    """The ring bench at one point: frequency, supply current and mean VREG node, and every node of the
    ring and its buffer at the run's last instant, after several nanoseconds of running."""
    raw = context.folder / f"{name}.raw"
    run = context.simulate(name, ring.deck_body(context, band, vreg, vfine), parents=ring.PARENTS,
                           vectors=("v(p0)", "i(vreg)", "v(vreg)"), stop=ring.STOP,
                           commands=("set filetype=ascii", f"write {raw.name}"))
    time = run.data["time"]
    ghz, amperes = ring.frequency_and_current(time, run.data["v(p0)"], run.data["i(vreg)"], vreg / 2)
    supply = time_average(time, run.data["v(vreg)"], ring.SETTLE, time[-1])
    instant, nodes = last_point(raw)
    raw.unlink()
    return {"hz": ghz * 1e9, "amperes": amperes, "vreg": supply, "vfine": vfine, "instant": instant, "nodes": nodes}


def preset(context, trim_of_band):
    """Band, code, trim and starting state of the loop at this corner.

    The band is the one that reaches the target nearest the middle of the DAC's VREG window with VFINE
    at VBIAS. The code comes from operating points of the slow part with the ring's mean current as its
    load, and the ring bench then runs at that operating point's VREG and VFINE; the target VREG moves
    by Kreg until that ring runs within PRESET_TOLERANCE of the target.
    """
    window, vbias = vreg_reach(context)
    band, vreg = choose_band(context, window, vbias)
    fit = fit_oscillator(context, band, vreg, vbias)
    trim = trim_of_band(band)
    # The ring bench feeds VREG through a source resistance, so its source sits above the node by offset.
    target, offset, load = vreg, 0.0, vreg / fit["amperes"]
    for step in range(PRESET_STEPS):
        code, start, low, high = choose_code(context, target, load, trim)
        state = ring_state(context, band, start["vreg"] + offset, start["vfine"], f"preset_ring{step}")
        mismatch = start["vreg"] - state["vreg"]
        offset, load = offset + mismatch, state["vreg"] / state["amperes"]
        error = state["hz"] / TARGET_HZ - 1
        if abs(error) <= PRESET_TOLERANCE and abs(mismatch) <= VREG_MATCH:
            break
        # The ring's error as it would be at the slow part's VREG.
        target -= (state["hz"] + fit["kreg"] * mismatch - TARGET_HZ) / fit["kreg"]
    else:
        raise SimulationError(f"preset: ring {error:+.3%} off the target with its VREG {-mismatch * 1e3:+.2f} mV "
                              f"off the slow part's after {PRESET_STEPS} steps")
    # The behavioural oscillator is anchored at the ring run that the transistor run starts from.
    fit |= {"hz": state["hz"], "vreg": state["vreg"], "vfine": state["vfine"], "amperes": state["amperes"]}
    return {"band": band, "code": code, "trim": trim, "start": start, "state": state, "fit": fit,
            "window": window, "vbias": vbias, "dac_low": low, "dac_high": high, "error": error}


# DECK PARTS
def schedule(first, second, advance):
    """Reference edges and pump enable around two divided edges of a run.

    An extra reference edge between them resets whatever the detector latched at start-up, with the pump
    still off. The pump then turns on, and the reference edges proper come before the divided edges from the
    second one on by advance, so the detector pairs each divided edge with the edge before it.
    """
    if second - first < PERIOD / 2:
        raise SimulationError(f"divided edges at {first:.4g} and {second:.4g} s are too close to schedule the start")
    extra = first + 0.25 * (second - first)
    enable = first + 0.6 * (second - first)
    return extra, enable, second - advance


def reference_edges(start, cycles, step_cycle=None, step=0.0):
    """Rising edges of the reference proper: one a period from start, step earlier from step_cycle on."""
    return [start + cycle * PERIOD - (step if step_cycle is not None and cycle >= step_cycle else 0.0)
            for cycle in range(cycles + 1)]


def reference_source(extra, edges, vdd):
    edges = [extra] + list(edges)
    points = [(0.0, 0.0)]
    for rise in edges:
        width = PERIOD / 4 if rise == extra else PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (rise + width - EDGE / 2, vdd),
                   (rise + width + EDGE / 2, 0.0)]
    return " ".join(f"{when:.6e} {level:g}" for when, level in points)


def drivers(context, extra, edges, enable):
    """Reference through kit inverters, the controller's reset, and the bench's control lines through a
    cell-like resistance."""
    if extra is None:
        source = "Vsource SOURCE 0 0"
        pump = "Vpump_en PUMP_ENABLE 0 0"
    else:
        source = f"Vsource SOURCE 0 PWL({reference_source(extra, edges, context.vdd)})"
        pump = f"Vpump_en PUMP_ENABLE 0 PWL(0 0 {enable:.6e} 0 {enable + EDGE:.6e} {context.vdd:g})"
    return f"""
* SUPPLIES
Vdd VDD 0 {{vdd}}
* Bench drivers and the controller's input loads run from their own supply, outside the power figure.
Vdrive DRIVE 0 {{vdd}}

* REFERENCE
{source}
xsource1 0 DRIVE SOURCE SOURCEB INVx2_ASAP7_75t_R
xsource2 0 DRIVE SOURCEB REF INVx2_ASAP7_75t_R

* CONTROL LINES
{pump}
* The bench turns the pump on after the extra reference edge, since the controller's PUMP_EN would
* keep it off until its start slot ends, about ten cycles into the run. The bench holds EN (BIAS_EN) high.
Rpump_en PUMP_ENABLE PUMP_EN 1k
Ren EN DRIVE 1k
xcontroller 0 DRIVE BB BBB INVx1_ASAP7_75t_R
* The controller's reset falls after time 0, so that d_cosim sees its edge, and holds the preset.
Vreset RST_N 0 PWL(0 {context.vdd:g} 1p {context.vdd:g} 2p 0 100p 0 101p {context.vdd:g})
"""


def logic(context, band, code, digital_div8=None):
    """The controller in d_cosim, tracking from the preset band and code. THERM, BIN and TRIM reach the
    analog inputs through a cell-like resistance; LOCK and the integer code are observed. With digital_div8,
    the controller counts that digital node's edges instead of the analog DIV8."""
    vvp = controller.build(context.folder, code, band)
    outputs = {"THERM": [f"L{name}" for name in THERMOMETER], "BIN": [f"L{name}" for name in BINARY],
               "TRIM": ["LTRIM0", "LTRIM1"], "LOCK": ["LOCK"], "CODE": CODE,
               "HELD": ["HELD"]}
    lines = controller.instance(vvp, {"REFCLK": "REF", "BB": "BB", "DIV8": digital_div8 or "DIV8", "RST_N": "RST_N"},
                                outputs, context.vdd, digital=("DIV8",) if digital_div8 else ())
    lines += "\n" + "\n".join(f"Rout_{name.lower()} L{name} {name} 1k" for name in THERMOMETER + BINARY + ["TRIM0", "TRIM1"])
    lines += "\n" + "\n".join(f"Cobserve_{name.lower()} {name} 0 1f" for name in ["LOCK", "HELD"] + CODE)
    return lines


def analog_name(node, prefix):
    """A node of rivclk_tuning's operating point under its name in a deck that holds it under prefix."""
    return prefix + node if node.startswith("xtuning.") or node in ("vreg", "vfine") else node


def initial_conditions(start, prefix):
    """VREF held at the preset code's value while the operating point is found, and the slow part's own
    operating point as the first guess for every other node of it.

    The RTL in d_cosim gives code 0 at the operating point and the preset only after its first step, so
    without the hold the run would start from code 0 and wait for the DAC filter and the regulator.
    """
    guesses = [f".nodeset v({analog_name(node, prefix)})={value:.6g}" for node, value in start.items()
               if node not in ("xtuning.vref", "vdd")]
    return "\n".join([f".ic v({analog_name('xtuning.vref', prefix)})={start['xtuning.vref']:.6g}", *guesses])


def start_values(start, prefix):
    """Every node of the slow part at its operating point, supplies included, for a run started with uic.

    A supply left out would step from 0 V at time 0 and kick every node coupled to it, such as the
    regulator's pass gate.
    """
    values = {analog_name(node, prefix): value for node, value in start.items()} | {"drive": start["vdd"]}
    return "\n".join(f".ic v({node})={value:.6g}" for node, value in values.items())


# SETTLING RUN
def timed(timing, cycles, advance=PHASE_ERROR * PERIOD, step_cycle=None, step=0.0, probe_stop=PROBE_STOP):
    """Extra reference edge, reference edges, pump enable and end of a run; with no timing, a probe run
    with the reference held low."""
    if timing is None:
        return None, None, None, probe_stop
    extra, enable, reference = schedule(*timing, advance)
    return extra, reference_edges(reference, cycles, step_cycle, step), enable, reference + (cycles + 0.5) * PERIOD


def settling_deck(context, chosen, cycles, timing, max_step, held=None):
    """The loop with a behavioural oscillator and divider fitted to the ring bench at this corner.

    Everything else is transistors: bias, detector, pump, sampler, DAC and regulator, with the RTL.
    With held, every node in it starts at its value there (from the start run);
    without, the deck finds its own start at the default tolerance (the start run).
    """
    extra, edges, enable, stop = timed(timing, cycles)
    reference = None if edges is None else edges[0]
    band, code, fit = chosen["band"], chosen["code"], chosen["fit"]
    lags = [f"Bguard_{node.lower()} GUARD_{node} 0 V = v({node})\n"
            f"Rguard_{node.lower()} GUARD_{node} GUARD_{node}_LAG {GUARD_TAU / 1e-15:g}\n"
            f"Cguard_{node.lower()} GUARD_{node}_LAG 0 1f" for node in GUARD_NODES]
    moved = f"abs(v(GUARD_{GUARD_NODES[0]})-v(GUARD_{GUARD_NODES[0]}_LAG))"
    for node in GUARD_NODES[1:]:
        moved = f"max({moved},abs(v(GUARD_{node})-v(GUARD_{node}_LAG)))"
    fast, start = 0.5 / GUARD_CORNERS, 0.5 / GUARD_START_CORNERS
    guard = "\n".join(lags + [
        f"Bguard_moved GUARD_MOVED 0 V = {moved}",
        f"Bguard_start GUARD_START 0 V = time < {GUARD_START:g} ? 10 : 0",
        "Bguard_control GUARD_CONTROL 0 V = v(GUARD_MOVED) + v(GUARD_START)",
        "aguard GUARD_CONTROL GUARD_CLOCK guard_clock",
        f".model guard_clock triangle(cntl_array=[0 {0.8 * GUARD_LEVEL:g} {GUARD_LEVEL:g} 5 10 20] freq_array=[{GUARD_IDLE_HZ:g} "
        f"{GUARD_IDLE_HZ:g} {fast:g} {fast:g} {start:g} {start:g}] out_low=0 out_high=1 duty_cycle=0.5)",
        "Rguard_clock GUARD_CLOCK 0 1k"])
    wires = "\n".join(f"Cw_{name.lower()} {name} 0 {{1f*wires}}" for name in
                      ["REF", "DIV", "BB", "VFINE", "VREG", "EN", "PUMP_EN", "TRIM0", "TRIM1"] + THERMOMETER + BINARY)
    body = f"""
{drivers(context, extra, edges, enable)}
* LOGIC
* The controller counts the oscillator's digital edges as DIV8: an analog DIV8 with the kit inverters behind it
* held 80 time points a reference cycle at its falling edges, a quarter period from every other edge
* (design note on the loop's cost).
{logic(context, band, code, digital_div8="EIGHTH")}

* TUNING
xtuning VDD 0 {TUNING_PORTS} rivclk_tuning
{wires}

* BEHAVIOURAL OSCILLATOR AND DIVIDER
* Fitted at this corner: {fit['hz'] / 1e9:.5g} GHz at VREG {fit['vreg']:.4f} V and VFINE {fit['vfine']:.3f} V,
* Kreg {fit['kreg'] / 1e9:.4g} GHz/V, Kf {fit['kf'] / 1e9:.4g} GHz/V (raising VFINE lowers the frequency).
* The oscillator runs at an eighth of the ring, as DIV8 does, and a flip-flop halves it for DIV.
Bcontrol CONTROL 0 V = ({fit['hz']:.8g} + {fit['kreg']:.8g}*(v(VREG)-{fit['vreg']:.6f}) - {fit['kf']:.8g}*(v(VFINE)-{fit['vfine']:.6f}))/{RATIO / 2 * 1e9:g}
aoscillator CONTROL EIGHTH oscillator
.model oscillator d_osc(cntl_array=[0.01 1] freq_array=[1e7 1e9] duty_cycle=0.5 init_phase=90 rise_delay=1e-12 fall_delay=1e-12)
ahalf EIGHTH SIXTEENTH half
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
adivider [SIXTEENTH] [DIVRAW] divider_bridge
* The two kit inverters behind it restore the cells' own edge.
.model divider_bridge dac_bridge(out_low=0 out_high={context.vdd:g} out_undef={context.vdd / 2:g} t_rise={DIVIDER_EDGE:g} t_fall={DIVIDER_EDGE:g})
xdivider1 0 DRIVE DIVRAW DIVB INVx1_ASAP7_75t_R
xdivider2 0 DRIVE DIVB DIV INVx1_ASAP7_75t_R
* The ring's supply current, fitted as a conductance around the preset.
Gring VREG 0 VREG 0 {fit['siemens']:.6g}
Iring VREG 0 {fit['amperes'] - fit['siemens'] * fit['vreg']:.6g}

* STEP GUARD
* Without it the sampler's short decks stop with "timestep too small" at this step limit, and so does the ff
* run at its start (design note on the loop time step). Each guarded node is read by a controlled source only.
{guard}

* START
{initial_conditions(chosen['start'], '') if held is None else held_lines(held)}
* The default charge tolerance (10 fC) lets the step grow across the sampler's regeneration, where
* Newton then fails for good ("timestep too small"). 0.1 fC keeps the small latch nodes in the error control.
* With the current-steering DAC and the PMOS-input regulator the ff probe stopped with "timestep too small" at
* 0.16 ns at both step limits, and with gear or a tighter gmin; 1 Tohm from every node to ground lets it run,
* as it lets bench dac's operating points converge at ff.
* KLU: with the sparse solver the same run took 15% more CPU (design note on the loop's cost).
.option chgtol=1e-16 rshunt=1e12 klu
.tran 1p {stop:.6e} 0 {max_step:.3e}
"""
    return body, stop, reference


def held_lines(held):
    return "\n".join(f".ic v({node})={value:.10g}" for node, value in held.items())


def start_point(context, name, body, parents):
    """Every node's value at the first point of a start run (a deck ending in `.tran 1p 1p`)."""
    context.simulate(name, body, parents, commands=("set filetype=ascii", f"write {name}.raw"))
    instant, values = raw_point(context.folder / f"{name}.raw", 0)
    if instant != 0.0:
        raise SimulationError(f"start run {name}: its first point is at {instant:g} s, not 0")
    return values


def start_state(context, chosen, cycles):
    """Every node's value at the settling deck's own operating point, found at the default tolerance with
    VREF held at the preset, less the nodes that a source or a bridge drives and the models' internal nodes."""
    body, _, _ = settling_deck(context, chosen, cycles, None, SETTLING_MAX_STEP)
    body = re.sub(r"(?m)^\.tran .*$", ".tran 1p 1p", body)
    name = f"settling{cycles}_start"
    values = start_point(context, name, body, PARENTS)
    driven = {node.lower() for node in re.findall(r"(?m)^V\w+\s+(\S+)\s+0\b", body)}
    for outputs in re.findall(r"(?m)^a\w+\s+\[[^\]]*\]\s+\[([^\]]*)\]\s+\w*(?:_dac|divider_bridge)\s*$", body):
        driven |= {node.lower() for node in outputs.split()}
    held = {node: value for node, value in values.items() if "#" not in node and node not in driven}
    if "xtuning.vref" not in held or len(held) < 100:
        raise SimulationError(f"start run {name}: {len(held)} nodes read, VREF {'found' if 'xtuning.vref' in held else 'missing'}")
    return idle_detector(held, context.vdd)


def sampled(time, values, instants, level):
    """A signal's level at each instant as 1 above level and 0 below; instants must lie inside the record."""
    time, values, instants = (np.asarray(one, dtype=float) for one in (time, values, instants))
    if time.ndim != 1 or time.size < 2 or time.size != values.size or instants.ndim != 1 or instants.size == 0:
        raise MeasureError("sampling needs a record and instants")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(instants))) or np.any(np.diff(time) < 0):
        raise MeasureError("garbled record or instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("an instant lies outside the record")
    return (np.interp(instants, time, values) > level).astype(int)


def check_trims(trims, table):
    """TRIM at each falling edge: the table's trim from the first, since the controller's reset value is
    the table's trim for its reset band, which the wrapper sets to the preset band."""
    trims = np.asarray(trims)
    if trims.size == 0 or np.any(trims != table):
        raise SimulationError(f"settling run: the controller drove trims {trims.tolist()[:8]}..., the table gives {table}")


def sign_changes(bits, cycles):
    """Sign changes of the bang-bang bit over its last cycles samples."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < cycles or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"sign changes need {cycles} bits of 0 or 1, got {bits.size}")
    return int(np.count_nonzero(np.diff(bits[-cycles:])))


def held_since(flags):
    """The first sample from which a flag stays 1 to the end, or None when the last sample is 0."""
    flags = np.asarray(flags)
    if flags.ndim != 1 or flags.size == 0 or not np.all((flags == 0) | (flags == 1)):
        raise MeasureError("a flag needs samples of 0 or 1")
    if flags[-1] == 0:
        return None
    low = np.flatnonzero(flags == 0)
    return int(low[-1] + 1) if low.size else 0


def simulate_with_retry(context, deck, name, vectors, max_step, retry=True, until=None):
    """Run a deck; if ngspice stops with "timestep too small" and retry is set, run it once more with a shorter
    step limit. until ends the run early, as in Context.simulate."""
    body, stop, reference = deck(max_step)
    try:
        return context.simulate(name, body, PARENTS, vectors, stop, until=until), reference
    except SimulationError as error:
        if not retry or "timestep too small" not in str(error).lower():
            raise
    body, stop, reference = deck(max_step / STEP_RETRY)
    return context.simulate(f"{name}_retry", body, PARENTS, vectors, stop, until=until), reference


def probed(context, deck, name, vectors, max_step, until=None):
    """A probe run with the reference held low and the pump off finds the divided edges; the run proper
    then starts its reference from them. Both runs are the same until the extra reference edge.
    until ends the run proper early, as in Context.simulate."""
    probe, _ = simulate_with_retry(context, lambda step: deck(None, step), f"{name}_probe", ("v(DIV)",), max_step)
    divided = crossings(probe.data["time"], probe.data["v(div)"], context.vdd / 2)
    if divided.size < 3:
        raise SimulationError(f"probe run {name}: only {divided.size} divided edges by {PROBE_STOP:.3g} s; see {probe.log}")
    # The first edge may be the divider's power-up, so the schedule hangs on the second and third.
    return simulate_with_retry(context, lambda step: deck((divided[1], divided[2]), step), name, vectors, max_step,
                               until=until)


def regular_pair(divided):
    """The first two successive divided edges spaced a reference period apart, or None."""
    for first, second in zip(divided[:-1], divided[1:]):
        if abs((second - first) / PERIOD - 1) <= REGULAR_SPACING:
            return first, second
    return None


def probed_counted(context, deck, name, vectors, max_step):
    """As probed, for a divider that starts from its own operating point: the schedule hangs on the first
    two divided edges a period apart, from a short probe or, failing that, one of PROBE_STOP."""
    for stop, label in ((TRANSISTOR_PROBE_STOP, "probe"), (PROBE_STOP, "probe_long")):
        probe, _ = simulate_with_retry(context, lambda step: deck(None, step, stop), f"{name}_{label}", ("v(DIV)",),
                                       max_step)
        pair = regular_pair(crossings(probe.data["time"], probe.data["v(div)"], context.vdd / 2))
        if pair is not None:
            return simulate_with_retry(context, lambda step: deck(pair, step, stop), name, vectors, max_step,
                                       retry=False)
    raise SimulationError(f"probe run {name}: no two divided edges a period apart by {PROBE_STOP:.3g} s; see {probe.log}")


def settling_run(context, chosen, cycles):
    vectors = ("v(REF)", "v(DIV)", "v(VFINE)", "v(VREG)", "v(xtuning.vref)", "v(BB)", "v(LOCK)", "v(TRIM0)", "v(TRIM1)",
               "v(HELD)", *(f"v({name})" for name in CODE))
    held = start_state(context, chosen, cycles)
    # The run ends where the controller wrapper's HELD rises, one cycle after LOCK has held LOCK_HOLD
    # falling edges, or at its full length.
    run, reference = probed(context, lambda timing, step: settling_deck(context, chosen, cycles, timing, step, held),
                            f"settling{cycles}", vectors, SETTLING_MAX_STEP, until=("v(HELD)", context.vdd / 2))
    data, level = run.data, context.vdd / 2
    time = data["time"]
    references = crossings(time, data["v(ref)"], level)
    divided = crossings(time, data["v(div)"], level)
    first = references[references > reference - PERIOD / 4][0]
    references = references[references >= first - PERIOD / 4]
    locked, details = lock_verdict(references, divided, PERIOD, start=first - PERIOD / 4)
    errors, _ = phase_errors(references, divided, PERIOD)
    np.savetxt(context.folder / "settling_phase_error.txt", np.column_stack([np.arange(errors.size), errors * 1e12]),
               header="reference_cycle phase_error_ps (settling run: behavioural oscillator and divider)", fmt="%.6g")

    # The controller reads BB on the reference's falling edge and moves LOCK there too, so both are
    # read just before each falling edge.
    falling = crossings(time, data["v(ref)"], level, rising=False)
    falling = falling[(falling > first) & (falling < time[-1])] - EDGE
    bits, locks = sampled(time, data["v(bb)"], falling, level), sampled(time, data["v(lock)"], falling, level)
    changes = sign_changes(bits, DETECTOR_CYCLES)
    since = held_since(locks)
    lock_held = since is not None and since <= falling.size - LOCK_HOLD
    codes = sum(sampled(time, data[f"v(code{bit})"], falling, level) << bit for bit in range(9))
    np.savetxt(context.folder / "settling_controls.txt", np.column_stack([np.arange(codes.size), codes, bits, locks]),
               header="reference_cycle code bb lock (settling run, read before each reference falling edge)", fmt="%d")
    trims = sampled(time, data["v(trim0)"], falling, level) + 2 * sampled(time, data["v(trim1)"], falling, level)
    check_trims(trims, chosen["trim"])
    locked = locked and lock_held and changes >= SIGN_CHANGES and abs(details["offset_ps"]) <= MEDIAN_LIMIT * 1e12
    return run, {"settling_locked": int(locked), "settling_lock_cycle": -1 if since is None else since,
                 "settling_code_end": int(codes[-1]), "settling_code_low": int(codes.min()),
                 "settling_code_high": int(codes.max()),
                 "settling_lock_held": int(lock_held), "settling_sign_changes": changes,
                 "settling_start_error_ps": errors[0] * 1e12, "settling_offset_ps": details["offset_ps"],
                 "settling_spread_ps": details["spread_ps"], "settling_slips": details["slips"],
                 "settling_frequency_error_ppm": details["frequency_error_ppm"],
                 "settling_cpu_seconds": run.seconds, "settling_timepoints": run.points}


# TRANSISTOR RUN
def divider_state(context, ckdiv):
    """The divider's nodes, and DIV, DIV8 and the counter's input, at their own operating point with CKDIV
    held at the ring instant's value. Without them the whole loop's operating point at ss fell through
    gmin stepping to source stepping, 27 minutes a run; the divider alone takes one second."""
    body = f"""
Vdd VDD 0 {{vdd}}
Vck CKDIV 0 {ckdiv:.6g}
xdivider VDD 0 CKDIV DIV8 DIV divider16
xcounter 0 VDD DIV8 DIV8B INVx1_ASAP7_75t_R
.option chgtol=1e-16
.tran 1p 1p
"""
    name = "divider_start"
    values = start_point(context, name, body, ("analog/divider16.sp",))
    held = {f"xanalog.xclock.{node}": value for node, value in values.items()
            if node.startswith("xdivider.") and "#" not in node}
    held |= {node: values[node] for node in ("div", "div8", "div8b") if node in values}
    if len(held) < 20 or "div" not in held:
        raise SimulationError(f"start run {name}: {len(held)} divider nodes read")
    return held


def transistor_deck(context, chosen, cycles, timing, max_step, divider, probe_stop=TRANSISTOR_PROBE_STOP):
    extra, edges, enable, stop = timed(timing, cycles, 0.0, STEP_CYCLE, PHASE_STEP * PERIOD, probe_stop)
    reference = None if edges is None else edges[0]
    band, code = chosen["band"], chosen["code"]
    clock = clock_nodes(chosen["state"]["nodes"], "xanalog.xclock.")
    thermometer = [band <= line for line in range(7)]
    body = f"""
{drivers(context, extra, edges, enable)}
* LOGIC
{logic(context, band, code)}
* The controller holds BAND at the preset while it tracks. Its lines are driven here as it drives
* them, since d_cosim outputs read 0 until the logic's first step, which would drop every band capacitor.
{static_lines(thermometer, BAND)}

* ANALOG
xanalog VDD 0 REF EN PUMP_EN TRIM0 TRIM1 {' '.join(BAND)} {' '.join(THERMOMETER)} {' '.join(BINARY)}
+ BB DIV DIV8 CK0 CK90 CK180 CK270 rivclk_analog

* LOADS
* The serializer's clock load, 20 fF a phase, and the counters' input on DIV8.
Cload0 CK0 0 20f
Cload90 CK90 0 20f
Cload180 CK180 0 20f
Cload270 CK270 0 20f
xcounter 0 DRIVE DIV8 DIV8B INVx1_ASAP7_75t_R

* START
* The loop starts running: the slow part at its own operating point with the ring's mean current as
* its load, and every node of the ring and its buffers from one instant of the ring bench at that
* operating point's VREG and VFINE ({chosen['state']['hz'] / 1e9:.5g} GHz, {chosen['state']['instant'] * 1e9:.3g} ns
* into that run). With every such node held, the operating point only fills in the rest, such as the
* models' internal nodes, which a start with uic would take from 0 V and so kick the DAC's bias.
{start_values(chosen['start'], 'xanalog.')}
{chr(10).join(f".ic v({node})={value:.6g}" for node, value in clock.items())}
* The divider from its own operating point at the instant's CKDIV.
{chr(10).join(f".ic v({node})={value:.6g}" for node, value in divider.items())}
* At the default reltol the ff run stopped with "timestep too small" at 90.3 ns of 92.3 (design note on the
* loop time step); every node is held at the start, so the operating point keeps at the tight tolerance.
.option reltol={RELTOL:g} klu
{trtol_lines(TRANSISTOR_TRTOL)}
.tran 1p {stop:.6e} 0 {max_step:.3e}
"""
    return body, stop, reference


def trtol_lines(trtol):
    """Control lines that set trtol for a circuit with XSPICE devices, run before the deck's own control block."""
    if isinstance(trtol, bool) or not (isinstance(trtol, (int, float)) and np.isfinite(trtol) and 1 <= trtol <= 20):
        raise ValueError(f"trtol {trtol!r} outside 1 to 20")
    return f".control\nset xtrtol={trtol:g}\n.endc"


def check_trtol(log, trtol):
    """The run's log shows ngspice using trtol for its XSPICE devices; a run at any other trtol is not the one
    this bench describes."""
    text = Path(log).read_text(errors="replace") if Path(log).exists() else ""
    found = re.findall(rf"(?m)^(?:Override|Reducing) trtol to ({NUMBER}) for xspice 'A' devices\s*$", text)
    if len(found) != 1 or float(found[0]) != trtol:
        raise SimulationError(f"{log}: trtol for XSPICE devices {found or 'not reported'}, {trtol:g} expected")


def count_ratio(outputs, divided):
    """Output periods per divided period, from the output's phase in whole and fractional periods at the
    first and last divided edge. The pump's kicks make single output periods uneven after a large step,
    so a ratio of median periods reads a few per mille low."""
    outputs, divided = np.asarray(outputs, dtype=float), np.asarray(divided, dtype=float)
    if divided.size < 2 or outputs.size < 2 or np.any(np.diff(outputs) <= 0) or np.any(np.diff(divided) <= 0):
        raise MeasureError("a count needs rising output edges and two or more divided edges, in order")
    if divided[0] < outputs[0] or divided[-1] > outputs[-1]:
        raise MeasureError("the divided edges lie outside the output edges")
    phase = np.interp(divided, outputs, np.arange(outputs.size))
    return float((phase[-1] - phase[0]) / (divided.size - 1))


def period_mean(time, values, edges, index):
    """Mean of a signal over the reference period that starts at edges[index]."""
    return time_average(time, values, edges[index], edges[index + 1])


def transistor_run(context, chosen, cycles):
    """Whole loop on transistors, started running, from the start error."""
    vectors = ("v(REF)", "v(DIV)", "i(Vdd)", "v(CK0)", "v(CK90)", "v(CK180)", "v(CK270)", "v(xanalog.vfine)",
               "v(xanalog.vreg)", "v(PUMP_EN)", "v(BB)")
    clock = clock_nodes(chosen["state"]["nodes"], "xanalog.xclock.")
    if "xanalog.xclock.ckdiv" not in clock:
        raise SimulationError("ring state lacks CKDIV")
    divider = divider_state(context, clock["xanalog.xclock.ckdiv"])
    run, reference = probed_counted(context, lambda timing, step, stop: transistor_deck(context, chosen, cycles, timing,
                                                                                        step, divider, stop),
                                    f"transistor{cycles}", vectors, TRANSISTOR_MAX_STEP)
    check_trtol(run.log, TRANSISTOR_TRTOL)
    data, level = run.data, context.vdd / 2
    time = data["time"]
    references = crossings(time, data["v(ref)"], level)
    references = references[references >= reference - PERIOD / 4]
    divided = crossings(time, data["v(div)"], level)
    errors, slips = phase_errors(references, divided, PERIOD)
    np.savetxt(context.folder / "transistor_phase_error.txt", np.column_stack([np.arange(errors.size), errors * 1e12]),
               header="reference_cycle phase_error_ps (transistor run)", fmt="%.6g")

    if errors.size <= STEP_CYCLE + CORRECTION_CYCLES:
        raise SimulationError(f"transistor run: only {errors.size} reference cycles met divided edges")
    if crossings(time, data["v(pump_en)"], level).size == 0:
        raise SimulationError("transistor run: the pump enable never rose")

    # Offset the preset leaves: the ring's own periods from start-up to the step, the cycles in lock included.
    before = crossings(time, data["v(ck0)"], level)
    before = before[(before > START_SKIP) & (before < references[STEP_CYCLE])]
    if before.size < 9:
        raise SimulationError(f"transistor run: only {before.size} output edges before the step")
    start_hz = (before.size - 1) / (before[-1] - before[0])

    # Count: one divided edge per reference cycle, and 16 output periods per divided period.
    window = (references[-8], time[-1])
    inside = time >= window[0]
    edges = [crossings(time[inside], data[f"v(ck{phase})"][inside], level) for phase in (0, 90, 180, 270)]
    output_period = float(np.median(np.diff(edges[0])))
    ratio = count_ratio(crossings(time, data["v(ck0)"], level), divided[divided >= window[0]])
    count_ok = slips == 0 and abs(ratio - RATIO) <= COUNT_TOLERANCE

    # Correction: after the step the pump first pulls VFINE the way that cuts the error, against its mean
    # over the cycle before, and ten cycles on the error has shrunk. Settling is the settling run's part.
    stepped = references[STEP_CYCLE]
    vfine = data["v(xanalog.vfine)"]
    vfine_move = time_average(time, vfine, stepped, stepped + 2 * PERIOD) - time_average(time, vfine, stepped - PERIOD, stepped)
    step_error, error10 = errors[STEP_CYCLE], errors[STEP_CYCLE + CORRECTION_CYCLES]
    right_way = vfine_move < 0 if step_error > 0 else vfine_move > 0
    correction_ok = right_way and abs(error10) <= CORRECTION_SHARE * abs(step_error)

    # VREG over the run: its mean in the first and the last reference period.
    vreg = data["v(xanalog.vreg)"]
    first_vreg, last_vreg = period_mean(time, vreg, references, 0), period_mean(time, vreg, references, -2)

    spacing = quadrature_spacing(edges, output_period)
    power = average_power(time, data["i(vdd)"], context.vdd, *window)
    return run, {
        "transistor_count_ok": int(count_ok), "transistor_correction_ok": int(correction_ok),
        "transistor_start_offset_ppm": (start_hz / TARGET_HZ - 1) * 1e6,
        "transistor_start_error_ps": errors[0] * 1e12, "transistor_before_step_error_ps": errors[STEP_CYCLE - 1] * 1e12,
        "transistor_step_error_ps": step_error * 1e12, "transistor_error10_ps": error10 * 1e12,
        "transistor_slips": slips, "transistor_ratio": ratio, "transistor_vfine_move_mv": vfine_move * 1e3,
        "vreg_start_mv": (first_vreg - chosen["start"]["vreg"]) * 1e3, "vreg_drift_mv": (last_vreg - first_vreg) * 1e3,
        "output_ghz": 1e-9 / output_period, "power_mw": power * 1e3,
        "quadrature_min_deg": spacing[0], "quadrature_max_deg": spacing[1],
        "transistor_cpu_seconds": run.seconds, "transistor_timepoints": run.points,
        "cpu_ms_per_point": 1e3 * run.seconds / max(run.points, 1)}, errors


# MODEL COMPARISON
def model_fits(context, chosen):
    """The model's parameters from block runs at this corner, as bench blocks measures them, with the ring's
    load at the preset; the ring's points are bench blocks' own, at the reset band's load."""
    state = chosen["state"]
    return model.write_parameters(context.folder / "model_parameters.txt",
                                  fits.model_parameters(context, state["vreg"] / state["amperes"],
                                                        window_load=reach_load(context)))


def model_comparison(context, chosen, parameters, offset, errors):
    """The model from the transistor run's own start: its preset, its measured frequency offset before the
    step and its phase error at the first cycle, then the same step at the same cycle."""
    step = PHASE_STEP * PERIOD
    trajectory = model.preset_trajectory(context.folder / "model", parameters, REFERENCE_HZ, chosen["band"],
                                         chosen["code"], chosen["trim"], chosen["start"]["vreg"], chosen["start"]["vfine"],
                                         offset, errors[0], STEP_CYCLE, step, errors.size)
    np.savetxt(context.folder / "model_phase_error.txt",
               np.column_stack([np.arange(trajectory.size), trajectory * 1e12]),
               header="reference_cycle phase_error_ps (model, from the transistor run's start)", fmt="%.6g")
    return {"model_error_pct": model_error_pct(trajectory, errors, step=STEP_CYCLE),
            "model_start_error_ps": errors[0] * 1e12, "model_end_error_ps": trajectory[-1] * 1e12}


def simulator_cost(folder):
    """CPU seconds and the number of runs, ngspice and model, over every run in a bench folder and the
    folders under it, from the cost files that each run writes."""
    costs = [read_cost(path)[0] for path in sorted(Path(folder).rglob("*.cost"))]
    if not costs:
        raise SimulationError(f"no run with a cost file in {folder}")
    return sum(costs), len(costs)


def stop_time(log):
    """The time at which ngspice stopped with "timestep too small", from its log, or None."""
    log = Path(log)
    found = re.search(rf"Timestep too small; time = ({NUMBER})", log.read_text(errors="replace")) if log.exists() else None
    return float(found[1]) if found else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=TRANSISTOR_CYCLES, help="reference cycles of the transistor run")
    parser.add_argument("--transistor-only", action="store_true", help="skip the settling run (cost measurement)")
    arguments = parser.parse_args()
    context = Context.from_environment()

    chosen = preset(context, table_trim)
    state = chosen["state"]
    values = {"preset_band": chosen["band"], "preset_code": chosen["code"], "preset_trim": chosen["trim"],
              "preset_vreg_v": chosen["start"]["vreg"], "preset_vfine_v": chosen["start"]["vfine"],
              "preset_ring_ghz": state["hz"] / 1e9, "preset_error_pct": chosen["error"] * 100,
              "ring_current_ma": state["amperes"] * 1e3,
              "kreg_ghz_per_v": chosen["fit"]["kreg"] / 1e9, "kf_ghz_per_v": chosen["fit"]["kf"] / 1e9,
              "dac_vreg_low_v": chosen["dac_low"], "dac_vreg_high_v": chosen["dac_high"],
              "reach_vreg_low_v": chosen["window"][0], "reach_vreg_high_v": chosen["window"][1],
              "vbias_v": chosen["vbias"]}
    if arguments.transistor_only:
        values |= transistor_run(context, chosen, arguments.cycles)[1]
    else:
        # The settling run, the transistor run and the model's block runs share nothing but the preset, so
        # they run side by side, each in a folder of its own and each one ngspice process on one thread.
        side, fitting = (dataclasses.replace(context, folder=context.folder / name) for name in ("transistor", "model"))
        side.folder.mkdir(exist_ok=True)
        fitting.folder.mkdir(exist_ok=True)
        with ThreadPoolExecutor(max_workers=3) as pool:
            settling = pool.submit(settling_run, context, chosen, SETTLING_CYCLES)
            measured = pool.submit(transistor_run, side, chosen, arguments.cycles)
            fitted = pool.submit(model_fits, fitting, chosen)
        _, transistor, errors = measured.result()
        values |= transistor
        # A model that fails prints no model_error_pct, and its row fails; the run's figures still stand.
        # The reason goes into the run folder, since any line but a figure would void every row.
        try:
            values |= model_comparison(side, chosen, fitted.result(), transistor["transistor_start_offset_ppm"] * 1e-6,
                                       errors)
        except (SimulationError, MeasureError) as error:
            (context.folder / "model_failure.txt").write_text(f"{error}\n")
        try:
            values |= settling.result()[1]
        except (SimulationError, MeasureError) as error:
            # The transistor run's figures stand; with no settling figures the lock rows have no figure.
            # signoff takes any other line the bench prints as an error of every row, so the reason goes
            # into the run folder and the stop out as a figure.
            (context.folder / "settling_failure.txt").write_text(f"{error}\n")
            retried = context.folder / f"settling{SETTLING_CYCLES}_retry.log"
            stop = stop_time(retried if retried.exists() else context.folder / f"settling{SETTLING_CYCLES}.log")
            if stop is not None:
                values["settling_stop_ns"] = stop * 1e9
        else:
            values["locked"] = int(values["settling_locked"] and values["transistor_count_ok"]
                                   and values["transistor_correction_ok"])
    values["bench_cpu_seconds"], values["bench_runs"] = simulator_cost(context.folder)
    figures(values)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"loop bench: {error}")
