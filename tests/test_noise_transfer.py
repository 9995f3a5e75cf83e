import numpy as np
import pytest

from benches import model
from benches.measure import (MeasureError, combined_transfer, sampler_sigma, tone_pairs, transfer_corners,
                             transfer_figures, transfer_scatter)
from benches.spice import SimulationError

PERIOD = 4e-9
CYCLES = 4000


# A LOOP OF KNOWN PEAKING UNDER NOISE
# Each reference cycle the divided edge moves by Kp e + I, and I by Ki e, with e the phase error; the ring adds
# a random walk. Its transfer is H = L / (1 + L), L(z) = (Kp (z - 1) + Ki z) / (z - 1)^2.
def known_transfer(frequencies, proportional, integral):
    z = np.exp(2j * np.pi * np.asarray(frequencies) * PERIOD)
    loop = (proportional * (z - 1) + integral * z) / (z - 1) ** 2
    return loop / (1 + loop)


def noisy_loop(seed, proportional, integral, walk_s, amplitude=model.NOISE_TONE_S):
    """Reference and divided edges of the loop over CYCLES, the reference carrying the sweep's tones."""
    random = np.random.default_rng(seed)
    times = np.arange(CYCLES) * PERIOD
    reference = times.copy()
    for index, hz in enumerate(model.NOISE_TONES_HZ):
        size = amplitude * max(1.0, model.TONE_CORNER_HZ / hz)
        reference += size * np.sin(2 * np.pi * hz * times - np.pi * index * index / len(model.NOISE_TONES_HZ))
    walk = random.normal(0.0, walk_s, CYCLES)
    divided, integrator, position = np.empty(CYCLES), 0.0, 0.0
    for k in range(CYCLES):
        divided[k] = times[k] + position
        error = reference[k] - divided[k]
        integrator += integral * error
        position += proportional * error + integrator + walk[k]
    return reference, divided


def measured(proportional, integral, walk_s=0.5e-12, seeds=model.NOISE_SEEDS):
    records = [tone_pairs(*noisy_loop(seed, proportional, integral, walk_s), PERIOD, model.NOISE_TONES_HZ,
                          1000 * PERIOD) for seed in seeds]
    pairs = [(given, found) for given, found, _ in records]
    return pairs, [errors for _, _, errors in records]


def truth(proportional, integral):
    return transfer_figures(model.NOISE_TONES_HZ, known_transfer(model.NOISE_TONES_HZ, proportional, integral))


def test_known_peaking_measured_under_noise():
    """Many records give the loop's own figures, so the combination carries no bias of its own."""
    expected = truth(0.12, 0.012)
    assert 2.0 < expected[1] < 4.0 and 5e6 < expected[0] < 15e6
    pairs, errors = measured(0.12, 0.012, seeds=range(100, 196))
    # The walk leaves about 1.3 ps rms at the detector, near the chip's noise.
    assert 1.0e-12 < sampler_sigma(errors) < 2e-12
    bandwidth, peaking = transfer_figures(model.NOISE_TONES_HZ, combined_transfer(pairs))
    assert peaking == pytest.approx(expected[1], abs=0.3)
    assert bandwidth == pytest.approx(expected[0], rel=0.05)


def test_half_the_integral_gain_is_seen_under_noise():
    expected = [truth(0.12, integral)[1] for integral in (0.012, 0.006)]
    assert expected[0] - expected[1] > 1.0
    for integral, peaking in zip((0.012, 0.006), expected):
        pairs, _ = measured(0.12, integral, seeds=range(200, 296))
        assert transfer_figures(model.NOISE_TONES_HZ, combined_transfer(pairs))[1] == pytest.approx(peaking, abs=0.35)


