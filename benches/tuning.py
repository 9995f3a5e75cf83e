import re

import numpy as np

from benches import ring
from benches.measure import time_average
from benches.spice import NUMBER, SimulationError

# TUNING PART
TUNING = "rivclk_tuning"
TUNING_PARENTS = ("analog/rivclk_tuning.sp",)
RESET_CODE = 256           # the controller's reset code, where the ring's load is measured
RESET_BAND = ring.RESET_BAND  # its ring current loads the operating points
LOAD_TOLERANCE = 0.002     # VREG move, in volts, below which the load is not measured again
PARENTS = ("analog/vco_ring.sp", "analog/divider16.sp", "analog/rivclk_tuning.sp", "analog/rivclk_clock.sp",
           "analog/rivclk_analog.sp")
THERMOMETER = [f"THERM{index}" for index in range(31)]
BINARY = [f"BIN{index}" for index in range(4)]
BAND = [f"B{index}" for index in range(7)]
CODE = [f"CODE{index}" for index in range(9)]
TUNING_PORTS = f"REF DIV EN PUMP_EN TRIM0 TRIM1 {' '.join(THERMOMETER)} {' '.join(BINARY)} BB VFINE VREG"

# RING WITH A SOURCE
# The ring bench's run holds four periods after start-up down to 1 GHz; a slower ring is run once
# more over three times the time, unless it shows no swing at all.
STOP = ring.STOP
SLOW_STRETCH = 3
STILL = 0.1                # peak-to-peak swing after start-up, share of VREG, of a ring that has stopped
STOPPED = 0.0              # GHz, for a ring that makes no four periods in the long run
# Each band draws its own current from the regulator, whose window is found with the reset band's load:
# the top band at code 511 draws about twice that, which moves VREG by 3 mV at tt. The regulator's output
# resistance at each window end moves each band's VREG by its current's difference from that load. The
# table's ring runs take VREG from an ideal source; the confirming runs, from the seed's own regulator
# as a source behind its output resistance.
SOURCE_LINE = "Rreg"


# CODE LINES
def code_lines(code):
    coarse, fine = code >> 4, code & 15
    return [coarse > index for index in range(31)], [bool(fine >> bit & 1) for bit in range(4)]


def static_lines(values, names):
    return "\n".join(f"V{name.lower()} {name} 0 " + ("{vdd}" if value else "0") for name, value in zip(names, values))


def trim_lines(trim):
    """TRIM0 and TRIM1 levels for a trim code 0..3."""
    return trim & 1, trim >> 1 & 1


# SLOW PART
def op_body(code, load_ohm, trim=1, cell=TUNING):
    """rivclk_tuning (or a copy named cell) at one DAC code with the pump idle, the ring as a resistive load
    (none when load_ohm is None), and an operating point."""
    thermometer, binary = code_lines(code)
    return f"""
Vdd VDD 0 {{vdd}}
Ven EN 0 {{vdd}}
Vpump_en PUMP_EN 0 0
Vtrim0 TRIM0 0 {'{vdd}' if trim_lines(trim)[0] else 0}
Vtrim1 TRIM1 0 {'{vdd}' if trim_lines(trim)[1] else 0}
Vref REF 0 0
Vdiv DIV 0 0
xtuning VDD 0 {TUNING_PORTS} {cell}
{'' if load_ohm is None else f'Rring VREG 0 {load_ohm:.6g}'}
{static_lines(thermometer, THERMOMETER)}
{static_lines(binary, BINARY)}
.op
"""


def simulate_op(context, name, body, parents, commands):
    """An operating-point run, once more without the plain Newton attempt if it fails. At ff and 0.665 V
    with Rp tripled every homotopy failed after that attempt, and dynamic gmin stepping converged at once
    without it."""
    try:
        return context.simulate(name, body, parents=parents, commands=commands)
    except SimulationError as error:
        if "timestep too small" not in str(error).lower() and "(error)" not in str(error).lower():
            raise
    return context.simulate(f"{name}_noopiter", body.replace("\n.op\n", "\n.option noopiter\n.op\n"),
                            parents=parents, commands=commands)


