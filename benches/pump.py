import dataclasses

import numpy as np

from benches import ring
from benches.measure import crossings, following_delays, time_average, value_at
from benches.spice import Context, SimulationError, figures, header_copy

SWING = 0.15
PERIOD = 4e-9
EDGE = 20e-12
OFFSET = 50e-12
SETTLE_CYCLES = 8
AVERAGE_CYCLES = 4
RIPPLE_HZ = 100e6
RIPPLE_PP = 10e-3
RIPPLE_STOP = 60e-9
RIPPLE_WINDOW = 20e-9
TRIM_CODES = ("00", "01", "10", "11")


def with_rscale(context, rscale):
    """The same corner with another resistor spread, through a copy of the header."""
    header = header_copy(context, r"(?i)\brscale\s*=\s*[-+.\deE]+", f"rscale={rscale}", f"header_rscale_{rscale:g}.sp")
    return dataclasses.replace(context, header=header)


def static(name, node, level):
    """A static control line from a source through a driver's resistance."""
    return f"V{name} {node}_DRIVE 0 {level}\nR{name} {node}_DRIVE {node} 1k\nC{name} {node} 0 {{1f*wires}}"


def bias_loads():
    """IBIAS1 sources the DAC's sense current, so an NMOS diode like the DAC's stands for it; IBIAS2 and
    IBIAS3 sink, so PMOS diodes stand for the regulator and the spare."""
    lines = ["Nload1 IBIAS1 IBIAS1 0 0 nmos_sram l=40n nfin=1 $ DAC sense diode", "Cibias1 IBIAS1 0 {1f*wires}"]
    lines += [f"Nload{k} IBIAS{k} IBIAS{k} VDD VDD pmos_lvt l=40n nfin=4 $ consumer diode\n"
              f"Cibias{k} IBIAS{k} 0 {{1f*wires}}" for k in (2, 3)]
    return "\n".join(lines)


def dc_body(trim, direction):
    """Pump switches driven statically, VFINE held by a source and swept. The pump's VBIAS port is tied to
    the held VFINE so no current flows in Rp and the held source reads the pump current alone."""
    on, off = "{vdd}", "0"
    up, up_bar, down, down_bar = (on, off, off, on) if direction == "up" else (off, on, on, off)
    return f"""
* SUPPLY AND CONTROLS
Vdd VDD 0 {{vdd}}
{static("en", "EN", "{vdd}")}
{static("trim0", "TRIM0", "{vdd}" if trim[1] == "1" else "0")}
{static("trim1", "TRIM1", "{vdd}" if trim[0] == "1" else "0")}

* STATIC SWITCH DRIVE
Vup UP 0 {up}
Vupb UPB 0 {up_bar}
Vdn DN 0 {down}
Vdnb DNB 0 {down_bar}

* BIAS
xbias VDD 0 EN VBIAS IBIAS0 IBIAS1 IBIAS2 IBIAS3 bias_gen
Cvbias VBIAS 0 {{1f*wires}}
Cibias0 IBIAS0 0 {{1f*wires}}
{bias_loads()}

* PUMP WITH VFINE HELD
Vhold HOLD 0 0.35
Vsense HOLD VFINE 0
xpump VDD 0 EN UP UPB DN DNB TRIM0 TRIM1 IBIAS0 HOLD VFINE charge_pump
Cvfine VFINE 0 {{1f*wires}}

.dc Vhold 0.1 0.65 0.005
"""


def idle_controls():
    """Bias enabled, the pump disabled at trim 01 with its switches open."""
    return "\n".join([static("en", "EN", "{vdd}"), static("pump_en", "PUMP_EN", "0"), static("trim0", "TRIM0", "{vdd}"),
                      static("trim1", "TRIM1", "0"), "Vup UP 0 0", "Vupb UPB 0 {vdd}", "Vdn DN 0 0", "Vdnb DNB 0 {vdd}"])


def idle_body():
    """Bias on and the pump idle with its switches open, and a DC current into VFINE swept. All of that
    current flows through Rp into VBIAS."""
    return f"""
* SUPPLY AND CONTROLS
Vdd VDD 0 {{vdd}}
{idle_controls()}

* BIAS
xbias VDD 0 EN VBIAS IBIAS0 IBIAS1 IBIAS2 IBIAS3 bias_gen
Cvbias VBIAS 0 {{1f*wires}}
Cibias0 IBIAS0 0 {{1f*wires}}
{bias_loads()}

* IDLE PUMP, CURRENT INTO VFINE
xpump VDD 0 PUMP_EN UP UPB DN DNB TRIM0 TRIM1 IBIAS0 VBIAS VFINE charge_pump
Cvfine VFINE 0 {{1f*wires}}
Itest 0 VFINE 0 $ 5 uA moves VFINE by about 20 mV
.dc Itest -5u 5u 1u
"""


