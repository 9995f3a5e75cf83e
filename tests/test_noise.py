import numpy as np
import pytest

from benches import noise
from benches.measure import MeasureError
from benches.spice import SimulationError

PERIOD = 250e-12


# INTEGRATED JITTER
def test_integrated_rms_of_a_power_law():
    frequency = np.logspace(3, 9, 121)
    density = 1e-30 / frequency ** 2 + 1e-37          # white FM on a white floor, s^2/Hz
    low, high = 1e4, 1e8
    exact = np.sqrt(1e-30 * (1 / low - 1 / high) + 1e-37 * (high - low))
    assert noise.integrated_rms(frequency, density, low, high) == pytest.approx(exact, rel=1e-3)


def test_integrated_rms_refuses_a_grid_short_of_the_band():
    frequency = np.logspace(4, 8, 41)
    with pytest.raises(MeasureError):
        noise.integrated_rms(frequency, np.ones(41), 1e3, 1e8)
    with pytest.raises(MeasureError):
        noise.integrated_rms(frequency, np.full(41, np.nan), 1e4, 1e8)


# IMPULSE SENSITIVITY
def known_sensitivity(phase):
    """A ring-like sensitivity in rad/C: a lag after the rising edge, a lead after the falling one."""
    return 1e12 * (np.sin(2 * np.pi * phase) + 0.3 * np.sin(4 * np.pi * phase) + 0.1)


def kicked_edges(kicks, charges, stop, sensitivity=known_sensitivity):
    """Rising and falling edges of an ideal clock that each kick moves by -sensitivity * charge * period / (2 pi),
    the kick's phase taken from the last rising edge before it."""
    rising, falling = np.arange(0, stop, PERIOD), np.arange(PERIOD / 2, stop, PERIOD)
    for kick, charge in zip(kicks, charges):
        phase = (kick - rising[rising <= kick][-1]) / PERIOD
        move = -sensitivity(phase) * charge * PERIOD / (2 * np.pi)
        rising[rising > kick] += move
        falling[falling > kick] += move
    return [rising, falling]


def test_sensitivity_from_a_known_kick_response():
    kicks = noise.kick_times(PERIOD, 20)
    stop = kicks[-1] + noise.KICK_SPACING * PERIOD
    charges = [0.5e-15] * 20
    series = kicked_edges(kicks, charges, stop)
    found = noise.shifts(series, series[0], kicks, stop, PERIOD)
    phases, values = noise.sensitivity(found, 0.5e-15, PERIOD)
    assert len(phases) == 20
    assert values == pytest.approx(known_sensitivity(phases), rel=1e-3, abs=1e-3 * 1e12)


def test_double_kicks_scale_with_the_charge():
    phases = np.linspace(0, 1, 40, endpoint=False) + 0.01
    values = known_sensitivity(phases)
    doubled = np.array([0.13, 0.47, 0.71, 0.9])
    assert noise.linearity_error(phases, values, doubled, known_sensitivity(doubled)) < 0.02
    # A shift that grows less than the charge shows.
    assert noise.linearity_error(phases, values, doubled, 0.7 * known_sensitivity(doubled)) > 0.2


def test_a_kick_without_edges_after_it_fails():
    kicks = noise.kick_times(PERIOD, 4)
    edges = kicked_edges(kicks, [0.5e-15] * 4, kicks[-1] + 0.5 * PERIOD)
    with pytest.raises(MeasureError):
        noise.shifts(edges, edges[0], kicks, kicks[-1] + 0.5 * PERIOD, PERIOD)


def test_two_kicks_at_one_phase_fail():
    with pytest.raises(MeasureError):
        noise.periodic_interpolation([0.1, 0.1, 0.5, 0.7], [1, 2, 3, 4], [0.3])


# DEVICE DENSITIES
def test_white_and_flicker_of_a_known_density():
    frequency = np.logspace(3, 10, 29)
    white, flicker = noise.white_and_flicker(frequency, 5e-23 + 9e-20 / frequency)
    assert white == pytest.approx(5e-23, rel=1e-3)
    assert flicker == pytest.approx(9e-20, rel=1e-3)


def test_white_and_flicker_refuse_a_garbled_density():
    frequency = np.logspace(3, 10, 29)
    with pytest.raises(MeasureError):
        noise.white_and_flicker(frequency, np.where(frequency > 1e6, np.nan, 1e-22))
    with pytest.raises(MeasureError):
        noise.white_and_flicker(frequency, 1e-22 * (1 + (frequency > 1e7)))     # a step is no 1/f


def test_ring_sources_weigh_by_the_sensitivity():
    phases = np.linspace(0, 1, 16, endpoint=False)
    gain = np.where(phases < 0.5, 2.0, -1.0)
    densities = {"n1": np.tile([3.0, 4.0], (8, 1))}
    white, flicker = noise.ring_sources(phases, gain, 8, densities)
    assert white == pytest.approx((4 * 3 + 1 * 3) / 2)
    # The flicker goes through the sensitivity's mean: (2 - 1) / 2 * sqrt(4), squared.
    assert flicker == pytest.approx(1.0)


