import numpy as np
import pytest

from benches.measure import MeasureError, duty_cycle
from benches.quadrature import OUTPUTS, phase_figures, spread_figures
from benches.spice import SimulationError

PERIOD = 1 / 4.5e9
STEP = 0.5e-12


def square(time, delay, duty, period=PERIOD, rise=10e-12):
    """A 0 to 0.7 V clock with linear 10 ps edges, crossing 0.35 V at delay plus half an edge, high for duty."""
    inside = np.mod(time - delay, period)
    return 0.7 * np.clip(np.minimum(inside, duty * period + rise - inside) / rise, 0, 1)


def waves(delays_deg, duties=(0.5, 0.5, 0.5, 0.5), stop=3e-9):
    time = np.arange(0, stop, STEP)
    return time, {name: square(time, PERIOD * delay / 360, duty)
                  for name, delay, duty in zip(OUTPUTS, delays_deg, duties)}


# SPACING AND DUTY
def test_exact_quadrature_and_duty():
    time, found = waves((0, 90, 180, 270))
    ghz, spacings, means, duties = phase_figures(time, found, 0.35, 0.5e-9)
    assert ghz == pytest.approx(4.5, rel=1e-4)
    assert np.allclose(spacings, 90, atol=0.1)
    assert np.allclose(means, 90, atol=0.1)
    assert np.allclose(duties, 50, atol=0.1)


def test_skewed_phase_in_both_orders():
    for skew in (-5, 5):
        time, found = waves((0, 90 + skew, 180, 270))
        _, spacings, means, _ = phase_figures(time, found, 0.35, 0.5e-9)
        assert spacings.min() == pytest.approx(85, abs=0.1)
        assert spacings.max() == pytest.approx(95, abs=0.1)
        # the first spacing, CK0 to CK90, carries the skew on rising and falling edges
        assert means[0] == pytest.approx(90 + skew, abs=0.1)
        assert means[4] == pytest.approx(90 + skew, abs=0.1)


def test_duty_of_one_output():
    time, found = waves((0, 90, 180, 270), duties=(0.5, 0.56, 0.5, 0.5))
    _, spacings, _, duties = phase_figures(time, found, 0.35, 0.5e-9)
    assert duties[1] == pytest.approx(56, abs=0.1)
    assert duties[0] == pytest.approx(50, abs=0.1)
    # a long high time moves the falling edge, so falling spacings of CK90 shift by 6% of a turn
    assert spacings.max() == pytest.approx(90 + 0.06 * 360, abs=0.1)


def test_duty_refuses_missing_edge():
    with pytest.raises(MeasureError):
        duty_cycle(np.array([0.0, 1.0, 2.0]), np.array([1.5, 2.5]) + 10, 1.0)
    with pytest.raises(MeasureError):
        duty_cycle(np.array([0.0, 1.0]), np.array([np.nan, 0.5]), 1.0)


def test_refuses_missing_output_or_short_run():
    time, found = waves((0, 90, 180, 270))
    found["ck180"] = np.zeros_like(time)
    with pytest.raises(SimulationError):
        phase_figures(time, found, 0.35, 0.5e-9)
    time, found = waves((0, 90, 180, 270), stop=1e-9)
    with pytest.raises(SimulationError):
        phase_figures(time, found, 0.35, 0.5e-9)


def test_refuses_unsettled_run():
    time, found = waves((0, 90, 180, 270))
    # CK90 drifts by 2 degrees over the run
    found["ck90"] = square(time + PERIOD * 2 / 360 * time / time[-1], PERIOD / 4, 0.5)
    with pytest.raises(SimulationError):
        phase_figures(time, found, 0.35, 0.5e-9)


# OVER SEEDS
def seed(spacing, duty=50.0):
    means = np.array([spacing, 180 - spacing, 90, 90] * 2)
    return {"spacings": np.tile(means[:4], (4, 1)), "means": means, "duties": [duty, 50, 50, 50], "ghz": 4.5}


def test_worst_seed_in_both_orders():
    for order in ((1, 2), (2, 1)):
        seeds = {number: seed(85 if number == 1 else 92, 53 if number == 2 else 49) for number in order}
        found = spread_figures(seeds)
        assert found["spacing_min_deg"] == pytest.approx(85)
        assert found["spacing_min_seed"] == 1
        assert found["spacing_max_deg"] == pytest.approx(95)
        assert found["spacing_max_seed"] == 1
        assert found["seeds_outside"] == 1
        assert found["duty_min_pct"] == pytest.approx(49)
        assert found["duty_max_pct"] == pytest.approx(53)


def test_sigma_of_known_spread():
    # four of eight spacings 5 degrees off in each seed: rms 5 / sqrt(2) degrees
    found = spread_figures({1: seed(85), 2: seed(95)})
    assert found["spacing_sigma_deg"] == pytest.approx(5 / 2 ** 0.5)


def test_no_seed_fails():
    with pytest.raises(SimulationError):
        spread_figures({})


# BAND
def test_controller_band_is_lowest_fast_band():
    from benches.quadrature import controller_band
    assert controller_band({0: 2.0, 1: 3.0, 2: 4.6, 3: 5.5}, 4.5) == 2
    assert controller_band({3: 5.5, 2: 4.6, 1: 3.0, 0: 2.0}, 4.5) == 2
    assert controller_band({0: 2.0, 1: 3.0}, 4.5) == 1
