import dataclasses

import numpy as np

from benches import pump, regulator, ring, sampler, tuning
from benches.measure import value_at
from benches.spice import SimulationError, Workers, checked_record, complex_vectors, header_copy

SUPPLY_LOW, SUPPLY_HIGH = 0.665, 0.735
CODES = (0, 256, 511)
FINE_STEP = 0.05           # VFINE either side of VBIAS for Kf
RING_CAPACITANCE = "0.5p"  # switched capacitance of the ring on VREG, as the regulator bench has it
RESET_STOP = 17e-9         # four reference cycles at zero phase error
STEP_CODE = 272            # code step from 256: one thermometer unit
STEP_AT = 20e-9
STEP_STOP = 600e-9
START_AT = 10e-9
SUPPLY_RISE = 5e-9         # before EN
START_EDGE = 1e-9
START_STOP = 1e-6          # bias_gen settles within 0.5 us at every corner
# Step limits, numerical both. With trap integration dac9 stops with "timestep too small" in the code step at a
# 2 ns limit, and the cold start at the enable edge: 20 ps passes with a 100 ps edge, 50 ps with a 1 ns edge
# (as bench dac's cold start) at a third of the cost.
STEP_LIMIT = 200e-12
START_LIMIT = 50e-12


def with_supply(context, vdd):
    """The same corner at another supply, through a copy of the header."""
    header = header_copy(context, r"(?im)^(\.param\s+vdd\s*=\s*)\S+", rf"\g<1>{vdd:g}", f"header_vdd_{vdd:g}.sp")
    return dataclasses.replace(context, header=header, vdd=vdd)


def rising_time(time, wave, start, final, share=1 - np.exp(-1)):
    """Time after start at which wave first covers share of its way from its value at start to final."""
    time, wave = checked_record(time, wave, "wave")
    # np.interp would take the first value for a start before the record.
    if not time[0] <= start < time[-1]:
        raise SimulationError(f"start {start:.4g} s lies outside the record {time[0]:.4g}..{time[-1]:.4g} s")
    begin = float(np.interp(start, time, wave))
    if not np.isfinite(final) or abs(final - begin) < 1e-6:
        raise SimulationError(f"no movement to time: from {begin:.4g} to {final:.4g}")
    progress = (wave - begin) / (final - begin)
    after = (time > start) & (progress >= share)
    if not after.any():
        raise SimulationError(f"the wave covers only {progress[time > start].max():.0%} of its way by {time[-1]:.3g} s")
    index = np.flatnonzero(after)[0]
    return float(np.interp(share, progress[index - 1:index + 1], time[index - 1:index + 1]) - start)


# RING
def ring_fit(context, vregs, vbias, bands=ring.BANDS):
    """Bands at the window's ends and middle with VFINE at VBIAS, each band's current at the ends, and each
    band's Kf at the middle.

    The first band's slowest point runs at the ring bench's full length; every later run only as long as
    the slowest frequency below it needs."""
    values, slowest = {}, None
    for band in bands:
        stop = ring.STOP if slowest is None else ring.short_stop(slowest)
        slowest, values[f"ring_band{band}_amps0"] = ring.frequency(context, band, vregs[0], vbias, f"model_b{band}_v0", stop)
        values[f"ring_band{band}_ghz0"] = slowest
        stop = ring.short_stop(slowest)
        for index, vreg in enumerate(vregs[1:], 1):
            values[f"ring_band{band}_ghz{index}"], amperes = ring.frequency(context, band, vreg, vbias,
                                                                            f"model_b{band}_v{index}", stop)
            if index == len(vregs) - 1:
                values[f"ring_band{band}_amps{index}"] = amperes
        slow, fast = (ring.frequency(context, band, vregs[1], vbias + sign * FINE_STEP, f"model_b{band}_f{label}",
                                     stop)[0] for sign, label in ((1, "up"), (-1, "down")))
        # Raising VFINE lowers the frequency; Kf is quoted positive.
        values[f"ring_band{band}_kf_ghz_per_v"] = (fast - slow) / (2 * FINE_STEP)
    return values


def kf_checked(values):
    """Every band's measured Kf, which must be positive: a band interpolated from others read 14% low at ss."""
    names = [f"ring_band{band}_kf_ghz_per_v" for band in ring.BANDS]
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"Kf not measured: {', '.join(missing)}")
    wrong = [name for name in names if not np.isfinite(values[name]) or values[name] <= 0]
    if wrong:
        raise SimulationError(f"Kf not positive: {', '.join(wrong)}")
    return {name: values[name] for name in names}