def test_read_spectra_counts_its_blocks(tmp_path):
    path = tmp_path / "spectra.dat"
    path.write_text("frequency onoise_spectrum\n1e3 1e-9\n1e4 1e-10\nfrequency onoise_spectrum\n1e3 2e-9\n1e4 2e-10\n")
    frequency, spectra = noise.read_spectra(path, 2)
    assert frequency.tolist() == [1e3, 1e4] and spectra[1].tolist() == [2e-9, 2e-10]
    with pytest.raises(SimulationError):
        noise.read_spectra(path, 3)
    path.write_text("frequency onoise_spectrum\n1e3 garbled\n")
    with pytest.raises(ValueError):
        noise.read_spectra(path, 1)


def test_subckt_without_its_cell_fails():
    with pytest.raises(SimulationError):
        noise.subckt(".subckt other A B\nR1 A B 1k\n.ends\n", "vco_stage")


# LOOP
def proportional_loop(rp=4000.0, step=0.0):
    """A loop of the pump into Rp alone: L = wc/s with wc = Kf Icp fref Rp / f0."""
    return {"reference_hz": 250e6, "f0_hz": 4e9, "kf_hz_per_v": 5e9, "pump_a": 40e-6, "lsb": 800e-6,
            "step_lsb": step, "pump_rp_ohm": rp, "pump_cr_f": 0.0, "bias_source_ohm": 0.0, "bias_decap_f": 0.0,
            "dac": lambda frequency: np.ones(np.shape(frequency)),
            "regulator": lambda frequency: np.ones(np.shape(frequency))}


def test_sigma_of_a_first_order_loop():
    loop = proportional_loop()
    grid = noise.GRID
    walk = 1e-16                                      # white FM, S_x = walk / f^2
    corner = 5e9 * 40e-6 * 250e6 * 4000.0 / 4e9 / (2 * np.pi)
    sampler = 0.5e-12
    sampler_density = np.where(grid < 125e6, sampler ** 2 / 125e6, 0.0)
    sigma = noise.solve_sigma(grid, loop, walk / grid ** 2, sampler_density)
    # |1/(1+L)|^2 = f^2/(f^2 + fc^2), so the oscillator's share integrates to an arctangent.
    share = walk / corner * (np.arctan(noise.SIGMA_HIGH / corner) - np.arctan(noise.SIGMA_LOW / corner))
    assert sigma == pytest.approx(np.sqrt(share + (125e6 - noise.SIGMA_LOW) / 125e6 * sampler ** 2), rel=5e-3)


def test_sigma_is_a_fixed_point_with_the_integral_path():
    loop = proportional_loop(step=1 / 1024)
    grid = noise.GRID
    oscillator = 1e-16 / grid ** 2
    quiet, noisy = (np.where(grid < 125e6, level ** 2 / 125e6, 0.0) for level in (0.2e-12, 2e-12))
    sigma = noise.solve_sigma(grid, loop, oscillator, quiet)
    assert noise.sampler_error(grid, loop, oscillator, quiet, sigma) == pytest.approx(sigma, rel=1e-4)
    assert noise.solve_sigma(grid, loop, oscillator, noisy) > sigma


def test_integral_zero_moves_with_sigma():
    loop = proportional_loop(step=1 / 1024)
    grid = noise.GRID
    near, far = (noise.loop_figures(grid, loop, sigma)["integral_zero_hz"] for sigma in (1e-12, 2e-12))
    assert near == pytest.approx(2 * far)
    crossover = noise.loop_figures(grid, loop, 1e-12)["proportional_crossover_hz"]
    assert crossover == pytest.approx(5e9 * 40e-6 * 4000.0 / (2 * np.pi * 16))


def test_dither_is_shaped_and_held():
    frequency = np.array([1e5, 1e6, 125e6, 250e6])
    density = noise.dither_density(frequency, 250e6, 1e-3, np.ones(4), np.ones(4))
    # First-order shaping rises 20 dB a decade, and the hold puts a null at the reference.
    assert density[1] / density[0] == pytest.approx(100, rel=1e-3)
    assert density[3] == pytest.approx(0, abs=1e-30)
    assert density[2] == pytest.approx(1e-6 * 4 / 12 / 125e6 * (2 / np.pi) ** 2, rel=1e-9)


def test_white_and_flicker_with_walk_of_a_known_density():
    frequency = np.logspace(4, 6, 41)
    white, flicker = noise.white_and_flicker_with_walk(frequency, 5e-23 + 9e-20 / frequency + 4e-14 / frequency ** 2,
                                                       1e4, 1e6, 0.01)
    assert white == pytest.approx(5e-23, rel=1e-3)
    assert flicker == pytest.approx(9e-20, rel=1e-3)


def test_white_and_flicker_with_walk_refuse_a_garbled_density():
    frequency = np.logspace(4, 6, 41)
    with pytest.raises(MeasureError):
        noise.white_and_flicker_with_walk(frequency, np.where(frequency > 1e5, np.nan, 1e-22), 1e4, 1e6, 0.25)
    with pytest.raises(MeasureError):
        noise.white_and_flicker_with_walk(frequency, 1e-22 * (1 + 3 * (frequency > 3e5)), 1e4, 1e6, 0.25)