def slope_resistance(current, volts, linearity=0.01):
    """Resistance in ohm, the least-squares slope of volts against current. No point may leave the line by
    more than linearity of the span of volts."""
    current, volts = np.asarray(current, dtype=float), np.asarray(volts, dtype=float)
    if current.ndim != 1 or current.size < 3 or current.shape != volts.shape or not np.all(np.isfinite(current * volts)):
        raise SimulationError("current and voltage must be two finite vectors of three points or more")
    if np.ptp(current) <= 0:
        raise SimulationError("the current does not move")
    slope, offset = np.polyfit(current, volts, 1)
    if not slope > 0:
        raise SimulationError(f"the voltage falls as the current rises: {slope:.4g} ohm")
    worst = np.max(np.abs(volts - (slope * current + offset)))
    if worst > linearity * np.ptp(volts):
        raise SimulationError(f"not a resistance: a point {worst * 1e3:.3g} mV off the line")
    return float(slope)


def rp_run(context, name):
    """Rp from VFINE less VBIAS against a DC current into VFINE, the pump idle."""
    run = context.simulate(name, idle_body(), vectors=("v(vfine)", "v(vbias)"))
    sweep = run.data.get("i-sweep")
    if sweep is None:
        raise SimulationError(f"{name}: no current sweep in the data file ({', '.join(run.data)})")
    return slope_resistance(sweep, run.data["v(vfine)"] - run.data["v(vbias)"])


def dc_current(context, trim, direction, name):
    """Pump current into VFINE (positive when VFINE would rise) against VFINE, and VBIAS."""
    run = context.simulate(name, dc_body(trim, direction), vectors=("v(vbias)", "i(vsense)"))
    sweep = run.data.get("v-sweep", run.data.get("time"))
    if sweep is None:
        raise SimulationError(f"{name}: no sweep vector in the data file ({', '.join(run.data)})")
    return sweep, -run.data["i(vsense)"], float(np.mean(run.data["v(vbias)"]))


def clock(name, node, delay):
    """A clock from a pulse source with 20 ps edges through a kit inverter; the source falls so the node rises at delay."""
    width = PERIOD / 2 - EDGE
    return (f"V{name} {node}_SOURCE 0 PULSE({{vdd}} 0 {delay:.6e} {EDGE:.6e} {EDGE:.6e} {width:.6e} {PERIOD:.6e})\n"
            f"X{name} 0 VDD {node}_SOURCE {node} INVx2_ASAP7_75t_R\nC{name} {node} 0 {{1f*wires}}")


def tran_body(offset, stop, vdd, load, enable=True, ripple=False):
    """PFD, pump and bias with REF leading DIV by offset, and load in F on VFINE for the ring's fine-tune
    gates. Supplies of each block are sensed apart."""
    supply = (f"SIN({{vdd}} {RIPPLE_PP / 2:.6e} {RIPPLE_HZ:.6e})" if ripple else "{vdd}")
    first = 1e-9
    return f"""

* SUPPLY AND CONTROLS
Vdd VDD 0 {supply}
Vsense_pfd VDD VDD_PFD 0
Vsense_pump VDD VDD_PUMP 0
Vsense_bias VDD VDD_BIAS 0
{static("en", "EN", "{vdd}" if enable else "0")}
{static("trim0", "TRIM0", "{vdd}")}
{static("trim1", "TRIM1", "0")}

* CLOCKS
{clock("ref", "REF", first)}
{clock("div", "DIV", first + offset)}

* BIAS
xbias VDD_BIAS 0 EN VBIAS IBIAS0 IBIAS1 IBIAS2 IBIAS3 bias_gen
Cvbias VBIAS 0 {{1f*wires}}
Cibias0 IBIAS0 0 {{1f*wires}}
{bias_loads()}

* DETECTOR AND PUMP
xpfd VDD_PFD 0 REF DIV UP UPB DN DNB pfd
Cup UP 0 {{1f*wires}}
Cupb UPB 0 {{1f*wires}}
Cdn DN 0 {{1f*wires}}
Cdnb DNB 0 {{1f*wires}}
Vsense_rp VBIAS VBIAS_PUMP 0
xpump VDD_PUMP 0 EN UP UPB DN DNB TRIM0 TRIM1 IBIAS0 VBIAS_PUMP VFINE charge_pump
Cvfine VFINE 0 {{1f*wires}}
Cring VFINE 0 {load:.6g} $ the ring's fine-tune gates, measured

* Start idle: both hold nodes high, so neither output begins high.
.ic v(xpfd.up_hold)={vdd:.4f} v(xpfd.dn_hold)={vdd:.4f}
.tran 0.5p {stop:.6e} 0 2p
"""