# DAC, REGULATOR AND BIAS AT THREE SUPPLIES
def slow_points(context, load, supplies=None, prefix="model_slow"):
    """VREF, VREG and VBIAS at codes 0, 256 and 511 at the low, corner and high supply, or at the supplies
    labelled in supplies; prefix begins the runs' names."""
    values = {}
    if supplies is None:
        supplies = (("low", SUPPLY_LOW), ("nominal", context.vdd), ("high", SUPPLY_HIGH))
    for label, vdd in supplies:
        supplied = context if label == "nominal" else with_supply(context, vdd)
        values[f"supply_{label}_v"] = vdd
        for code in CODES:
            nodes = tuning.slow_part(supplied, code, load, f"{prefix}_{label}_code{code}")
            values[f"dac_{label}_code{code}_vref_v"] = nodes["xtuning.vref"]
            values[f"regulator_{label}_code{code}_vreg_v"] = nodes["vreg"]
            values[f"bias_{label}_vbias_v"] = nodes["xtuning.vbias"]
    return values


def regulator_body(vref, load_ohm, analysis):
    """Bias generator and regulator with VREF from a source, the ring's measured load and its capacitance."""
    supply_ac = " AC 1" if analysis == "supply" else ""
    reference_ac = " AC 1" if analysis == "reference" else ""
    return f"""
* SUPPLIES
Vdd VDD 0 {{vdd}}{supply_ac}

* BIAS
xbias VDD 0 VDD VBIAS IBIAS0 IBIAS1 IBIAS2 IBIAS3 bias_gen
Nload0 IBIAS0 IBIAS0 VDD VDD pmos_lvt l=20n nfin=2 $ other consumers
Nload1 IBIAS1 IBIAS1 VDD VDD pmos_lvt l=20n nfin=2 $ other consumers
Nload3 IBIAS3 IBIAS3 VDD VDD pmos_lvt l=20n nfin=2 $ other consumers
Cibias IBIAS2 0 {{1f*wires}}

* REFERENCE AND ENABLE
Vref VREF 0 {vref:.6g}{reference_ac}
Cvref VREF 0 {{1f*wires}}

* REGULATOR AND RING LOAD
xregulator VDD 0 VDD IBIAS2 VREF VREG regulator
Rring VREG 0 {load_ohm:.6g}
Cring VREG 0 {RING_CAPACITANCE}
.ac dec 40 10k 1g
"""


def regulator_fit(context, values, load):
    """Closed-loop bandwidth and peaking of VREG against VREF at the window's ends."""
    fitted = {}
    for label, code in (("low", 0), ("high", 511)):
        vref = values[f"dac_nominal_code{code}_vref_v"]
        run = context.simulate(f"model_regulator_{label}", regulator_body(vref, load, "reference"), vectors=("mag(v(VREG))",))
        if "frequency" not in run.data:
            raise SimulationError(f"model_regulator_{label}: no AC data; see {run.log}")
        corner, peaking = regulator.bandwidth(np.real(run.data["frequency"]), run.data["mag(v(vreg))"])
        fitted[f"regulator_{label}_bandwidth_hz"] = corner
        fitted[f"regulator_{label}_peaking_db"] = peaking
    return fitted


# PUMP AND VFINE NETWORK
def ring_load(context, vbias):
    """The ring's fine-tune gates on VFINE in F, at the reset band, mid-window, VFINE at VBIAS."""
    return {"vfine_ring_load_f": ring.fine_capacitance(context, ring.RESET_BAND, ring.VREG_MID, vbias,
                                                       "model_ring_load")}


