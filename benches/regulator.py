import re

import numpy as np

from benches import ring
from benches.measure import value_at
from benches.spice import Context, SimulationError, complex_vectors, figures

RATIO = 1.5                                  # VREG over VREF, from the 2/3 tap
WINDOW = {"bottom": 0.43, "top": 0.54}       # VREG at DAC codes 0 and 511
SEED_TOP = {"ss": 0.625}                     # at ss, the top of a seed's window 80 mV high
RING_CAPACITANCE = "2.5p"
PSR_HZ = 100e6
DROPOUT_ERROR_V = 0.005
HELD_SHARE = 0.01                            # held: within 1% of 1.5 VREF
START_TOLERANCE = 0.01
START_VREG = 0.485
EN_RISE_S = 10e-9
START_STOP_S = 2e-6

# RING LOADS
# The ring as a resistor VREG/I, from its supply current in ring runs of this bench, VFINE at the ring bench's
# nominal. Light: the lowest band at the window bottom, less 20%. Heavy: the top band at the window top (at ss,
# the top of a seed's window 80 mV high), plus 20%.
LIGHT_SHARE, HEAVY_SHARE = 0.8, 1.2


def load_ohm(vreg, current, share=1.0):
    """The ring as a resistor: VREG over share of its current."""
    if not (np.isfinite(vreg) and np.isfinite(current) and vreg > 0 and current > 0 and share > 0):
        raise SimulationError(f"no ring load from VREG {vreg:.4g} V and {current:.4g} A")
    return vreg / (share * current)


def ring_loads(context):
    """The ring's supply current in A and its load in ohm, light and heavy, at this corner."""
    found = {}
    for load, band, vreg, share in (("light", min(ring.BANDS), WINDOW["bottom"], LIGHT_SHARE),
                                    ("heavy", max(ring.BANDS), max(points(context.corner).values()), HEAVY_SHARE)):
        _, current = ring.frequency(context, band, vreg, ring.VFINE_NOMINAL, f"regulator_ring_{load}")
        found[load] = (current, load_ohm(vreg, current, share))
    return found


def points(corner):
    """VREG points at which the loop is measured: both window ends, and the worst seed's top where given."""
    found = dict(WINDOW)
    if corner in SEED_TOP:
        found["seed_top"] = SEED_TOP[corner]
    return found


def open_loop_copy(netlist):
    """The regulator subcircuit renamed regulator_open, with its feedback input's gate on a port FBGATE of its own
    and the tap FB on a port, so that a source between them injects into the loop."""
    found = re.search(r"(?ims)^\.subckt\s+regulator\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", netlist)
    if not found:
        raise SimulationError("no regulator subcircuit in the netlist")
    ports, inside = found[1].split(), found[2]
    if ports != ["VDD", "VSS", "EN", "IBIAS", "VREF", "VREG"]:
        raise SimulationError(f"regulator ports changed: {' '.join(ports)}")
    inside, count = re.subn(r"(?im)^(Nmfb\s+\S+\s+)FB(\s)", r"\1FBGATE\2", inside)
    if count != 1:
        raise SimulationError("the regulator's feedback input Nmfb with its gate on FB was not found")
    return f".subckt regulator_open {' '.join(ports)} FB FBGATE\n{inside}.ends regulator_open\n"


