import importlib.util
from pathlib import Path

import pytest

from benches import model

SPEC = importlib.util.spec_from_file_location("take_noise_sizes", Path(__file__).parent / "cases" / "take_noise_sizes.py")
take = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(take)

LOG = """noise bench
ring_walk_s2_per_s = {walk}
sampler_jitter_ps = 0.4
sigma_sampler_ps = 2.2
proportional_crossover_hz = {crossover}
"""
CROSSOVERS = (7e6, 5e6, 9e6)


def runs(tmp_path, walks=(3e-16, 5e-16, 2e-16)):
    for corner, walk, crossover in zip(take.CORNERS, walks, CROSSOVERS):
        (tmp_path / "noise" / corner).mkdir(parents=True)
        (tmp_path / "noise" / corner / "command.log").write_text(LOG.format(walk=walk, crossover=crossover))
    return tmp_path / "noise"


def test_sizes_from_the_runs_by_corner(tmp_path):
    target = tmp_path / "sizes.txt"
    take.take(runs(tmp_path), target, "abc1234")
    text = target.read_text()
    assert "sources at commit abc1234" in text and "PROVISIONAL" not in text
    sizes, provisional = model.noise_sizes("ss", target)
    assert not provisional
    # the walk that leaves 2.2 ps under a first-order loop at 5 MHz: 4 pi 5e6 (2.2e-12)^2
    assert sizes == pytest.approx({"noise_ring_walk_s2_per_s": 3.041e-16, "noise_sampler_jitter_s": 0.4e-12,
                                   "noise_sampler_sigma_s": 2.2e-12}, rel=1e-3)
    assert model.noise_sizes("ff", target)[0]["noise_ring_walk_s2_per_s"] == pytest.approx(5.474e-16, rel=1e-3)


def test_provisional_sizes_are_marked(tmp_path):
    target = tmp_path / "sizes.txt"
    take.take(tmp_path, target, "abc1234", provisional=True)
    for corner in take.CORNERS:
        sizes, provisional = model.noise_sizes(corner, target)
        assert provisional
        # 1.8 ps under a first-order high-pass at 5.5 MHz
        assert sizes["noise_ring_walk_s2_per_s"] == pytest.approx(2.24e-16, rel=0.01)


@pytest.mark.parametrize("garble", ["missing", "twice", "word", "negative"])
def test_a_missing_or_garbled_figure_fails(tmp_path, garble):
    folder = runs(tmp_path)
    log = folder / "ss" / "command.log"
    if garble == "missing":
        log.write_text(LOG.format(walk=3e-16, crossover=5e6).replace("sigma_sampler_ps = 2.2\n", ""))
    elif garble == "twice":
        log.write_text(LOG.format(walk=3e-16, crossover=5e6) + "sampler_jitter_ps = 0.5\n")
    elif garble == "word":
        log.write_text(LOG.format(walk=3e-16, crossover="nan?"))
    else:
        log.write_text(LOG.format(walk=3e-16, crossover=-5e6))
    with pytest.raises(ValueError):
        take.take(folder, tmp_path / "sizes.txt", "abc1234")
    (folder / "ff" / "command.log").unlink()
    with pytest.raises((ValueError, FileNotFoundError)):
        take.take(folder, tmp_path / "sizes.txt", "abc1234")
