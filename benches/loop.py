import argparse
import re

import numpy as np

from benches import cosim, ring
from benches.measure import (MeasureError, average_power, crossings, lock_verdict, phase_errors,
                             quadrature_spacing)
from benches.spice import NUMBER, Context, SimulationError, figures

# OPERATING POINT
REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 16
TARGET_HZ = REFERENCE_HZ * RATIO
VREG_WINDOW = (0.505, 0.605)
VBIAS_NOMINAL = 0.35
TRIM_STEPS = (0.75, 1.0, 1.25, 1.5)   # pump current of TRIM1:TRIM0 = 00, 01, 10, 11, share of nominal
ICP_RP = 0.15              # nominal Icp*Rp in volts
KFIR_TARGET = 0.65e9       # Kf*Icp*Rp the pump trim aims at, for a 6.5 MHz crossover

# RUNS
SETTLING_CYCLES = 200
TRANSISTOR_CYCLES = 20
PHASE_ERROR = 0.1          # start error, share of the reference period; the divided clock lags
EDGE = 20e-12              # reference source edges
SETTLING_MAX_STEP = 20e-12
# A run that stops with "timestep too small" is run again with the step limit divided by this, once.
STEP_RETRY = 4
TRANSISTOR_MAX_STEP = 2e-12
PROBE_STOP = 14e-9         # long enough for three divided edges after the ring starts

# TRANSISTOR RUN CRITERIA
COUNT_TOLERANCE = 0.01     # output periods per divided period, against 16
CORRECTION_SHARE = 0.5     # share of the start error left after CORRECTION_CYCLES, at most
CORRECTION_CYCLES = 10     # the specification's ten cycles on transistors

PARENTS = ("analog/vco_ring.sp", "analog/divider16.sp", "analog/rivclk_tuning.sp", "analog/rivclk_clock.sp",
           "analog/rivclk_analog.sp")
THERMOMETER = [f"THERM{index}" for index in range(31)]
BINARY = [f"BIN{index}" for index in range(4)]
BAND = [f"B{index}" for index in range(7)]
TUNING_PORTS = f"REF DIV EN PUMP_EN TRIM0 TRIM1 {' '.join(THERMOMETER)} {' '.join(BINARY)} BB VFINE VREG"


def code_lines(code):
    coarse, fine = code >> 4, code & 15
    return [coarse > index for index in range(31)], [bool(fine >> bit & 1) for bit in range(4)]


def static_lines(values, names):
    return "\n".join(f"V{name.lower()} {name} 0 " + ("{vdd}" if value else "0") for name, value in zip(names, values))


# PRESET
def band_reach(context, band, window, vbias):
    return tuple(ring.frequency(context, band, vreg, vbias, f"preset_band{band}_{label}")[0] * 1e9
                 for vreg, label in zip(window, ("low", "high")))


def vreg_reach(context):
    """VREG at DAC codes 0 and 511, through bias, DAC and regulator, with the ring's load at mid-window,
    and VBIAS, where VFINE rests when the pump is idle."""
    middle = sum(VREG_WINDOW) / 2
    _, current = ring.frequency(context, 4, middle, VBIAS_NOMINAL, "reach_load")
    low, high = (slow_part(context, code, middle / current, f"reach_code{code}") for code in (0, 511))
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


def fit_oscillator(context, band, vreg, vbias):
    """Frequency and supply current of the transistor ring near the preset, as straight lines in VREG and VFINE."""
    points = [(vreg, vbias), (vreg - 0.01, vbias), (vreg + 0.01, vbias), (vreg, vbias - 0.1), (vreg, vbias + 0.1)]
    runs = [ring.frequency(context, band, supply, fine, f"fit{index}") for index, (supply, fine) in enumerate(points)]
    (f0, i0), (f_low, i_low), (f_high, i_high), (f_fine_low, _), (f_fine_high, _) = runs
    return {"vreg": vreg, "vfine": vbias, "hz": f0 * 1e9, "amperes": i0,
            "kreg": (f_high - f_low) * 1e9 / 0.02, "kf": (f_fine_low - f_fine_high) * 1e9 / 0.2,
            "siemens": (i_high - i_low) / 0.02}


