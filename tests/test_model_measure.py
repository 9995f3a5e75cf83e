import numpy as np
import pytest

from benches.measure import (MeasureError, jitter_transfer, lock_figures, lock_time, loop_figures, model_error_pct,
                             tone_amplitude, transfer_figures)

PERIOD = 4e-9


# LOCK TIME
def locking_record(lock_rise=2e-6, settle=1.5e-6, stop=4e-6, offset_ppm=3000):
    """Divided edges whose frequency error decays to zero at settle, and LOCK rising at lock_rise."""
    divided, time = [], 0.0
    while time < stop:
        error = offset_ppm * 1e-6 * max(0.0, 1 - time / settle)
        time += PERIOD * (1 - error)
        divided.append(time)
    samples = np.arange(PERIOD / 2, stop, PERIOD)
    return np.array(divided), samples, (samples >= lock_rise).astype(float)


def test_lock_time_is_the_later_of_lock_and_frequency():
    divided, samples, lock = locking_record(lock_rise=2e-6, settle=1.5e-6)
    assert lock_time(divided, samples, lock, PERIOD) == pytest.approx(2e-6, abs=PERIOD)
    # The frequency settles later than LOCK rises: the frequency sets the time.
    divided, samples, lock = locking_record(lock_rise=0.5e-6, settle=3e-6, stop=5e-6)
    found = lock_time(divided, samples, lock, PERIOD)
    assert 2.5e-6 < found < 3.2e-6


def test_lock_time_takes_the_last_rise_of_lock():
    divided, samples, lock = locking_record(lock_rise=1e-6, settle=0.5e-6)
    lock[(samples > 2e-6) & (samples < 2.5e-6)] = 0
    assert lock_time(divided, samples, lock, PERIOD) == pytest.approx(2.5e-6, abs=PERIOD)


def test_lock_time_refuses_a_record_that_ends_unlocked():
    divided, samples, lock = locking_record()
    lock[-1] = 0
    with pytest.raises(MeasureError):
        lock_time(divided, samples, lock, PERIOD)
    divided, samples, lock = locking_record(settle=10e-6)
    with pytest.raises(MeasureError):
        lock_time(divided, samples, lock, PERIOD)


def test_lock_time_refuses_garbled_input():
    divided, samples, lock = locking_record()
    with pytest.raises(MeasureError):
        lock_time(divided, samples, lock[:-1], PERIOD)
    with pytest.raises(MeasureError):
        lock_time(divided, samples, lock * 2, PERIOD)
    with pytest.raises(MeasureError):
        lock_time(divided[::-1], samples, lock, PERIOD)
    with pytest.raises(MeasureError):
        lock_time([], samples, lock, PERIOD)
    garbled = divided.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        lock_time(garbled, samples, lock, PERIOD)


