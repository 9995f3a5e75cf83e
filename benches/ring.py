import argparse

import numpy as np

from benches.measure import crossings, time_average
from benches.spice import Context, SimulationError, figures, read_cost

PARENTS = ("analog/vco_ring.sp",)
BANDS = range(8)
RESET_BAND = 4             # the controller's band at reset
VREG_LOW, VREG_MID, VREG_HIGH = 0.43, 0.485, 0.54
VFINE_NOMINAL = 0.35
TRIP_START = 0.35
TARGET_GHZ = 4.0
FINE_STEP = 0.05
SUPPLY_STEP = 0.01

# Band plan: the window's position spreads 22 to 26 mV rms under mismatch, mostly from the regulator's
# input pair, and the worst seed of bench window sat 84 mV high. The top band is checked 60 mV below
# the window top and the bottom band 80 mV above the window bottom.
PLAN_TOP_VREG, PLAN_TOP_GHZ = 0.48, 4.95
PLAN_BOTTOM_VREG, PLAN_BOTTOM_GHZ = 0.51, 2.75

# Transient settings. The floating plates of the idle band capacitors charge for about 1.5 ns
# after the start and pull the period by up to 4%, so we count only the edges after 2 ns and
# keep four periods down to 1.1 GHz.
STOP = 6e-9
MAX_STEP = 2e-12
SETTLE = 2e-9
LEAST_PERIODS = 4
LONGER = 1.2               # least stretch of a run that was too short
SETTLED_SPREAD = 0.01


def deck_body(context, band, vreg, vfine, stop=STOP, ramp=None):
    """Ring with its quadrature buffer and the serializer and divider loads.

    VFINE comes from a source at vfine through the pump's Rp and Cr. With ramp, a (start, end, rise) in
    seconds and volts, a source drives VFINE straight instead: vfine until start, then rising by rise until end.
    """
    # To 0.1 uV, under 0.5 ppm of frequency: an operating point that moves by less (Rp tripled moves VREG by
    # about 1 nV) then gives the same deck, which the run store serves.
    vreg, vfine = round(vreg, 7), round(vfine, 7)
    lines = ["* SUPPLIES",
             "Vdd VDD 0 {vdd}",
             f"Vreg VREGS 0 {vreg}",
             "Rreg VREGS VREG 5 $ regulator output impedance",
             "Cwreg VREG 0 {1f*wires}"]
    if ramp is None:
        lines += [f"Vfine VFINES 0 {vfine}",
                  "Rfine VFINES VFINE {3750*rscale} $ pump resistor Rp",
                  "Cfine VFINE 0 {1.06p*cscale} $ ripple capacitor Cr"]
    else:
        start, end, rise = ramp
        lines += [f"Vfine VFINE 0 PWL(0 {vfine:.6g} {start:.6e} {vfine:.6g} {end:.6e} {vfine + rise:.6g})"]
    lines += ["* BAND LINES"]
    for line in range(7):
        level = "{vdd}" if band <= line else "0"
        lines += [f"Vb{line} B{line} 0 {level}", f"Cwb{line} B{line} 0 {{1f*wires}}"]
    phases = " ".join(f"P{k}" for k in range(8))
    lines += ["* RING AND BUFFERS",
              f"Xring VREG 0 VFINE B0 B1 B2 B3 B4 B5 B6 {phases} vco_ring",
              f"Xbuffer VDD 0 VREG {phases} CK0 CK90 CK180 CK270 CKDIV quad_buffer",
              "* LOADS"]
    for clock in ("CK0", "CK90", "CK180", "CK270"):
        lines += [f"C{clock} {clock} 0 20f $ serializer", f"Cw{clock} {clock} 0 {{1f*wires}}"]
    lines += ["CwCKDIV CKDIV 0 {1f*wires}",
              "Xdiv0 VDD 0 CKDIV DIVA DIVB tspc_div2 $ first divider stage",
              "CwDIVA DIVA 0 {1f*wires}",
              "CwDIVB DIVB 0 {0.15f*wires}"]

    # The latched stages defeat the DC solution, so the run starts from initial conditions with
    # one stage in conflict, and a single wave runs round the ring. VFINE and VREG start at their
    # values because Rp and Cr take 4 ns to settle.
    start = " ".join(f"v(P{k})={vreg if k < 4 else 0}" for k in range(8))
    # The buffer's self-biased inputs start near their trip point, about half of VDD at every corner, since
    # their bias settles through 30 kohm.
    start += " " + " ".join(f"v(xbuffer.{node}{k})={TRIP_START}" for node in ("avg", "in") for k in range(4))
    lines += ["* START", f".ic v(VREG)={vreg} v(VFINE)={vfine} {start}",
              ".option method=trap",
              f".tran 0.5p {stop:.4g} 0 {MAX_STEP:.4g} uic"]
    return "\n".join(lines)


