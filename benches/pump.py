import dataclasses
import re
from pathlib import Path

import numpy as np

from benches import ring
from benches.measure import crossings, following_delays, time_average, value_at
from benches.spice import Context, SimulationError, checked_record, figures, header_copy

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
FIRST_EDGE = 1e-9
RIPPLE_CYCLES = 2          # reference cycles before the one whose VFINE ripple is read
RIPPLE_HARMONICS = 3
# At ss a 5 ps limit reads the ripple 2 to 3% above a 1 ps run in a quarter of its time. 10 ps costs as much
# and reads 7 to 12% high, and 20 ps stops trap with "timestep too small" at the first REF edge.
RIPPLE_STEP = 5e-12
SETTLED_SHARE = 0.03       # ripple of the last two cycles, apart
SETTLED_FLOOR = 0.5e-6     # volts, below which two cycles' ripple need not agree
TRIM_TABLE = Path(__file__).resolve().parent.parent / "rtl" / "regs.sv"


def with_rscale(context, rscale):
    """The same corner with another resistor spread, through a copy of the header."""
    header = header_copy(context, r"(?i)\brscale\s*=\s*[-+.\deE]+", f"rscale={rscale}", f"header_rscale_{rscale:g}.sp")
    return dataclasses.replace(context, header=header)


def static(name, node, level):
    """A static control line from a source through a driver's resistance."""
    return f"V{name} {node}_DRIVE 0 {level}\nR{name} {node}_DRIVE {node} 1k\nC{name} {node} 0 {{1f*wires}}"


def trim_lines(trim):
    """The two static trim lines for a trim code such as "01" (TRIM1, TRIM0)."""
    if trim not in TRIM_CODES:
        raise SimulationError(f"no trim code {trim!r}")
    return "\n".join([static("trim0", "TRIM0", "{vdd}" if trim[1] == "1" else "0"),
                      static("trim1", "TRIM1", "{vdd}" if trim[0] == "1" else "0")])


def table_trim(band, source=TRIM_TABLE):
    """The pump trim of the controller's band-to-trim table for a band, read from the RTL source.

    The table is one constant of eight 2-bit fields, band 7 first, as the register block writes it.
    """
    text = Path(source).read_text()
    found = re.findall(r"(?m)^\s*localparam\s+logic\s*\[15:0\]\s*TRIM_TABLE\s*=\s*\{([^}]*)\}\s*;", text)
    if len(found) != 1:
        raise SimulationError(f"{source}: {len(found)} TRIM_TABLE constants, one expected")
    fields = [field.strip() for field in found[0].split(",")]
    values = [re.fullmatch(r"2'([db])([01]+|[0-3])", field) for field in fields]
    if len(fields) != 8 or not all(values):
        raise SimulationError(f"{source}: TRIM_TABLE is not eight 2-bit fields: {found[0]!r}")
    trims = [int(value[2], 10 if value[1] == "d" else 2) for value in values]
    if not 0 <= band <= 7 or max(trims) > 3:
        raise SimulationError(f"band {band} or a trim of {trims} out of range")
    return trims[7 - band]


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
{trim_lines(trim)}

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


def clock(name, node, delay, period=PERIOD):
    """A clock from a pulse source with 20 ps edges through a kit inverter; the source falls so the node rises at delay."""
    width = period / 2 - EDGE
    return (f"V{name} {node}_SOURCE 0 PULSE({{vdd}} 0 {delay:.6e} {EDGE:.6e} {EDGE:.6e} {width:.6e} {period:.6e})\n"
            f"X{name} 0 VDD {node}_SOURCE {node} INVx2_ASAP7_75t_R\nC{name} {node} 0 {{1f*wires}}")


def tran_body(offset, stop, vdd, load, enable=True, ripple=False, period=PERIOD, trim="01", step=2e-12):
    """PFD, pump and bias with REF leading DIV by offset, and load in F on VFINE for the ring's fine-tune
    gates. Supplies of each block are sensed apart."""
    supply = (f"SIN({{vdd}} {RIPPLE_PP / 2:.6e} {RIPPLE_HZ:.6e})" if ripple else "{vdd}")
    first = FIRST_EDGE
    return f"""

* SUPPLY AND CONTROLS
Vdd VDD 0 {supply}
Vsense_pfd VDD VDD_PFD 0
Vsense_pump VDD VDD_PUMP 0
Vsense_bias VDD VDD_BIAS 0
{static("en", "EN", "{vdd}" if enable else "0")}
{trim_lines(trim)}

* CLOCKS
{clock("ref", "REF", first, period)}
{clock("div", "DIV", first + offset, period)}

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
.tran 0.5p {stop:.6e} 0 {step:.3e}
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


def trim_mismatch(runs, vbias):
    """Up/down mismatch in percent at VFINE of VBIAS - SWING, VBIAS and VBIAS + SWING, by trim code and then by
    "low", "mid" and "high". runs holds dc_current's (sweep, current into VFINE, VBIAS) by (code, direction)."""
    if missing := [f"{code} {direction}" for code in TRIM_CODES for direction in ("up", "down")
                   if (code, direction) not in runs]:
        raise SimulationError(f"no DC run at trim {', '.join(missing)}")
    result = {}
    for code in TRIM_CODES:
        (sweep, up, _), (sweep_down, down, _) = runs[(code, "up")], runs[(code, "down")]
        result[code] = {}
        for label, volts in (("low", vbias - SWING), ("mid", vbias), ("high", vbias + SWING)):
            sink, source = -value_at(sweep, up, volts), value_at(sweep_down, down, volts)
            if not (sink > 0 and source > 0):
                raise SimulationError(f"trim {code}: pump current of the wrong sign at VFINE {volts:.3f} V: "
                                      f"up {sink:.3g}, down {source:.3g}")
            result[code][label] = mismatch_pct(sink, source)
    return result


