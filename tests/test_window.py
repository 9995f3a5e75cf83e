import numpy as np
import pytest

from benches import mismatch, ring, tuning, window
from benches.spice import ROOT, SimulationError

GRID = np.array([0.40, 0.45, 0.50, 0.55, 0.60])


def linear_table(slope=10.0, step=0.5):
    """Band b at VREG v runs at slope*v + step*b GHz."""
    return {band: slope * GRID + step * band for band in range(8)}


# TABLE LOOK-UP
def test_band_frequencies_read_the_table_at_both_window_ends():
    bands = window.band_frequencies(GRID, linear_table(), 0.0, (0.43, 0.57), 0.35, 0.35)
    assert bands[0] == pytest.approx((4.3, 5.7))
    assert bands[7] == pytest.approx((4.3 + 3.5, 5.7 + 3.5))
    # A curved band is followed between the points, not cut by a chord.
    curved = {band: 20 * GRID ** 2 + band for band in range(8)}
    assert window.band_frequencies(GRID, curved, 0.0, (0.425, 0.5), 0.35, 0.35)[0] == pytest.approx(
        (20 * 0.425 ** 2, 5.0), rel=2e-3)


def test_band_frequencies_move_with_the_seed_vbias():
    # Raising VFINE lowers the frequency: a seed whose VBIAS sits 20 mV high runs 2% slow at -1/V.
    bands = window.band_frequencies(GRID, linear_table(), -1.0, (0.45, 0.55), 0.37, 0.35)
    assert bands[0] == pytest.approx((4.5 * 0.98, 5.5 * 0.98))
    bands = window.band_frequencies(GRID, linear_table(), -1.0, (0.45, 0.55), 0.33, 0.35)
    assert bands[0] == pytest.approx((4.5 * 1.02, 5.5 * 1.02))


def test_band_frequencies_refuse_garbled_input():
    with pytest.raises(SimulationError):
        window.band_frequencies(GRID, linear_table(), 0.0, (0.39, 0.5), 0.35, 0.35)
    with pytest.raises(SimulationError):
        window.band_frequencies(GRID, linear_table(), 0.0, (0.45, 0.61), 0.35, 0.35)
    with pytest.raises(SimulationError):
        window.band_frequencies(GRID[::-1], linear_table(), 0.0, (0.45, 0.5), 0.35, 0.35)
    broken = linear_table()
    broken[3] = broken[3][:-1]
    with pytest.raises(SimulationError):
        window.band_frequencies(GRID, broken, 0.0, (0.45, 0.5), 0.35, 0.35)
    broken = linear_table()
    broken[3][2] = np.nan
    with pytest.raises(SimulationError):
        window.band_frequencies(GRID, broken, 0.0, (0.45, 0.5), 0.35, 0.35)


def test_vreg_grid_spans_every_seed():
    grid = window.vreg_grid([(0.47, 0.55), (0.42, 0.50), (0.48, 0.61)], points=5)
    assert grid[0] == pytest.approx(0.42) and grid[-1] == pytest.approx(0.61) and len(grid) == 5
    assert np.all(np.diff(grid) > 0)
    with pytest.raises(SimulationError):
        window.vreg_grid([])
    with pytest.raises(SimulationError):
        window.vreg_grid([(0.4, np.nan)])


# FIGURES
def test_least_overlap_known_values():
    # Band 0 spans 3.0 to 4.0 GHz, band 1 3.8 to 5.0: 0.2 GHz of 1.2 GHz.
    share, band = window.least_overlap({0: (3.0, 4.0), 1: (3.8, 5.0)})
    assert share == pytest.approx(100 * 0.2 / 1.2) and band == 0
    # A gap counts negative.
    share, _ = window.least_overlap({0: (3.0, 4.0), 1: (4.1, 5.1)})
    assert share == pytest.approx(-10.0)