class ShortRun(SimulationError):
    """The ring runs, but too slowly for the run's length; ghz is what its periods after start-up show."""

    def __init__(self, message, ghz):
        super().__init__(message)
        self.ghz = ghz

    def longer(self, stop):
        """Length of a second run after one over stop: as long as the periods shown need, and at least
        LONGER times stop."""
        return max(short_stop(self.ghz), LONGER * stop)


def short_stop(ghz, share=0.85):
    """A ring run just long enough for the settled periods this bench counts, at share (85%) of a known
    frequency. Whole tenths of a nanosecond, since the deck writes its stop time to four digits. A ring under
    about 1.7 GHz needs more than STOP."""
    if not ghz > 0 or not 0 < share <= 1:
        raise SimulationError(f"no run length for a ring at {share} of {ghz} GHz")
    return float(np.ceil((SETTLE + (LEAST_PERIODS + 2) / (share * ghz * 1e9) + 0.5e-9) * 1e10) / 1e10)


def settled_period(time, wave, level):
    """Mean period after start-up, and its first and last rising crossing."""
    edges = crossings(time, wave, level)
    edges = edges[edges >= SETTLE]
    if len(edges) < LEAST_PERIODS + 1:
        # Still running at the end: the last edge lies within one and a half periods of it.
        message = f"only {max(len(edges) - 1, 0)} periods after start-up; the ring is too slow or stopped"
        if len(edges) >= 2 and time[-1] - edges[-1] < 1.5 * np.diff(edges).mean():
            raise ShortRun(message, 1e-9 / np.diff(edges).mean())
        raise SimulationError(message)
    periods = np.diff(edges)
    spread = (periods.max() - periods.min()) / periods.mean()
    if spread > SETTLED_SPREAD:
        raise SimulationError(f"period not settled: spread {spread:.2%} over {len(periods)} periods")
    return periods.mean(), edges[0], edges[-1]


def frequency(context, band, vreg, vfine, name, stop=STOP, again=True):
    """Oscillation frequency in GHz and mean VREG supply current in A.

    A ring that runs but shows too few periods after start-up is run once more, twice as long.
    """
    run = context.simulate(name, deck_body(context, band, vreg, vfine, stop), parents=PARENTS,
                           vectors=("v(p0)", "i(vreg)"), stop=stop)
    try:
        return frequency_and_current(run.data["time"], run.data["v(p0)"], run.data["i(vreg)"], vreg / 2)
    except ShortRun as short:
        if not again:
            raise
        return frequency(context, band, vreg, vfine, f"{name}_long", short.longer(stop), again=False)


# VFINE LOAD
# A source drives VFINE straight and ramps it; the fine-tune gates' capacitance is the mean current over
# whole ring periods during the ramp, less that before it, over the ramp's slope. The gate current carries
# the ring's swing through the devices' overlap, far above the charging current, but its mean over a whole
# period is nil, hence whole periods. 40 mV moves the ring's frequency by about 4% at tt, so the capacitance
# is that at VFINE's rest, and over 3 ns it charges about 5 fF with some 65 nA, over twenty times the largest
# one-period mean before the ramp (bench pump at tt, schematic). The ramp starts 1.5 ns after SETTLE, which leaves three whole
# periods before it at 2 GHz, and its 3 ns hold nine periods at 3 GHz.
FINE_RAMP = 0.04
FINE_RAMP_AT = 3.5e-9
FINE_RAMP_TIME = 3e-9