def pump_currents(up, down, trims):
    """Up and down currents at VBIAS at trim 01, both positive, and the up current of each trim as a share of
    trim 01's. up, down and each of trims, by code without 01, are dc_current's (sweep, current, VBIAS)."""
    if missing := [code for code in pump.TRIM_CODES if code != "01" and code not in trims]:
        raise SimulationError(f"no up current at trim {', '.join(missing)}")
    (sweep, up_current, vbias), (sweep_down, down_current, _) = up, down
    values = {"pump_up_a": -value_at(sweep, up_current, vbias), "pump_down_a": value_at(sweep_down, down_current, vbias)}
    if not (values["pump_up_a"] > 0 and values["pump_down_a"] > 0):
        raise SimulationError(f"pump currents of the wrong sign: up {values['pump_up_a']:.3g}, down {values['pump_down_a']:.3g} A")
    for trim, code in enumerate(pump.TRIM_CODES):
        if code == "01":
            current = values["pump_up_a"]
        else:
            sweep_code, up_code, vbias_code = trims[code]
            current = -value_at(sweep_code, up_code, vbias_code)
        if not current > 0:
            raise SimulationError(f"up current of the wrong sign at trim {code}: {current:.3g} A")
        values[f"pump_trim{trim}_share"] = current / values["pump_up_a"]
    return values


def reset_pulse(data, vdd):
    """The detector's reset delay from the run at zero phase error: the mean width of the UP and DN pulses
    over its last two reference cycles."""
    missing = [name for name in ("time", "v(up)", "v(dn)") if name not in data]
    if missing:
        raise SimulationError(f"the reset run lacks {', '.join(missing)}")
    tail = pump.window(data, RESET_STOP - 2 * pump.PERIOD, RESET_STOP)
    # At zero phase error both outputs rise together, so each pulse is the reset delay.
    return float(np.mean([pump.pulse_width(tail, node, vdd / 2, tail["time"][0]) for node in ("v(up)", "v(dn)")]))


def pump_fit(context, load):
    """Up and down currents at VBIAS at trim 01, the trim steps, and the detector's reset pulse with load in F
    on VFINE for the ring's fine-tune gates."""
    up = pump.dc_current(context, "01", "up", "model_pump_up")
    down = pump.dc_current(context, "01", "down", "model_pump_down")
    trims = {code: pump.dc_current(context, code, "up", f"model_pump_trim{code}")
             for code in pump.TRIM_CODES if code != "01"}
    values = pump_currents(up, down, trims)
    run = context.simulate("model_pfd_reset", pump.tran_body(0.0, RESET_STOP, context.vdd, load),
                           vectors=pump.TRAN_VECTORS, stop=RESET_STOP)
    values["pfd_reset_s"] = reset_pulse(run.data, context.vdd)
    return values


def network_body(node, load):
    """Bias generator and the idle pump with load in F on VFINE for the ring's fine-tune gates, and an AC
    current into one node."""
    return f"""
Vdd VDD 0 {{vdd}}
{pump.idle_controls()}
xbias VDD 0 EN VBIAS IBIAS0 IBIAS1 IBIAS2 IBIAS3 bias_gen
Cibias0 IBIAS0 0 {{1f*wires}}
{pump.bias_loads()}
xpump VDD 0 PUMP_EN UP UPB DN DNB TRIM0 TRIM1 IBIAS0 VBIAS VFINE charge_pump
Cvbias VBIAS 0 {{1f*wires}}
Cvfine VFINE 0 {{1f*wires}}
Cring VFINE 0 {load:.6g} $ the ring's fine-tune gates, measured
Iprobe 0 {node} DC 0 AC 1
.ac dec 20 1k 10g
"""


def impedance(context, node, load):
    run = context.simulate(f"model_network_{node.lower()}", network_body(node, load),
                           vectors=(f"real(v({node}))", f"imag(v({node}))"))
    frequency, (values,) = complex_vectors(run, (node.lower(),))
    return frequency, values