def test_least_overlap_picks_the_least_pair_in_either_order():
    bands = {0: (3.0, 4.0), 1: (3.5, 4.5), 2: (4.4, 5.4), 3: (4.9, 6.0)}
    assert window.least_overlap(bands) == (pytest.approx(10.0), 1)
    assert window.least_overlap(dict(reversed(list(bands.items())))) == (pytest.approx(10.0), 1)
    bands = {0: (3.0, 4.0), 1: (3.95, 4.95), 2: (4.5, 5.5), 3: (5.0, 6.0)}
    assert window.least_overlap(bands) == (pytest.approx(5.0), 0)


def test_least_overlap_without_a_window():
    assert window.least_overlap({0: (3.0, 3.0), 1: (3.5, 3.5)}) == (window.NO_OVERLAP, 0)
    # Code 511 below code 0 is no window either.
    assert window.least_overlap({0: (3.2, 3.0), 1: (3.7, 3.5)}) == (window.NO_OVERLAP, 0)
    with pytest.raises(SimulationError):
        window.least_overlap({0: (3.0, 4.0), 2: (3.8, 5.0)})
    with pytest.raises(SimulationError):
        window.least_overlap({0: (3.0, 4.0)})


def test_seed_figures():
    bands = {0: (2.5, 3.4), 1: (3.2, 4.3), 2: (4.0, 5.0)}
    figures = window.seed_figures(bands, (0.46, 0.64), 0.70)
    assert figures["fmin_ghz"] == 2.5 and figures["fmin_band"] == 0
    assert figures["fmax_ghz"] == 5.0 and figures["fmax_band"] == 2
    assert figures["overlap_pct"] == pytest.approx(100 * 0.2 / 1.1) and figures["overlap_band"] == 0
    assert figures["headroom_mv"] == pytest.approx(60.0)
    # An inverted window: the headroom is taken from the higher end.
    assert window.seed_figures(bands, (0.66, 0.60), 0.70)["headroom_mv"] == pytest.approx(40.0)


def test_worst_seed_in_either_order():
    per_seed = {1: {"fmin_ghz": 2.8, "fmax_ghz": 4.6, "overlap_pct": 12.0, "headroom_mv": 70.0},
                2: {"fmin_ghz": 3.1, "fmax_ghz": 4.4, "overlap_pct": 8.0, "headroom_mv": 50.0}}
    reversed_order = dict(reversed(list(per_seed.items())))
    for seeds in (per_seed, reversed_order):
        assert window.worst(seeds, "fmin_ghz") == (2, 3.1)
        assert window.worst(seeds, "fmax_ghz") == (2, 4.4)
        assert window.worst(seeds, "overlap_pct") == (2, 8.0)
        assert window.worst(seeds, "headroom_mv") == (2, 50.0)
    swapped = {1: per_seed[2], 2: per_seed[1]}
    assert window.worst(swapped, "fmin_ghz") == (1, 3.1)
    with pytest.raises(SimulationError):
        window.worst({}, "fmin_ghz")


def test_window_sigma():
    # Middles 0.50, 0.52, 0.54 V: sample deviation 20 mV.
    assert window.window_sigma_mv([(0.45, 0.55), (0.47, 0.57), (0.49, 0.59)]) == pytest.approx(20.0)
    with pytest.raises(SimulationError):
        window.window_sigma_mv([(0.45, 0.55)])
    with pytest.raises(SimulationError):
        window.window_sigma_mv([(0.45, 0.55), (np.nan, 0.5)])


# DECKS
class FakeContext:
    params = {"rscale": 1.0, "cscale": 1.0, "wires": 1.0}


def test_mismatched_body_calls_the_copies():
    text = ring.deck_body(FakeContext(), 4, 0.5, 0.35)
    rewritten = window.mismatched_body({"vco_ring": "vco_ring_s3", "xbuffer": "quad_buffer_xbuffer_s3"})(text)
    assert [line for line in rewritten.splitlines() if line.startswith("Xring")][0].endswith(" vco_ring_s3")
    assert [line for line in rewritten.splitlines() if line.startswith("Xbuffer")][0].endswith(" quad_buffer_xbuffer_s3")
    assert len(rewritten.splitlines()) == len(text.splitlines())
    with pytest.raises(SimulationError):
        window.mismatched_body({"vco_ring": "a", "xbuffer": "b"})(text.replace("Xbuffer", "Xother"))


