import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("sampler_stop_decks",
                                              Path(__file__).parent / "cases" / "sampler_stop_decks.py")
decks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(decks)


def test_offsets_seeded_and_bounded():
    first, again, other = decks.offsets(7, 6), decks.offsets(7, 6), decks.offsets(8, 6)
    assert first == again and first != other
    assert all(abs(offset) <= decks.SPREAD for offset in first)


@pytest.mark.parametrize("edge", [20e-12, 100e-12])
def test_sources_follow_the_offsets(edge):
    advance = decks.CHAIN_ADVANCES[edge]
    timing = [0.0, 29e-12, -30e-12, 12.3456e-12, advance + decks.EDGE / 2 - edge / 2, -1e-12]
    ref, div = decks.sources(timing, 0.7, edge, advance)
    for points in (ref, div):
        times = [when for when, _ in points]
        assert times == sorted(times) and len(set(times)) == len(times)
        assert all(abs(when / decks.GRID - round(when / decks.GRID)) < 1e-6 for when in times)
    ref_corners = [when for when, _ in ref[1:]]
    assert min(abs(a - b) for a, _ in div[1:] for b in ref_corners) >= decks.CLEARANCE - 1e-18
    for index, offset in enumerate(timing):
        ref_middle = (ref[1 + 2 * index][0] + ref[2 + 2 * index][0]) / 2
        div_middle = (div[1 + 2 * index][0] + div[2 + 2 * index][0]) / 2
        assert div_middle - ref_middle == pytest.approx(offset - advance, abs=decks.CLEARANCE + decks.GRID)


def test_sources_alternate_from_low():
    ref, div = decks.sources([0.0] * 4, 0.7, 100e-12, 15e-12)
    for points in (ref, div):
        assert [level for _, level in points] == [0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7, 0.0]


def test_verdict(tmp_path):
    stopped, ran, crashed = (tmp_path / name for name in ("stopped.log", "ran.log", "crashed.log"))
    stopped.write_text("doAnalyses: TRAN:  Timestep too small; time = 9e-09\n")
    ran.write_text("Transient analysis time = 0.4\n")
    crashed.write_text("Error: no such vector\n")
    assert decks.verdict(stopped) == "stop"
    assert decks.verdict(ran) == "ran"
    assert decks.verdict(crashed) == "failed"
    assert decks.verdict(tmp_path / "missing.log") == "failed"


def test_candidate_is_the_settling_run():
    from benches import loop
    chosen = decks.SETTINGS["edge20_s160t25_step100_start"]
    assert (chosen["step"], chosen["divider_edge"]) == (loop.SETTLING_MAX_STEP, loop.DIVIDER_EDGE)
    assert (chosen["guard_corners"], chosen["guard_tau"], chosen["guard_start"]) == (
        loop.GUARD_CORNERS, loop.GUARD_TAU, loop.GUARD_START)
    assert chosen["guarded"] == loop.GUARD_NODES[:2] and chosen["chain_advance"] == decks.CHAIN_ADVANCES[loop.DIVIDER_EDGE]
