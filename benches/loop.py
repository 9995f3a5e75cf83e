import argparse
import numpy as np

from benches import cosim, ring
from benches.measure import crossings, lock_verdict, average_power, quadrature_spacing, phase_errors
from benches.spice import Context, SimulationError, figures

# OPERATING POINT
REFERENCE_HZ = 250e6
RATIO = 16
TARGET_HZ = REFERENCE_HZ * RATIO
VREG_WINDOW = (0.505, 0.605)
VBIAS_NOMINAL = 0.35
CYCLES = 200
STEP_CYCLE = 60          # reference cycle of the phase step
STEP_SHARE = 0.1         # phase step, share of the reference period
EDGE = 20e-12            # reference source edges
MAX_STEP = 2e-12         # transient time step limit

PARENTS = ("analog/vco_ring.sp", "analog/divider16.sp", "analog/rivclk_analog.sp")
THERMOMETER = [f"THERM{index}" for index in range(31)]
BINARY = [f"BIN{index}" for index in range(4)]
BAND = [f"B{index}" for index in range(7)]


def band_lines(band):
    """Line Bk switches capacitor k in when band <= k, so band 7 is the fastest."""
    return [band <= index for index in range(7)]


def code_lines(code):
    coarse, fine = code >> 4, code & 15
    return [coarse > index for index in range(31)], [bool(fine >> bit & 1) for bit in range(4)]


# PRESET
def choose_band(context):
    """The band whose VREG for the target sits nearest the middle of the window, and that VREG."""
    middle, found = sum(VREG_WINDOW) / 2, []
    for band in range(8):
        low = ring.frequency(context, band, VREG_WINDOW[0], VBIAS_NOMINAL, f"preset_band{band}_low")[0] * 1e9
        high = ring.frequency(context, band, VREG_WINDOW[1], VBIAS_NOMINAL, f"preset_band{band}_high")[0] * 1e9
        if low < TARGET_HZ < high:
            found.append((band, VREG_WINDOW[0] + (TARGET_HZ - low) / (high - low) * (VREG_WINDOW[1] - VREG_WINDOW[0]),
                          (high - low) / (VREG_WINDOW[1] - VREG_WINDOW[0])))
    if not found:
        raise SimulationError(f"no band reaches {TARGET_HZ / 1e9:g} GHz inside the VREG window")
    band, vreg, slope = min(found, key=lambda one: abs(one[1] - middle))
    # One Newton step from the straight line through the window's ends.
    frequency = ring.frequency(context, band, vreg, VBIAS_NOMINAL, "preset_band_check")[0] * 1e9
    return band, vreg + (TARGET_HZ - frequency) / slope


def static_lines(values, names, high="{vdd}"):
    return "\n".join(f"V{name.lower()} {name} 0 {high if value else 0}" for name, value in zip(names, values))


def vreg_at(context, code, load_ohm):
    """VREG of bias, DAC and regulator at one DAC code, with the ring as a resistive load."""
    thermometer, binary = code_lines(code)
    body = f"""
Vdd VDD 0 {{vdd}}
xbias VDD 0 VDD VBIAS IBIAS0 IBIAS1 IBIAS2 IBIAS3 bias_gen
Nload0 IBIAS0 IBIAS0 VDD VDD pmos_lvt l=20n nfin=2
Nload3 IBIAS3 IBIAS3 VDD VDD pmos_lvt l=20n nfin=2
xdac VDD 0 IBIAS1 {' '.join(THERMOMETER)} {' '.join(BINARY)} VREF dac9
xregulator VDD 0 VDD IBIAS2 VREF VREG regulator
Rring VREG 0 {load_ohm:.6g}
{static_lines(thermometer, THERMOMETER)}
{static_lines(binary, BINARY)}
.op
"""
    run = context.simulate(f"preset_code{code}", body, commands=("let vreg_op = v(VREG)", "print vreg_op"))
    return run["vreg_op"]


def choose_code(context, vreg, load_ohm):
    low, high = vreg_at(context, 0, load_ohm), vreg_at(context, 511, load_ohm)
    code = int(round((vreg - low) / (high - low) * 511))
    if not 0 <= code <= 511:
        raise SimulationError(f"VREG {vreg:.4f} V lies outside the DAC's reach {low:.4f}..{high:.4f} V")
    return code, low, high


# LOOP
def reference_source(cycles, period, step_cycle, step, vdd):
    points = []
    for cycle in range(cycles + 2):
        start = 1e-9 + cycle * period + (step if cycle >= step_cycle else 0.0)
        points += [(start, 0.0), (start + EDGE, 1.0), (start + period / 2, 1.0), (start + period / 2 + EDGE, 0.0)]
    return " ".join(f"{when:.6e} {vdd * level:g}" for when, level in [(0, 0.0)] + points)