def trim_lines(trim):
    """TRIM0 and TRIM1 levels for a trim code 0..3."""
    return trim & 1, trim >> 1 & 1


def choose_trim(kf):
    """The pump trim whose Kf*Icp*Rp comes nearest the target, as the controller's table will choose it."""
    return min(range(4), key=lambda code: abs(kf * ICP_RP * TRIM_STEPS[code] - KFIR_TARGET))


def slow_part(context, code, load_ohm, name, trim=1):
    """Operating point of rivclk_tuning at one DAC code, with the ring as a resistive load and the pump idle.

    The ring's latched stages defeat a DC solution of the whole loop, so this operating point, taken
    with the net names of rivclk_tuning, gives the loop runs their initial conditions.
    """
    thermometer, binary = code_lines(code)
    body = f"""
Vdd VDD 0 {{vdd}}
Ven EN 0 {{vdd}}
Vpump_en PUMP_EN 0 0
Vtrim0 TRIM0 0 {'{vdd}' if trim_lines(trim)[0] else 0}
Vtrim1 TRIM1 0 {'{vdd}' if trim_lines(trim)[1] else 0}
Vref REF 0 0
Vdiv DIV 0 0
xtuning VDD 0 {TUNING_PORTS} rivclk_tuning
Rring VREG 0 {load_ohm:.6g}
{static_lines(thermometer, THERMOMETER)}
{static_lines(binary, BINARY)}
.op
"""
    run = context.simulate(name, body, parents=PARENTS, commands=("print all",))
    nodes = {}
    for node, value in re.findall(rf"(?m)^\s*([a-z][\w.]*)\s*=\s*({NUMBER})\s*$", run.log.read_text(errors="replace")):
        if node not in ("ref", "div") and not node.startswith("v(") and "#" not in node:
            nodes[node] = float(value)
    for needed in ("vdd", "vreg", "vfine", "xtuning.vref", "xtuning.vbias"):
        if needed not in nodes:
            raise SimulationError(f"{name}: no operating point for {needed}; see {run.log}")
    return nodes


def choose_code(context, vreg, load_ohm, trim):
    """The DAC code for a VREG, and the operating point of the slow part there."""
    low = slow_part(context, 0, load_ohm, "preset_code0")["vreg"]
    high = slow_part(context, 511, load_ohm, "preset_code511")["vreg"]
    code = int(round((vreg - low) / (high - low) * 511))
    if not 0 <= code <= 511:
        raise SimulationError(f"VREG {vreg:.4f} V lies outside the DAC's reach {low:.4f}..{high:.4f} V")
    return code, slow_part(context, code, load_ohm, "preset_operating_point", trim), low, high


# DECK PARTS
def schedule(first, second):
    """Reference edges and pump enable around the first two divided edges of a run.

    An extra reference edge between them resets whatever the detector latched at start-up, with the pump
    still off. The pump then turns on, and the reference edges proper lead the divided edges from the
    second one on by the start error, so the detector pairs each divided edge with the edge before it.
    """
    if second - first < PERIOD / 2:
        raise SimulationError(f"divided edges at {first:.4g} and {second:.4g} s are too close to schedule the start")
    extra = first + 0.25 * (second - first)
    enable = first + 0.6 * (second - first)
    return extra, enable, second - PHASE_ERROR * PERIOD


def reference_source(extra, start, cycles, vdd):
    edges = [extra] + [start + cycle * PERIOD for cycle in range(cycles + 1)]
    points = [(0.0, 0.0)]
    for rise in edges:
        width = PERIOD / 4 if rise == extra else PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (rise + width - EDGE / 2, vdd),
                   (rise + width + EDGE / 2, 0.0)]
    return " ".join(f"{when:.6e} {level:g}" for when, level in points)


