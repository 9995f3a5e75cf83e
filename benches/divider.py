import numpy as np

from benches.measure import crossings
from benches.spice import Context, SimulationError, figures

EDGE = 20e-12
WARMUP = 8
CHECKED = 48
POWER_FREQUENCY = 4e9
TOLERANCE = 0.25

# The ring's lowest and highest frequency over bands and the VREG window (0.43 to 0.54 V) at each corner,
# in GHz, from bench ring at this state of the ring (schematic). A bench reads no other bench's results,
# so these are constants: rerun bench ring and update them whenever the ring changes.
RING_RANGE_GHZ = {"tt": (1.39, 7.93), "ss": (0.991, 6.01), "ff": (2.02, 10.22)}
TOP_MARGIN = 1.1


def tested_frequencies(corner):
    """The ring's lowest frequency, the 4 GHz power point and 1.1 times the ring's highest, in Hz."""
    if corner not in RING_RANGE_GHZ:
        raise SimulationError(f"no ring range for corner {corner}")
    lowest, highest = RING_RANGE_GHZ[corner]
    return [lowest * 1e9, POWER_FREQUENCY, TOP_MARGIN * highest * 1e9]


def divides(time, signal, level, start, period, ratio):
    """True when every rising edge after start follows the last by ratio input periods, with at least two periods
    seen, and no edge is missing between start and the first edge or between the last edge and the end."""
    edges = crossings(time, signal, level)
    edges = edges[edges > start]
    if edges.size < 3:
        return False
    intervals = np.diff(edges) / period
    ends = np.array([edges[0] - start, time[-1] - edges[-1]]) / period
    return bool(np.all(np.abs(intervals - ratio) < TOLERANCE) and np.all(ends < ratio + TOLERANCE))


def working_range(passed):
    """Lowest and highest tested frequency at which the divider divides right, from {frequency: passed}.
    It must divide right at every tested frequency between them."""
    good = [frequency for frequency in passed if passed[frequency]]
    if not good:
        raise SimulationError("the divider divides right at no tested frequency")
    inside = [frequency for frequency in passed if min(good) <= frequency <= max(good)]
    if any(not passed[frequency] for frequency in inside):
        raise SimulationError("the divider fails between two frequencies at which it works")
    return min(good), max(good)


def deck(frequency):
    """Bench body: CKDIV from a pulse through a kit inverter, DIV loaded by the PFD and sampler inputs."""
    period = 1 / frequency
    stop = (WARMUP + CHECKED) * period
    body = f"""

* SUPPLIES
Vdd VDD 0 {{vdd}}
Vdiv VDDD 0 {{vdd}}

* CLOCK DRIVER
Vclock CLOCKS 0 PULSE(0 {{vdd}} {period / 2:.6e} {EDGE:.6e} {EDGE:.6e} {period / 2 - EDGE:.6e} {period:.6e})
Xdriver 0 VDD CLOCKS CKDIV INVx2_ASAP7_75t_R
Cckdiv CKDIV 0 {{1f*wires}}

* DIVIDER AND LOADS
Xdut VDDD 0 CKDIV DIV8 DIV divider16
Xcount 0 VDD DIV8 COUNTIN INVx1_ASAP7_75t_R
Xpfd 0 VDD DIV PFDIN INVx1_ASAP7_75t_R
Xsampler 0 VDD DIV SAMPLERIN INVx1_ASAP7_75t_R
Cdiv8 DIV8 0 {{1f*wires}}
Cdiv DIV 0 {{1f*wires}}
Ccountin COUNTIN 0 {{1f*wires}}
Cpfdin PFDIN 0 {{1f*wires}}
Csamplerin SAMPLERIN 0 {{1f*wires}}

.option method=trap acct
.tran 0.5p {stop:.6e} 0 {min(2e-12, period / 60):.6e}
.meas tran divider_current avg i(Vdiv) from={WARMUP * period:.6e} to={stop:.6e}
"""
    return body, stop


def measure(context):
    frequencies = tested_frequencies(context.corner)
    passed = {}
    power = None
    for frequency in frequencies:
        body, stop = deck(frequency)
        name = f"divider_{frequency / 1e9:.3g}ghz".replace(".", "p")
        run = context.simulate(name, body, parents=("analog/divider16.sp",),
                               vectors=("v(ckdiv)", "v(div8)", "v(div)"), stop=stop)
        period = 1 / frequency
        time = run.data["time"]
        half = context.vdd / 2
        start = WARMUP * period
        inputs = crossings(time, run.data["v(ckdiv)"], half)
        counted = inputs[inputs > start].size
        if abs(counted - CHECKED) > 1:
            raise SimulationError(f"{name}: {counted} input edges after warm-up, {CHECKED} expected")
        passed[frequency] = (divides(time, run.data["v(div8)"], half, start, period, 8)
                             and divides(time, run.data["v(div)"], half, start, period, 16))
        print(f"{name}: {'divides right' if passed[frequency] else 'WRONG COUNT'}")
        if frequency == POWER_FREQUENCY:
            power = -run["divider_current"] * context.vdd
    lowest, highest = working_range(passed)
    return {"divider_fmin_ok_ghz": lowest / 1e9, "divider_fmax_ok_ghz": highest / 1e9,
            "divider_power_uw": power * 1e6}


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