def loop_deck(context, band, code, cycles):
    period = 1 / REFERENCE_HZ
    vvp = cosim.build(context.folder, code, band)
    stop = 1e-9 + cycles * period
    logic = cosim.instance(vvp, "REF", "BB", THERMOMETER, BINARY, BAND, context.vdd)
    body = f"""
Vdd VDD 0 {{vdd}}
* Bench drivers and the controller's input loads run from their own supply, outside the power figure.
Vdrive DRIVE 0 {{vdd}}

* REFERENCE
Vsource SOURCE 0 PWL({reference_source(cycles, period, STEP_CYCLE, STEP_SHARE * period, context.vdd)})
xsource1 0 DRIVE SOURCE SOURCEB INVx2_ASAP7_75t_R
xsource2 0 DRIVE SOURCEB REF INVx2_ASAP7_75t_R

* CONTROL LINES
Ren EN DRIVE 1k
Rpump_en PUMP_EN DRIVE 1k
Rtrim0 TRIM0 DRIVE 1k
Rtrim1 TRIM1 0 1k

* LOGIC
{logic}

* ANALOG
xanalog VDD 0 REF EN PUMP_EN TRIM0 TRIM1 {' '.join(BAND)} {' '.join(THERMOMETER)} {' '.join(BINARY)}
+ BB DIV DIV8 CK0 CK90 CK180 CK270 rivclk_analog

* LOADS
* The serializer's clock load, fixed at 20 fF a phase.
Cload0 CK0 0 20f
Cload90 CK90 0 20f
Cload180 CK180 0 20f
Cload270 CK270 0 20f
xcounter 0 DRIVE DIV8 DIV8B INVx1_ASAP7_75t_R
xcontroller 0 DRIVE BB BBB INVx1_ASAP7_75t_R

* START
* The ring starts from one node held low, so it needs no noise to leave its balanced point.
.ic v(xanalog.p0)=0
.tran 1p {stop:.6e} 0 {MAX_STEP:.3e}
"""
    return body, stop


def run_loop(context, band, code, cycles):
    body, stop = loop_deck(context, band, code, cycles)
    vectors = ("v(REF)", "v(DIV)", "i(Vdd)", "v(CK0)", "v(CK90)", "v(CK180)", "v(CK270)",
               "v(xanalog.vfine)", "v(xanalog.vreg)", "v(BB)")
    run = context.simulate(f"loop{cycles}", body, PARENTS, vectors, stop)
    return run, stop


def evaluate(context, run, stop, cycles):
    period = 1 / REFERENCE_HZ
    data, level = run.data, context.vdd / 2
    reference = crossings(data["time"], data["v(ref)"], level)
    divided = crossings(data["time"], data["v(div)"], level)
    step_time = 1e-9 + STEP_CYCLE * period + STEP_SHARE * period
    locked, details = lock_verdict(reference, divided, period, start=step_time - period / 2)
    window = (stop - 32 * period, stop)
    power = average_power(data["time"], data["i(vdd)"], context.vdd, *window)
    inside = data["time"] >= window[0]
    edges = [crossings(data["time"][inside], data[f"v(ck{phase})"][inside], level) for phase in (0, 90, 180, 270)]
    output_period = float(np.median(np.diff(edges[0])))
    spacing = quadrature_spacing(edges, output_period)
    errors, _ = phase_errors(reference, divided, period)
    values = {"locked": int(locked), "power_mw": power * 1e3,
              "quadrature_min_deg": spacing[0], "quadrature_max_deg": spacing[1],
              "output_ghz": 1e-9 / output_period, "phase_offset_ps": details["offset_ps"],
              "phase_spread_ps": details["spread_ps"], "slips": details["slips"],
              "frequency_error_ppm": details["frequency_error_ppm"],
              "vfine_v": float(np.mean(data["v(xanalog.vfine)"][inside])),
              "vreg_v": float(np.mean(data["v(xanalog.vreg)"][inside]))}
    np.savetxt(context.folder / "phase_error.txt", np.column_stack([np.arange(errors.size), errors * 1e12]),
               header="cycle phase_error_ps", fmt="%.6g")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args()
    context = Context.from_environment()
    band, vreg = choose_band(context)
    frequency, current = ring.frequency(context, band, vreg, VBIAS_NOMINAL, "preset_ring")
    code, low, high = choose_code(context, vreg, vreg / current)
    values = {"preset_band": band, "preset_code": code, "preset_vreg_v": vreg, "preset_ring_ghz": frequency,
              "dac_vreg_low_v": low, "dac_vreg_high_v": high}
    run, stop = run_loop(context, band, code, arguments.cycles)
    values |= {"cpu_seconds": run.seconds, "timepoints": run.points,
               "cpu_ms_per_point": 1e3 * run.seconds / max(run.points, 1)}
    if arguments.cycles >= 64:
        values |= evaluate(context, run, stop, arguments.cycles)
    figures(values)


if __name__ == "__main__":
    main()
