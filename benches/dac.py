import math
import re

import numpy as np

from benches import ring
from benches.regulator import load_ohm, loop_margin
from benches.spice import (NUMBER, Context, SimulationError, code_sweep_commands, complex_vectors, figures,
                           read_code_sweep)

THERMOMETER = [f"THERM{unit}" for unit in range(31)]
BINARY = [f"BIN{bit}" for bit in range(4)]
CODES = (0, 15, 16, 255, 256, 511)
ALL_CODES = range(512)
SWEEP_NAMES = ("code", "vref", "vbias", "dac", "bias")
SUPPLY_CODES = (0, 256, 511)
SUPPLY_LOW, SUPPLY_HIGH = 0.665, 0.735
START_STOP = 2e-6
VBIAS_TOLERANCE = 5e-3
VREF_TOLERANCE = 1e-3
# Each shunt loop is broken at a gate that every path of it passes: (cell, device, node on the gate, that node's
# name in the deck). The
# reference loop's first stage is loaded by a copy of its own output current, an inner loop of positive sign,
# so it is broken at its second stage, which both paths share. The DAC's master loop is broken at the
# amplifier's input on the master's side, which its direct path and its path through the tail both pass; a
# path through the units, VREF and REF back to SET remains, held down by the REF loop.
LOOPS = {"reference": ("bias_gen", "Ninvert", "core_amp", "xbias.core_amp"),
         "vbias": ("bias_gen", "Nvbias_sense", "VBIAS", "vbias"), "dac_ref": ("dac9", "Nsense", "REF", "xdac.ref"),
         "dac_master": ("dac9", "Nsense_master", "MASTER", "xdac.master")}
# Unit sources at code 511: (source resistor's name pattern, source node, drain node) in dac9.
UNITS = [(f"Rtsource{unit}", f"TSOURCE{unit}", f"TDRAIN{unit}") for unit in range(31)]
UNITS += [(f"Rbsource{bit}", f"BSOURCE{bit}", f"BDRAIN{bit}") for bit in range(4)]
LOOP_CODES = (0, 511)
# At ff the operating point at code 397 failed every homotopy; 1 Tohm on every node (under 1 pA, a ten-thousandth
# of an LSB's current) lets every code converge.
OPERATING_POINT = ".option noopiter rshunt=1e12\n.op"
SOURCE_HZ = (100e3, 1e6)


