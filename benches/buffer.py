import numpy as np

from benches.measure import crossings, following_delays
from benches.spice import Context, SimulationError, figures

VREG = 0.555
VREG_LOW = 0.43             # the VREG window's bottom, where the held high inputs leak most
EDGE = 20e-12
WARMUP = 8                  # periods; the self-biased inputs settle over about 1 ns at ss
CYCLES = 4
OUTPUTS = ("ck0", "ck90", "ck180", "ck270")


def buffer_block(instance, supply, inputs, outputs, vreg="VREG"):
    """One buffer with its serializer loads and the wire loads of its ports; nets are named inputs0..7, outputs+CK0..."""
    phases = [f"{inputs}{phase}" for phase in range(8)]
    clocks = [f"{outputs}{name.upper()}" for name in OUTPUTS]
    divided = f"{outputs}CKDIV"
    lines = [f"X{instance} {supply} 0 {vreg} {' '.join(phases)} {' '.join(clocks)} {divided} quad_buffer"]
    lines += [f"C{instance}load{index} {net} 0 {{20f*cscale}}" for index, net in enumerate(clocks)]
    lines += [f"C{instance}wire{index} {net} 0 {{1f*wires}}" for index, net in enumerate(clocks + [divided] + phases)]
    # The first divider stage's clock gates (four NMOS and two PMOS fins) load CKDIV.
    lines += [f"N{instance}divn {instance}divload {divided} 0 0 nmos_slvt l=20n nfin=4",
              f"N{instance}divp {instance}divload {divided} {supply} {supply} pmos_slvt l=20n nfin=2",
              f"C{instance}divload {instance}divload 0 {{0.15f*wires}}"]
    return "\n".join(lines)


def clocked_deck(frequency, vdd):
    """Bench body: eight phases 45 degrees apart from VREG-powered inverters, as the ring nodes are driven."""
    period = 1 / frequency
    stop = (WARMUP + CYCLES) * period
    drivers = []
    for phase in range(8):
        delay = period / 2 + phase * period / 8
        drivers += [
            f"Vsource{phase} S{phase} 0 PULSE(0 {VREG} {delay:.6e} {EDGE:.6e} {EDGE:.6e} {period / 2 - EDGE:.6e} {period:.6e})",
            f"Nn{phase} P{phase} S{phase} 0 0 nmos_slvt l=20n nfin=2",
            f"Np{phase} P{phase} S{phase} VREG VREG pmos_slvt l=20n nfin=2",
        ]
    body = f"""
* SUPPLIES
Vdd VDD 0 {{vdd}}
Vreg VREG 0 {VREG}

* RING NODE DRIVERS
{chr(10).join(drivers)}

* BUFFER AND LOADS
{buffer_block("dut", "VDD", "P", "")}

.ic {" ".join(f"v(xdut.{node}{k})={vdd / 2:.4g}" for node in ("avg", "in") for k in range(4))}
.option method=trap
.tran 0.5p {stop:.6e} 0 1p
.meas tran supply_current avg i(Vdd) from={WARMUP * period:.6e} to={stop:.6e}
"""
    return body, stop


def static_deck():
    """Bench body: two buffers with held inputs. One has VREG and its inputs at 0 V, as with the loop disabled; the
    other has VREG at the window's bottom with the ring stopped, P0 to P3 high and P4 to P7 low."""
    stop = 200e-12
    holds = [f"Rhigh{phase} H{phase} {'VHOLD' if phase < 4 else '0'} {{500*rscale}}" for phase in range(8)]
    holds += [f"Rlow{phase} L{phase} 0 {{500*rscale}}" for phase in range(8)]
    body = f"""
* SUPPLIES
Vhigh VDDHIGH 0 {{vdd}}
Vlow VDDLOW 0 {{vdd}}
Vhold VHOLD 0 {VREG_LOW}

* HELD INPUTS
{chr(10).join(holds)}

* BUFFERS
{buffer_block("high", "VDDHIGH", "H", "H", "VHOLD")}
{buffer_block("low", "VDDLOW", "L", "L", "0")}

.option method=trap
.tran 1p {stop:.6e} 0 5p
.meas tran high_current avg i(Vhigh) from={stop / 2:.6e} to={stop:.6e}
.meas tran low_current avg i(Vlow) from={stop / 2:.6e} to={stop:.6e}
"""
    return body, stop


