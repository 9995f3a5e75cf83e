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


def quadrature_spacings(edges, period):
    """Spacing in degrees between successive phases for every whole turn, from edge times of CK0, CK90, CK180 and
    CK270 (all rising or all falling): one row a turn from a CK0 edge, CK270 to the next CK0 last."""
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
    return spacings


def quadrature_spacing(edges, period):
    """Least and greatest spacing in degrees between successive phases, from rising-edge times of CK0, CK90, CK180, CK270."""
    spacings = quadrature_spacings(edges, period)
    return float(spacings.min()), float(spacings.max())


def duty_cycle(rising, falling, period):
    """Mean share of the period in percent from each rising edge to the falling edge after it."""
    rising, falling = _checked("rising edges", rising), _checked("falling edges", falling)
    if period <= 0:
        raise MeasureError("the period must be positive")
    if np.any(np.diff(rising) <= 0) or np.any(np.diff(falling) <= 0):
        raise MeasureError("edge times must rise")
    highs = following_delays(rising, falling)
    if highs.size == 0:
        raise MeasureError("no rising edge is followed by a falling edge")
    if np.any(highs >= period):
        raise MeasureError("a high time spans a whole period: an edge is missing")
    return float(100 * highs.mean() / period)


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


# LOOP MODEL FIGURES
LOCK_PPM = 100          # divided frequency against the reference
LOCK_CYCLES = 32        # divided periods in each frequency window


def lock_time(divided, samples, lock, period, ppm=LOCK_PPM, cycles=LOCK_CYCLES):
    """Time from which LOCK stays high and every window of cycles divided periods stays within ppm of the
    reference, to the end of the record. samples are the times at which lock (0 or 1) was read.

    The record must hold at least cycles divided periods after that time, so that it shows the lock held.
    """
    divided, samples = _checked("divided edges", divided), _checked("lock sample times", samples)
    lock = _checked("lock samples", lock)
    if samples.size != lock.size:
        raise MeasureError("lock samples and their times differ in length")
    if not np.all(np.isin(lock, (0, 1))):
        raise MeasureError("lock samples must be 0 or 1")
    if np.any(np.diff(divided) <= 0) or np.any(np.diff(samples) <= 0):
        raise MeasureError("times must rise")
    if period <= 0:
        raise MeasureError("the period must be positive")
    if divided.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles + 1} divided edges")
    if lock[-1] != 1:
        raise MeasureError("LOCK is low at the end of the record")
    low = np.flatnonzero(lock == 0)
    locked_from = samples[low[-1] + 1] if low.size else samples[0]
    measured = (divided[cycles:] - divided[:-cycles]) / cycles
    error = np.abs(period / measured - 1) * 1e6
    outside = np.flatnonzero(error > ppm)
    if outside.size and outside[-1] == error.size - 1:
        raise MeasureError(f"the divided frequency is {error[-1]:.0f} ppm off at the end of the record")
    # A window that ends at divided[j + cycles] judges the periods up to that edge.
    within_from = divided[outside[-1] + 1 + cycles] if outside.size else divided[cycles]
    start = max(locked_from, within_from)
    if np.count_nonzero(divided > start) < cycles:
        raise MeasureError(f"fewer than {cycles} divided edges after lock at {start:.4g} s")
    return float(start)