def drivers(context, extra, start, enable, cycles, trim):
    """Reference through kit inverters, and the static control lines through a cell-like resistance."""
    if extra is None:
        source = "Vsource SOURCE 0 0"
        pump = "Vpump_en PUMP_ENABLE 0 0"
    else:
        source = f"Vsource SOURCE 0 PWL({reference_source(extra, start, cycles, context.vdd)})"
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
Rpump_en PUMP_ENABLE PUMP_EN 1k
Ren EN DRIVE 1k
Rtrim0 TRIM0 {'DRIVE' if trim_lines(trim)[0] else '0'} 1k
Rtrim1 TRIM1 {'DRIVE' if trim_lines(trim)[1] else '0'} 1k
xcontroller 0 DRIVE BB BBB INVx1_ASAP7_75t_R
"""


def logic(context, band, code, with_band):
    """The integral path's RTL in d_cosim; its outputs reach the analog inputs through a cell-like resistance."""
    vvp = cosim.build(context.folder, code, band)
    lines = cosim.instance(vvp, "REF", "BB", [f"L{name}" for name in THERMOMETER], [f"L{name}" for name in BINARY],
                           [f"L{name}" for name in BAND], context.vdd)
    lines += "\n" + "\n".join(f"Rout_{name.lower()} L{name} {name} 1k" for name in THERMOMETER + BINARY)
    if with_band:
        lines += "\n" + "\n".join(f"Rout_{name.lower()} L{name} {name} 1k" for name in BAND)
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
def timed(timing, cycles):
    """Reference, pump enable and end of a run; with no timing, a probe run with the reference held low."""
    if timing is None:
        return None, None, None, PROBE_STOP
    extra, enable, reference = schedule(*timing)
    return extra, enable, reference, reference + (cycles + 0.5) * PERIOD


def settling_deck(context, band, code, trim, start, fit, cycles, timing, max_step):
    """The loop with a behavioural oscillator and divider fitted to the ring bench at this corner.

    Everything else is transistors: bias, detector, pump, sampler, DAC and regulator, with the RTL.
    """
    extra, enable, reference, stop = timed(timing, cycles)
    wires = "\n".join(f"Cw_{name.lower()} {name} 0 {{1f*wires}}" for name in
                      ["REF", "DIV", "BB", "VFINE", "VREG", "EN", "PUMP_EN", "TRIM0", "TRIM1"] + THERMOMETER + BINARY)
    body = f"""
{drivers(context, extra, reference, enable, cycles, trim)}
* LOGIC
{logic(context, band, code, False)}

* TUNING
xtuning VDD 0 {TUNING_PORTS} rivclk_tuning
{wires}

* BEHAVIOURAL OSCILLATOR AND DIVIDER
* Fitted at this corner: {fit['hz'] / 1e9:.5g} GHz at VREG {fit['vreg']:.4f} V and VFINE {fit['vfine']:.3f} V,
* Kreg {fit['kreg'] / 1e9:.4g} GHz/V, Kf {fit['kf'] / 1e9:.4g} GHz/V (raising VFINE lowers the frequency).
Bcontrol CONTROL 0 V = ({fit['hz']:.8g} + {fit['kreg']:.8g}*(v(VREG)-{fit['vreg']:.6f}) - {fit['kf']:.8g}*(v(VFINE)-{fit['vfine']:.6f}))/{RATIO * 1e9:g}
aoscillator CONTROL DIVIDED oscillator
.model oscillator d_osc(cntl_array=[0.01 1] freq_array=[1e7 1e9] duty_cycle=0.5 init_phase=90 rise_delay=1e-12 fall_delay=1e-12)
adivider [DIVIDED] [DIVRAW] divider_bridge
* The bridge's edges are slow on purpose, so that long steps stay clean at the divided edges.
* The two kit inverters behind it restore a sharp edge.
.model divider_bridge dac_bridge(out_low=0 out_high={context.vdd:g} out_undef={context.vdd / 2:g} t_rise=100p t_fall=100p)
xdivider1 0 DRIVE DIVRAW DIVB INVx1_ASAP7_75t_R
xdivider2 0 DRIVE DIVB DIV INVx1_ASAP7_75t_R
* The ring's supply current, fitted as a conductance around the preset.
Gring VREG 0 VREG 0 {fit['siemens']:.6g}
Iring VREG 0 {fit['amperes'] - fit['siemens'] * fit['vreg']:.6g}

* START
{initial_conditions(start, '')}
* The default charge tolerance (10 fC) lets the step grow across the sampler's regeneration, where
* Newton then fails for good ("timestep too small"). 0.1 fC keeps the small latch nodes in the error control.
.option chgtol=1e-16
.tran 1p {stop:.6e} 0 {max_step:.3e}
"""
    return body, stop, reference


