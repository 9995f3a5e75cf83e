import numpy as np
import pytest

from benches import start
from benches.measure import MeasureError

TIME = np.linspace(0, 10e-6, 20001)
ENABLE = 0.1e-6


def charging(final=0.35, tau=1e-6, enable=ENABLE):
    """An RC charge from 0 V that starts at enable."""
    return np.where(TIME < enable, 0.0, final * (1 - np.exp(-(TIME - enable) / tau)))


def test_settle_time_of_an_rc_charge():
    # Within 5 mV of 0.35 V after tau*ln(0.35/0.005).
    assert start.settle_time(TIME, charging(), 0.35, 0.005, ENABLE) == pytest.approx(1e-6 * np.log(70), rel=1e-3)
    # Twice the time constant takes twice as long; a wider band takes less.
    assert start.settle_time(TIME, charging(tau=2e-6), 0.35, 0.005, ENABLE) == pytest.approx(2e-6 * np.log(70), rel=1e-3)
    assert start.settle_time(TIME, charging(), 0.35, 0.01, ENABLE) == pytest.approx(1e-6 * np.log(35), rel=1e-3)


def test_settle_time_from_above_and_after_ringing():
    overshoot = 0.55 + 0.1 * np.exp(-(TIME - ENABLE) / 0.5e-6) * (TIME >= ENABLE)
    assert start.settle_time(TIME, overshoot, 0.55, 0.0055, ENABLE) == pytest.approx(0.5e-6 * np.log(0.1 / 0.0055), rel=1e-3)
    # A ring that re-enters the band and leaves it again settles only at its last entry.
    ringing = 0.5 + 0.05 * np.exp(-(TIME - ENABLE) / 1e-6) * np.cos(2 * np.pi * (TIME - ENABLE) / 0.4e-6)
    settled = start.settle_time(TIME, ringing, 0.5, 0.005, ENABLE)
    after = TIME >= ENABLE + settled + 1e-9
    assert np.all(np.abs(ringing[after] - 0.5) <= 0.005)
    assert np.any(np.abs(ringing[(TIME > ENABLE + settled - 0.2e-6) & (TIME < ENABLE + settled)] - 0.5) > 0.005)
    assert 1.5e-6 < settled < 2.4e-6


def test_settle_time_inside_the_band_from_the_start():
    assert start.settle_time(TIME, np.full(TIME.size, 0.35), 0.35, 0.005, ENABLE) == 0.0


def test_settle_time_refuses_a_record_that_has_not_settled():
    with pytest.raises(MeasureError):
        start.settle_time(TIME, charging(tau=5e-6), 0.35, 0.005, ENABLE)
    with pytest.raises(MeasureError):
        start.settle_time(TIME, charging(), 0.40, 0.005, ENABLE)


def test_settle_time_refuses_garbled_input():
    with pytest.raises(MeasureError):
        start.settle_time(TIME, charging()[:-1], 0.35, 0.005, ENABLE)
    broken = charging()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        start.settle_time(TIME, broken, 0.35, 0.005, ENABLE)
    with pytest.raises(MeasureError):
        start.settle_time(TIME[::-1], charging(), 0.35, 0.005, ENABLE)
    with pytest.raises(MeasureError):
        start.settle_time(TIME, charging(), 0.35, 0.0, ENABLE)
    with pytest.raises(MeasureError):
        start.settle_time(TIME, charging(), 0.35, 0.005, 20e-6)
    with pytest.raises(MeasureError):
        start.settle_time(TIME, charging(), float("nan"), 0.005, ENABLE)


def test_cycles_cover_the_time():
    assert start.cycles(16 / 187.5e6, 187.5e6) == 16
    assert start.cycles(0.77e-6, 187.5e6) == 145
    assert start.cycles(0.77e-6, 281.25e6) == 217
    assert start.cycles(0.0, 187.5e6) == 0
    with pytest.raises(MeasureError):
        start.cycles(-1e-9, 187.5e6)
    with pytest.raises(MeasureError):
        start.cycles(1e-6, 0.0)