def network_values(frequency, bias, fine):
    """VBIAS's source resistance and decoupling, and Rp and Cr on VFINE, from the impedances seen at VBIAS and
    at VFINE over a rising frequency axis whose first point is low enough for both to read as resistances."""
    frequency = np.asarray(frequency, dtype=float)
    bias, fine = np.asarray(bias, dtype=complex), np.asarray(fine, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or bias.shape != frequency.shape or fine.shape != frequency.shape:
        raise SimulationError(f"{frequency.size} frequencies with {bias.size} and {fine.size} impedances")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(bias)) and np.all(np.isfinite(fine))):
        raise SimulationError("an impedance or frequency is not finite")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise SimulationError("frequencies must rise from above zero")
    source = float(np.real(bias[0]))
    rp = float(np.real(fine[0]) - source)
    if not (source > 0 and rp > 0):
        raise SimulationError(f"VBIAS source resistance {source:.4g} ohm, Rp {rp:.4g} ohm")
    # Decoupling from the admittance where the source resistance has rolled off by 10 or more.
    admittance = 1 / bias
    rolled = np.flatnonzero(np.abs(bias) < source / 10)
    if not rolled.size:
        raise SimulationError("VBIAS's impedance never falls to a tenth of its source resistance")
    decap = float(np.median(np.imag(admittance[rolled[:10]]) / (2 * np.pi * frequency[rolled[:10]])))
    # Cr from the VFINE admittance less the Rp branch into VBIAS, above the ripple pole of a 1 pF Cr.
    branch = 1 / (rp + bias)
    pole = 1 / (2 * np.pi * rp * 1e-12)
    pick = np.flatnonzero(frequency > pole)[:10]
    if not pick.size:
        raise SimulationError(f"no frequency above the ripple pole at {pole:.4g} Hz")
    ripple = float(np.median(np.imag(1 / fine[pick] - branch[pick]) / (2 * np.pi * frequency[pick])))
    if not (decap > 0 and ripple > 0):
        raise SimulationError(f"VFINE network: Rp {rp:.4g} ohm, Cr {ripple:.4g} F, decap {decap:.4g} F")
    return {"bias_source_ohm": source, "bias_decap_f": decap, "pump_rp_ohm": rp, "pump_cr_f": ripple}


def network_fit(context, load):
    """Rp and Cr on VFINE, and VBIAS's source resistance and decoupling, from the impedances seen at VBIAS
    and at VFINE with the pump idle and load in F on VFINE for the ring's fine-tune gates. Cr holds those gates."""
    frequency, bias = impedance(context, "VBIAS", load)
    fine_frequency, fine = impedance(context, "VFINE", load)
    if not np.array_equal(frequency, fine_frequency):
        raise SimulationError("the VBIAS and VFINE runs differ in their frequencies")
    return network_values(frequency, bias, fine)


# TIME CONSTANTS
def slow_body(load, enable, lines, supply="{vdd}"):
    """Bias generator, DAC and regulator with the ring as a resistive load; lines drive the code."""
    ports = " ".join(tuning.THERMOMETER + tuning.BINARY)
    return f"""
* SUPPLY AND ENABLE
Vdd VDD 0 {supply}
Ven EN 0 {enable}

* CODE LINES
{lines}

* BIAS, DAC AND REGULATOR
xbias VDD 0 EN VBIAS IBIAS0 IBIAS1 IBIAS2 IBIAS3 bias_gen
Nload0 IBIAS0 IBIAS0 VDD VDD pmos_lvt l=20n nfin=2 $ pump's bias input
Nload3 IBIAS3 IBIAS3 VDD VDD pmos_lvt l=20n nfin=2 $ spare
xdac VDD 0 IBIAS1 {ports} VREF dac9
xregulator VDD 0 EN IBIAS2 VREF VREG regulator
Rring VREG 0 {load:.6g}
Cw_vbias VBIAS 0 {{1f*wires}}
Cw_ibias1 IBIAS1 0 {{1f*wires}}
Cw_ibias2 IBIAS2 0 {{1f*wires}}
Cw_vref VREF 0 {{1f*wires}}
"""


def code_sources(before, after=None):
    """Each DAC line from a source through a gate's output resistance; lines that differ step at STEP_AT."""
    after = before if after is None else after
    old = tuning.code_lines(before)
    new = tuning.code_lines(after)
    lines = []
    for name, level_before, level_after in zip(tuning.THERMOMETER + tuning.BINARY, old[0] + old[1], new[0] + new[1]):
        if level_before == level_after:
            source = "{vdd}" if level_before else "0"
        else:
            first, second = ("0", "{vdd}") if level_after else ("{vdd}", "0")
            source = f"PWL(0 {first} {STEP_AT:.4e} {first} {STEP_AT + 20e-12:.4e} {second})"
        lines += [f"V{name.lower()} {name}S 0 {source}", f"R{name.lower()} {name}S {name} 1k"]
    return "\n".join(lines)


def step_body(load, code_after):
    """The slow part at code 256 from its operating point, stepped to code_after at STEP_AT."""
    return slow_body(load, "{vdd}", code_sources(256, code_after)) + f".tran 10p {STEP_STOP:.4e} 0 {STEP_LIMIT:.3e}\n"


