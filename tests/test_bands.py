import numpy as np
import pytest

from benches import bands, ring
from benches.spice import SimulationError

LSB = 0.2e-3


def staircase(codes=512, start=0.46, bad=None, step=None):
    """VREG of an ideal DAC, with the step into code bad set to step (in LSB)."""
    steps = np.full(codes - 1, LSB)
    if bad is not None:
        steps[bad - 1] = step * LSB
    return start + np.concatenate(([0.0], np.cumsum(steps)))


def sweep_log(path, codes, vreg=None, garble=None, drop=None):
    lines = ["Circuit: * bands_sweep", ""]
    for code in codes:
        if code == drop:
            continue
        volts = 0.46 + LSB * code if vreg is None else vreg[code]
        lines += [f"sweep_code = {code:.12e}", f"sweep_vreg = {volts:.12e}", f"sweep_vref = {volts / 1.5:.12e}",
                  "sweep_vbias = 3.550000000000e-01", "Doing analysis at TEMP = 27.000000"]
    text = "\n".join(lines) + "\n"
    if garble:
        text = text.replace(*garble)
    path.write_text(text)
    return path


# DAC SWEEP
def test_sweep_commands_step_only_the_changed_lines():
    commands = bands.sweep_commands(list(range(512)), 0.7, "sweep.txt")
    assert commands.count("op") == 511
    assert commands.count("print sweep_code sweep_vreg sweep_vref sweep_vbias >> sweep.txt") == 512
    # Code 15 to 16: four binary lines fall and the first thermometer unit turns on.
    start = commands.index("let sweep_code = 15")
    block = commands[start:commands.index("let sweep_code = 16")]
    alters = sorted(line for line in block if line.startswith("alter"))
    assert alters == sorted(["alter vbin0 dc = 0", "alter vbin1 dc = 0", "alter vbin2 dc = 0", "alter vbin3 dc = 0",
                             "alter vtherm0 dc = 0.7"])
    with pytest.raises(ValueError):
        bands.sweep_commands([1, 2], 0.7, "sweep.txt")


def test_read_sweep_in_code_order(tmp_path):
    found = bands.read_sweep(sweep_log(tmp_path / "sweep.log", range(512)), range(512))
    assert found["vreg"][0] == pytest.approx(0.46)
    assert found["vreg"][511] == pytest.approx(0.46 + 511 * LSB)
    assert found["vref"][300] == pytest.approx((0.46 + 300 * LSB) / 1.5)
    assert found["vbias"] == pytest.approx(np.full(512, 0.355))


def test_read_sweep_refuses_missing_or_garbled_log(tmp_path):
    with pytest.raises(SimulationError):
        bands.read_sweep(tmp_path / "absent.log", range(512))
    with pytest.raises(SimulationError):
        bands.read_sweep(sweep_log(tmp_path / "drop.log", range(512), drop=200), range(512))
    with pytest.raises(SimulationError):
        bands.read_sweep(sweep_log(tmp_path / "text.log", range(512),
                                   garble=("sweep_vreg = 5.000000000000e-01", "sweep_vreg = 5.0000x0000000e-01")),
                         range(512))
    with pytest.raises(SimulationError):
        bands.read_sweep(sweep_log(tmp_path / "nan.log", range(512),
                                   garble=("sweep_vbias = 3.550000000000e-01\nDoing analysis at TEMP = 27.000000\n"
                                           "sweep_code = 1.0", "sweep_vbias = nan\nDoing analysis at TEMP = 27.000000\n"
                                           "sweep_code = 1.0")), range(512))
    # Two codes swapped.
    order = list(range(512))
    order[10], order[11] = 11, 10
    with pytest.raises(SimulationError):
        bands.read_sweep(sweep_log(tmp_path / "order.log", order), range(512))
    with pytest.raises(SimulationError):
        bands.read_sweep(sweep_log(tmp_path / "empty.log", []), range(512))


