import math

import numpy as np

from benches import tuning
from benches.measure import MeasureError, crossings
from benches.spice import Context, SimulationError, figures

# COLD START
RESET_CODE = 256                # the controller's reset code
SUPPLY_RISE = 10e-9             # VDD from 0 V
ENABLE_TIME = 100e-9            # EN rises here, well after the supply
EDGE = tuning.EDGE
# Ten times the limit. At ff a 10 us record stopped with "timestep too small" at 8.6 us at every step
# limit and method tried, with every node settled since 1 us; 5 us runs.
STOP = 5e-6
STRETCH = 4                     # a run that has not settled by STOP is run once more this much longer
MAX_STEP = 5e-9
STEP_RETRY = 5                  # a run that stops with "timestep too small" is run again with a step this much shorter

# SETTLING BANDS
VBIAS_BAND = 5e-3               # volts, the plan's bound for VBIAS
SHARE_BAND = 0.01               # VREF and VREG, share of the final value
REFERENCES_HZ = (187.5e6, 281.25e6)


def settle_time(time, signal, final, band, start):
    """Time after start at which signal enters final +/- band for the last time.

    The signal must lie inside the band at the end of the record; a record that ends outside it has
    not settled and fails. A signal inside the band from start on settles at 0.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != signal.shape:
        raise MeasureError("time and signal must be one-dimensional, of one length, with two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal)) and math.isfinite(final)):
        raise MeasureError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if not band > 0 or not time[0] <= start < time[-1]:
        raise MeasureError(f"band {band} or start {start} lies outside the record")
    error = np.abs(signal - final) - band
    after = time >= start
    if error[-1] > 0:
        raise MeasureError(f"not settled: {abs(signal[-1] - final) * 1e3:.3g} mV from the final value at the end")
    outside = np.flatnonzero(after & (error > 0))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    share = error[last] / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def cycles(seconds, reference_hz):
    """Whole reference cycles that cover a time."""
    if not seconds >= 0 or not reference_hz > 0:
        raise MeasureError("time and reference frequency must be positive")
    return math.ceil(seconds * reference_hz - 1e-9)


def cold_deck(context, code, load_ohm, stop, max_step=MAX_STEP):
    """rivclk_tuning from all-zero: the supply rises first, then EN. The code lines follow the supply."""
    return tuning.cold_body(code, load_ohm, stop, max_step, SUPPLY_RISE, ENABLE_TIME)


def simulate(context, name, load, stop, vectors):
    """The cold-start run; once more with a shorter step limit if ngspice stops with "timestep too small"."""
    try:
        return context.simulate(name, cold_deck(context, RESET_CODE, load, stop), parents=tuning.TUNING_PARENTS,
                                vectors=vectors, stop=stop)
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    return context.simulate(f"{name}_retry", cold_deck(context, RESET_CODE, load, stop, MAX_STEP / STEP_RETRY),
                            parents=tuning.TUNING_PARENTS, vectors=vectors, stop=stop)


def measure(context):
    load, current, _ = tuning.reset_load(context)
    final = tuning.operating_point(context, RESET_CODE, load, "final")
    values = {"ring_load_ua": current * 1e6, "vbias_final_v": final["vbias"], "vref_final_v": final["vref"],
              "vreg_final_v": final["vreg"]}
    bands = {"vbias": VBIAS_BAND, "vref": SHARE_BAND * final["vref"], "vreg": SHARE_BAND * final["vreg"]}
    vectors = ("v(xtuning.VBIAS)", "v(xtuning.VREF)", "v(VREG)", "v(EN)")
    for stop in (STOP, STOP * STRETCH):
        run = simulate(context, f"cold_start_{stop * 1e6:g}us", load, stop, vectors)
        data = run.data
        rises = crossings(data["time"], data["v(en)"], context.vdd / 2)
        if rises.size != 1 or abs(rises[0] - ENABLE_TIME - EDGE / 2) > EDGE:
            raise SimulationError(f"EN does not rise once at {ENABLE_TIME:.3g} s; see {run.log}")
        start = float(rises[0])
        try:
            settled = {name: settle_time(data["time"], data[vector], final[name], bands[name], start)
                       for name, vector in zip(("vbias", "vref", "vreg"), ("v(xtuning.vbias)", "v(xtuning.vref)", "v(vreg)"))}
            break
        except MeasureError as error:
            if stop != STOP:
                raise SimulationError(f"cold start over {stop:.3g} s: {error}; see {run.log}") from None
    for name, seconds in settled.items():
        values[f"{name}_settle_us"] = seconds * 1e6
    slot = max(settled.values())
    values["start_slot_us"] = slot * 1e6
    values["start_cycles_187mhz"] = cycles(slot, REFERENCES_HZ[0])
    values["start_cycles_281mhz"] = cycles(slot, REFERENCES_HZ[1])
    return values


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