def ramp_capacitance(time, wave, level, current, start, end, slope):
    """Capacitance in F from the mean current into a node over whole periods of wave between start and end,
    where the node ramps at slope in V/s, less the mean over whole periods from SETTLE to start."""
    if not slope > 0:
        raise SimulationError(f"the ramp's slope {slope:.4g} V/s is not positive")
    edges = crossings(time, wave, level)
    before = edges[(edges >= SETTLE) & (edges <= start)]
    during = edges[(edges >= start) & (edges <= end)]
    if len(before) < 2 or len(during) < LEAST_PERIODS + 1:
        raise SimulationError(f"{max(len(before) - 1, 0)} whole periods before the ramp and {max(len(during) - 1, 0)} "
                              f"during it; at least 1 and {LEAST_PERIODS} needed")
    rest = time_average(time, current, before[0], before[-1])
    ramped = time_average(time, current, during[0], during[-1])
    capacitance = (ramped - rest) / slope
    if not capacitance > 0:
        raise SimulationError(f"the ramp draws {(ramped - rest) * 1e9:.4g} nA more than the rest: no capacitance")
    return capacitance


def fine_capacitance(context, band, vreg, vfine, name):
    """Capacitance in F that the ring puts on VFINE at one band and VREG, VFINE ramped about vfine."""
    end = FINE_RAMP_AT + FINE_RAMP_TIME
    body = deck_body(context, band, vreg, vfine - FINE_RAMP / 2, end, ramp=(FINE_RAMP_AT, end, FINE_RAMP))
    run = context.simulate(name, body, parents=PARENTS, vectors=("v(p0)", "i(vfine)"), stop=end)
    # ngspice's source current flows into the source, out of VFINE.
    return ramp_capacitance(run.data["time"], run.data["v(p0)"], vreg / 2, -run.data["i(vfine)"], FINE_RAMP_AT, end,
                            FINE_RAMP / FINE_RAMP_TIME)


def frequency_and_current(time, wave, current, level):
    """Settled frequency in GHz, and the mean current drawn from VREG over whole periods (ngspice's sign flipped)."""
    period, first, last = settled_period(time, wave, level)
    return 1e-9 / period, -time_average(time, current, first, last)


def band_runs(context):
    """Frequency in GHz and supply current in A of every band at both ends of the VREG window, VFINE nominal."""
    return {band: tuple(frequency(context, band, vreg, VFINE_NOMINAL, f"ring_b{band}_{label}")
                        for vreg, label in ((VREG_LOW, "low"), (VREG_HIGH, "high")))
            for band in BANDS}


def band_table(runs):
    """Frequencies in GHz of every band at both ends of the VREG window, from band_runs."""
    return {band: (low[0], high[0]) for band, (low, high) in runs.items()}


def band_ends(table, band):
    """Frequencies of a band at the low and high end of the VREG window; the high one must be the greater."""
    low, high = table[band]
    if not high > low:
        raise SimulationError(f"band {band} does not rise with VREG: {low:.4g} to {high:.4g} GHz")
    return low, high


def pair_overlaps(table):
    """Overlap of every adjacent pair that table holds, in percent of the wider band, by the pair's lower
    band, from {band: (GHz at the window's low end, GHz at its high end)}; each band must rise."""
    shares = {}
    for band in [band for band in sorted(table) if band + 1 in table]:
        slow, fast = band_ends(table, band), band_ends(table, band + 1)
        width = max(slow[1] - slow[0], fast[1] - fast[0])
        shares[band] = 100 * (slow[1] - fast[0]) / width
    return shares


def least_overlap(table):
    """Least overlap of adjacent bands, as a share in percent of the wider band."""
    missing = [band for band in BANDS if band not in table]
    if missing:
        raise SimulationError(f"no band ends for bands {missing}")
    return min(pair_overlaps(table).values())


def first_guess(table):
    """The band that reaches the target nearest mid-window, and the VREG that gives it on the line through its ends."""
    def vreg_for(band):
        low, high = band_ends(table, band)
        return VREG_LOW + (TARGET_GHZ - low) / (high - low) * (VREG_HIGH - VREG_LOW)

    band = min(BANDS, key=lambda band: abs(vreg_for(band) - VREG_MID))
    return band, vreg_for(band)


def secant_step(points):
    """The VREG at which the line through the last two (VREG, GHz) points meets the target."""
    (v1, f1), (v2, f2) = sorted(points[-2:])
    if f2 == f1:
        raise SimulationError(f"the frequency does not move between VREG {v1:.4f} and {v2:.4f} V")
    return v1 + (TARGET_GHZ - f1) / (f2 - f1) * (v2 - v1)