def harmonics(time, values, frequency, start, count=RIPPLE_HARMONICS):
    """Amplitudes of the first count harmonics of frequency over the one period that begins at start. The line
    through the period's two ends is taken off first, so that a level still settling does not read as a tone."""
    time, values = checked_record(time, values, "values")
    if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(start) and count >= 1):
        raise SimulationError(f"no harmonics of {frequency:.4g} Hz from {start:.4g} s")
    period = 1 / frequency
    stop = start + period
    # The printed end of a run may fall short of its stop by a rounding.
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise SimulationError(f"one period from {start:.4g} s does not fit in the record {time[0]:.4g}..{time[-1]:.4g} s")
    if np.count_nonzero((time >= start) & (time <= stop)) < 32:
        raise SimulationError(f"fewer than 32 samples in the period from {start:.4g} s")
    grid = start + period * np.arange(8192) / 8192
    ends = np.interp([start, stop], time, values)
    sampled = np.interp(grid, time, values) - (ends[0] + (ends[1] - ends[0]) * (grid - start) / period)
    turns = np.outer(np.arange(1, count + 1), grid - start) * frequency
    return 2 * np.abs(np.exp(-2j * np.pi * turns) @ sampled) / grid.size


def settled(last, before, share=SETTLED_SHARE, floor=SETTLED_FLOOR):
    """Whether a ripple amplitude agrees with the cycle's before it."""
    if not (np.isfinite(last) and np.isfinite(before)):
        raise SimulationError(f"ripple {last:.3g} and {before:.3g} V must be finite")
    return abs(last - before) <= share * max(abs(last), abs(before)) + floor


def ripple_run(context, name, reference, trim, offset, load):
    """VFINE's ripple at the reference's harmonics with DIV lagging REF by offset, at one trim code, with load in F
    on VFINE for the ring's fine-tune gates; and the run's CPU seconds.

    The ripple is read over the period centred on the third REF edge, from between edges, where VFINE is smooth."""
    period = 1 / reference
    # As the deck prints it, so that the last period ends on the record's last point.
    stop = float(f"{FIRST_EDGE + (RIPPLE_CYCLES + 0.5) * period:.6e}")
    body = tran_body(offset, stop, context.vdd, load, period=period, trim=trim, step=RIPPLE_STEP)
    run = context.simulate(name, body, vectors=("v(vfine)",), stop=stop)
    time, vfine = run.data["time"], run.data["v(vfine)"]
    last = harmonics(time, vfine, reference, stop - period)
    before = harmonics(time, vfine, reference, stop - 2 * period, 1)[0]
    if not settled(last[0], before):
        raise SimulationError(f"{name}: VFINE ripple still moving, {before * 1e6:.3g} then {last[0] * 1e6:.3g} uV")
    return last, run.seconds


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

    # DC CURRENTS AT EVERY TRIM
    runs = {(code, direction): dc_current(context, code, direction, f"pump_dc_trim{code}_{direction}")
            for code in TRIM_CODES for direction in ("up", "down")}
    (sweep, up, vbias), (sweep_down, down, _) = runs[("01", "up")], runs[("01", "down")]
    values["vbias_v"] = vbias
    for label, volts in (("low", vbias - SWING), ("mid", vbias), ("high", vbias + SWING)):
        values[f"icp_up_{label}_ua"] = -value_at(sweep, up, volts) * 1e6
        values[f"icp_dn_{label}_ua"] = value_at(sweep_down, down, volts) * 1e6
    icp = (values["icp_up_mid_ua"] + values["icp_dn_mid_ua"]) / 2 * 1e-6
    for code in TRIM_CODES:
        sweep_code, up_code, vbias_code = runs[(code, "up")]
        values[f"icp_trim{code}_ua"] = icp * 1e6 if code == "01" else -value_at(sweep_code, up_code, vbias_code) * 1e6
    values["rp_ohm"] = rp_run(context, "pump_rp")
    values["icp_rp_v"] = icp * values["rp_ohm"]

    # UP/DOWN MATCH AT EVERY TRIM
    # Over VFINE of VBIAS and 0.15 V either side; the worst of all trims keeps its trim and VFINE.
    matches = trim_mismatch(runs, vbias)
    for trim, code in enumerate(TRIM_CODES):
        for label, pct in matches[code].items():
            values[f"pump_mismatch_trim{trim}_{label}_pct"] = pct
        values[f"pump_mismatch_trim{trim}_pct"] = max(matches[code].values())
    worst_trim, worst_label = max(((trim, label) for trim, code in enumerate(TRIM_CODES) for label in matches[code]),
                                  key=lambda pair: matches[TRIM_CODES[pair[0]]][pair[1]])
    values["pump_mismatch_worst_pct"] = matches[TRIM_CODES[worst_trim]][worst_label]
    values["pump_mismatch_worst_trim"] = worst_trim
    values["pump_mismatch_worst_vfine_v"] = vbias + {"low": -SWING, "mid": 0.0, "high": SWING}[worst_label]

    # VFINE LOAD
    # The ring's fine-tune gates at the reset band, mid-window, VFINE at VBIAS.
    load = ring.fine_capacitance(context, ring.RESET_BAND, ring.VREG_MID, vbias, "pump_ring_load")
    values["vfine_ring_load_ff"] = load * 1e15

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