def tone_amplitude(times, values, frequency):
    """Complex amplitude of one tone in a sampled record, by least squares with a mean and a linear trend."""
    times, values = _checked("tone times", times), _checked("tone values", values)
    if times.size != values.size or times.size < 8:
        raise MeasureError("a tone fit needs at least 8 samples, as many values as times")
    if frequency <= 0:
        raise MeasureError("the tone frequency must be positive")
    span = times[-1] - times[0]
    if span * frequency < 1:
        raise MeasureError(f"the record holds less than one period of {frequency:.4g} Hz")
    shifted = times - times[0]
    basis = np.column_stack([np.cos(2 * np.pi * frequency * shifted), np.sin(2 * np.pi * frequency * shifted),
                             np.ones_like(shifted), shifted / span])
    (cosine, sine, _, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(cosine, -sine)


def tone_pairs(reference, divided, period, frequencies, start, stop=None):
    """Complex amplitudes of the reference edges' displacement and of the divided edges' at each tone frequency,
    over the reference edges from start to stop, and the phase error at each of those edges."""
    reference = _checked("reference edges", reference)
    window = reference[(reference >= start) & (reference <= (reference[-1] if stop is None else stop))]
    if window.size < 16:
        raise MeasureError("fewer than 16 reference edges in the window")
    errors, slips = phase_errors(window, divided, period)
    if slips:
        raise MeasureError(f"{slips} cycle slips in the modulated window")
    usable = window[(window >= divided[0] - period / 2) & (window <= divided[-1] + period / 2)]
    ideal = usable[0] + period * np.round((usable - usable[0]) / period)
    source = usable - ideal
    output = source + errors
    given, found = [], []
    for frequency in _checked("tone frequencies", frequencies):
        given.append(tone_amplitude(usable, source, frequency))
        if abs(given[-1]) == 0:
            raise MeasureError(f"no reference modulation at {frequency:.4g} Hz")
        found.append(tone_amplitude(usable, output, frequency))
    return np.array(given), np.array(found), errors


def jitter_transfer(reference, divided, period, frequencies, start, stop=None):
    """Gain of the divided edges' displacement over the reference edges' displacement at each tone frequency,
    over the reference edges from start to stop, as complex numbers."""
    given, found, _ = tone_pairs(reference, divided, period, frequencies, start, stop)
    return found / given


def combined_transfer(pairs):
    """Jitter transfer from several records of the same loop, each a (given, found) pair of tone amplitudes:
    H = sum(Y X*) / sum(|X|^2) at each tone, so that noise in the output that the input does not carry
    averages out over the records, and the reference's own jitter, which both carry, does not bias it."""
    if not pairs:
        raise MeasureError("no records")
    given = np.array([_complex("given amplitudes", pair[0]) for pair in pairs])
    found = np.array([_complex("found amplitudes", pair[1]) for pair in pairs])
    if given.shape != found.shape or given.ndim != 2:
        raise MeasureError("every record needs one given and one found amplitude a tone, at the same tones")
    power = np.sum(np.abs(given) ** 2, axis=0)
    if np.any(power == 0):
        raise MeasureError("a tone with no input in any record")
    return np.sum(found * np.conj(given), axis=0) / power


def _complex(name, values):
    values = np.asarray(values, dtype=complex)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: empty or not finite")
    return values


def transfer_scatter(frequencies, pairs):
    """Jackknife standard errors of the lowest and highest -3 dB frequencies (Hz) and the peaking (dB) of the
    combined transfer, from leaving each record out in turn."""
    if len(pairs) < 2:
        raise MeasureError("a scatter needs at least two records")
    estimates = []
    for index in range(len(pairs)):
        gains = combined_transfer(pairs[:index] + pairs[index + 1:])
        estimates.append([*transfer_corners(frequencies, gains), transfer_figures(frequencies, gains)[1]])
    estimates = np.array(estimates)
    count = len(pairs)
    spread = np.sqrt((count - 1) / count * np.sum((estimates - estimates.mean(axis=0)) ** 2, axis=0))
    return float(spread[0]), float(spread[1]), float(spread[2])


def sampler_sigma(errors, sampler_jitter=0.0):
    """RMS timing error that the sampler decides on: the spread of the phase error about its mean, with the
    sampler's own input-referred jitter added in quadrature. errors is one array a record."""
    if not errors:
        raise MeasureError("no records")
    variances = [np.var(_checked("phase errors", one)) for one in errors]
    if sampler_jitter < 0 or not np.isfinite(sampler_jitter):
        raise MeasureError(f"sampler jitter {sampler_jitter!r}")
    return float(np.sqrt(np.mean(variances) + sampler_jitter ** 2))


def _transfer_checked(frequencies, gains):
    frequencies, gains = _checked("frequencies", frequencies), _checked("gains", np.abs(gains))
    if frequencies.size != gains.size or frequencies.size < 3:
        raise MeasureError("at least three frequencies, with as many gains")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must rise from above zero")
    if gains[0] < 1 / np.sqrt(2):
        raise MeasureError(f"the gain at {frequencies[0]:.4g} Hz is already {20 * np.log10(gains[0]):.1f} dB")
    return frequencies, gains


def _crossing(frequencies, gains, index):
    """-3 dB point between index - 1 and index, interpolated in log frequency."""
    share = (gains[index - 1] - 1 / np.sqrt(2)) / (gains[index - 1] - gains[index])
    return float(np.exp(np.log(frequencies[index - 1])
                        + share * (np.log(frequencies[index]) - np.log(frequencies[index - 1]))))


def transfer_figures(frequencies, gains):
    """-3 dB frequency and peaking in dB of a jitter transfer, whose gain at low frequency is one.

    The -3 dB point is interpolated in log frequency where the gain first falls below 1/sqrt(2) after its peak.
    """
    frequencies, gains = _transfer_checked(frequencies, gains)
    peak = int(np.argmax(gains))
    below = np.flatnonzero(gains[peak:] < 1 / np.sqrt(2))
    if not below.size:
        raise MeasureError("the transfer never falls 3 dB")
    return _crossing(frequencies, gains, peak + below[0]), float(20 * np.log10(max(gains.max(), 1.0)))


def transfer_corners(frequencies, gains):
    """Lowest and highest -3 dB frequency of a jitter transfer whose gain at low frequency is one: where the gain
    first falls below 1/sqrt(2) after its peak, and where it falls below it for the last time. A transfer that
    dips under -3 dB and comes back above it has the two apart; the lower judges the least bandwidth and the
    higher the greatest."""
    frequencies, gains = _transfer_checked(frequencies, gains)
    first, _ = transfer_figures(frequencies, gains)
    above = np.flatnonzero(gains >= 1 / np.sqrt(2))
    if above[-1] == gains.size - 1:
        raise MeasureError("the transfer ends above -3 dB")
    return first, _crossing(frequencies, gains, above[-1] + 1)


MODEL_CYCLES = 10       # least transistor cycles after the step for a model comparison


def model_error_pct(model, transistor, step=0):
    """RMS difference of the model's and the transistor run's per-cycle phase errors over the transistor
    run's cycles from the step on, in percent of the transistor trajectory's RMS over the same cycles.
    Both trajectories are indexed by reference cycle from the same origin."""
    model, transistor = _checked("model trajectory", model), _checked("transistor trajectory", transistor)
    if not 0 <= step < transistor.size:
        raise MeasureError(f"step cycle {step} lies outside the transistor run")
    cycles = transistor.size - step
    if cycles < MODEL_CYCLES:
        raise MeasureError(f"only {cycles} transistor cycles after the step; {MODEL_CYCLES} needed")
    if model.size < transistor.size:
        raise MeasureError(f"the model holds {model.size} cycles, the transistor run {transistor.size}")
    reference = transistor[step:]
    scale = np.sqrt(np.mean(reference ** 2))
    if scale == 0:
        raise MeasureError("the transistor trajectory is zero")
    return float(100 * np.sqrt(np.mean((model[step:transistor.size] - reference) ** 2)) / scale)


def lock_figures(locks):
    """The worst lock time in us over the cold starts, and its reference in MHz. locks maps each reference in Hz
    to its lock time in s; a reference without one (None) fails, as a record that ends unlocked has no lock time."""
    if not locks:
        raise MeasureError("no cold starts")
    unlocked = [reference for reference, lock in locks.items() if lock is None]
    if unlocked:
        raise MeasureError("no lock within the record at " + ", ".join(f"{reference / 1e6:g}" for reference in unlocked)
                           + " MHz")
    checked = {}
    for reference, lock in locks.items():
        try:
            checked[reference] = lock = float(lock)
        except (TypeError, ValueError):
            raise MeasureError(f"cold start at {reference / 1e6:g} MHz: lock time {lock!r}") from None
        if not np.isfinite(lock) or lock <= 0:
            raise MeasureError(f"cold start at {reference / 1e6:g} MHz: lock time {lock:.4g} s")
    worst = max(checked, key=checked.get)
    return {"lock_time_us": checked[worst] * 1e6, "lock_time_worst_reference_mhz": worst / 1e6}


def loop_figures(runs):
    """The specification's jitter-transfer figures from the model's runs, one a reference: the least and greatest
    -3 dB frequency in MHz and the greatest peaking in dB. Each run is a dict of bandwidth_hz and peaking_db."""
    if not runs:
        raise MeasureError("no model runs")
    bandwidths, peakings = [], []
    for index, run in enumerate(runs):
        try:
            values = [float(run["bandwidth_hz"]), float(run["peaking_db"])]
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"model run {index} lacks a bandwidth or peaking") from None
        if not all(np.isfinite(values)) or values[0] <= 0:
            raise MeasureError(f"model run {index}: bandwidth {values[0]:.4g} Hz, peaking {values[1]:.4g} dB")
        bandwidths.append(values[0])
        peakings.append(values[1])
    return {"bw_min_mhz": min(bandwidths) / 1e6, "bw_max_mhz": max(bandwidths) / 1e6, "peaking_db": max(peakings)}