def operating_point(context, table):
    """The band that reaches the target nearest mid-window, and the VREG that gives it."""
    band, vreg = first_guess(table)

    # Secant steps from the linear guess.
    points = [(VREG_LOW, table[band][0]), (VREG_HIGH, table[band][1])]
    for step in range(3):
        ghz, _ = frequency(context, band, vreg, VFINE_NOMINAL, f"ring_target{step}")
        if abs(ghz - TARGET_GHZ) < 0.002 * TARGET_GHZ:
            break
        points.append((vreg, ghz))
        vreg = secant_step(points)
    return band, vreg


def window_gain(table, band):
    """A band's mean Kreg in GHz/V over the VREG window."""
    low, high = band_ends(table, band)
    return (high - low) / (VREG_HIGH - VREG_LOW)


def tuning_gains(fine, supply):
    """Kf and Kreg in GHz/V from the frequencies at VFINE -/+ FINE_STEP and at VREG -/+ SUPPLY_STEP.
    Kf is quoted positive when raising VFINE lowers the frequency."""
    return (fine[0] - fine[1]) / (2 * FINE_STEP), (supply[1] - supply[0]) / (2 * SUPPLY_STEP)


def measure(context):
    runs = band_runs(context)
    table = band_table(runs)
    values = {}
    for band in BANDS:
        values[f"band{band}_low_ghz"] = table[band][0]
        values[f"band{band}_high_ghz"] = table[band][1]
    values["fmin_ghz"] = min(low for low, _ in table.values())
    values["fmax_ghz"] = max(high for _, high in table.values())
    values["overlap_pct"] = least_overlap(table)
    # The regulator is sized for the top band at the window top.
    values["top_current_ma"] = 1e3 * runs[max(BANDS)][1][1]

    # BAND PLAN
    values["plan_top_ghz"] = frequency(context, max(BANDS), PLAN_TOP_VREG, VFINE_NOMINAL, "ring_plan_top")[0]
    values["plan_bottom_ghz"] = frequency(context, min(BANDS), PLAN_BOTTOM_VREG, VFINE_NOMINAL, "ring_plan_bottom")[0]

    # GAINS OF EVERY BAND AT MID-WINDOW
    for band in BANDS:
        fine = [frequency(context, band, VREG_MID, vfine, f"ring_b{band}_fine{index}")[0]
                for index, vfine in enumerate((VFINE_NOMINAL - FINE_STEP, VFINE_NOMINAL + FINE_STEP))]
        values[f"band{band}_mid_ghz"] = sum(fine) / 2
        values[f"band{band}_kf_ghz_per_v"] = tuning_gains(fine, (0, 0))[0]
        values[f"band{band}_kreg_ghz_per_v"] = window_gain(table, band)

    # 4 GHZ POINT
    band, vreg = operating_point(context, table)
    ghz, current = frequency(context, band, vreg, VFINE_NOMINAL, "ring_point")
    supply = [frequency(context, band, value, VFINE_NOMINAL, f"ring_reg{index}")[0]
              for index, value in enumerate((vreg - SUPPLY_STEP, vreg + SUPPLY_STEP))]
    values["point_band"] = band
    values["point_vreg_v"] = vreg
    values["point_ghz"] = ghz
    values["kreg_ghz_per_v"] = tuning_gains((0, 0), supply)[1]
    values["ring_current_ma"] = 1e3 * current
    values["ring_power_mw"] = 1e3 * vreg * current
    return values


# YARDSTICK
# One fixed short run, whose time lets cost tables of two machines compare: the nominal deck at the reset band
# and mid-window, one ngspice process, never taken from the run store.
def yardstick(context):
    name = "yardstick"
    run = context.unstored().simulate(name, deck_body(context, RESET_BAND, VREG_MID, VFINE_NOMINAL), parents=PARENTS,
                                      vectors=("v(p0)",), stop=STOP)
    if not run.points:
        raise SimulationError(f"ngspice run {name} printed no time points; see {run.log}")
    wall = read_cost(context.folder / f"{name}.cost")[1]
    return {"yardstick_cpu_s": run.seconds, "yardstick_wall_s": wall, "yardstick_points": run.points}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--yardstick", action="store_true", help="the fixed short run of the cost table alone")
    arguments = parser.parse_args()
    context = Context.from_environment()
    figures(yardstick(context) if arguments.yardstick else measure(context))


if __name__ == "__main__":
    main()