def body(vref, load_ohm, analysis, enable=True):
    """Bias generator and regulator, VREF from a source, the ring as a resistor and its switched capacitance.

    analysis: 'op'; 'supply' (AC on VDD); 'reference' (AC on VREF); 'loop' (AC injected between the tap and the
    feedback input of the open copy); 'dropout' (VREF swept); 'start' (EN rises with VREF up and VREG at zero).
    """
    supply_ac = " AC 1" if analysis == "supply" else ""
    reference = f"{vref} AC 1" if analysis == "reference" else f"{vref}"
    enable_source = f"{{vdd}}" if enable else "0"
    if analysis == "start":
        enable_source = f"PWL(0 0 {EN_RISE_S} 0 {EN_RISE_S + 50e-12} {{vdd}})"
    cell = "xregulator VDDR 0 EN IBIAS2 VREF VREG regulator"
    injection = ""
    if analysis == "loop":
        cell = "xregulator VDDR 0 EN IBIAS2 VREF VREG FB FBGATE regulator_open"
        injection = "Vinject FBGATE FB DC 0 AC 1\nCfb FB 0 {0.15f*wires}"
    command = {"op": ".op", "dropout": f".dc Vref {WINDOW['bottom'] / RATIO:.4f} {{vdd/{RATIO}}} 0.5m",
               "start": f".tran 0.2n {START_STOP_S}"}.get(analysis, ".ac dec 40 10k 1g")
    return f"""
* SUPPLIES
Vdd VDD 0 {{vdd}}{supply_ac}
Vsense VDD VDDR 0

* BIAS
xbias VDD 0 VDD VBIAS IBIAS0 IBIAS1 IBIAS2 IBIAS3 bias_gen
Nload0 IBIAS0 IBIAS0 VDD VDD pmos_lvt l=20n nfin=2 $ other consumers
Nload1 IBIAS1 IBIAS1 0 0 nmos_sram l=40n nfin=1 $ DAC sense diode; IBIAS1 sources its current
Nload3 IBIAS3 IBIAS3 VDD VDD pmos_lvt l=20n nfin=2 $ other consumers
Cibias IBIAS2 0 {{1f*wires}}

* REFERENCE AND ENABLE
Vref VREF 0 {reference}
Ven ENS 0 {enable_source}
Ren ENS EN 1k
Cvref VREF 0 {{1f*wires}}
Cen EN 0 {{1f*wires}}

* REGULATOR AND RING LOAD
{cell}
{injection}
Rring VREG 0 {load_ohm:.6g}
Cring VREG 0 {RING_CAPACITANCE}
{command}
"""


def operating_point(context, name, vref, load_ohm, enable=True):
    """VREG and the regulator's own supply current (load current taken out)."""
    run = context.simulate(name, body(vref, load_ohm, "op", enable),
                           commands=("let vreg_op = v(VREG)", "print vreg_op",
                                     "let regulator_current = i(Vsense)", "print regulator_current"))
    for key in ("vreg_op", "regulator_current"):
        if key not in run.measures:
            raise SimulationError(f"{name}: {key} not printed")
    return run["vreg_op"], run["regulator_current"] - run["vreg_op"] / load_ohm


def ac_run(context, name, vref, load_ohm, analysis, parents=()):
    """Frequency and the complex vectors of one AC run: VREG, or the tap and the feedback gate for 'loop'."""
    nodes = ("fb", "fbgate") if analysis == "loop" else ("vreg",)
    vectors = [f"{part}(v({node}))" for node in nodes for part in ("real", "imag")]
    run = context.simulate(name, body(vref, load_ohm, analysis), parents=parents, vectors=vectors)
    return complex_vectors(run, nodes)


