import numpy as np
import pytest

from benches.measure import (MeasureError, average_power, crossings, frequency_error_ppm, lock_verdict,
                             phase_errors, quadrature_spacing)

PERIOD = 4e-9


def clock(start, period, count):
    return start + period * np.arange(count)


# CROSSINGS
def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.2, 0.6, 0.2, 0.0])
    assert crossings(time, signal, 0.35) == pytest.approx([1.375])
    assert crossings(time, signal, 0.35, rising=False) == pytest.approx([2.625])


def test_crossing_refuses_garbled_input():
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([], [], 0.5)


# PHASE ERROR
def test_phase_error_sign_and_size():
    reference = clock(10e-9, PERIOD, 50)
    lagging, slips = phase_errors(reference, reference + 120e-12, PERIOD)
    assert slips == 0
    assert lagging == pytest.approx(np.full(50, 120e-12))
    leading, _ = phase_errors(reference, reference - 120e-12, PERIOD)
    assert leading == pytest.approx(np.full(50, -120e-12))


def test_phase_error_swapped_inputs_flip_sign():
    reference = clock(10e-9, PERIOD, 20)
    divided = reference + 300e-12
    forward, _ = phase_errors(reference, divided, PERIOD)
    backward, _ = phase_errors(divided, reference, PERIOD)
    assert forward == pytest.approx(-backward)


def test_phase_error_counts_a_slip():
    reference = clock(10e-9, PERIOD, 40)
    divided = np.delete(reference + 50e-12, 20)
    _, slips = phase_errors(reference, divided, PERIOD)
    assert slips >= 1
    extra = np.sort(np.append(reference + 50e-12, reference[10] + 1.9e-9))
    _, slips = phase_errors(reference, extra, PERIOD)
    assert slips >= 1


def test_phase_error_refuses_garbled_input():
    with pytest.raises(MeasureError):
        phase_errors([], clock(0, PERIOD, 5), PERIOD)
    with pytest.raises(MeasureError):
        phase_errors(clock(0, PERIOD, 5)[::-1], clock(0, PERIOD, 5), PERIOD)
    with pytest.raises(MeasureError):
        phase_errors(clock(0, PERIOD, 5), clock(100e-9, PERIOD, 5), PERIOD)


# FREQUENCY
def test_frequency_error_known_offset():
    divided = clock(0, PERIOD * (1 + 200e-6), 40)
    assert frequency_error_ppm(divided, PERIOD) == pytest.approx(-200, rel=1e-3)
    divided = clock(0, PERIOD / 2, 40)
    assert frequency_error_ppm(divided, PERIOD) == pytest.approx(1e6, rel=1e-6)


def test_frequency_error_needs_enough_edges():
    with pytest.raises(MeasureError):
        frequency_error_ppm(clock(0, PERIOD, 10), PERIOD)


# LOCK CRITERION
def settling(step, tau_cycles, count=200, step_cycle=60, offset=20e-12):
    reference = clock(5e-9, PERIOD, count)
    reference[step_cycle:] += step
    error = offset + np.where(np.arange(count) >= step_cycle,
                              -step * np.exp(-(np.arange(count) - step_cycle) / tau_cycles), 0.0)
    return reference, reference + error, reference[step_cycle]


def test_lock_when_step_settles():
    reference, divided, start = settling(0.1 * PERIOD, 6)
    locked, details = lock_verdict(reference, divided, PERIOD, start)
    assert locked
    assert details["slips"] == 0
    assert details["offset_ps"] == pytest.approx(20, abs=0.5)


def test_no_lock_when_step_has_not_settled():
    reference, divided, start = settling(0.1 * PERIOD, 60)
    locked, details = lock_verdict(reference, divided, PERIOD, start)
    assert not locked
    assert details["spread_ps"] > 0.005 * PERIOD * 1e12


def test_no_lock_on_wrong_frequency():
    reference = clock(5e-9, PERIOD, 200)
    divided = reference + 1e-12 * np.arange(200)
    locked, details = lock_verdict(reference, divided, PERIOD)
    assert not locked
    assert details["frequency_error_ppm"] == pytest.approx(-250, rel=0.01)


def test_no_lock_on_large_offset():
    reference = clock(5e-9, PERIOD, 200)
    locked, _ = lock_verdict(reference, reference + 0.2 * PERIOD, PERIOD)
    assert not locked
    locked, _ = lock_verdict(reference, reference - 0.2 * PERIOD, PERIOD)
    assert not locked


def test_no_lock_on_slip():
    reference, divided, start = settling(0.1 * PERIOD, 6)
    divided = np.delete(divided, 100)
    locked, details = lock_verdict(reference, divided, PERIOD, start)
    assert not locked
    assert details["slips"] >= 1


def test_lock_refuses_short_run():
    reference = clock(5e-9, PERIOD, 10)
    with pytest.raises(MeasureError):
        lock_verdict(reference, reference, PERIOD)


# POWER
def test_power_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = -1e-3 * (1 + np.sign(np.sin(2 * np.pi * time / 1e-9)))
    assert average_power(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(0.7e-3, rel=0.01)
    assert average_power(time, np.full(time.size, -2e-3), 0.7, 1e-9, 9e-9) == pytest.approx(1.4e-3)


def test_power_sign_follows_ngspice():
    time = np.linspace(0, 1e-9, 11)
    assert average_power(time, np.full(11, 1e-3), 0.7, 0, 1e-9) < 0


def test_power_refuses_window_outside_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        average_power(time, np.zeros(11), 0.7, 0, 2e-9)
    with pytest.raises(MeasureError):
        average_power(time, np.zeros(10), 0.7, 0, 1e-9)


# QUADRATURE
def phases(period, offsets, count=20):
    return [clock(1e-9 + offset, period, count) for offset in offsets]


def test_quadrature_exact():
    period = 1 / 4.5e9
    low, high = quadrature_spacing(phases(period, [0, period / 4, period / 2, 3 * period / 4]), period)
    assert low == pytest.approx(90)
    assert high == pytest.approx(90)


def test_quadrature_unequal_in_both_orders():
    period = 1 / 4.5e9
    skew = period * 5 / 360
    early = phases(period, [0, period / 4 - skew, period / 2, 3 * period / 4])
    late = phases(period, [0, period / 4 + skew, period / 2, 3 * period / 4])
    assert quadrature_spacing(early, period) == pytest.approx((85, 95))
    assert quadrature_spacing(late, period) == pytest.approx((85, 95))


def test_quadrature_refuses_swapped_or_missing_phase():
    period = 1 / 4.5e9
    swapped = phases(period, [0, period / 2, period / 4, 3 * period / 4])
    with pytest.raises(MeasureError):
        quadrature_spacing(swapped, period)
    with pytest.raises(MeasureError):
        quadrature_spacing(phases(period, [0, 1, 2]), period)
