import numpy as np

from benches.measure import value_at
from benches.spice import Context, SimulationError, figures

WINDOW_VREF = (0.337, 0.403)
LOAD_OHM = 550
RING_CAPACITANCE = "0.5p"
PSR_HZ = 100e6
DROPOUT_MARGIN_V = 0.005


def body(vref, analysis, enable=True):
    """Bias generator and regulator with VREF from a source behind the DAC's output resistance, the ring as a
    resistor and its switched capacitance. analysis is 'op', 'supply' (AC on VDD) or 'reference' (AC on VREF)."""
    supply_ac = " AC 1" if analysis == "supply" else ""
    reference_ac = " AC 1" if analysis == "reference" else ""
    command = ".op" if analysis == "op" else ".ac dec 40 10k 1g"
    # The reference source drives VREF directly in the AC runs, so that the DAC's filter pole does not hide the loop.
    reference_resistance = "5.5k" if analysis == "op" else "1"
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
Vref VREFS 0 {vref}{reference_ac}
Rref VREFS VREF {reference_resistance}
Ven ENS 0 {'{vdd}' if enable else 0}
Ren ENS EN 1k
Cvref VREF 0 {{1f*wires}}
Cen EN 0 {{1f*wires}}

* REGULATOR AND RING LOAD
xregulator VDD 0 EN IBIAS2 VREF VREG regulator
Rring VREG 0 {LOAD_OHM}
Cring VREG 0 {RING_CAPACITANCE}
{command}
"""


def operating_point(context, name, vref, enable=True):
    run = context.simulate(name, body(vref, "op", enable),
                           commands=("let vreg_op = v(VREG)", "print vreg_op",
                                     "let supply_current = -i(Vdd)", "print supply_current"))
    for key in ("vreg_op", "supply_current"):
        if key not in run.measures:
            raise SimulationError(f"{name}: {key} not printed")
    return run["vreg_op"], run["supply_current"]


def response(context, name, vref, analysis):
    """Frequency and VREG magnitude of one AC run."""
    run = context.simulate(name, body(vref, analysis), vectors=("mag(v(VREG))",))
    frequency = np.real(run.data["frequency"]) if "frequency" in run.data else None
    magnitude = run.data.get("mag(v(vreg))")
    if frequency is None or magnitude is None or len(frequency) < 100:
        raise SimulationError(f"{name}: no AC data")
    return frequency, magnitude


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


def phase_margin(peaking_db):
    """Phase margin of the second-order loop that gives this closed-loop peaking; 65.5 degrees or more without peaking."""
    if not np.isfinite(peaking_db):
        raise SimulationError("the peaking is not finite")
    if peaking_db <= 0:
        return 65.5
    peak = 10 ** (peaking_db / 20)
    damping = np.sqrt((1 - np.sqrt(1 - 1 / peak ** 2)) / 2)
    return np.degrees(np.arctan(2 * damping / np.sqrt(np.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def measure(context):
    values = {}
    vreg = {}
    for label, vref in zip(("bottom", "top"), WINDOW_VREF):
        vreg[label], current = operating_point(context, f"regulator_op_{label}", vref)
        values[f"vreg_{label}_v"] = vreg[label]
        if label == "top":
            values["regulator_power_uw"] = (current - vreg[label] / LOAD_OHM) * context.vdd * 1e6

        frequency, magnitude = response(context, f"regulator_bw_{label}", vref, "reference")
        corner, peaking = bandwidth(frequency, magnitude)
        values[f"regulator_bandwidth_{label}_mhz"] = corner / 1e6
        values[f"regulator_peaking_{label}_db"] = peaking
        values[f"regulator_phase_margin_{label}_deg"] = phase_margin(peaking)

        frequency, magnitude = response(context, f"regulator_psr_{label}", vref, "supply")
        values[f"regulator_psr_{label}_db"] = psr_db(frequency, magnitude)

    values["regulator_bandwidth_mhz"] = min(values["regulator_bandwidth_bottom_mhz"], values["regulator_bandwidth_top_mhz"])
    values["regulator_psr_db"] = min(values["regulator_psr_bottom_db"], values["regulator_psr_top_db"])
    values["regulator_dropout_ok"] = float(vreg["top"] >= 1.5 * WINDOW_VREF[1] - DROPOUT_MARGIN_V)

    vreg_off, _ = operating_point(context, "regulator_op_disabled", WINDOW_VREF[1], enable=False)
    values["regulator_disabled_vreg_v"] = vreg_off
    return values


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
