from concurrent.futures import Future

import numpy as np
import pytest

from benches import fits, model
from benches.spice import SimulationError


# KF AT EVERY BAND
def kf_values(kf):
    return {f"ring_band{band}_kf_ghz_per_v": kf(band) for band in range(8)}


def test_kf_checked_takes_every_band():
    found = fits.kf_checked(kf_values(lambda band: 0.5 + band) | {"other": 1.0})
    assert found == {f"ring_band{band}_kf_ghz_per_v": 0.5 + band for band in range(8)}


def test_kf_checked_refuses_a_missing_or_wrong_kf():
    with pytest.raises(SimulationError):
        fits.kf_checked(kf_values(lambda band: -0.5 if band == 4 else 0.5))
    with pytest.raises(SimulationError):
        fits.kf_checked(kf_values(lambda band: float("nan") if band == 2 else 0.5))
    values = kf_values(lambda band: 0.5)
    del values["ring_band6_kf_ghz_per_v"]
    with pytest.raises(SimulationError):
        fits.kf_checked(values)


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


# LOCK TIME FROM A COLD START'S TRACE
def write_trace(path, lock_at=2e-6, stop=4e-6, period=4e-9, lock_value=1, end=True, cut_state=False):
    """A trace as model_tb writes it: the reference, divided edges on frequency, LOCK rising at lock_at."""
    lines = []
    for index in range(int(stop / period)):
        time = (index + 1) * period
        lines += [f"R {time:.9e}", f"D {time + 0.3e-9:.9e}"]
        lock = lock_value if time >= lock_at else 0
        state = f"S {time + period / 2:.9e} {lock} 0 4 300 1 0.52 0.35 0.7 0 1 0.35 0.34 6"
        lines.append(state.rsplit(" ", 1)[0] if cut_state and index == 100 else state)
    lines.append(f"L {lock_at:.9e}")
    if end:
        lines += ["F 0", f"E {stop:.9e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def lock_from(path):
    return model.lock_of(model.read_trace(path), 250e6)


def test_lock_of_reads_a_trace(tmp_path):
    assert lock_from(write_trace(tmp_path / "locked.trace")) == pytest.approx(2e-6, abs=4e-9)


def test_lock_of_fails_a_start_that_never_locked(tmp_path):
    with pytest.raises(SimulationError, match="no lock time"):
        lock_from(write_trace(tmp_path / "unlocked.trace", lock_at=5e-6))


@pytest.mark.parametrize("garbling", [{"cut_state": True}, {"end": False}, {"lock_value": 2}])
def test_lock_of_fails_a_garbled_trace(tmp_path, garbling):
    with pytest.raises(SimulationError):
        lock_from(write_trace(tmp_path / "garbled.trace", **garbling))


def test_lock_of_fails_divided_edges_out_of_order(tmp_path):
    path = write_trace(tmp_path / "garbled.trace")
    lines = path.read_text().splitlines()
    divided = [index for index, line in enumerate(lines) if line.startswith("D ")]
    lines[divided[500]], lines[divided[501]] = lines[divided[501]], lines[divided[500]]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        lock_from(path)


# LOCK-TIME SWEEP
class Done:
    """A pool that runs each job at once, as bench blocks' workers would."""

    def __init__(self, folder):
        self.place = model.Place(folder)
        self.references = []

    def submit(self, function, *arguments):
        future = Future()
        self.references.append(arguments[2])
        try:
            future.set_result(function(self.place, *arguments))
        except SimulationError as error:
            future.set_exception(error)
        return future


def fake_starts(monkeypatch, changes_mhz, unlocked_mhz=(), unreadable_mhz=()):
    """Cold starts that choose band 3 below the first change and one band more past each."""
    def start(place, path, values, reference_hz, kind):
        if round(reference_hz) in [round(mhz * 1e6) for mhz in unreadable_mhz]:
            raise SimulationError(f"unreadable trace at {reference_hz / 1e6:g} MHz")
        band = 3 + sum(reference_hz > mhz * 1e6 for mhz in changes_mhz)
        result = model.Start(reference_hz, kind, band, 256, 3e-6 + reference_hz * 1e-15)
        if round(reference_hz) in [round(mhz * 1e6) for mhz in unlocked_mhz]:
            result.lock_s, result.failure = None, f"cold start at {reference_hz / 1e6:g} MHz has no lock time"
        return result
    monkeypatch.setattr(model, "cold_figures", start)


def test_sweep_references_cover_the_range_in_steps_of_at_most_2p5_mhz():
    references = np.array(model.sweep_references())
    assert references[0] == 187.5e6 and references[-1] == 281.25e6
    assert np.all(np.diff(references) <= 2.5e6) and np.all(np.diff(references) > 0)
    assert set(model.REFERENCES_HZ) <= set(references)


def test_sweep_runs_either_side_of_each_band_change(monkeypatch, tmp_path):
    changes_mhz = (213.3, 280.7)
    fake_starts(monkeypatch, changes_mhz)
    pool = Done(tmp_path)
    starts, pairs = model.sweep(pool, None, {})
    assert len(pairs) == len(changes_mhz)
    assert len(pool.references) == len(set(round(reference) for reference in pool.references))
    run = {round(reference) for reference in pool.references}
    for (below, above), change in zip(pairs, changes_mhz):
        assert below < change * 1e6 < above and above - below < model.CHANGE_WIDTH_HZ
        middle = (below + above) / 2
        for side in (-1, 1):
            near = [reference for reference in run if 0 < side * (reference - middle) <= 0.5e6]
            assert len(near) >= 3
            if 187.5e6 <= middle + side * 0.5e6 <= 281.25e6:
                assert round(middle + side * 0.5e6) in run
    assert all(187.5e6 <= reference <= 281.25e6 for reference in pool.references)
    assert min(starts.values(), key=lambda start: start.reference_hz).kind == "grid"


def test_sweep_stops_narrowing_at_an_unreadable_run(monkeypatch, tmp_path):
    fake_starts(monkeypatch, (213.3,), unreadable_mhz=(213.75,))
    starts, _ = model.sweep(Done(tmp_path), None, {})
    assert starts[round(213.75e6)].failure.startswith("unreadable trace")


def test_an_unlocked_start_fails_the_bench_with_no_lock_time(monkeypatch, tmp_path):
    fake_starts(monkeypatch, (213.3,), unlocked_mhz=(250,))
    monkeypatch.setattr(model, "build", lambda folder: None)
    recorded = tmp_path / "noise_sweep.txt"
    recorded.write_text("tt 250.000000 4 1 200 0.00 2.100 0.100 8.000 8.000 1.000 0.100 0.100 0.200\n")
    with pytest.raises(SimulationError, match="250 MHz has no lock time"):
        model.figures_from_blocks(tmp_path, {"supply_nominal_v": 0.7}, "tt", workers=3, recorded=recorded)
    table = (tmp_path / "lock_sweep.txt").read_text()
    assert "250.000000 none 4 256 grid" in table
