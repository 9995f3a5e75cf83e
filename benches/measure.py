import numpy as np


class MeasureError(ValueError):
    pass


def _checked(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def crossings(time, signal, level, rising=True):
    """Times at which signal passes level, linearly interpolated between samples."""
    time, signal = _checked("time", time), _checked("signal", signal)
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    above = signal > level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def phase_errors(reference, divided, period):
    """Error of each reference edge against the nearest divided edge, in seconds, positive when the divided edge lags.

    Returns (errors, slips). A slip is a reference interval that holds no divided edge or more than one.
    """
    reference, divided = _checked("reference edges", reference), _checked("divided edges", divided)
    if period <= 0:
        raise MeasureError("the period must be positive")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(divided) <= 0):
        raise MeasureError("edge times must rise")
    # Pair only reference edges that have divided edges on both sides within reach.
    usable = reference[(reference >= divided[0] - period / 2) & (reference <= divided[-1] + period / 2)]
    if usable.size < 2:
        raise MeasureError("fewer than two reference edges meet divided edges")
    nearest = np.clip(np.searchsorted(divided, usable), 1, divided.size - 1)
    nearest -= (usable - divided[nearest - 1]) < (divided[nearest] - usable)
    errors = divided[nearest] - usable
    counts = np.histogram(divided, bins=np.append(usable - period / 2, usable[-1] + period / 2))[0]
    slips = int(np.count_nonzero(counts != 1))
    return errors, slips


def frequency_error_ppm(divided, period, cycles=32):
    """Divided frequency over the last cycles, against the reference, in ppm."""
    divided = _checked("divided edges", divided)
    if divided.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles + 1} divided edges")
    measured = (divided[-1] - divided[-1 - cycles]) / cycles
    return (period / measured - 1) * 1e6


# LOCK CRITERION
SETTLE_CYCLES = 32      # window at the end of the run
SPREAD_SHARE = 0.005    # phase-error spread in the window, share of the reference period
OFFSET_SHARE = 0.10     # largest mean phase error in the window, share of the period
FREQUENCY_PPM = 100     # divided against reference frequency


def lock_verdict(reference, divided, period, start=None):
    """(locked, details). Locked when the phase error settles, no cycle slips, and the divided frequency is right.

    Slips are counted on reference edges from start on (the phase step), since the first pull-in from an
    arbitrary divider phase may cross half a period without being a slip.
    """
    reference = _checked("reference edges", reference)
    if start is not None:
        reference = reference[reference >= start]
    errors, slips = phase_errors(reference, divided, period)
    if errors.size < SETTLE_CYCLES:
        raise MeasureError(f"only {errors.size} reference cycles met divided edges; {SETTLE_CYCLES} needed")
    window = errors[-SETTLE_CYCLES:]
    spread = float(window.max() - window.min())
    offset = float(np.median(window))
    ppm = frequency_error_ppm(divided, period, SETTLE_CYCLES)
    details = {"slips": slips, "spread_ps": spread * 1e12, "offset_ps": offset * 1e12, "frequency_error_ppm": ppm}
    locked = slips == 0 and spread <= SPREAD_SHARE * period and abs(offset) <= OFFSET_SHARE * period and abs(ppm) <= FREQUENCY_PPM
    return locked, details


def average_power(time, current, volts, start, stop):
    """Mean power drawn from a supply between start and stop. current flows into the supply's positive node, as ngspice gives it."""
    time, current = _checked("time", time), _checked("current", current)
    if time.size != current.size:
        raise MeasureError("time and current differ in length")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return -volts * np.trapezoid(values, grid) / (stop - start)


def quadrature_spacing(edges, period):
    """Least and greatest spacing in degrees between successive phases, from rising-edge times of CK0, CK90, CK180, CK270."""
    if len(edges) != 4:
        raise MeasureError("four phases are needed")
    edges = [_checked(f"edges of phase {index}", one) for index, one in enumerate(edges)]
    if period <= 0:
        raise MeasureError("the period must be positive")
    spacings = []
    for start in edges[0][:-1]:
        times = [start]
        for later in edges[1:] + [edges[0]]:
            following = later[later > times[-1]]
            if following.size == 0:
                break
            times.append(following[0])
        if len(times) == 5:
            spacings.append(np.diff(times) / period * 360)
    if not spacings:
        raise MeasureError("no full turn of the four phases")
    spacings = np.array(spacings)
    if np.any(spacings > 180):
        raise MeasureError("a phase is missing or out of order")
    return float(spacings.min()), float(spacings.max())


def _edges(name, values):
    """Edge times, which may be none, in order."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{name} is not a list of times")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    if np.any(np.diff(values) < 0):
        raise MeasureError(f"{name} run backwards")
    return values


def following_delays(launched, arrived):
    """Delay from each launched edge to the first arrived edge after it; launched edges that nothing follows are left out."""
    launched, arrived = _edges("launched edges", launched), _edges("arrived edges", arrived)
    index = np.searchsorted(arrived, launched, side="right")
    kept = index < arrived.size
    return arrived[index[kept]] - launched[kept]


def time_average(time, values, start=None, stop=None):
    """Time-weighted mean of a sampled signal between start and stop, interpolated at both ends; the whole record by default."""
    time, values = _checked("time", time), _checked("values", values)
    if time.size != values.size:
        raise MeasureError("time and values differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if start is None and stop is None:
        grid, samples = time, values
    else:
        start = time[0] if start is None else start
        stop = time[-1] if stop is None else stop
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(f"window {start:.4g}..{stop:.4g} lies outside the record {time[0]:.4g}..{time[-1]:.4g}")
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        samples = np.interp(grid, time, values)
    if grid[-1] <= grid[0]:
        raise MeasureError("the record spans no time")
    return float(np.trapezoid(samples, grid) / (grid[-1] - grid[0]))


def value_at(axis, values, point):
    """Linear interpolation of values at point, which must lie on the rising axis."""
    axis, values = _checked("axis", axis), _checked("values", values)
    if axis.size != values.size:
        raise MeasureError("axis and values differ in length")
    if np.any(np.diff(axis) <= 0):
        raise MeasureError("the axis does not rise")
    if not axis[0] <= point <= axis[-1]:
        raise MeasureError(f"{point:.4g} lies outside {axis[0]:.4g}..{axis[-1]:.4g}")
    return float(np.interp(point, axis, values))
