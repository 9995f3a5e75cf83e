import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("take_worst_seed_bands",
                                              Path(__file__).parent / "cases" / "take_worst_seed_bands.py")
take = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(take)

BASE = """# Model parameters of the logic bench, written by tests/cases/take_logic_parameters.py.
# From bench blocks at tt, run folder somewhere.
model_step_s 4e-11
""" + "".join(f"ring_band{band}_ghz{index} {1 + band + index / 4}\n" for band in range(8) for index in range(3))


def run_folder(tmp_path, overlaps=(30.0, 12.5, 20.0)):
    run = tmp_path / "window" / "tt"
    run.mkdir(parents=True)
    seeds = [f"{seed} 0.46 0.56 0.345 1.4 8.6 {overlap} 130.0" for seed, overlap in enumerate(overlaps, 1)]
    table = ["0.45000 " + " ".join(f"{band + 1.0:.4f}" for band in range(8))]
    (run / "window_seeds.txt").write_text("# seed ...\n" + "\n".join(seeds) + "\n# VREG_V ...\n" + "\n".join(table) + "\n")
    rows = [f"{seed} {band} {1.0 + band + seed / 10:.5f} {1.2 + band + seed / 10:.5f} {1.4 + band + seed / 10:.5f}"
            for seed in range(1, len(overlaps) + 1) for band in range(8)]
    (run / "window_seed_bands.txt").write_text("# seed band ...\n" + "\n".join(rows) + "\n")
    return run


def test_the_seed_of_least_overlap_gives_the_band_table(tmp_path):
    base, target = tmp_path / "base.txt", tmp_path / "worst.txt"
    base.write_text(BASE)
    assert take.take(run_folder(tmp_path), base, target, "abc1234") == (2, 12.5)
    values = dict(line.split() for line in target.read_text().splitlines() if not line.startswith("#"))
    assert float(values["ring_band3_ghz0"]) == pytest.approx(4.2)
    assert float(values["ring_band3_ghz2"]) == pytest.approx(4.6)
    assert values["model_step_s"] == "4e-11" and len(values) == 25
    header = " ".join(line[2:] for line in target.read_text().splitlines() if line.startswith("# "))
    assert "seed 2, the seed of least band overlap in bench window's seed table (12.50%)" in header
    assert "commit abc1234" in header and "From bench blocks at tt" in header


def test_a_run_without_the_seed_bands_or_with_a_band_short_fails(tmp_path):
    base, target = tmp_path / "base.txt", tmp_path / "worst.txt"
    base.write_text(BASE)
    run = run_folder(tmp_path)
    text = (run / "window_seed_bands.txt").read_text()
    (run / "window_seed_bands.txt").write_text("\n".join(line for line in text.splitlines() if not line.startswith("2 7 ")))
    with pytest.raises(ValueError):
        take.take(run, base, target, "abc1234")
    (run / "window_seed_bands.txt").unlink()
    with pytest.raises(FileNotFoundError):
        take.take(run, base, target, "abc1234")
    assert not target.exists()