def test_least_overlap_floor():
    # A gap of three band widths counts as no overlap at all.
    assert window.least_overlap({0: (3.0, 3.1), 1: (3.4, 3.5)}) == (window.NO_OVERLAP, 0)
    assert window.least_overlap({0: (3.0, 3.1), 1: (3.15, 3.25)}) == (pytest.approx(-50.0), 0)


# REGULATOR AS A SOURCE
def test_output_resistance_known_values():
    # 3 mV lower at 1 mA more: 3 ohm.
    assert window.output_resistance((0.512, 0.8e-3), (0.509, 1.8e-3)) == pytest.approx(3.0)
    assert window.output_resistance((0.512, 0.4e-3), (0.506, 0.8e-3)) == pytest.approx(15.0)


def test_output_resistance_refuses_garbled_points():
    # Points given the wrong way round, equal loads, a rising VREG and a missing value all fail.
    with pytest.raises(SimulationError):
        window.output_resistance((0.509, 1.8e-3), (0.512, 0.8e-3))
    with pytest.raises(SimulationError):
        window.output_resistance((0.512, 1e-3), (0.509, 1e-3))
    with pytest.raises(SimulationError):
        window.output_resistance((0.509, 0.8e-3), (0.512, 1.8e-3))
    with pytest.raises(SimulationError):
        window.output_resistance((np.nan, 0.8e-3), (0.509, 1.8e-3))


def test_source_body_sets_the_output_resistance():
    text = ring.deck_body(FakeContext(), 4, 0.5, 0.35)
    rewritten = window.source_body(3.7)(text)
    line = [line for line in rewritten.splitlines() if line.startswith("Rreg ")][0]
    assert line.split()[:4] == ["Rreg", "VREGS", "VREG", "3.7"]
    assert len(rewritten.splitlines()) == len(text.splitlines())
    # A resistance of zero stands as 1 milliohm; ngspice refuses a zero resistor.
    assert [line for line in window.source_body(0)(text).splitlines() if line.startswith("Rreg ")][0].split()[3] == "0.001"
    with pytest.raises(SimulationError):
        window.source_body(3.7)(text.replace("Rreg ", "Rother "))


def test_band_windows_move_each_band_by_its_own_current():
    # Load 500 ohm: 1 mA at 0.5 V. Band 0 draws 0.5 mA, band 1 2 mA, flat over VREG.
    currents = {0: np.full(GRID.size, 0.5e-3), 1: np.full(GRID.size, 2e-3)}
    windows = window.band_windows(GRID, currents, (0.45, 0.55), 500.0, (2.0, 10.0))
    # Code 0 end: 0.9 mA load, 2 ohm; code 511 end: 1.1 mA load, 10 ohm.
    assert windows[0] == pytest.approx((0.45 + 2.0 * 0.4e-3, 0.55 + 10.0 * 0.6e-3))
    assert windows[1] == pytest.approx((0.45 - 2.0 * 1.1e-3, 0.55 - 10.0 * 0.9e-3))
    # Each band reads the table at its own ends.
    table = {band: values for band, values in linear_table().items() if band in windows}
    bands = window.band_frequencies(GRID, table, 0.0, windows, 0.35, 0.35)
    assert bands[1][1] == pytest.approx(10 * windows[1][1] + 0.5)
    assert bands[0][1] == pytest.approx(10 * windows[0][1])