def start_body(load):
    """The slow part at code 256 from a cold start: the supply rises from 0 V, then EN at START_AT.

    With the supply up and EN low, the operating point of the PMOS-input regulator and the current-steering
    DAC failed every homotopy at ff; from 0 V the run needs none, as in bench start."""
    enable = f"PWL(0 0 {START_AT:.4e} 0 {START_AT + START_EDGE:.4e} {{vdd}})"
    supply = f"PWL(0 0 {SUPPLY_RISE:.4e} {{vdd}})"
    return slow_body(load, enable, code_sources(256), supply) + f".tran 10p {START_STOP:.4e} 0 {START_LIMIT:.3e}\n"


def time_constants(context, load, final):
    """The DAC filter from a one-unit code step, and the start of VBIAS, VREF and VREG from a cold start.

    final holds VBIAS, VREF and VREG at code 256 from the operating point at this supply."""
    run = context.simulate("model_dac_step", step_body(load, STEP_CODE), vectors=("v(VREF)", "v(VREG)"), stop=STEP_STOP)
    time, vref = run.data["time"], run.data["v(vref)"]
    values = {"dac_tau_s": rising_time(time, vref, STEP_AT, float(vref[-1]))}
    run = context.simulate("model_cold_start", start_body(load), vectors=("v(VBIAS)", "v(VREF)", "v(VREG)"), stop=START_STOP)
    time = run.data["time"]
    for name, vector, key in (("bias", "v(vbias)", "bias_nominal_vbias_v"),
                              ("dac", "v(vref)", "dac_nominal_code256_vref_v"),
                              ("regulator", "v(vreg)", "regulator_nominal_code256_vreg_v")):
        values[f"{name}_start_s"] = rising_time(time, run.data[vector], START_AT + START_EDGE / 2, final[key])
    return values


# SAMPLER
def sampler_fit(context):
    return {"sampler_offset_s": sampler.measure(context)["sampler_offset_ps"] * 1e-12}


# MODEL PARAMETERS
RING_CHAINS = ((0, 1, 2), (3, 4, 5), (6, 7))   # bands of each worker's ring runs, each chain from its slowest


def model_parameters(context, load, workers=1, window_load=None):
    """The real-number model's parameters from block runs at this corner, with the ring's load, on at most
    workers ngspice runs at once.

    The ring fit's points are the window's ends and middle with VFINE at VBIAS at window_load where one is
    given, else at load: bench loop fits the model at its preset's load and takes the ring's points of bench
    blocks, whose runs the run store then serves."""
    with Workers(context, workers) as pool:
        supplies = [pool.submit(slow_points, load, ((label, vdd),))
                    for label, vdd in (("low", SUPPLY_LOW), ("nominal", context.vdd), ("high", SUPPLY_HIGH))]
        if window_load is not None:
            supplies.append(pool.submit(slow_points, window_load, (("nominal", context.vdd),), "model_window"))
        parameters = {}
        for future in supplies[:3]:
            parameters |= future.result()
        window = parameters if window_load is None else supplies[3].result()
        low, high = window["regulator_nominal_code0_vreg_v"], window["regulator_nominal_code511_vreg_v"]
        vbias = window["bias_nominal_vbias_v"]
        vregs = (low, (low + high) / 2, high)
        parameters |= {"ring_vreg0_v": vregs[0], "ring_vreg1_v": vregs[1], "ring_vreg2_v": vregs[2], "ring_vfine_v": vbias}
        # Longest first: the cold start and the ring chains, then the short fits. The ring's fine-tune gates
        # load both the pump's and the VFINE network's decks, so they are measured once, before either.
        jobs = [pool.submit(time_constants, load, dict(parameters))]
        gates = pool.submit(ring_load, vbias)
        jobs += [pool.submit(ring_fit, vregs, vbias, bands) for bands in RING_CHAINS]
        parameters |= gates.result()
        fine = parameters["vfine_ring_load_f"]
        jobs += [pool.submit(sampler_fit), pool.submit(pump_fit, fine), pool.submit(network_fit, fine),
                 pool.submit(regulator_fit, dict(parameters), load)]
        for future in jobs:
            parameters |= future.result()
    kf_checked(parameters)
    parameters["ring_load_ohm"] = load
    return parameters
