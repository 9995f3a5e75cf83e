import math

import numpy as np
import pytest

from benches import ring, tuning
from benches.spice import Run, SimulationError

POWER_RAW = """Title: * power up
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\tv(vreg)\tvoltage
\t3\tv(xtuning.vref)\tvoltage
\t4\tv(xtuning.vbias)\tvoltage
Values:
 0\t0.000000e+00
\t0.0
\t0.0
\t0.0
\t0.0
 1\t2.000000e-06
\t0.7
\t0.52
\t0.347
\t0.345
"""


# OPERATING POINTS
def test_checked_point_passes_a_point_inside_the_supply():
    point = {"vreg": 0.5, "vdd": 0.7, "vss_side": -0.01}
    assert tuning.checked_point(point, 0.7, "op") is point


@pytest.mark.parametrize("value", [math.nan, math.inf, -0.2, 0.9])
def test_checked_point_refuses_a_garbled_point(value):
    with pytest.raises(SimulationError, match="garbled"):
        tuning.checked_point({"vreg": 0.5, "xtuning.vref": value}, 0.7, "op")
    with pytest.raises(SimulationError):
        tuning.checked_point({}, 0.7, "op")


def settled_record(move):
    time = np.linspace(0, tuning.POWER_STOP, 201)
    wave = 0.5 + move * (time - time[-1] + tuning.POWER_TAIL).clip(0) / tuning.POWER_TAIL
    return time, wave


def test_settled_tail_measures_the_last_move():
    time, wave = settled_record(0.2e-3)
    assert tuning.settled_tail(time, {"vreg": wave, "vref": np.full_like(time, 0.3)}) == pytest.approx(0.2e-3)


def test_settled_tail_refuses_an_unsettled_or_garbled_record():
    time, wave = settled_record(2e-3)
    with pytest.raises(SimulationError, match="not settled"):
        tuning.settled_tail(time, {"vreg": wave})
    time, wave = settled_record(0.1e-3)
    with pytest.raises(SimulationError, match="before"):
        tuning.settled_tail(time[:150], {"vreg": wave[:150]})
    broken = wave.copy()
    broken[-3] = np.nan
    with pytest.raises(SimulationError):
        tuning.settled_tail(time, {"vreg": broken})
    with pytest.raises(SimulationError):
        tuning.settled_tail(time, {})
    with pytest.raises(SimulationError):
        tuning.settled_tail(time, {"vreg": wave[:-1]})


class PowerUpContext:
    """A context whose .op prints NaN, and whose power-up runs settle."""
    vdd = 0.7

    def __init__(self, folder, settle=True):
        self.folder, self.calls, self.settle = folder, [], settle

    def simulate(self, name, body, parents=(), commands=(), vectors=(), stop=None):
        self.calls.append(name)
        log = self.folder / f"{name}.log"
        if "\n.op\n" in body:
            log.write_text("op_vreg = nan\nop_vref = nan\nop_vbias = nan\n")
            return Run(name, {}, log)
        assert "PWL(0 0" in body and ".tran" in body
        (self.folder / f"{name}.raw").write_text(POWER_RAW)
        time, wave = settled_record(0.1e-3 if self.settle else 5e-3)
        log.write_text("")
        return Run(name, {}, log, {"time": time, "v(vreg)": wave, "v(xtuning.vref)": wave * 0 + 0.347,
                                   "v(xtuning.vbias)": wave * 0 + 0.345})


def test_operating_point_falls_back_to_the_power_up_and_says_so(tmp_path):
    context = PowerUpContext(tmp_path)
    point = tuning.operating_point(context, 256, 600.0, "seed1_code256")
    assert point == {"vreg": 0.52, "vref": 0.347, "vbias": 0.345}
    assert context.calls == ["seed1_code256", "seed1_code256_power_up"]
    assert "seed1_code256_power_up" in (tmp_path / tuning.FALLBACKS).read_text()
    assert not (tmp_path / "seed1_code256_power_up.raw").exists()


class GuessContext(PowerUpContext):
    """A context whose .op from a guess prints NaN and from nothing converges."""

    def simulate(self, name, body, parents=(), commands=(), vectors=(), stop=None):
        if "\n.op\n" in body and ".nodeset" not in body:
            self.calls.append(name)
            log = self.folder / f"{name}.log"
            log.write_text("op_vreg = 0.51\nop_vref = 0.34\nop_vbias = 0.345\n")
            return Run(name, {"op_vreg": 0.51, "op_vref": 0.34, "op_vbias": 0.345}, log)
        return super().simulate(name, body, parents, commands, vectors, stop)


def test_operating_point_from_a_failed_guess_runs_once_more_from_nothing(tmp_path):
    context = GuessContext(tmp_path)
    point = tuning.operating_point(context, 0, 600.0, "seed12_code0", guess={"vreg": 0.43, "xtuning.vref": 0.29})
    assert point == {"vreg": 0.51, "vref": 0.34, "vbias": 0.345}
    assert context.calls == ["seed12_code0", "seed12_code0_unguided"]
    assert not (tmp_path / tuning.FALLBACKS).exists()


def test_operating_point_from_a_failed_guess_runs_once_from_nothing_before_the_power_up(tmp_path):
    context = PowerUpContext(tmp_path)
    tuning.operating_point(context, 0, 600.0, "seed12_code0", guess={"vreg": 0.43})
    assert context.calls == ["seed12_code0", "seed12_code0_unguided", "seed12_code0_power_up"]