def test_band_windows_refuse_garbled_input():
    currents = {0: np.full(GRID.size, 0.5e-3)}
    with pytest.raises(SimulationError):
        window.band_windows(GRID, currents, (0.45, 0.65), 500.0, (2.0, 10.0))
    with pytest.raises(SimulationError):
        window.band_windows(GRID, currents, (0.45, 0.55), 500.0, (2.0, -10.0))
    with pytest.raises(SimulationError):
        window.band_windows(GRID, {0: np.full(GRID.size - 1, 0.5e-3)}, (0.45, 0.55), 500.0, (2.0, 10.0))
    with pytest.raises(SimulationError):
        window.band_windows(GRID, {0: np.full(GRID.size, np.nan)}, (0.45, 0.55), 500.0, (2.0, 10.0))


def test_seed_band_rows_give_each_band_at_its_ends_and_middle():
    seeds = {3: {"band_windows": {band: (0.45, 0.55) for band in range(8)}, "vbias": 0.35}}
    rows = window.seed_band_rows(GRID, linear_table(), 0.0, seeds, 0.35).splitlines()
    assert rows[0].startswith("#") and rows[1].startswith("#") and len(rows) == 10
    assert [float(value) for value in rows[2].split()] == pytest.approx([3, 0, 4.5, 5.0, 5.5])
    assert [float(value) for value in rows[-1].split()] == pytest.approx([3, 7, 8.0, 8.5, 9.0])


# CONFIRMATION AND SPREAD
def test_band_load_reads_the_table_current():
    grid, currents = np.array([0.44, 0.54]), {3: np.array([0.5e-3, 1.0e-3])}
    assert window.band_load(grid, currents, 3, 0.49) == pytest.approx(0.49 / 0.75e-3)
    with pytest.raises(SimulationError):
        window.band_load(grid, {3: np.array([0.0, 0.0])}, 3, 0.49)


def test_spread_mv():
    assert window.spread_mv([0.50, 0.51, 0.52]) == pytest.approx(10.0)
    with pytest.raises(SimulationError):
        window.spread_mv([0.5])
    with pytest.raises(SimulationError):
        window.spread_mv([0.5, np.nan])


def test_fallback_count_reads_every_worker_folder(tmp_path):
    assert tuning.fallback_count(tmp_path) == 0
    (tmp_path / "worker1").mkdir()
    (tmp_path / tuning.FALLBACKS).write_text("a: power-up\n")
    (tmp_path / "worker1" / tuning.FALLBACKS).write_text("b: power-up\nc: power-up\n")
    assert tuning.fallback_count(tmp_path) == 3


def test_copies_of_one_block_keep_the_full_draws(tmp_path):
    netlist = (ROOT / "analog" / "dac9.sp").read_text() + (ROOT / "analog" / "regulator.sp").read_text() + \
        (ROOT / "analog" / "bias_gen.sp").read_text()
    draw, path = window.tuning_copies(tmp_path, netlist, 3, ("regulator",))
    full = mismatch.mismatched_parent(netlist, (ROOT / "analog" / "rivclk_tuning.sp").read_text(), tuning.TUNING,
                                      window.BLOCKS, 3)
    assert draw.offsets and set(draw.offsets) <= set(full.offsets)
    assert all(label == "xregulator" for label, _ in draw.offsets)
    assert all(draw.offsets[key] == full.offsets[key] for key in draw.offsets)
    assert draw.names[tuning.TUNING] == "rivclk_tuning_regulator_s3"
    text = path.read_text()
    assert ".subckt rivclk_tuning_regulator_s3 " in text and "regulator_xregulator_s3" in text


def test_first_stop_takes_each_band_as_slow_as_the_steps_allow():
    assert window.first_stop(window.RESET_BAND, 2.0) == ring.short_stop(2.0)
    assert window.first_stop(window.RESET_BAND - 2, 2.0) == ring.short_stop(2.0 / 1.25 ** 2)
    assert window.first_stop(window.RESET_BAND + 3, 2.0) == ring.short_stop(2.0 * 1.15 ** 3)
    stops = [window.first_stop(band, 2.0) for band in ring.BANDS]
    assert stops == sorted(stops, reverse=True)