TRAN_VECTORS = ("v(vdd)", "v(ref)", "v(div)", "v(up)", "v(dn)", "v(vfine)", "v(vbias)",
                "i(vsense_pfd)", "i(vsense_pump)", "i(vsense_bias)", "i(vsense_rp)")


def window(data, start, stop):
    """The vectors between start and stop, which must hold 100 points or more."""
    keep = (data["time"] >= start) & (data["time"] <= stop)
    if keep.sum() < 100:
        raise SimulationError(f"too few points between {start:.3g} and {stop:.3g} s")
    return {name: values[keep] for name, values in data.items()}


def pulse_width(data, node, level, start):
    """Mean width of the pulses on a node after start."""
    if node not in data or "time" not in data:
        raise SimulationError(f"no {node} or time in the record")
    rises = crossings(data["time"], data[node], level)
    widths = following_delays(rises[rises > start], crossings(data["time"], data[node], level, rising=False))
    if len(widths) < 2:
        raise SimulationError(f"fewer than two pulses on {node} after {start:.3g} s")
    return float(np.mean(widths))


def tone(time, values, frequency, start, stop):
    """Amplitude of one frequency over [start, stop), a whole number of its periods, with the mean removed."""
    cycles = (stop - start) * frequency
    # The printed end of a run may fall short of its stop by a rounding.
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9) or round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise SimulationError(f"{start:.4g}..{stop:.4g} s is not a whole number of periods inside the run")
    if not np.all(np.isfinite(values)):
        raise SimulationError("the signal holds a value that is not finite")
    grid = np.linspace(start, stop, 8192, endpoint=False)
    sampled = np.interp(grid, time, values)
    sampled = sampled - sampled.mean()
    return float(2 * abs(np.mean(sampled * np.exp(-2j * np.pi * frequency * grid))))


def phase_run(context, name, offset, load, enable=True):
    stop = (SETTLE_CYCLES + AVERAGE_CYCLES) * PERIOD + 1e-9
    run = context.simulate(name, tran_body(offset, stop, context.vdd, load, enable), vectors=TRAN_VECTORS, stop=stop)
    tail = window(run.data, stop - AVERAGE_CYCLES * PERIOD, stop)
    # In steady state Cr carries no average current, so the pump's average flows out through Rp.
    pump = -time_average(tail["time"], tail["i(vsense_rp)"])
    shift = time_average(tail["time"], tail["v(vfine)"] - tail["v(vbias)"])
    return pump, shift


def mismatch_pct(sink, source):
    """Difference of the UP and DOWN currents in percent of their mean."""
    if not (sink > 0 and source > 0):
        raise SimulationError(f"pump currents must be positive: up {sink:.3g}, down {source:.3g}")
    return abs(sink - source) / ((sink + source) / 2) * 100


def static_offset(net, icp):
    """Net pump current at zero phase error, as the phase offset in seconds that would cancel it."""
    if not (icp > 0 and np.isfinite(net)):
        raise SimulationError(f"no offset from net current {net:.3g} and pump current {icp:.3g}")
    return net / icp * PERIOD


def detector_gain(lead, lag, lead_shift, lag_shift):
    """Gain in uA/ps from the average pump currents with REF leading and DIV leading by OFFSET, and whether
    the signs are right: REF leading must pull current out of VFINE and lower it (UP lowers VFINE)."""
    if not np.all(np.isfinite([lead, lag, lead_shift, lag_shift])):
        raise SimulationError("a pump current or VFINE shift is not finite")
    return (lag - lead) / (2 * OFFSET * 1e12) * 1e6, lead < 0 < lag and lead_shift < 0 < lag_shift