def simulate_with_retry(context, deck, name, vectors, max_step):
    """Run a deck; if ngspice stops with "timestep too small", run it once more with a shorter step limit."""
    body, stop, reference = deck(max_step)
    try:
        return context.simulate(name, body, PARENTS, vectors, stop), reference
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    body, stop, reference = deck(max_step / STEP_RETRY)
    return context.simulate(f"{name}_retry", body, PARENTS, vectors, stop), reference


def probed(context, deck, name, vectors, max_step):
    """A probe run with the reference held low and the pump off finds the divided edges; the run proper
    then starts its reference from them. Both runs are the same until the extra reference edge."""
    probe, _ = simulate_with_retry(context, lambda step: deck(None, step), f"{name}_probe", ("v(DIV)",), max_step)
    stop = PROBE_STOP
    divided = crossings(probe.data["time"], probe.data["v(div)"], context.vdd / 2)
    if divided.size < 3:
        raise SimulationError(f"probe run {name}: only {divided.size} divided edges by {stop:.3g} s; see {probe.log}")
    # The first edge may be the divider's power-up, so the schedule hangs on the second and third.
    return simulate_with_retry(context, lambda step: deck((divided[1], divided[2]), step), name, vectors, max_step)


def settling_run(context, band, code, trim, start, fit, cycles):
    run, reference = probed(context, lambda timing, step: settling_deck(context, band, code, trim, start, fit, cycles,
                                                                        timing, step),
                            f"settling{cycles}", ("v(REF)", "v(DIV)", "v(VFINE)", "v(VREG)", "v(xtuning.vref)",
                                                  "v(BB)"), SETTLING_MAX_STEP)
    data, level = run.data, context.vdd / 2
    references = crossings(data["time"], data["v(ref)"], level)
    divided = crossings(data["time"], data["v(div)"], level)
    first = references[references > reference - PERIOD / 4][0]
    locked, details = lock_verdict(references[references >= first - PERIOD / 4], divided, PERIOD, start=first - PERIOD / 4)
    errors, _ = phase_errors(references[references >= first - PERIOD / 4], divided, PERIOD)
    np.savetxt(context.folder / "settling_phase_error.txt", np.column_stack([np.arange(errors.size), errors * 1e12]),
               header="reference_cycle phase_error_ps (settling run: behavioural oscillator and divider)", fmt="%.6g")
    return run, {"settling_locked": int(locked), "settling_start_error_ps": errors[0] * 1e12,
                 "settling_offset_ps": details["offset_ps"], "settling_spread_ps": details["spread_ps"],
                 "settling_slips": details["slips"], "settling_frequency_error_ppm": details["frequency_error_ppm"],
                 "settling_cpu_seconds": run.seconds, "settling_timepoints": run.points}


# TRANSISTOR RUN
def transistor_deck(context, band, code, trim, start, cycles, timing, max_step):
    extra, enable, reference, stop = timed(timing, cycles)
    ring_start = "\n".join(f".ic v(xanalog.xclock.p{phase})={start['vreg'] if phase < 4 else 0:.6g}" for phase in range(8))
    body = f"""
{drivers(context, extra, reference, enable, cycles, trim)}
* LOGIC
{logic(context, band, code, True)}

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
* The ring's latched stages leave the operating point of the whole loop undecided (at ff it does not
* converge at all), so the run starts with uic: the slow part at its own operating point with the ring
* as a resistive load, and the ring with one stage in conflict so that a single wave runs round it.
{start_values(start, 'xanalog.')}
{ring_start}
.tran 1p {stop:.6e} 0 {max_step:.3e} uic
"""
    return body, stop, reference