def slow_part(context, code, load_ohm, name, trim=1):
    """Operating point of rivclk_tuning at one DAC code, with the ring as a resistive load (none when
    load_ohm is None) and the pump idle.

    The ring's latched stages defeat a DC solution of the whole loop, so this operating point, taken
    with the net names of rivclk_tuning, gives the loop runs their initial conditions.
    """
    run = simulate_op(context, name, op_body(code, load_ohm, trim), PARENTS, ("print all",))
    nodes = {}
    # Kit cells' internal nets (with %) are kept too, since a run started with uic would start them at
    # 0 V. The models' internal nodes (with #) take no initial condition.
    for node, value in re.findall(rf"(?m)^\s*([a-z][\w.%]*)\s*=\s*({NUMBER})\s*$", run.log.read_text(errors="replace")):
        if node not in ("ref", "div"):
            nodes[node] = float(value)
    for needed in ("vdd", "vreg", "vfine", "xtuning.vref", "xtuning.vbias"):
        if needed not in nodes:
            raise SimulationError(f"{name}: no operating point for {needed}; see {run.log}")
    return nodes


def reach_load(context):
    """The reset band's ring as a resistance on VREG, at the middle of the DAC's VREG reach without the ring
    and VFINE at VBIAS, both from operating points of the slow part at this corner."""
    idle = [slow_part(context, code, None, f"reach_idle_code{code}") for code in (0, 511)]
    middle = (idle[0]["vreg"] + idle[1]["vreg"]) / 2
    _, current = ring.frequency(context, RESET_BAND, middle, idle[0]["xtuning.vbias"], "reach_load")
    return middle / current


# RESET POINT
def operating_point(context, code, load_ohm, name, tuning=TUNING, parents=TUNING_PARENTS):
    """VREG, VREF and VBIAS of rivclk_tuning at one DAC code, with the ring as a resistor and the pump idle."""
    commands = ("let op_vreg = v(VREG)", "let op_vref = v(xtuning.VREF)", "let op_vbias = v(xtuning.VBIAS)",
                "print op_vreg op_vref op_vbias")
    run = simulate_op(context, name, op_body(code, load_ohm, 1, tuning), parents, commands)
    try:
        return {key: run[f"op_{key}"] for key in ("vreg", "vref", "vbias")}
    except KeyError as missing:
        raise SimulationError(f"{name}: no operating point for {missing}; see {run.log}") from None


def reset_load(context):
    """The ring as a resistor: its mean current at the reset band and code, with VFINE at VBIAS.

    The regulator's VREG with no load gives the first ring run; the load is measured once more if
    the loaded VREG has moved.
    """
    point = operating_point(context, RESET_CODE, 1e9, "load_unloaded")
    for attempt in range(3):
        _, current = ring_frequency(context, RESET_BAND, point["vreg"], point["vbias"], f"load_ring{attempt}",
                                    body=source_body(0))
        load = point["vreg"] / current
        loaded = operating_point(context, RESET_CODE, load, f"load_op{attempt}")
        if abs(loaded["vreg"] - point["vreg"]) < LOAD_TOLERANCE:
            return load, current, loaded
        point = loaded
    raise SimulationError(f"the ring's load does not settle: VREG {point['vreg']:.4f} V after three ring runs")


def source_body(resistance):
    """A rewrite of the ring bench's deck that puts resistance in place of its regulator impedance."""
    def rewrite(text):
        lines, done = [], 0
        for line in text.splitlines():
            words = line.split()
            if words and words[0] == SOURCE_LINE:
                line = " ".join(words[:3] + [f"{max(resistance, 1e-3):.6g}", "$ regulator output resistance"])
                done += 1
            lines.append(line)
        if done != 1:
            raise SimulationError(f"the ring bench's deck has {done} {SOURCE_LINE} lines, not one")
        return "\n".join(lines)
    return rewrite


def ring_frequency(context, band, vreg, vfine, name, body=None, parents=ring.PARENTS):
    """Frequency in GHz and VREG current of the ring bench's deck.

    A ring too slow to count is run three times longer, once. One that still makes no four periods
    after start-up (under about 0.25 GHz), or shows no swing, counts as STOPPED.
    """
    for stop in (STOP, STOP * SLOW_STRETCH):
        text = ring.deck_body(context, band, vreg, vfine, stop)
        run = context.simulate(name, body(text) if body else text, parents=parents, vectors=("v(p0)", "i(vreg)"),
                               stop=stop)
        time, wave = run.data["time"], run.data["v(p0)"]
        try:
            return ring.frequency_and_current(time, wave, run.data["i(vreg)"], vreg / 2)
        except SimulationError as error:
            if "too slow or stopped" not in str(error):
                raise SimulationError(f"ring run {name}: {error}") from None
        after = time >= ring.SETTLE
        if np.ptp(wave[after]) < STILL * vreg:
            break
        name = f"{name}_long"
    return STOPPED, -time_average(time, run.data["i(vreg)"], ring.SETTLE, time[-1])
