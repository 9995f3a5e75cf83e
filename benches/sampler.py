import numpy as np

from benches.spice import Context, SimulationError, figures

PERIOD = 4e-9
SWEEP_PERIOD = 1e-9
EDGE = 20e-12
WARMUP = 2
POWER_CYCLES = 8
ANCHOR = 200e-12


def crossings(time, signal, level, rising):
    """Times at which a sampled signal crosses a level in one direction, linearly interpolated."""
    above = signal > level
    found = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (level - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + share * (time[found + 1] - time[found])


def schedule(offsets):
    """(period, DIV edge offset) by REF cycle: warm-up and a toggling power section at 250 MHz, then each offset
    after a far-late anchor (BB held at 0) and after a far-early one (BB held at 1), to show any memory of the
    held state. The sweep runs at a shorter period, since only the edges matter there."""
    plan = [(PERIOD, -50e-12)] * WARMUP
    plan += [(PERIOD, -50e-12 if cycle % 2 else 50e-12) for cycle in range(POWER_CYCLES)]
    for offset in offsets:
        plan += [(SWEEP_PERIOD, ANCHOR), (SWEEP_PERIOD, offset), (SWEEP_PERIOD, -ANCHOR), (SWEEP_PERIOD, offset)]
    return plan


def deck(plan, vdd):
    """Bench body: REF and DIV from sources with real edges through a driver resistance, BB loaded by an inverter."""
    ref = ["0 0"]
    div = ["0 0"]
    start = PERIOD / 2

    # Times sit on a 10 fs grid, and DIV corners are kept 50 fs or more from REF corners: corners of the
    # two sources that meet or nearly meet stall the time step.
    for period, offset in plan:
        offset = round(offset * 1e14) / 1e14
        for corner in (-EDGE, 0, EDGE):
            if abs(offset - corner) < 50e-15:
                offset = corner + 50e-15
        ref += [f"{start:.8e} 0", f"{start + EDGE:.8e} {{vdd}}",
                f"{start + period / 2:.8e} {{vdd}}", f"{start + period / 2 + EDGE:.8e} 0"]
        rise = start + offset
        div += [f"{rise:.8e} 0", f"{rise + EDGE:.8e} {{vdd}}",
                f"{rise + period / 2:.8e} {{vdd}}", f"{rise + period / 2 + EDGE:.8e} 0"]
        start += period
    stop = start
    power_from = PERIOD / 2 + WARMUP * PERIOD
    power_to = power_from + POWER_CYCLES * PERIOD

    body = f"""
* SUPPLIES
Vdd VDD 0 {{vdd}}
Vdds VDDS 0 {{vdd}}

* REF AND DIV DRIVERS
* The series resistors stand for a gate's output resistance.
Vref REFS 0 PWL({' '.join(ref)})
Vdiv DIVS 0 PWL({' '.join(div)})
Rref REFS REF 2k
Rdiv DIVS DIV 2k

* SAMPLER AND LOAD
Xdut VDDS 0 REF DIV BB bb_sampler
Nlp BBL BB VDD VDD pmos_rvt l=20n nfin=3 $ flop input of the controller
Nln BBL BB 0 0 nmos_rvt l=20n nfin=3 $ flop input of the controller
Cref REF 0 {{1f*wires}}
Cdiv DIV 0 {{1f*wires}}
Cbb BB 0 {{1f*wires}}

* Steps above 2 ps stall trap integration where the input pair switches after a decision.
.option method=trap
.tran 1p {stop:.8e} 0 2p
.meas tran supply_current avg i(Vdds) from={power_from:.8e} to={power_to:.8e}
"""
    return body, stop


def sweep(context, name, offsets):
    """One run over the given offsets; returns port offsets, BB per cycle, REF-to-BB delays and the supply current.
    A delay is infinite where BB moved without settling before the REF fall, which is expected only in a
    metastable cycle of the sweep."""
    plan = schedule(offsets)
    body, stop = deck(plan, context.vdd)
    run = context.simulate(name, body, vectors=("v(ref)", "v(div)", "v(bb)"), stop=stop)
    time, ref, div, bb = (run.data[key] for key in ("time", "v(ref)", "v(div)", "v(bb)"))
    half = context.vdd / 2
    ref_rise = crossings(time, ref, half, True)
    ref_fall = crossings(time, ref, half, False)
    div_rise = crossings(time, div, half, True)
    if len(ref_rise) != len(plan) or len(div_rise) != len(plan) or len(ref_fall) != len(plan):
        raise SimulationError(f"{name}: expected {len(plan)} REF and DIV edges, found {len(ref_rise)}, {len(ref_fall)} and {len(div_rise)}")
    bb_at_fall = np.interp(ref_fall, time, bb) > half
    bb_edges = np.sort(np.concatenate([crossings(time, bb, half, True), crossings(time, bb, half, False)]))
    delays = []
    for cycle in range(1, len(plan)):
        if bb_at_fall[cycle] != bb_at_fall[cycle - 1]:
            after = bb_edges[(bb_edges > ref_rise[cycle]) & (bb_edges < ref_fall[cycle])]
            delays.append(after[0] - ref_rise[cycle] if len(after) else np.inf)
        else:
            delays.append(None)
    delays.insert(0, None)
    port_offsets = div_rise - ref_rise
    return port_offsets, bb_at_fall, delays, -run["supply_current"]


def flip(port_offsets, decisions, first, held):
    """Offset where BB flips from 1 (DIV early) to 0 (DIV late), over the swept cycles from index first on
    that follow an anchor holding BB at held."""
    swept = range(first + (3 if held else 1), len(decisions), 4)
    pairs = sorted((port_offsets[index], decisions[index]) for index in swept)
    ones = [offset for offset, bit in pairs if bit]
    zeros = [offset for offset, bit in pairs if not bit]
    if not ones or not zeros:
        raise SimulationError("BB did not flip inside the swept offsets")
    if max(ones) > min(zeros):
        raise SimulationError(f"BB is not monotonic in the offset: 1 at {max(ones) * 1e12:.2f} ps, 0 at {min(zeros) * 1e12:.2f} ps")
    return (max(ones) + min(zeros)) / 2, min(zeros) - max(ones)


def measure(context):
    first = WARMUP + POWER_CYCLES

    coarse = np.arange(-20, 20.5, 5) * 1e-12
    port_offsets, decisions, delays, current = sweep(context, "sampler_coarse", coarse)
    centre = np.mean([flip(port_offsets, decisions, first, held)[0] for held in (False, True)])

    power_delays = [delay for delay in delays[WARMUP + 1:first] if delay is not None]
    if not all(np.isfinite(power_delays)):
        raise SimulationError("BB was not valid at the REF fall in a power cycle")
    if len(power_delays) < POWER_CYCLES - 2:
        raise SimulationError(f"BB toggled in only {len(power_delays)} of {POWER_CYCLES} power cycles")

    # Source offsets differ from port offsets by the driver skew, so centre the fine run on the measured skew.
    skew = np.median(port_offsets[first + 1::2] - np.repeat(coarse, 2))
    fine = centre - skew + np.arange(-2.4, 2.45, 0.4) * 1e-12
    port_offsets, decisions, _, _ = sweep(context, "sampler_fine", fine)
    after_low, resolution = flip(port_offsets, decisions, first, False)
    after_high, _ = flip(port_offsets, decisions, first, True)

    return {
        "sampler_offset_ps": max(after_low, after_high, key=abs) * 1e12,
        "sampler_hysteresis_ps": (after_high - after_low) * 1e12,
        "sampler_offset_resolution_ps": resolution * 1e12,
        "bb_valid_ps": max(power_delays) * 1e12,
        "sampler_power_uw": current * context.vdd * 1e6,
    }


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