def code_lines(code):
    """Thermometer and binary line levels for a 9-bit code."""
    if not 0 <= code <= 511:
        raise ValueError(f"code {code} outside 0..511")
    return [unit < code // 16 for unit in range(31)], [bool(code >> bit & 1) for bit in range(4)]


def body(code, supply="{vdd}", ring_ohm=None, analysis=".op", enable=None, bias="bias_gen", dac="dac9", extra=""):
    """Bias generator and DAC at one static code, with the regulator and the ring as a resistor of ring_ohm
    behind it if given.

    supply is every block's supply; enable is EN's source (a PWL for a cold start), by default the supply;
    bias and dac name the cells (a broken copy for a loop run); extra is added to the deck."""
    thermometer, binary = code_lines(code)
    # Each control line is a static level through a gate's output resistance.
    lines = "\n".join(f"V{name.lower()} {name}S 0 {'{vdd}' if level else 0}\nR{name.lower()} {name}S {name} 1k"
                      for name, level in zip(THERMOMETER + BINARY, thermometer + binary))
    behind = f"""
* REGULATOR AND RING
xregulator VDD 0 EN IBIAS2 VREF VREG regulator
Rring VREG 0 {ring_ohm:.6g}
Cvreg VREG 0 {{1f*wires}}
""" if ring_ohm is not None else "Nload2 IBIAS2 IBIAS2 VLOAD VLOAD pmos_lvt l=20n nfin=2 $ regulator's diode"
    return f"""
* SUPPLIES
Vdd VSUPPLY 0 {supply}
Vbias VSUPPLY VDD 0
Vdac VSUPPLY VDDA 0
Vload VSUPPLY VLOAD 0
Ven EN 0 {enable or supply}

* BIAS
xbias VDD 0 EN VBIAS IBIAS0 IBIAS1 IBIAS2 IBIAS3 {bias}
Nload0 IBIAS0 IBIAS0 VLOAD VLOAD pmos_lvt l=20n nfin=2 $ pump's diode
Nload3 IBIAS3 IBIAS3 VLOAD VLOAD pmos_lvt l=20n nfin=2 $ spare's diode
Cibias IBIAS1 0 {{1f*wires}}
Cvbias VBIAS 0 {{1f*wires}}
{behind}
* CODE LINES
{lines}

* DAC
xdac VDDA 0 IBIAS1 {' '.join(THERMOMETER)} {' '.join(BINARY)} VREF {dac}
Cvref VREF 0 {{1f*wires}}
{extra}
{analysis}
"""


def transfer(vref):
    """LSB in V from the end points, and the worst DNL in LSB of the major carries 15-16 and 255-256, from {code: VREF}."""
    missing = [code for code in CODES if code not in vref]
    if missing:
        raise SimulationError(f"no VREF at codes {missing}")
    if not all(math.isfinite(vref[code]) for code in CODES):
        raise SimulationError("a VREF is not finite")
    lsb = (vref[511] - vref[0]) / 511
    if lsb <= 0:
        raise SimulationError(f"DAC transfer does not rise: {vref[0]:.4f} V at code 0, {vref[511]:.4f} V at 511")
    return lsb, max(abs((vref[16] - vref[15]) / lsb - 1), abs((vref[256] - vref[255]) / lsb - 1))


def linearity(vref):
    """Worst DNL and INL in LSB, their codes, and whether every step rises, from {code: VREF} at codes 0..511.

    The LSB is the mean step between the end codes; the DNL of code k is its step from code k-1. A transfer
    whose end codes do not rise is refused; a step down anywhere else gives monotonic 0 and its code.
    """
    codes = sorted(vref)
    if codes != list(ALL_CODES):
        missing = sorted(set(ALL_CODES) - set(codes))
        raise SimulationError(f"VREF at {len(codes)} codes, missing {missing[:8]}" if missing
                              else f"VREF at codes outside 0..511: {sorted(set(codes) - set(ALL_CODES))[:8]}")
    values = np.array([vref[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise SimulationError("a VREF is not finite")
    lsb = (values[-1] - values[0]) / (values.size - 1)
    if not lsb > 0:
        raise SimulationError(f"DAC transfer does not rise: {values[0]:.4f} V at code 0, {values[-1]:.4f} V at 511")
    steps = np.diff(values)
    dnl = steps / lsb - 1
    inl = (values - values[0]) / lsb - np.arange(values.size)
    worst_dnl, worst_inl = int(np.argmax(np.abs(dnl))), int(np.argmax(np.abs(inl)))
    falling = np.flatnonzero(steps <= 0) + 1
    return {"dnl_worst_lsb": float(dnl[worst_dnl]), "dnl_worst_code": worst_dnl + 1,
            "inl_worst_lsb": float(inl[worst_inl]), "inl_worst_code": worst_inl,
            "monotonic": int(falling.size == 0), "falling_steps": int(falling.size),
            "first_falling_code": int(falling[0]) if falling.size else -1}


def sweep_commands(codes, vdd, output):
    """Control lines that append the operating point at each code to output; the deck's own analysis gives
    the first code."""
    def levels(code):
        thermometer, binary = code_lines(code)
        return dict(zip(THERMOMETER + BINARY, thermometer + binary))
    return code_sweep_commands(codes, levels, vdd, output, (("vref", "v(vref)"), ("vbias", "v(vbias)"),
                                                            ("dac", "i(vdac)"), ("bias", "i(vbias)")))


def read_sweep(path, codes):
    """{code: (VREF, VBIAS, DAC current, bias current)} from the sweep's output, each code in its place."""
    return read_code_sweep(path, codes, SWEEP_NAMES)


def resistor_ohm(netlist, cell, name, rscale):
    """A resistor's value in ohm inside cell, written as {VALUE*rscale}, at the corner's rscale."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s[^\n]*\n(.*?)^\.ends\b", netlist)
    if not found:
        raise SimulationError(f"no {cell} subcircuit in the netlist")
    lines = re.findall(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{\s*({NUMBER})(meg|k)?\s*\*\s*rscale\s*\}}", found[1])
    if len(lines) != 1:
        raise SimulationError(f"{cell}: resistor {name} with a value times rscale found {len(lines)} times, expected once")
    value, suffix = lines[0]
    return float(value) * {"": 1, "k": 1e3, "meg": 1e6}[suffix.lower()] * rscale


def unit_figures(supply, sources, drains, resistances):
    """Mean unit current in A, least and largest degeneration in V, and least source-to-drain voltage in V of the
    unit sources, from their source and drain node voltages, their source resistors and the DAC's supply."""
    if not sources or len(sources) != len(drains) or len(sources) != len(resistances):
        raise SimulationError("unit sources, drains and resistors differ in number or are empty")
    values = np.array([supply, *sources, *drains, *resistances], dtype=float)
    if not np.all(np.isfinite(values)) or min(resistances) <= 0:
        raise SimulationError("a unit's voltage is not finite or its resistor not positive")
    degeneration = supply - np.asarray(sources, dtype=float)
    headroom = np.asarray(sources, dtype=float) - np.asarray(drains, dtype=float)
    return (float(np.mean(degeneration / np.asarray(resistances, dtype=float))), float(degeneration.min()),
            float(degeneration.max()), float(headroom.min()))


def settling_time(time, values, tolerance, target=None):
    """Last time at which values lie outside tolerance of target (their final value if not given): the time to
    settle from time[0]."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size or not np.all(np.isfinite(values)) or np.any(np.diff(time) < 0):
        raise SimulationError("settling needs a finite record on a rising time axis")
    if tolerance <= 0:
        raise SimulationError("the tolerance must be positive")
    target = values[-1] if target is None else target
    if not math.isfinite(target):
        raise SimulationError("the target is not finite")
    outside = np.flatnonzero(np.abs(values - target) > tolerance)
    if outside.size == 0:
        return 0.0
    if outside[-1] >= time.size - 2:
        raise SimulationError(f"the record ends {values[-1] - target:+.4g} from its target, before it settles")
    return float(time[outside[-1] + 1] - time[0])


def supply_move(low, high):
    """Largest move of a level between the two supplies, over codes, in V, from {code: value} at each."""
    if set(low) != set(high) or not low:
        raise SimulationError("the two supplies hold different codes")
    moves = [high[code] - low[code] for code in low]
    if not all(math.isfinite(move) for move in moves):
        raise SimulationError("a level is not finite")
    return max(moves, key=abs)


def broken_copy(netlist, cell, device, node):
    """A copy of cell, renamed cell_break, whose device has its gate on loop_gate and a source from node to
    loop_gate: the AC source then injects into the loop and leaves its operating point alone."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", netlist)
    if not found:
        raise SimulationError(f"no {cell} subcircuit in the netlist")
    inside, count = re.subn(rf"(?im)^({device}\s+\S+\s+){node}(\s)", r"\1loop_gate\2", found[2])
    if count != 1:
        raise SimulationError(f"{cell}: {device} with its gate on {node} found {count} times, expected once")
    return (f".subckt {cell}_break {found[1].strip()}\n{inside}"
            f"Vloop_break loop_gate {node} DC 0 AC 1\n.ends {cell}_break\n")


def loop_run(context, loop, code):
    """Crossover in Hz and phase margin in degrees of one shunt loop at one code."""
    cell, device, node, returned = LOOPS[loop]
    copy = broken_copy(context.netlist.read_text(), cell, device, node)
    instance = {"bias_gen": "xbias", "dac9": "xdac"}[cell]
    cells = {"bias": "bias_gen_break"} if cell == "bias_gen" else {"dac": "dac9_break"}
    nodes = (returned, f"{instance}.loop_gate")
    vectors = [f"{part}(v({name}))" for name in nodes for part in ("real", "imag")]
    # The broken loop leaves its operating point to the solver alone, and at ff the VBIAS loop's failed every
    # stepping method; 1 Tohm on every node (under 1 pA) lets it converge.
    extra = copy + "\n.option rshunt=1e12"
    run = context.simulate(f"dac_loop_{loop}_code{code}", body(code, analysis=".ac dec 40 1k 10g", extra=extra, **cells),
                           vectors=vectors)
    frequency, (returned, injected) = complex_vectors(run, nodes)
    return loop_margin(frequency, -returned / injected)


def source_resistance(frequency, impedance, at):
    """Magnitude of an impedance at one frequency, interpolated on a log axis."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.abs(np.asarray(impedance, dtype=complex))
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != magnitude.shape:
        raise SimulationError("frequency and impedance must be two vectors of the same length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(magnitude)) or np.any(np.diff(frequency) <= 0):
        raise SimulationError("the impedance is not finite on a rising frequency axis")
    if not frequency[0] <= at <= frequency[-1]:
        raise SimulationError(f"{at:.4g} Hz lies outside the run")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(magnitude))))


def operating_point(context, name, code, supply="{vdd}", ring_ohm=None):
    commands = ["let vref_op = v(VREF)", "print vref_op", "let vbias_op = v(VBIAS)", "print vbias_op",
                "let dac_current = i(Vdac)", "print dac_current", "let bias_current = i(Vbias)", "print bias_current"]
    if ring_ohm is not None:
        commands += ["let vreg_op = v(VREG)", "print vreg_op"]
    run = context.simulate(name, body(code, supply, ring_ohm, analysis=OPERATING_POINT), commands=commands)
    keys = ("vref_op", "vbias_op", "dac_current", "bias_current") + (("vreg_op",) if ring_ohm is not None else ())
    for key in keys:
        if key not in run.measures:
            raise SimulationError(f"{name}: {key} not printed")
    return run


def cold_start(context, vbias_target, vref_target):
    """Supply on, every node at rest with EN low, then EN rises from 10 ns over 10 ns: settling of VBIAS and VREF
    from that edge to their operating points at the same code."""
    edge = 10e-9
    enable = f"PWL(0 0 {edge:.3e} 0 {edge + 10e-9:.3e} {{vdd}})"
    # The step limit is numerical: trap integration stalls at the enable inverter as it switches at ff with
    # 100 ps (time step 1e-22 s at 15 ns); 50 ps or gear integration pass.
    analysis = f".tran 10p {START_STOP:.3e} 0 50p"
    run = context.simulate("dac_cold_start", body(511, analysis=analysis, enable=enable),
                           vectors=("v(vbias)", "v(vref)"), stop=START_STOP)
    keep = run.data["time"] >= edge
    time = run.data["time"][keep]
    return (settling_time(time, run.data["v(vbias)"][keep], VBIAS_TOLERANCE, vbias_target),
            settling_time(time, run.data["v(vref)"][keep], VREF_TOLERANCE, vref_target))


def vbias_impedance(context):
    """VBIAS's source impedance at SOURCE_HZ, from a unit AC current into it at code 511."""
    run = context.simulate("dac_vbias_impedance",
                           body(511, analysis=".ac dec 40 1k 1g", extra="Iprobe 0 VBIAS DC 0 AC 1"),
                           vectors=("real(v(vbias))", "imag(v(vbias))"))
    frequency, (impedance,) = complex_vectors(run, ("vbias",))
    return {at: source_resistance(frequency, impedance, at) for at in SOURCE_HZ}


def sweep(context, name="dac_sweep"):
    """Operating points of bias and DAC at every code, one deck, in code order."""
    output = context.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    # Every op starts afresh and needs gmin stepping here, so the plain Newton attempt before it is skipped.
    context.simulate(name, body(ALL_CODES[0], analysis=OPERATING_POINT),
                     commands=sweep_commands(ALL_CODES, context.vdd, output.name))
    return read_sweep(output, ALL_CODES)


def units(context, code=511):
    """Unit current, degeneration and least source-to-drain voltage of the unit sources at one code."""
    names = [name for _, source, drain in UNITS for name in (source, drain)]
    commands = ["let supply_op = v(vdda)", "print supply_op"]
    for index, name in enumerate(names):
        commands += [f"let node{index}_op = v(xdac.{name.lower()})", f"print node{index}_op"]
    run = context.simulate(f"dac_units_code{code}", body(code, analysis=OPERATING_POINT), commands=commands)
    keys = ["supply_op"] + [f"node{index}_op" for index in range(len(names))]
    if missing := [key for key in keys if key not in run.measures]:
        raise SimulationError(f"dac_units_code{code}: {', '.join(missing)} not printed")
    netlist = context.netlist.read_text()
    resistances = [resistor_ohm(netlist, "dac9", resistor, context.params["rscale"]) for resistor, _, _ in UNITS]
    sources = [run[f"node{2 * index}_op"] for index in range(len(UNITS))]
    drains = [run[f"node{2 * index + 1}_op"] for index in range(len(UNITS))]
    return unit_figures(run["supply_op"], sources, drains, resistances)


def measure(context):
    points = sweep(context)
    vref = {code: point[0] for code, point in points.items()}
    power = {code: (point[2] + point[3]) * context.vdd for code, point in points.items()}
    dac_power = {code: point[2] * context.vdd for code, point in points.items()}
    vbias, bias_power = points[0][1], points[0][3] * context.vdd
    targets = (points[511][1], points[511][0])

    lsb, dnl = transfer(vref)
    shape = linearity(vref)
    values = {
        "vref_code0_v": vref[0],
        "vref_code256_v": vref[256],
        "vref_code511_v": vref[511],
        "dac_lsb_uv": lsb * 1e6,
        "dnl_major_lsb": dnl,
        "dnl_carry15_lsb": (vref[16] - vref[15]) / lsb - 1,
        "dnl_carry255_lsb": (vref[256] - vref[255]) / lsb - 1,
        "vbias_v": vbias,
        "bias_power_uw": bias_power * 1e6,
        "dac_power_uw": max(power.values()) * 1e6,
        "dac_alone_power_uw": max(dac_power.values()) * 1e6,
        "dnl_worst_lsb": shape["dnl_worst_lsb"],
        "dnl_worst_code": shape["dnl_worst_code"],
        "inl_worst_lsb": shape["inl_worst_lsb"],
        "inl_worst_code": shape["inl_worst_code"],
        "monotonic": shape["monotonic"],
        "falling_steps": shape["falling_steps"],
    }

    # UNIT SOURCES AT CODE 511
    current, least, most, headroom = units(context)
    values["unit_current_ua"] = current * 1e6
    values["unit_degeneration_least_mv"] = least * 1e3
    values["unit_degeneration_most_mv"] = most * 1e3
    values["unit_headroom_code511_mv"] = headroom * 1e3

    # RING LOAD
    # The ring as a resistor: the reset band's current at mid-window, VFINE at VBIAS.
    _, current = ring.frequency(context, ring.RESET_BAND, ring.VREG_MID, vbias, "dac_ring_load")
    load = load_ohm(ring.VREG_MID, current)
    values["ring_current_ma"] = current * 1e3
    values["ring_load_ohm"] = load

    # SUPPLY MOVES AT FIXED CODES, REGULATOR BEHIND THE DAC
    levels = {supply: {} for supply in (SUPPLY_LOW, SUPPLY_HIGH)}
    for supply in levels:
        for code in SUPPLY_CODES:
            run = operating_point(context, f"dac_supply{round(supply * 1000)}_code{code}", code, f"{supply}", load)
            levels[supply][code] = (run["vref_op"], run["vreg_op"])
    for index, name in ((0, "vref"), (1, "vreg")):
        low = {code: levels[SUPPLY_LOW][code][index] for code in SUPPLY_CODES}
        high = {code: levels[SUPPLY_HIGH][code][index] for code in SUPPLY_CODES}
        for code in SUPPLY_CODES:
            values[f"{name}_supply_move_code{code}_mv"] = (high[code] - low[code]) * 1e3
        values[f"{name}_supply_move_mv"] = supply_move(low, high) * 1e3

    # LOOP GAINS
    for loop in LOOPS:
        margins = []
        for code in LOOP_CODES:
            crossover, margin = loop_run(context, loop, code)
            values[f"{loop}_crossover_code{code}_mhz"] = crossover / 1e6
            values[f"{loop}_phase_margin_code{code}_deg"] = margin
            margins.append(margin)
        values[f"{loop}_phase_margin_deg"] = min(margins)

    # VBIAS SOURCE IMPEDANCE
    for at, ohm in vbias_impedance(context).items():
        values[f"vbias_source_{round(at / 1e3)}khz_ohm"] = ohm

    # COLD START
    vbias_settle, vref_settle = cold_start(context, *targets)
    values["vbias_settle_us"] = vbias_settle * 1e6
    values["vref_settle_us"] = vref_settle * 1e6
    return values


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