def _response(frequency, magnitude):
    frequency, magnitude = np.asarray(frequency, dtype=float), np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != magnitude.shape:
        raise SimulationError("frequency and magnitude must be two vectors of the same length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(magnitude)):
        raise SimulationError("the response holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SimulationError("the frequencies do not rise from above zero")
    return frequency, magnitude


def bandwidth(frequency, magnitude):
    """-3 dB frequency of a low-pass response, and its peaking in dB over the low-frequency gain."""
    frequency, magnitude = _response(frequency, magnitude)
    if magnitude[0] <= 0:
        raise SimulationError("the response has no low-frequency gain")
    gain = magnitude / magnitude[0]
    below = np.nonzero(gain < 1 / np.sqrt(2))[0]
    if not len(below):
        raise SimulationError("response never falls 3 dB")
    index = below[0]
    share = (gain[index - 1] - 1 / np.sqrt(2)) / (gain[index - 1] - gain[index])
    corner = np.exp(np.log(frequency[index - 1]) + share * (np.log(frequency[index]) - np.log(frequency[index - 1])))
    return corner, 20 * np.log10(max(gain.max(), 1.0))


def psr_db(frequency, magnitude, at=PSR_HZ):
    """Supply rejection in dB at one frequency, from the response of VREG to the supply."""
    frequency, magnitude = _response(frequency, magnitude)
    gain = value_at(frequency, magnitude, at)
    if gain <= 0:
        raise SimulationError(f"no supply response at {at:.4g} Hz")
    return -20 * np.log10(gain)


def loop_margin(frequency, loop_gain):
    """Crossover frequency and phase margin in degrees of a loop gain (positive at low frequency).

    The crossover is the first fall of |T| through 1; the phase is unwrapped from the lowest frequency.
    """
    loop_gain = np.asarray(loop_gain, dtype=complex)
    frequency, magnitude = _response(frequency, np.abs(loop_gain))
    if not np.all(np.isfinite(loop_gain)):
        raise SimulationError("the loop gain holds a value that is not finite")
    if magnitude[0] <= 1 or np.real(loop_gain[0]) <= 0:
        raise SimulationError("the loop gain is not above one and positive at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise SimulationError("the loop gain never falls below one")
    index = below[0]
    share = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossover = np.exp(np.log(frequency[index - 1]) + share * (np.log(frequency[index]) - np.log(frequency[index - 1])))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    return crossover, 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])


def dropout_limit(vref, vreg, ratio=RATIO, error=DROPOUT_ERROR_V):
    """Highest VREG that the regulator holds within error of its own low-end tracking of ratio times VREF."""
    vref, vreg = np.asarray(vref, dtype=float), np.asarray(vreg, dtype=float)
    if vref.ndim != 1 or vref.size < 3 or vref.shape != vreg.shape or not np.all(np.isfinite(vref * vreg)):
        raise SimulationError("VREF and VREG must be two finite vectors of the same length")
    if np.any(np.diff(vref) <= 0):
        raise SimulationError("VREF does not rise")
    shortfall = ratio * vref - vreg
    if abs(shortfall[0]) > 0.05 * ratio * vref[0]:
        raise SimulationError("the regulator does not regulate at the start of the sweep")
    out = np.nonzero(shortfall > shortfall[0] + error)[0]
    if not len(out):
        raise SimulationError("the regulator never dropped out over the sweep")
    if out[0] == 0:
        raise SimulationError("the regulator is out at the start of the sweep")
    return float(vreg[out[0] - 1])


def held_limit(vref, vreg, ratio=RATIO, share=HELD_SHARE):
    """Highest VREG up to which every point of a rising VREF sweep lies within share of ratio times VREF."""
    vref, vreg = np.asarray(vref, dtype=float), np.asarray(vreg, dtype=float)
    if vref.ndim != 1 or vref.size < 3 or vref.shape != vreg.shape or not np.all(np.isfinite(vref * vreg)):
        raise SimulationError("VREF and VREG must be two finite vectors of the same length")
    if np.any(np.diff(vref) <= 0) or vref[0] <= 0:
        raise SimulationError("VREF does not rise from above zero")
    out = np.nonzero(np.abs(vreg - ratio * vref) > share * ratio * vref)[0]
    if not len(out):
        raise SimulationError(f"the regulator held VREG within {share:.0%} over the whole sweep: no limit found")
    if out[0] == 0:
        raise SimulationError(f"VREG is {vreg[0]:.4f} V at the start of the sweep, not within {share:.0%} of "
                              f"{ratio * vref[0]:.4f} V")
    return float(vreg[out[0] - 1])


def settling(time, signal, final, start, tolerance=START_TOLERANCE):
    """Time from start until signal stays within tolerance (a share of final) of final, and the time constant of
    the last approach, from the times at which the error last exceeds ten and one times the tolerance."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.size < 3 or time.shape != signal.shape or not np.all(np.isfinite(time * signal)):
        raise SimulationError("time and signal must be two finite vectors of the same length")
    if np.any(np.diff(time) <= 0) or not time[0] <= start < time[-1] or final <= 0:
        raise SimulationError("the time axis does not rise through the start, or the final value is not positive")
    error = np.abs(signal - final) / final
    if error[-1] > tolerance / 2:
        raise SimulationError(f"the signal ends {error[-1]:.3%} from its final value")

    def last_above(level):
        index = np.nonzero(error > level)[0]
        if not len(index) or time[index[-1]] < start:
            raise SimulationError(f"the error never exceeds {level:.3g} after the start")
        index = index[-1]
        share = (error[index] - level) / (error[index] - error[index + 1])
        return time[index] + share * (time[index + 1] - time[index])

    settled, wide = last_above(tolerance), last_above(10 * tolerance)
    return settled - start, (settled - wide) / np.log(10)


def measure(context):
    values = {}
    corner = context.corner
    deck = open_loop_copy(context.netlist.read_text())
    open_cell = context.folder / "regulator_open.spice"
    open_cell.write_text(deck)

    # RING LOADS
    loads = {}
    for load, (current, ohm) in ring_loads(context).items():
        values[f"ring_{load}_ma"] = current * 1e3
        loads[load] = ohm

    # EACH POINT AND LOAD
    quiescent = []
    for point, vreg_target in points(corner).items():
        vref = vreg_target / RATIO
        for load, ohm in loads.items():
            tag = f"{point}_{load}"
            vreg, current = operating_point(context, f"regulator_op_{tag}", vref, ohm)
            values[f"vreg_{tag}_v"] = vreg
            quiescent.append(current)

            frequency, (tap, gate) = ac_run(context, f"regulator_loop_{tag}", vref, ohm, "loop", parents=(open_cell,))
            crossover, margin = loop_margin(frequency, -tap / gate)
            values[f"regulator_crossover_{tag}_mhz"] = crossover / 1e6
            values[f"regulator_phase_margin_{tag}_deg"] = margin

            frequency, (response,) = ac_run(context, f"regulator_bw_{tag}", vref, ohm, "reference")
            corner_hz, peaking = bandwidth(frequency, np.abs(response))
            values[f"regulator_bandwidth_{tag}_mhz"] = corner_hz / 1e6
            values[f"regulator_peaking_{tag}_db"] = peaking

            frequency, (response,) = ac_run(context, f"regulator_psr_{tag}", vref, ohm, "supply")
            values[f"regulator_psr_{tag}_db"] = psr_db(frequency, np.abs(response))

    for figure, pick in (("bandwidth", min), ("bandwidth", max), ("phase_margin", min), ("psr", min)):
        found = [value for name, value in values.items() if name.startswith(f"regulator_{figure}_")]
        unit = {"bandwidth": "mhz", "phase_margin": "deg", "psr": "db"}[figure]
        values[f"regulator_{figure}_{pick.__name__}_{unit}"] = pick(found)
    values["regulator_quiescent_ua"] = max(quiescent) * 1e6

    # DROPOUT
    top = max(points(corner).values())
    run = context.simulate("regulator_dropout", body(top / RATIO, loads["heavy"], "dropout"),
                           vectors=("v(VREG)",))
    vreg_limit = dropout_limit(run.data["v-sweep"], run.data["v(vreg)"])
    values["regulator_dropout_vreg_v"] = vreg_limit
    values["regulator_held_vreg_v"] = held_limit(run.data["v-sweep"], run.data["v(vreg)"])
    values["regulator_dropout_mv"] = (context.vdd - vreg_limit) * 1e3
    values["regulator_headroom_mv"] = (vreg_limit - top) * 1e3

    # START-UP
    vref = START_VREG / RATIO
    for load, ohm in loads.items():
        final, _ = operating_point(context, f"regulator_op_start_{load}", vref, ohm)
        run = context.simulate(f"regulator_start_{load}", body(vref, ohm, "start"), vectors=("v(VREG)",),
                               stop=START_STOP_S)
        settle, constant = settling(run.data["time"], run.data["v(vreg)"], final, EN_RISE_S)
        values[f"regulator_start_{load}_ns"] = settle * 1e9
        values[f"regulator_time_constant_{load}_ns"] = constant * 1e9
    values["regulator_start_ns"] = max(values["regulator_start_light_ns"], values["regulator_start_heavy_ns"])

    vreg_off, _ = operating_point(context, "regulator_op_disabled", WINDOW["top"] / RATIO, loads["light"],
                                  enable=False)
    values["regulator_disabled_vreg_v"] = vreg_off
    return values


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