def measure(context):
    values = {}
    half = context.vdd / 2

    # DC CURRENTS AT TRIM 01
    sweep, up, vbias = dc_current(context, "01", "up", "pump_dc_up")
    sweep_down, down, _ = dc_current(context, "01", "down", "pump_dc_down")
    values["vbias_v"] = vbias
    worst = 0.0
    for label, volts in (("low", vbias - SWING), ("mid", vbias), ("high", vbias + SWING)):
        sink = -value_at(sweep, up, volts)
        source = value_at(sweep_down, down, volts)
        if sink <= 0 or source <= 0:
            raise SimulationError(f"pump current of the wrong sign at VFINE {volts:.3f} V: up {sink:.3g}, down {source:.3g}")
        values[f"icp_up_{label}_ua"] = sink * 1e6
        values[f"icp_dn_{label}_ua"] = source * 1e6
        worst = max(worst, mismatch_pct(sink, source))
    values["pump_mismatch_pct"] = worst
    icp = (values["icp_up_mid_ua"] + values["icp_dn_mid_ua"]) / 2 * 1e-6
    values["rp_ohm"] = rp_run(context, "pump_rp")
    values["icp_rp_v"] = icp * values["rp_ohm"]

    # VFINE LOAD
    # The ring's fine-tune gates at the reset band, mid-window, VFINE at VBIAS.
    load = ring.fine_capacitance(context, ring.RESET_BAND, ring.VREG_MID, vbias, "pump_ring_load")
    values["vfine_ring_load_ff"] = load * 1e15

    # TRIM STEPS
    for code in TRIM_CODES:
        if code == "01":
            values[f"icp_trim{code}_ua"] = icp * 1e6
            continue
        sweep_code, up_code, vbias_code = dc_current(context, code, "up", f"pump_dc_trim{code}")
        values[f"icp_trim{code}_ua"] = -value_at(sweep_code, up_code, vbias_code) * 1e6

    # ICP*RP OVER RSCALE
    for rscale in (0.8, 1.2):
        scaled = with_rscale(context, rscale)
        sweep_r, up_r, vbias_r = dc_current(scaled, "01", "up", f"pump_dc_rscale_{rscale:g}")
        label = f"{round(rscale * 10):02d}"
        rp = rp_run(scaled, f"pump_rp_rscale_{rscale:g}")
        values[f"icp_rp_rscale{label}_v"] = -value_at(sweep_r, up_r, vbias_r) * rp

    # ZERO PHASE ERROR WITH SUPPLY RIPPLE
    run = context.simulate("pump_ripple", tran_body(0.0, RIPPLE_STOP, context.vdd, load, ripple=True),
                           vectors=TRAN_VECTORS, stop=RIPPLE_STOP)
    tail = window(run.data, RIPPLE_STOP - RIPPLE_WINDOW, RIPPLE_STOP)
    values["reset_pulse_up_ps"] = pulse_width(tail, "v(up)", half, tail["time"][0]) * 1e12
    values["reset_pulse_dn_ps"] = pulse_width(tail, "v(dn)", half, tail["time"][0]) * 1e12
    values["reset_pulse_ps"] = max(values["reset_pulse_up_ps"], values["reset_pulse_dn_ps"])
    start = RIPPLE_STOP - RIPPLE_WINDOW
    supply = tone(run.data["time"], run.data["v(vdd)"], RIPPLE_HZ, start, RIPPLE_STOP)
    values["vdd_ripple_mv"] = supply * 2e3
    values["vbias_psr_db"] = 20 * np.log10(tone(run.data["time"], run.data["v(vfine)"], RIPPLE_HZ, start, RIPPLE_STOP) / supply)
    values["vbias_only_psr_db"] = 20 * np.log10(tone(run.data["time"], run.data["v(vbias)"], RIPPLE_HZ, start, RIPPLE_STOP) / supply)
    values["static_offset_ps"] = static_offset(-time_average(tail["time"], tail["i(vsense_rp)"]), icp) * 1e12
    volts = tail["v(vdd)"]
    values["pfd_power_uw"] = time_average(tail["time"], volts * tail["i(vsense_pfd)"]) * 1e6
    values["pump_power_uw"] = (values["pfd_power_uw"]
                               + time_average(tail["time"], volts * tail["i(vsense_pump)"]) * 1e6)
    values["bias_power_uw"] = time_average(tail["time"], volts * tail["i(vsense_bias)"]) * 1e6

    # DETECTOR GAIN AND SIGN
    lead, lead_shift = phase_run(context, "pump_ref_leads", OFFSET, load)
    lag, lag_shift = phase_run(context, "pump_div_leads", -OFFSET, load)
    values["pump_avg_ref_lead_ua"] = lead * 1e6
    values["pump_avg_div_lead_ua"] = lag * 1e6
    values["vfine_shift_ref_lead_mv"] = lead_shift * 1e3
    values["vfine_shift_div_lead_mv"] = lag_shift * 1e3
    values["pfd_gain_ua_per_ps"], sign_ok = detector_gain(lead, lag, lead_shift, lag_shift)
    values["pfd_sign_ok"] = float(sign_ok)

    # PUMP DISABLED WITH UP ACTIVE
    _, off_shift = phase_run(context, "pump_disabled", 10 * OFFSET, load, enable=False)
    values["disabled_vfine_shift_mv"] = off_shift * 1e3
    return values


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
