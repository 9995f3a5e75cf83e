import numpy as np
import pytest

from benches import fits, model
from benches.spice import SimulationError


# KF BETWEEN MEASURED BANDS
def band_values(share):
    """Mid-window frequencies of 2, 3, .. GHz and Kf = share(band) * f_mid at the measured bands."""
    values = {f"ring_band{band}_ghz1": 2.0 + band for band in range(8)}
    values |= {f"ring_band{band}_kf_ghz_per_v": share(band) * (2.0 + band) for band in fits.KF_BANDS}
    return values


def test_kf_between_is_geometric_in_the_share():
    found = fits.kf_between(band_values(lambda band: 0.5 * 1.2 ** band))
    assert set(found) == {f"ring_band{band}_kf_ghz_per_v" for band in range(8) if band not in fits.KF_BANDS}
    for band in range(8):
        if band not in fits.KF_BANDS:
            assert found[f"ring_band{band}_kf_ghz_per_v"] == pytest.approx(0.5 * 1.2 ** band * (2.0 + band))


def test_kf_between_follows_each_segment():
    # A share that doubles from band 0 to 4 and stays flat to 7: band 2 takes the square root of 2.
    share = {0: 1.0, 4: 2.0, 7: 2.0}
    found = fits.kf_between(band_values(share.get))
    assert found["ring_band2_kf_ghz_per_v"] == pytest.approx(np.sqrt(2) * 4.0)
    assert found["ring_band5_kf_ghz_per_v"] == pytest.approx(2.0 * 7.0)


def test_kf_between_refuses_a_kf_that_is_not_positive():
    with pytest.raises(SimulationError):
        fits.kf_between(band_values(lambda band: -0.5 if band == 4 else 0.5))
    values = band_values(lambda band: 0.5)
    del values["ring_band7_kf_ghz_per_v"]
    with pytest.raises(KeyError):
        fits.kf_between(values)


# BAND OF THE TRANSFER RUN
def plan(bands_ghz):
    """Parameters with each band's three points (GHz) over a window, and a DAC and regulator that map codes
    0, 256 and 511 to the window's ends and middle."""
    values = {"ring_vreg0_v": 0.5, "ring_vreg1_v": 0.55, "ring_vreg2_v": 0.6}
    for code, vref, vreg in ((0, 0.3, 0.5), (256, 0.35, 0.55), (511, 0.4, 0.6)):
        values[f"dac_nominal_code{code}_vref_v"] = vref
        values[f"regulator_nominal_code{code}_vreg_v"] = vreg
    for band, (low, middle, high) in enumerate(bands_ghz):
        values |= {f"ring_band{band}_ghz0": low, f"ring_band{band}_ghz1": middle, f"ring_band{band}_ghz2": high}
    return values


BANDS = [(1.0 + 0.5 * band, 1.25 + 0.5 * band, 1.5 + 0.5 * band) for band in range(8)]


def test_transfer_band_keeps_a_chosen_band_that_reaches():
    values = plan(BANDS)
    # 4.0 GHz: band 5 at its top code, band 6 at its bottom one.
    assert model.transfer_band(values, 4.0e9 / 16, 5) == 5
    assert model.transfer_band(values, 4.0e9 / 16, 6) == 6


def test_transfer_band_falls_back_to_the_band_nearest_the_middle():
    values = plan(BANDS)
    # 3.9 GHz: band 5 alone reaches it; 4.1 GHz: band 6 alone.
    assert model.transfer_band(values, 3.9e9 / 16, 2) == 5
    assert model.transfer_band(values, 4.1e9 / 16, 0) == 6
    # 4.25 GHz: band 6 at code 256 against band 7's bottom code.
    assert model.transfer_band(values, 4.25e9 / 16, 3) == 6
    with pytest.raises(SimulationError):
        model.transfer_band(values, 20e9 / 16, 3)


# SEARCH START
def trace_with(states, vbias, vref, vreg):
    time = np.arange(len(states)) * 4e-9
    columns = {"time": time, "state": np.array(states, float), "vbias": np.array(vbias), "vref": np.array(vref),
               "vreg": np.array(vreg)}
    rows = np.column_stack([columns.get(name, np.zeros(len(states))) for name in model.STATE_COLUMNS])
    return model.Trace(np.array([0.0]), np.array([0.0]), rows)


REST = {"bias_nominal_vbias_v": 0.4, "dac_nominal_code256_vref_v": 0.5, "regulator_nominal_code256_vreg_v": 0.6}


def test_search_start_reads_the_first_sample_past_the_start_slot():
    trace = trace_with([0, 0, 0, 1, 1], [0.1, 0.2, 0.3, 0.2, 0.4], [0.5] * 5, [0.1, 0.2, 0.3, 0.45, 0.6])
    started, shares = model.search_start(trace, REST)
    assert started == pytest.approx(12e-9)
    assert shares == pytest.approx({"vbias": 0.5, "vref": 1.0, "vreg": 0.75})


def test_search_start_fails_without_a_search():
    with pytest.raises(SimulationError):
        model.search_start(trace_with([0, 0], [0.1, 0.2], [0.1, 0.2], [0.1, 0.2]), REST)