def transistor_run(context, band, code, trim, start, cycles):
    """Whole loop on transistors from the start error."""
    vectors = ("v(REF)", "v(DIV)", "i(Vdd)", "v(CK0)", "v(CK90)", "v(CK180)", "v(CK270)", "v(xanalog.vfine)", "v(BB)")
    run, reference = probed(context, lambda timing, step: transistor_deck(context, band, code, trim, start, cycles,
                                                                          timing, step),
                            f"transistor{cycles}", vectors, TRANSISTOR_MAX_STEP)
    data, level = run.data, context.vdd / 2
    time = data["time"]
    references = crossings(time, data["v(ref)"], level)
    references = references[references >= reference - PERIOD / 4]
    divided = crossings(time, data["v(div)"], level)
    errors, slips = phase_errors(references, divided, PERIOD)
    np.savetxt(context.folder / "transistor_phase_error.txt", np.column_stack([np.arange(errors.size), errors * 1e12]),
               header="reference_cycle phase_error_ps (transistor run)", fmt="%.6g")

    # Count: one divided edge per reference cycle, and 16 output periods per divided period.
    window = (references[-8], time[-1])
    inside = time >= window[0]
    edges = [crossings(time[inside], data[f"v(ck{phase})"][inside], level) for phase in (0, 90, 180, 270)]
    output_period = float(np.median(np.diff(edges[0])))
    divided_period = float(np.median(np.diff(divided[divided >= window[0] - PERIOD])))
    ratio = divided_period / output_period
    count_ok = slips == 0 and abs(ratio - RATIO) <= COUNT_TOLERANCE

    # Correction: the pump first pulls VFINE the way that cuts the error, and ten cycles on the error has
    # shrunk. Settling is the settling run's part; later cycles serve the model comparison.
    first_cycles = (time >= references[0]) & (time <= references[0] + 2 * PERIOD)
    vfine_move = float(np.mean(data["v(xanalog.vfine)"][first_cycles]) - start["vfine"])
    right_way = vfine_move < 0 if errors[0] > 0 else vfine_move > 0
    if errors.size <= CORRECTION_CYCLES:
        raise SimulationError(f"transistor run: only {errors.size} reference cycles met divided edges")
    correction_ok = right_way and abs(errors[CORRECTION_CYCLES]) <= CORRECTION_SHARE * abs(errors[0])

    spacing = quadrature_spacing(edges, output_period)
    power = average_power(time, data["i(vdd)"], context.vdd, *window)
    return run, {
        "transistor_count_ok": int(count_ok), "transistor_correction_ok": int(correction_ok),
        "transistor_start_error_ps": errors[0] * 1e12, "transistor_error10_ps": errors[CORRECTION_CYCLES] * 1e12,
        "transistor_end_error_ps": errors[-1] * 1e12,
        "transistor_slips": slips, "transistor_ratio": ratio, "transistor_vfine_move_mv": vfine_move * 1e3,
        "output_ghz": 1e-9 / output_period, "power_mw": power * 1e3,
        "quadrature_min_deg": spacing[0], "quadrature_max_deg": spacing[1],
        "transistor_cpu_seconds": run.seconds, "transistor_timepoints": run.points,
        "cpu_ms_per_point": 1e3 * run.seconds / max(run.points, 1)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=TRANSISTOR_CYCLES, help="reference cycles of the transistor run")
    parser.add_argument("--transistor-only", action="store_true", help="skip the settling run (cost measurement)")
    arguments = parser.parse_args()
    context = Context.from_environment()

    # The ring is preset at VFINE = VBIAS of this corner, where the idle pump leaves it.
    window, vbias = vreg_reach(context)
    band, vreg = choose_band(context, window, vbias)
    fit = fit_oscillator(context, band, vreg, vbias)
    trim = choose_trim(fit["kf"])
    code, start, low, high = choose_code(context, vreg, vreg / fit["amperes"], trim)
    values = {"preset_band": band, "preset_code": code, "preset_trim": trim, "preset_vreg_v": vreg, "preset_ring_ghz": fit["hz"] / 1e9,
              "kreg_ghz_per_v": fit["kreg"] / 1e9, "kf_ghz_per_v": fit["kf"] / 1e9,
              "dac_vreg_low_v": low, "dac_vreg_high_v": high, "reach_vreg_low_v": window[0],
              "reach_vreg_high_v": window[1], "vbias_v": vbias}
    if not arguments.transistor_only:
        values |= settling_run(context, band, code, trim, start, fit, SETTLING_CYCLES)[1]
    values |= transistor_run(context, band, code, trim, start, arguments.cycles)[1]
    if not arguments.transistor_only:
        values["locked"] = int(values["settling_locked"] and values["transistor_count_ok"]
                               and values["transistor_correction_ok"])
    figures(values)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"loop bench: {error}")