# JITTER TRANSFER
def second_order(frequency, natural, damping):
    """Jitter transfer of a type-II loop: (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    s = 2j * np.pi * np.asarray(frequency)
    wn = 2 * np.pi * natural
    return (2 * damping * wn * s + wn ** 2) / (s ** 2 + 2 * damping * wn * s + wn ** 2)


def corner_of(natural, damping):
    """-3 dB frequency of the type-II loop, in closed form."""
    a = 1 + 2 * damping ** 2
    return natural * np.sqrt(a + np.sqrt(a ** 2 + 1))


def test_transfer_figures_known_second_order():
    frequencies = np.geomspace(0.1e6, 100e6, 400)
    for natural, damping in ((4e6, 0.7), (2e6, 1.5)):
        gains = second_order(frequencies, natural, damping)
        corner, peaking = transfer_figures(frequencies, gains)
        assert corner == pytest.approx(corner_of(natural, damping), rel=0.01)
        assert peaking == pytest.approx(20 * np.log10(np.abs(gains).max()), abs=0.01)
    # Less damping, more peaking: 0.7 gives about 2.1 dB, 1.5 about 0.6 dB.
    assert transfer_figures(frequencies, second_order(frequencies, 4e6, 0.7))[1] == pytest.approx(2.1, abs=0.15)
    assert transfer_figures(frequencies, second_order(frequencies, 4e6, 1.5))[1] < 0.8


def test_transfer_figures_catch_a_factor_of_two():
    frequencies = np.geomspace(0.1e6, 100e6, 200)
    one = transfer_figures(frequencies, second_order(frequencies, 4e6, 1.0))[0]
    two = transfer_figures(frequencies, second_order(frequencies, 8e6, 1.0))[0]
    assert two / one == pytest.approx(2, rel=0.02)


def test_transfer_figures_refuse_garbled_input():
    frequencies = np.geomspace(0.1e6, 100e6, 50)
    gains = second_order(frequencies, 4e6, 1.0)
    with pytest.raises(MeasureError):
        transfer_figures(frequencies[:-1], gains)
    with pytest.raises(MeasureError):
        transfer_figures(frequencies[::-1], gains[::-1])
    with pytest.raises(MeasureError):
        transfer_figures(frequencies[:20], gains[:20])     # never falls 3 dB
    with pytest.raises(MeasureError):
        transfer_figures(frequencies, gains * 0.5)         # already 6 dB down
    with pytest.raises(MeasureError):
        transfer_figures(frequencies, np.where(frequencies > 1e6, np.nan, gains))


def test_tone_amplitude_sign_and_size():
    times = np.arange(0, 4e-6, PERIOD)
    assert tone_amplitude(times, 5e-12 * np.cos(2 * np.pi * 2e6 * times), 2e6) == pytest.approx(5e-12, rel=1e-6)
    assert tone_amplitude(times, -5e-12 * np.cos(2 * np.pi * 2e6 * times), 2e6) == pytest.approx(-5e-12, rel=1e-6)
    sine = tone_amplitude(times, 5e-12 * np.sin(2 * np.pi * 2e6 * times), 2e6)
    assert sine == pytest.approx(-5e-12j, rel=1e-6)
    with pytest.raises(MeasureError):
        tone_amplitude(times[:4], times[:4], 2e6)
    with pytest.raises(MeasureError):
        tone_amplitude(times, times, 0.1e6)    # less than one period in the record


def test_jitter_transfer_from_edges():
    """Divided edges that follow the reference's modulation at a known gain and phase at each tone."""
    reference_times = np.arange(400, 1400) * PERIOD
    tones = (1e6, 5e6, 20e6)
    gains = (1.1 * np.exp(-0.2j), 0.7 * np.exp(-1.0j), 0.2 * np.exp(-2.0j))
    nominal = reference_times.copy()
    reference = nominal + sum(3e-12 * np.sin(2 * np.pi * tone * nominal) for tone in tones)
    divided = nominal + 50e-12 + sum(3e-12 * abs(gain) * np.sin(2 * np.pi * tone * nominal + np.angle(gain))
                                     for tone, gain in zip(tones, gains))
    found = jitter_transfer(reference, divided, PERIOD, tones, nominal[0])
    assert found == pytest.approx(np.array(gains), abs=0.01)
    # Reference and divided swapped: the inverse gain, so a swapped pair of inputs is seen.
    swapped = jitter_transfer(divided, reference, PERIOD, tones, nominal[0])
    assert swapped == pytest.approx(1 / np.array(gains), rel=0.02)
    with pytest.raises(MeasureError):
        jitter_transfer(reference, np.delete(divided, 500), PERIOD, tones, nominal[0])   # a slip
    with pytest.raises(MeasureError):
        jitter_transfer(reference, divided, PERIOD, tones, nominal[-5])                  # too few edges


# MODEL ERROR
def trajectory(proportional, integral=0.01, offset=0.0, cycles=40, start=0.1 * PERIOD, lag=0.0):
    """Phase error of a sampled loop from a start error: each cycle the proportional path takes a share of the
    error (a part lag of it one cycle late), the integral path accumulates it, and a fractional frequency
    offset moves the divided edge earlier."""
    errors, accumulated, late = [start], 0.0, 0.0
    for _ in range(cycles - 1):
        error = errors[-1]
        accumulated += integral * error
        now = proportional * error
        step = (1 - lag) * now + late + accumulated
        late = lag * now
        errors.append(error - step - offset * PERIOD)
    return np.array(errors)