# DAC MEASURES
def test_linearity_of_an_ideal_staircase():
    found = bands.dac_linearity(staircase())
    assert found["dnl_worst_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["inl_worst_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["monotonic"] == 1


def test_linearity_finds_one_wide_step():
    # One step of 2 LSB into code 256: every LSB is 1/511 short of the drawn one.
    found = bands.dac_linearity(staircase(bad=256, step=2.0))
    lsb = 512 / 511
    assert found["dnl_worst_lsb"] == pytest.approx(2.0 / lsb - 1)
    assert found["dnl_worst_code"] == 256
    assert found["monotonic"] == 1
    # INL runs to -255/512 LSB at code 255 and jumps to +255/512 at code 256; the first is taken.
    assert found["inl_worst_code"] == 255
    assert found["inl_worst_lsb"] == pytest.approx(-255 / 512)


def test_linearity_finds_a_falling_step_in_either_half():
    for bad in (16, 496):
        vreg = staircase(bad=bad, step=-0.5)
        found = bands.dac_linearity(vreg)
        lsb = (vreg[-1] - vreg[0]) / 511 / LSB
        assert found["dnl_worst_lsb"] == pytest.approx(-0.5 / lsb - 1)
        assert found["dnl_worst_code"] == bad
        assert found["monotonic"] == 0


def test_linearity_picks_the_worse_of_two_steps_in_both_orders():
    for first, second, worst in ((1.5, 0.2, 300), (1.9, 0.5, 100)):
        steps = np.full(511, LSB)
        steps[99], steps[299] = first * LSB, second * LSB
        vreg = 0.46 + np.concatenate(([0.0], np.cumsum(steps)))
        lsb = (vreg[-1] - vreg[0]) / 511
        found = bands.dac_linearity(vreg)
        assert found["dnl_worst_code"] == worst
        assert found["dnl_worst_lsb"] == pytest.approx(steps[worst - 1] / lsb - 1)


def test_inl_of_a_bowed_transfer():
    codes = np.arange(512)
    vreg = 0.46 + LSB * (codes + 4 * np.sin(np.pi * codes / 511))
    found = bands.dac_linearity(vreg)
    assert found["inl_worst_lsb"] == pytest.approx(4.0, rel=1e-4)
    assert found["inl_worst_code"] in (255, 256)
    assert bands.dac_linearity(vreg[::-1] * -1)["inl_worst_lsb"] == pytest.approx(-4.0, rel=1e-4)


def test_linearity_refuses_garbled_transfer():
    with pytest.raises(SimulationError):
        bands.dac_linearity(staircase()[::-1])
    with pytest.raises(SimulationError):
        bands.dac_linearity([0.5, np.nan, 0.6])
    with pytest.raises(SimulationError):
        bands.dac_linearity([0.5, 0.6])
    with pytest.raises(SimulationError):
        bands.dac_linearity([[0.5, 0.55, 0.6]])


# BAND CURVES
def test_interpolation_reproduces_a_line():
    grid = np.linspace(0.46, 0.56, 5)
    frequency = 4.0 + 11.5 * (grid - 0.51)
    vreg = staircase(start=0.46)
    vreg = vreg[vreg <= 0.56]
    assert bands.interpolate(grid, frequency, vreg) == pytest.approx(4.0 + 11.5 * (vreg - 0.51), abs=1e-12)
    assert bands.interpolate(grid, frequency[::-1], [0.46, 0.56]) == pytest.approx([frequency[-1], frequency[0]])


def test_interpolation_refuses_extrapolation_and_garbled_grid():
    grid = np.linspace(0.46, 0.56, 5)
    frequency = 4.0 + 11.5 * (grid - 0.51)
    with pytest.raises(SimulationError):
        bands.interpolate(grid, frequency, [0.455])
    with pytest.raises(SimulationError):
        bands.interpolate(grid, frequency, [0.5601])
    with pytest.raises(SimulationError):
        bands.interpolate(grid[::-1], frequency, [0.5])
    with pytest.raises(SimulationError):
        bands.interpolate(grid, frequency[:-1], [0.5])
    garbled = frequency.copy()
    garbled[2] = np.nan
    with pytest.raises(SimulationError):
        bands.interpolate(grid, garbled, [0.5])


def line_curves(low=1.0, width=0.6, step=0.5, codes=512):
    share = np.arange(codes) / (codes - 1)
    return {band: low + step * band + width * share for band in ring.BANDS}


def test_overlap_over_codes_matches_the_band_ends():
    curves = line_curves()
    reach = bands.band_reach(curves)
    assert reach[3] == pytest.approx((2.5, 3.1))
    assert ring.least_overlap(reach) == pytest.approx(100 * 0.1 / 0.6)


def test_overlap_over_codes_worst_pair_in_both_orders():
    # The narrow pair sits low in one table and high in the other.
    low = line_curves()
    low[0] = low[0] - 0.05
    high = line_curves()
    high[7] = high[7] + 0.04
    assert ring.least_overlap(bands.band_reach(low)) == pytest.approx(100 * 0.05 / 0.6)
    assert ring.least_overlap(bands.band_reach(high)) == pytest.approx(100 * 0.06 / 0.6)
    # A curve that peaks inside the codes reaches past its end codes.
    bowed = line_curves()
    bowed[2] = 2.0 + 0.6 * np.sin(np.pi * np.arange(512) / 511)
    assert bands.band_reach(bowed)[2] == pytest.approx((2.0, 2.6), abs=1e-5)
    # Each curve read from the last code to the first gives the same reach.
    flipped = {band: curve[::-1] for band, curve in low.items()}
    assert ring.least_overlap(bands.band_reach(flipped)) == pytest.approx(100 * 0.05 / 0.6)


def test_band_reach_refuses_garbled_curves():
    curves = line_curves()
    del curves[5]
    with pytest.raises(SimulationError):
        bands.band_reach(curves)
    curves = line_curves()
    curves[1][40] = np.inf
    with pytest.raises(SimulationError):
        bands.band_reach(curves)
    curves = line_curves()
    curves[6] = np.array([])
    with pytest.raises(SimulationError):
        bands.band_reach(curves)


def test_largest_step_in_ppm():
    curves = line_curves()
    # The largest relative step is in the slowest band at its lowest code.
    assert bands.largest_step_ppm(curves) == pytest.approx(0.6 / 511 / 1.0 * 1e6)
    curves[6][300] += 0.04
    assert bands.largest_step_ppm(curves) == pytest.approx((0.6 / 511 + 0.04) / curves[6][299] * 1e6)