def test_operating_point_fails_when_the_power_up_does_not_settle(tmp_path):
    with pytest.raises(SimulationError, match="so did its power-up"):
        tuning.operating_point(PowerUpContext(tmp_path, settle=False), 0, 600.0, "seed1_code0")
    assert not (tmp_path / tuning.FALLBACKS).exists()


# RING RUNS
class RingContext:
    """A context whose ring runs hold one waveform."""
    vdd = 0.7
    params = {"rscale": 1.0, "cscale": 1.0, "wires": 1.0}

    def __init__(self, folder, ghz):
        self.folder, self.ghz, self.stops = folder, ghz, []

    def simulate(self, name, body, parents=(), vectors=(), stop=None):
        self.stops.append(stop)
        time = np.arange(0, stop, 2e-12)
        wave = 0.25 + 0.25 * np.sin(2 * np.pi * self.ghz * 1e9 * time) if self.ghz else np.full_like(time, 0.25)
        return Run(name, {}, self.folder / "run.log", {"time": time, "v(p0)": wave, "i(vreg)": np.full_like(time, -1e-3)})


def test_ring_frequency_reads_a_running_ring(tmp_path):
    ghz, amperes = tuning.ring_frequency(RingContext(tmp_path, 4.0), 4, 0.5, 0.35, "ring")
    assert ghz == pytest.approx(4.0, rel=1e-3)
    assert amperes == pytest.approx(1e-3)


def test_ring_frequency_fails_on_a_stopped_ring_after_one_longer_run(tmp_path):
    context = RingContext(tmp_path, 0.0)
    with pytest.raises(SimulationError, match="stops"):
        tuning.ring_frequency(context, 0, 0.44, 0.35, "ring")
    assert context.stops == [tuning.STOP, tuning.STOP * tuning.SLOW_STRETCH]


def test_ring_frequency_runs_a_slow_ring_as_long_as_its_periods_need(tmp_path):
    context = RingContext(tmp_path, 1.0)
    ghz, _ = tuning.ring_frequency(context, 0, 0.44, 0.35, "ring")
    assert ghz == pytest.approx(1.0, rel=1e-3)
    assert context.stops == [tuning.STOP, ring.short_stop(1.0)]
    assert tuning.STOP < context.stops[1] < tuning.STOP * tuning.SLOW_STRETCH


# WHOLE PATH
class DeckContext:
    params = {"rscale": 1.0, "cscale": 1.0, "wires": 1.0}


def test_path_body_feeds_the_ring_from_the_tuning_part():
    start = {"vdd": 0.7, "vreg": 0.51, "vfine": 0.345, "xtuning.vref": 0.34, "therm0": 0.7}
    text = tuning.path_body(DeckContext(), 4, 256, start, 6e-9)
    lines = text.splitlines()
    words = [line.split()[0] for line in lines if line.split()]
    for removed in ("Vreg", "Rreg", "Vfine", "Rfine", "Cfine"):
        assert removed not in words
    assert words.count("Vdd") == 1
    assert "xtuning" in words and f"{tuning.PATH_SENSE} VREG VRING 0 $ current sense" in lines
    assert any(line.startswith("Xring VRING 0 VFINE") for line in lines)
    assert ".ic v(xtuning.vref)=0.34" in lines and ".ic v(vreg)=0.51" in lines
    ring_start = [line for line in lines if line.startswith(".ic v(P0)")]
    assert len(ring_start) == 1 and "v(VREG)" not in ring_start[0] and "v(VFINE)" not in ring_start[0]
    assert any(line.startswith(".tran") and line.endswith("uic") for line in lines)
    assert ".op" not in words
    # code 256: the first sixteen thermometer units on, the binary bits off
    assert "Vtherm15 THERM15 0 {vdd}" in lines and "Vtherm16 THERM16 0 0" in lines and "Vbin0 BIN0 0 0" in lines


def test_path_body_refuses_a_ring_deck_without_its_sources(monkeypatch):
    original = ring.deck_body
    monkeypatch.setattr(ring, "deck_body", lambda *arguments: original(*arguments).replace("Rreg VREGS", "Rother VREGS"))
    with pytest.raises(SimulationError, match="Rreg"):
        tuning.path_body(DeckContext(), 4, 256, {"vreg": 0.51, "vfine": 0.345}, 6e-9)


def test_op_body_starts_from_a_guess():
    text = tuning.op_body(256, 600.0, guess={"vreg": 0.5, "xtuning.vref": 0.33})
    lines = text.splitlines()
    assert ".nodeset v(vreg)=0.5" in lines and ".nodeset v(xtuning.vref)=0.33" in lines
    assert lines.index(".nodeset v(vreg)=0.5") < lines.index(".op")
    assert ".nodeset" not in tuning.op_body(256, 600.0)


# IDLE DETECTOR
def test_idle_detector_sets_the_reset_state_and_frees_the_pump():
    from benches.tuning import PFD_HIGH, PFD_LOW, idle_detector
    nodes = {node: 0.28 for node in PFD_HIGH + PFD_LOW} | {"vfine": 0.35, "xtuning.xpump.tail": 0.1, "vreg": 0.5}
    held = idle_detector(nodes, 0.7)
    assert all(held[node] == 0.7 for node in PFD_HIGH) and all(held[node] == 0.0 for node in PFD_LOW)
    assert "vfine" not in held and "xtuning.xpump.tail" not in held and held["vreg"] == 0.5


def test_idle_detector_refuses_a_start_without_the_detector():
    from benches.tuning import PFD_HIGH, idle_detector
    with pytest.raises(SimulationError, match="detector"):
        idle_detector({node: 0.28 for node in PFD_HIGH}, 0.7)
