import numpy as np

from benches.spice import Context, SimulationError, figures

PERIOD = 4e-9
EDGE = 20e-12
WARMUP = 2
POWER_CYCLES = 8


def crossings(time, signal, level, rising):
    """Times at which a sampled signal crosses a level in one direction, linearly interpolated."""
    above = signal > level
    found = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (level - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + share * (time[found + 1] - time[found])


def schedule(offsets):
    """DIV edge offsets by REF cycle: warm-up, a toggling power section, then each offset after a far anchor."""
    plan = [-50e-12] * WARMUP
    plan += [(-50e-12 if cycle % 2 else 50e-12) for cycle in range(POWER_CYCLES)]
    for offset in offsets:
        plan += [200e-12 if offset < 0 else -200e-12, offset]
    return plan


def deck(plan, vdd):
    """Bench body: REF and DIV from sources with real edges through kit inverters, the sampler loaded by a kit inverter."""
    stop = (len(plan) + 0.5) * PERIOD
    ref = ["0 {vdd}"]
    div = ["0 {vdd}"]
    for cycle, offset in enumerate(plan):
        start = (cycle + 0.5) * PERIOD
        ref += [f"{start:.6e} {{vdd}}", f"{start + EDGE:.6e} 0",
                f"{start + PERIOD / 2:.6e} 0", f"{start + PERIOD / 2 + EDGE:.6e} {{vdd}}"]
        rise = start + offset
        div += [f"{rise:.6e} {{vdd}}", f"{rise + EDGE:.6e} 0",
                f"{rise + PERIOD / 2:.6e} 0", f"{rise + PERIOD / 2 + EDGE:.6e} {{vdd}}"]
    body = f"""
* SUPPLIES
Vdd VDD 0 {{vdd}}
Vdds VDDS 0 {{vdd}}

* REF AND DIV DRIVERS
Vref REFS 0 PWL({' '.join(ref)})
Vdiv DIVS 0 PWL({' '.join(div)})
Xdref 0 VDD REFS REF INVx2_ASAP7_75t_R
Xddiv 0 VDD DIVS DIV INVx2_ASAP7_75t_R

* SAMPLER AND LOAD
Xdut VDDS 0 REF DIV BB bb_sampler
Xload 0 VDD BB BBL INVx1_ASAP7_75t_R
Cref REF 0 {{1f*wires}}
Cdiv DIV 0 {{1f*wires}}
Cbb BB 0 {{1f*wires}}

.option method=trap
.tran 1p {stop:.6e} 0 5p
.meas tran supply_current avg i(Vdds) from={(WARMUP + 0.5) * PERIOD:.6e} to={(WARMUP + POWER_CYCLES + 0.5) * PERIOD:.6e}
"""
    return body, stop


def sweep(context, name, offsets):
    """One run over the given offsets; returns port offsets, BB per cycle, REF-to-BB delays and the supply current."""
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
            if not len(after):
                raise SimulationError(f"{name}: BB changed in cycle {cycle} without an edge before the REF fall")
            delays.append(after[0] - ref_rise[cycle])
        else:
            delays.append(None)
    delays.insert(0, None)
    port_offsets = div_rise - ref_rise
    return port_offsets, bb_at_fall, delays, -run["supply_current"]


def flip(port_offsets, decisions, first):
    """Offset where BB flips from 1 (DIV early) to 0 (DIV late), over the swept cycles from index first on."""
    swept = range(first + 1, len(decisions), 2)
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

    coarse = np.arange(-20, 20.5, 2) * 1e-12
    port_offsets, decisions, delays, current = sweep(context, "sampler_coarse", coarse)
    centre, _ = flip(port_offsets, decisions, first)

    power_delays = [delay for delay in delays[WARMUP + 1:first] if delay is not None]
    if len(power_delays) < POWER_CYCLES - 2:
        raise SimulationError(f"BB toggled in only {len(power_delays)} of {POWER_CYCLES} power cycles")

    # Source offsets differ from port offsets by the driver skew, so centre the fine run on the measured skew.
    skew = np.median(port_offsets[first + 1::2] - coarse)
    fine = centre - skew + np.arange(-2, 2.05, 0.2) * 1e-12
    port_offsets, decisions, fine_delays, _ = sweep(context, "sampler_fine", fine)
    offset, resolution = flip(port_offsets, decisions, first)

    return {
        "sampler_offset_ps": offset * 1e12,
        "sampler_offset_resolution_ps": resolution * 1e12,
        "bb_valid_ps": max(power_delays) * 1e12,
        "sampler_power_uw": current * context.vdd * 1e6,
    }


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