def test_model_error_catches_half_and_twice_the_bandwidth():
    reference = trajectory(0.25, lag=0.1)
    assert model_error_pct(trajectory(0.25, lag=0.1), reference) == pytest.approx(0.0, abs=1e-9)
    assert model_error_pct(trajectory(0.125), reference) > 20
    assert model_error_pct(trajectory(0.5), reference) > 20
    assert model_error_pct(trajectory(0.25), reference) < 10


def test_model_error_with_a_frequency_offset_started_from_the_measured_offset():
    """The transistor loop runs 0.2% off; the model started from a measured 0.19% scores a few percent,
    and the same model started from no offset would score far more."""
    transistor = trajectory(0.25, offset=0.002, lag=0.1)
    assert model_error_pct(trajectory(0.25, offset=0.0019), transistor) < 5
    assert model_error_pct(trajectory(0.25, offset=0.0), transistor) > 15


def test_model_error_from_the_step_and_in_both_orders():
    reference = trajectory(0.25, cycles=50)
    other = trajectory(0.125, cycles=50)
    assert model_error_pct(other, reference) != pytest.approx(model_error_pct(reference, other))
    # Cycles before the step do not count.
    spoiled = other.copy()
    spoiled[:10] = 1.0
    assert model_error_pct(spoiled, reference, step=10) == pytest.approx(model_error_pct(other, reference, step=10))


def test_model_error_refuses_garbled_input():
    reference = trajectory(0.25)
    with pytest.raises(MeasureError):
        model_error_pct(reference[:30], reference)          # model shorter than the transistor run
    with pytest.raises(MeasureError):
        model_error_pct(reference, reference[:8])           # under 10 cycles after the step
    with pytest.raises(MeasureError):
        model_error_pct(reference, reference, step=32)
    with pytest.raises(MeasureError):
        model_error_pct(reference, np.zeros(40))
    garbled = reference.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        model_error_pct(garbled, reference)
    with pytest.raises(MeasureError):
        model_error_pct([], reference)


# WORST OVER REFERENCES
def test_lock_figures_pick_the_worst_and_its_reference():
    locks = {187.5e6: 3e-6, 212.5e6: 4.2e-6, 281.25e6: 3.5e-6}
    for order in (locks, dict(reversed(locks.items()))):
        figures = lock_figures(order)
        assert figures["lock_time_us"] == pytest.approx(4.2)
        assert figures["lock_time_worst_reference_mhz"] == pytest.approx(212.5)


def test_lock_figures_fail_a_start_that_never_locked():
    with pytest.raises(MeasureError, match="281.25"):
        lock_figures({187.5e6: 3e-6, 281.25e6: None})
    with pytest.raises(MeasureError):
        lock_figures({187.5e6: None})


def test_lock_figures_refuse_garbled_input():
    with pytest.raises(MeasureError):
        lock_figures({})
    with pytest.raises(MeasureError):
        lock_figures({187.5e6: np.nan})
    with pytest.raises(MeasureError):
        lock_figures({187.5e6: -1e-6})
    with pytest.raises(MeasureError):
        lock_figures({187.5e6: "4e-6 s"})


def test_loop_figures_pick_the_worst_in_both_orders():
    runs = [{"bandwidth_hz": 6e6, "peaking_db": 0.5}, {"bandwidth_hz": 11e6, "peaking_db": 1.5}]
    for order in (runs, runs[::-1]):
        figures = loop_figures(order)
        assert figures["bw_min_mhz"] == pytest.approx(6)
        assert figures["bw_max_mhz"] == pytest.approx(11)
        assert figures["peaking_db"] == pytest.approx(1.5)
        assert "lock_time_us" not in figures


def test_loop_figures_refuse_garbled_input():
    with pytest.raises(MeasureError):
        loop_figures([])
    with pytest.raises(MeasureError):
        loop_figures([{"peaking_db": 0.5}])
    with pytest.raises(MeasureError):
        loop_figures([{"bandwidth_hz": None, "peaking_db": 0.5}])
    with pytest.raises(MeasureError):
        loop_figures([{"bandwidth_hz": np.nan, "peaking_db": 0.5}])
    with pytest.raises(MeasureError):
        loop_figures([{"bandwidth_hz": -6e6, "peaking_db": 0.5}])
