import numpy as np

from benches.measure import crossings
from benches.spice import Context, SimulationError, figures

PERIOD = 4e-9
SWEEP_PERIOD = 1e-9
EDGE = 20e-12
WARMUP = 2
POWER_CYCLES = 8
ANCHOR = 200e-12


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
    """Bench body: REF and DIV from sources with real edges through kit inverters, BB loaded by a kit inverter."""
    # The sources fall where REF and DIV rise.
    ref = ["0 {vdd}"]
    div = ["0 {vdd}"]
    start = PERIOD / 2

    # Times sit on a 10 fs grid, and DIV corners are kept 50 fs or more from REF corners: corners of the
    # two sources that meet or nearly meet stall the time step.
    for period, offset in plan:
        offset = round(offset * 1e14) / 1e14
        for corner in (-EDGE, 0, EDGE):
            if abs(offset - corner) < 50e-15:
                offset = corner + 50e-15
        ref += [f"{start:.8e} {{vdd}}", f"{start + EDGE:.8e} 0",
                f"{start + period / 2:.8e} 0", f"{start + period / 2 + EDGE:.8e} {{vdd}}"]
        rise = start + offset
        div += [f"{rise:.8e} {{vdd}}", f"{rise + EDGE:.8e} 0",
                f"{rise + period / 2:.8e} 0", f"{rise + period / 2 + EDGE:.8e} {{vdd}}"]
        start += period
    stop = start
    power_from = PERIOD / 2 + WARMUP * PERIOD
    power_to = power_from + POWER_CYCLES * PERIOD

    body = f"""
* SUPPLIES
Vdd VDD 0 {{vdd}}
Vdds VDDS 0 {{vdd}}

* REF AND DIV DRIVERS
Vref REFS 0 PWL({' '.join(ref)})
Vdiv DIVS 0 PWL({' '.join(div)})
Xref 0 VDD REFS REF INVx2_ASAP7_75t_R
Xdiv 0 VDD DIVS DIV INVx2_ASAP7_75t_R

* SAMPLER AND LOAD
Xdut VDDS 0 REF DIV BB bb_sampler
Xload 0 VDD BB BBL INVx1_ASAP7_75t_R $ flop input of the controller
Cref REF 0 {{1f*wires}}
Cdiv DIV 0 {{1f*wires}}
Cbb BB 0 {{1f*wires}}
Cbbl BBL 0 {{1f*wires}}

* Steps above 2 ps stall trap integration where the input pair switches after a decision.
* The latch nodes hold well under the default charge tolerance, so without a tighter one the step
* grows across the regeneration and Newton fails there at ff.
.option method=trap chgtol=1e-16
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
    try:
        port_offsets, bb_at_fall, delays = decisions(*(run.data[key] for key in ("time", "v(ref)", "v(div)", "v(bb)")),
                                                     context.vdd / 2, len(plan))
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}") from None
    return port_offsets, bb_at_fall, delays, -run["supply_current"]


def decisions(time, ref, div, bb, level, cycles):
    """Port offsets (DIV rise less REF rise), BB at each REF fall, and REF-rise-to-BB delays, by REF cycle.
    A delay is None where BB keeps its state, and infinite where BB changed without an edge between
    the REF rise and fall."""
    ref_rise = crossings(time, ref, level)
    ref_fall = crossings(time, ref, level, rising=False)
    div_rise = crossings(time, div, level)
    if len(ref_rise) != cycles or len(div_rise) != cycles or len(ref_fall) != cycles:
        raise SimulationError(f"expected {cycles} REF and DIV edges, found {len(ref_rise)}, {len(ref_fall)} and {len(div_rise)}")
    bb_at_fall = np.interp(ref_fall, time, bb) > level
    bb_edges = np.sort(np.concatenate([crossings(time, bb, level), crossings(time, bb, level, rising=False)]))
    delays = []
    for cycle in range(1, cycles):
        if bb_at_fall[cycle] != bb_at_fall[cycle - 1]:
            after = bb_edges[(bb_edges > ref_rise[cycle]) & (bb_edges < ref_fall[cycle])]
            delays.append(after[0] - ref_rise[cycle] if len(after) else np.inf)
        else:
            delays.append(None)
    delays.insert(0, None)
    return div_rise - ref_rise, bb_at_fall, delays


def flip(port_offsets, decisions, first, held):
    """Offset where BB flips from 1 (DIV early) to 0 (DIV late), over the swept cycles from index first on
    that follow an anchor holding BB at held."""
    if not np.all(np.isfinite(port_offsets)) or len(port_offsets) != len(decisions):
        raise SimulationError("port offsets and decisions differ in length, or an offset is not finite")
    swept = range(first + (3 if held else 1), len(decisions), 4)
    pairs = sorted((port_offsets[index], decisions[index]) for index in swept)
    ones = [offset for offset, bit in pairs if bit]
    zeros = [offset for offset, bit in pairs if not bit]
    if not ones or not zeros:
        raise SimulationError("BB did not flip inside the swept offsets")
    if max(ones) > min(zeros):
        raise SimulationError(f"BB is not monotonic in the offset: 1 at {max(ones) * 1e12:.2f} ps, 0 at {min(zeros) * 1e12:.2f} ps")
    return (max(ones) + min(zeros)) / 2, min(zeros) - max(ones)


def bb_valid(delays):
    """Longest REF-to-BB delay over the power cycles, in which BB must toggle and settle before the REF fall."""
    power_delays = [delay for delay in delays[WARMUP + 1:WARMUP + POWER_CYCLES] if delay is not None]
    if not all(np.isfinite(power_delays)):
        raise SimulationError("BB was not valid at the REF fall in a power cycle")
    if len(power_delays) < POWER_CYCLES - 2:
        raise SimulationError(f"BB toggled in only {len(power_delays)} of {POWER_CYCLES} power cycles")
    return max(power_delays)


def driver_skew(port_offsets, offsets):
    """Median of port offset less source offset over the swept cycles of a run over offsets."""
    swept = port_offsets[WARMUP + POWER_CYCLES + 1::2]
    if len(swept) != 2 * len(offsets):
        raise SimulationError(f"{len(swept)} swept cycles for {len(offsets)} offsets")
    return np.median(swept - np.repeat(offsets, 2))


def offset_figures(after_low, after_high):
    """Offset (the flip point farther from zero, with its sign) and hysteresis (after BB high less after BB low)."""
    return max(after_low, after_high, key=abs), after_high - after_low


def measure(context):
    first = WARMUP + POWER_CYCLES

    coarse = np.arange(-20, 20.5, 5) * 1e-12
    port_offsets, bits, delays, current = sweep(context, "sampler_coarse", coarse)
    centre = np.mean([flip(port_offsets, bits, first, held)[0] for held in (False, True)])
    valid = bb_valid(delays)

    # Source offsets differ from port offsets by the driver skew, so centre the fine run on the measured skew.
    fine = centre - driver_skew(port_offsets, coarse) + np.arange(-2.4, 2.45, 0.4) * 1e-12
    port_offsets, bits, _, _ = sweep(context, "sampler_fine", fine)
    after_low, resolution = flip(port_offsets, bits, first, False)
    after_high, _ = flip(port_offsets, bits, first, True)
    offset, hysteresis = offset_figures(after_low, after_high)

    return {
        "sampler_offset_ps": offset * 1e12,
        "sampler_hysteresis_ps": hysteresis * 1e12,
        "sampler_offset_resolution_ps": resolution * 1e12,
        "bb_valid_ps": valid * 1e12,
        "sampler_power_uw": current * context.vdd * 1e6,
    }


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