def edge_delays(time, inputs, outputs, input_level, output_level, start):
    """Mean delay from each input edge after start to the next output edge of the same direction, rising and falling."""
    delays = []
    for rising in (True, False):
        launched = crossings(time, inputs, input_level, rising)
        found = following_delays(launched[launched > start], crossings(time, outputs, output_level, rising))
        if found.size == 0:
            raise SimulationError("no input edge is followed by an output edge")
        delays.append(float(np.mean(found)))
    return delays


def spacings(time, outputs, level, period, start):
    """Spacing in degrees from each quadrature output to the next, CK270 to CK0 included, on rising and falling edges."""
    if len(outputs) != 4:
        raise SimulationError(f"{len(outputs)} quadrature outputs, four expected")
    found = []
    for rising in (True, False):
        edges = [crossings(time, signal, level, rising) for signal in outputs]
        edges = [times[times > start] for times in edges]
        if any(times.size < 2 for times in edges):
            raise SimulationError("a quadrature output has fewer than two edges after warm-up")
        for index in range(4):
            later = edges[(index + 1) % 4]
            for edge in edges[index][:-1]:
                following = later[later > edge]
                if following.size == 0:
                    continue
                found.append((following[0] - edge) / period * 360)
    if len(found) < 8:
        raise SimulationError("too few quadrature edges to measure spacing")
    return np.array(found)


def check_swing(name, time, wave, start, vdd):
    """CK0 must reach below 10% and above 90% of VDD after start."""
    swing = wave[time > start]
    if swing.size == 0 or not np.all(np.isfinite(swing)):
        raise SimulationError(f"{name}: no CK0 samples after warm-up, or one not finite")
    if swing.min() > 0.1 * vdd or swing.max() < 0.9 * vdd:
        raise SimulationError(f"{name}: CK0 swings only {swing.min():.3f} to {swing.max():.3f} V")


def drawn(*currents):
    """The largest current drawn from the supplies, from ngspice's source currents (negative when drawn)."""
    return max(-current for current in currents)


def measure(context):
    results = {}
    vectors = tuple(f"v(p{phase})" for phase in range(8)) + tuple(f"v({name})" for name in OUTPUTS + ("ckdiv",))
    for frequency in (4.5e9, 4e9):
        period = 1 / frequency
        body, stop = clocked_deck(frequency, context.vdd)
        name = f"buffer_{frequency / 1e9:g}ghz"
        run = context.simulate(name, body, vectors=vectors, stop=stop)
        time, start = run.data["time"], WARMUP * period
        check_swing(name, time, run.data["v(ck0)"], start, context.vdd)
        if frequency == 4.5e9:
            delays = []
            for index, output in enumerate(OUTPUTS):
                delays += edge_delays(time, run.data[f"v(p{2 * index})"], run.data[f"v({output})"],
                                      VREG / 2, context.vdd / 2, start)
            angles = spacings(time, [run.data[f"v({output})"] for output in OUTPUTS], context.vdd / 2, period, start)
            results["buffer_delay_ps"] = max(delays) * 1e12
            results["spacing_min_deg"] = float(angles.min())
            results["spacing_max_deg"] = float(angles.max())
        else:
            results["buffer_power_mw"] = -run["supply_current"] * context.vdd * 1e3

    body, stop = static_deck()
    run = context.simulate("buffer_static", body, stop=stop)
    results["static_current_ua"] = drawn(run["low_current"]) * 1e6
    results["stopped_ring_current_ua"] = drawn(run["high_current"]) * 1e6
    return results


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
