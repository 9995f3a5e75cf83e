import importlib.util
from pathlib import Path

import pytest

from benches import model

SPEC = importlib.util.spec_from_file_location("take_noise_sweep", Path(__file__).parent / "cases" / "take_noise_sweep.py")
take = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(take)


def point(reference_mhz, injected_ps, low_mhz, peaking_db):
    return model.NoisePoint(reference_mhz * 1e6, 4, 200, 1, injected_ps * 1e-12, (2 + injected_ps) * 1e-12, 0.5e-12,
                            low_mhz * 1e6, low_mhz * 1e6, peaking_db, 0.1e6, 0.1e6, 0.2)


SIZES = {"noise_ring_walk_s2_per_s": 2e-16, "noise_sampler_jitter_s": 5e-13, "noise_sampler_sigma_s": 2e-12}


def runs(tmp_path):
    for index, corner in enumerate(take.CORNERS):
        folder = tmp_path / "model_sweep" / corner
        folder.mkdir(parents=True)
        model.write_noise_sweep(folder / "noise_sweep.txt", [point(187.5, 0, 6.0 + index, 3.0), point(281.25, 10, 12.0,
                                                                                                          0.5)],
                                corner, SIZES, True)
    return tmp_path / "model_sweep"


def test_recorded_sweep_by_corner(tmp_path):
    target = tmp_path / "sweep.txt"
    take.take(runs(tmp_path), target, "abc1234", "bench blocks at {corner}")
    assert "bench blocks at ss" in target.read_text() and "commit abc1234" in target.read_text()
    points = model.read_noise_sweep(target, "ss")
    assert len(points) == 2 and points[0].low_hz == pytest.approx(7e6)
    assert model.worst_points(points) == [(187.5e6, 4, 0.0), (281.25e6, 4, 10e-12)]
    with pytest.raises(model.SimulationError):
        model.read_noise_sweep(target, "xx")


def test_a_missing_or_garbled_table_fails(tmp_path):
    folder = runs(tmp_path)
    table = folder / "ff" / "noise_sweep.txt"
    table.write_text(table.read_text().replace("12.000", "twelve"))
    with pytest.raises(ValueError):
        take.take(folder, tmp_path / "sweep.txt", "abc1234", "x")
    table.unlink()
    with pytest.raises(FileNotFoundError):
        take.take(folder, tmp_path / "sweep.txt", "abc1234", "x")


# NOISY COLD STARTS
def test_noisy_references_fill_the_widest_gaps():
    starts = [model.Start(reference, "grid", 3) for reference in (187.5e6, 200e6, 281.25e6)]
    references = model.noisy_references(starts, least=6)
    assert len(references) == 6 and references[0] == 187.5e6 and references[-1] == 281.25e6
    assert 240.625e6 in references and sorted(references) == references
    assert model.noisy_references(starts, least=2) == [187.5e6, 200e6, 281.25e6]
    with pytest.raises(model.SimulationError):
        model.noisy_references(starts[:1])


def test_noisy_lock_figures_take_the_worse_and_count_over_5_us():
    noisy = {index: model.Start(reference, "seed", 3, 200, lock) for index, (reference, lock) in
             enumerate(((190e6, 4.2e-6), (200e6, 5.3e-6), (250e6, 5.1e-6), (280e6, 3.0e-6)))}
    figures = model.noisy_lock_figures(noisy, 4.7)
    assert figures["lock_time_us"] == pytest.approx(5.3) and figures["lock_time_noisy_over_limit"] == 2
    assert figures["lock_time_noisy_reference_mhz"] == pytest.approx(200)
    assert figures["lock_time_noiseless_us"] == pytest.approx(4.7) and figures["lock_time_noisy_starts"] == 4
    quiet = {index: model.Start(start.reference_hz, "seed", 3, 200, 3e-6) for index, start in noisy.items()}
    assert model.noisy_lock_figures(quiet, 4.7)["lock_time_us"] == pytest.approx(4.7)
    noisy[1].lock_s = None
    with pytest.raises(model.MeasureError):
        model.noisy_lock_figures(noisy, 4.7)