def test_scatter_of_the_sweep_s_seeds():
    """With the sweep's seeds a point's peaking scatters well under the 2 dB limit, and the jackknife printed
    beside it does not understate that scatter. The greatest of noisy tones reads high, by about 0.3 dB here:
    the error lies on the side of the limit."""
    peakings, jackknifes = [], []
    for first in range(300, 300 + 10 * len(model.NOISE_SEEDS), len(model.NOISE_SEEDS)):
        pairs, _ = measured(0.12, 0.012, seeds=range(first, first + len(model.NOISE_SEEDS)))
        peakings.append(transfer_figures(model.NOISE_TONES_HZ, combined_transfer(pairs))[1])
        jackknifes.append(transfer_scatter(model.NOISE_TONES_HZ, pairs)[2])
    spread = np.std(peakings)
    assert spread < 0.5
    assert np.mean(jackknifes) > 0.7 * spread
    assert 0.0 < np.mean(peakings) - truth(0.12, 0.012)[1] < 1.0


def test_combined_transfer_is_exact_without_noise_and_refuses_garbled_records():
    given = np.array([1.0 + 1.0j, 2.0, -1.0j])
    gains = np.array([0.9, 1.2 * np.exp(-0.5j), 0.3j])
    assert combined_transfer([(given, given * gains), (2 * given, 2 * given * gains)]) == pytest.approx(gains)
    with pytest.raises(MeasureError):
        combined_transfer([])
    with pytest.raises(MeasureError):
        combined_transfer([(given, given[:2])])
    with pytest.raises(MeasureError):
        combined_transfer([(np.array([0.0, 1.0, 1.0]), given)])
    with pytest.raises(MeasureError):
        combined_transfer([(given, np.array([np.nan, 1.0, 1.0]))])
    with pytest.raises(MeasureError):
        transfer_scatter(model.NOISE_TONES_HZ, [(given, given)])


def test_transfer_corners_of_a_dip_under_3_db():
    """A peak, a dip under -3 dB at 5 MHz, a shoulder back above it and the roll-off: first and last -3 dB."""
    frequencies = np.array([1, 2, 3, 4, 5, 6, 7, 8, 10, 12]) * 1e6
    gains_db = np.array([0.5, 3.0, 1.0, -2.0, -4.0, -2.0, -2.0, -3.0, -5.0, -8.0])
    low, high = transfer_corners(frequencies, 10 ** (gains_db / 20))
    assert 4e6 < low < 5e6 and 8e6 < high < 10e6
    assert transfer_figures(frequencies, 10 ** (gains_db / 20))[0] == pytest.approx(low)
    smooth = known_transfer(model.NOISE_TONES_HZ, 0.12, 0.012)
    assert transfer_corners(model.NOISE_TONES_HZ, smooth) == pytest.approx((truth(0.12, 0.012)[0],) * 2)
    with pytest.raises(MeasureError):
        transfer_corners(frequencies[:8], 10 ** (gains_db[:8] / 20) * 1.2)      # ends above -3 dB


def test_sampler_sigma_adds_the_sampler_in_quadrature():
    random = np.random.default_rng(3)
    errors = [5e-12 + random.normal(0, 2e-12, 20000) for _ in range(3)]
    assert sampler_sigma(errors) == pytest.approx(2e-12, rel=0.02)
    assert sampler_sigma(errors, 1e-12) == pytest.approx(np.sqrt(5) * 1e-12, rel=0.02)
    with pytest.raises(MeasureError):
        sampler_sigma([])
    with pytest.raises(MeasureError):
        sampler_sigma([np.array([1.0, np.nan])])
    with pytest.raises(MeasureError):
        sampler_sigma(errors, -1e-12)


# NOISE SIZES
def test_noise_sizes_by_corner(tmp_path):
    path = tmp_path / "sizes.txt"
    path.write_text("# tt: PROVISIONAL, budget\n"
                    "tt noise_ring_walk_s2_per_s 2e-16\ntt noise_sampler_jitter_s 5e-13\ntt noise_sampler_sigma_s 2e-12\n"
                    "ss noise_ring_walk_s2_per_s 3e-16\nss noise_sampler_jitter_s 6e-13\nss noise_sampler_sigma_s 2.5e-12\n")
    sizes, provisional = model.noise_sizes("ss", path)
    assert sizes == {"noise_ring_walk_s2_per_s": 3e-16, "noise_sampler_jitter_s": 6e-13,
                     "noise_sampler_sigma_s": 2.5e-12}
    assert not provisional
    assert model.noise_sizes("tt", path)[1]
    with pytest.raises(SimulationError):
        model.noise_sizes("ff", path)                       # no sizes at the corner


