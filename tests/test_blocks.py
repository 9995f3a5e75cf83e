import numpy as np
import pytest

from benches import blocks, ring
from benches.spice import SimulationError

VREGS = (0.44, 0.49, 0.54)


def parabola(a, b, c):
    return [a + b * (vreg - 0.49) + c * (vreg - 0.49) ** 2 for vreg in VREGS]


def test_lsb_ppm_of_a_known_band():
    # 4 GHz at mid-window with 12 GHz/V: 100 mV over 511 codes is 1174 ppm of 4 GHz.
    bands = {3: parabola(3.2, 12.0, 0.0), 4: parabola(4.0, 12.0, -20.0), 5: parabola(5.0, 12.0, 0.0)}
    ppm, band = blocks.lsb_ppm(VREGS, bands)
    assert band == 4
    assert ppm == pytest.approx(1e6 * 12.0 * 0.1 / 511 / 4.0, rel=1e-6)


def test_lsb_ppm_takes_the_band_nearest_mid_window_in_either_order():
    bands = {3: parabola(3.7, 12.0, 0.0), 4: parabola(4.4, 10.0, 0.0)}
    assert blocks.lsb_ppm(VREGS, bands)[1] == 3
    assert blocks.lsb_ppm(VREGS, dict(reversed(list(bands.items()))))[1] == 3
    bands = {3: parabola(3.5, 12.0, 0.0), 4: parabola(4.1, 8.0, 0.0)}
    ppm, band = blocks.lsb_ppm(VREGS, bands)
    assert band == 4 and ppm == pytest.approx(1e6 * 8.0 * 0.1 / 511 / 4.0, rel=1e-6)


def test_lsb_ppm_refuses_garbled_bands():
    with pytest.raises(SimulationError, match="no band"):
        blocks.lsb_ppm(VREGS, {0: parabola(2.0, 10.0, 0.0)})
    with pytest.raises(SimulationError, match="rise"):
        blocks.lsb_ppm(VREGS, {0: [4.5, 4.0, 3.5]})
    with pytest.raises(SimulationError):
        blocks.lsb_ppm(VREGS, {0: [3.5, np.nan, 4.5]})
    with pytest.raises(SimulationError):
        blocks.lsb_ppm((0.54, 0.49, 0.44), {0: parabola(4.0, 12.0, 0.0)})


# POINTS ON THE WHOLE PATH
def bands_table(overlaps):
    """Bands of 1 GHz width whose adjacent pairs overlap by the given shares."""
    table, low = {0: (2.0, 3.0)}, 2.0
    for band, share in enumerate(overlaps, 1):
        low = table[band - 1][1] - share / 100
        table[band] = (low, low + 1.0)
    return table


def test_pair_overlaps_known_values():
    shares = ring.pair_overlaps(bands_table([40, 20, 30]))
    assert shares == {0: pytest.approx(40), 1: pytest.approx(20), 2: pytest.approx(30)}
    assert ring.pair_overlaps({0: (2.0, 3.0), 1: (2.6, 3.6), 3: (4.0, 5.0)}) == {0: pytest.approx(40)}
    with pytest.raises(SimulationError):
        ring.pair_overlaps({0: (2.0, 2.0), 1: (2.0, 2.0)})


def test_path_points_take_the_range_ends_and_the_least_pairs_in_either_order():
    table = bands_table([40, 20, 50, 15, 30, 45, 35])
    points, pairs = blocks.path_points(table)
    assert pairs == [3, 1]
    assert points == sorted({(0, 0), (7, 1), (1, 0), (1, 1), (2, 0), (2, 1), (3, 0), (3, 1), (4, 0), (4, 1)})
    reversed_table = dict(reversed(list(table.items())))
    assert blocks.path_points(reversed_table) == (points, pairs)