@pytest.mark.parametrize("bad", ["tt noise_ring_walk_s2_per_s\n", "tt noise_ring_walk_s2_per_s abc\n",
                                 "tt noise_ring_walk_s2_per_s -1e-16\n", "tt noise_other 1\n",
                                 "tt noise_sampler_jitter_s 1e-13\n"])
def test_noise_sizes_refuse_a_garbled_line(tmp_path, bad):
    path = tmp_path / "sizes.txt"
    path.write_text("tt noise_ring_walk_s2_per_s 2e-16\ntt noise_sampler_jitter_s 5e-13\n"
                    "tt noise_sampler_sigma_s 2e-12\n" + bad)
    with pytest.raises(SimulationError):
        model.noise_sizes("tt", path)


def test_committed_noise_sizes_hold_every_corner():
    for corner in ("tt", "ss", "ff"):
        sizes, _ = model.noise_sizes(corner)
        assert sizes["noise_ring_walk_s2_per_s"] > 0 and sizes["noise_sampler_sigma_s"] > 0


# SWEEP TABLE AND ITS WORST POINTS
def point(reference_mhz, injected_ps, low_mhz, peaking_db, band=4, high_mhz=None):
    return model.NoisePoint(reference_mhz * 1e6, band, 200, 1, injected_ps * 1e-12, (2 + injected_ps) * 1e-12,
                            0.5e-12, low_mhz * 1e6, (high_mhz or low_mhz) * 1e6, peaking_db, 0.1e6, 0.1e6, 0.2)


def test_sweep_figures_take_the_worst_in_either_order(tmp_path):
    points = [point(187.5, 0, 6.0, 3.0), point(281.25, 10, 9.0, 0.5, high_mhz=12.0), point(250, 2, 8.0, 1.0)]
    for order in (points, points[::-1]):
        figures = model.sweep_figures(order)
        assert figures["bw_min_mhz"] == pytest.approx(6.0) and figures["bw_max_mhz"] == pytest.approx(12.0)
        assert figures["peaking_db"] == pytest.approx(3.0) and figures["peaking_reference_mhz"] == pytest.approx(187.5)
        assert figures["bw_max_sigma_ps"] == pytest.approx(12.0)
    assert model.worst_points(points) == [(187.5e6, 4, 0.0), (281.25e6, 4, 10e-12)]
    path = tmp_path / "sweep.txt"
    model.write_noise_sweep(path, points, "tt", {"noise_ring_walk_s2_per_s": 2e-16, "noise_sampler_jitter_s": 5e-13,
                                                  "noise_sampler_sigma_s": 2e-12},
                            True)
    again = model.read_noise_sweep(path)
    assert model.sweep_figures(again) == pytest.approx(model.sweep_figures(points), rel=1e-3)
    path.write_text(path.read_text().replace("6.000", "six"))
    with pytest.raises(SimulationError):
        model.read_noise_sweep(path)


def test_sweep_references_take_each_band_s_ends():
    starts = [model.Start(reference * 1e6, "grid", band) for reference, band in
              ((187.5, 3), (190.0, 3), (200.0, 3), (202.5, 4), (250.0, 4), (252.5, 5), (281.25, 5))]
    assert model.sweep_band_references(starts) == {187.5e6: 3, 200e6: 3, 202.5e6: 4, 250e6: 4, 252.5e6: 5,
                                                   281.25e6: 5}
    with pytest.raises(SimulationError):
        model.sweep_band_references(starts + [model.Start(195e6, "grid")])
