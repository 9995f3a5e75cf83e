import numpy as np
import pytest

from benches import loop, model
from benches.measure import phase_errors
from benches.spice import ROOT, SimulationError

PARAMETERS = ROOT / "tests" / "cases" / "logic_parameters.txt"
BAND = 4

# TOLERANCE
# Both simulators keep time on the model's 1 fs grid and do the same double arithmetic in the same order (Verilator's
# C++ without contraction), so their traces should agree to the digit. The trace prints times to 1 fs below 10 us and
# to 10 fs from there, and levels to 1 uV. A bang-bang bit decided the other way at a near tie, or an event time cut
# to the picosecond, moves later edges by far more than that and changes the code.
TIME_S = 10e-15
LEVEL_V = 1e-6
INTEGERS = ("lock", "cal_fail", "band", "code", "pump_en", "bb", "trim", "state")
LEVELS = ("vreg", "vfine", "vdd", "vbias", "vref")


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """Each simulator's build, in a folder of its own."""
    folder = tmp_path_factory.mktemp("simulators")
    return {simulator: model.build(folder / simulator, simulator=simulator) for simulator in model.SIMULATORS}


def run_both(builds, case, *arguments, **options):
    """The same run in both simulators: {simulator: trace}."""
    return {simulator: case(executable.parent, *arguments, executable=executable, **options)
            for simulator, executable in builds.items()}


def assert_agree(traces, reference_hz):
    verilator, icarus = traces["verilator"], traces["icarus"]
    assert verilator.divided.size == icarus.divided.size and verilator.reference.size == icarus.reference.size
    assert verilator.states.shape == icarus.states.shape
    assert np.allclose(verilator.reference, icarus.reference, rtol=0, atol=TIME_S)
    assert np.allclose(verilator.divided, icarus.divided, rtol=0, atol=TIME_S)
    assert np.allclose(verilator.column("time"), icarus.column("time"), rtol=0, atol=TIME_S)
    for name in INTEGERS:
        assert np.array_equal(verilator.column(name), icarus.column(name)), name
    for name in LEVELS:
        assert np.allclose(verilator.column(name), icarus.column(name), rtol=0, atol=LEVEL_V), name
    assert verilator.markers.keys() == icarus.markers.keys()
    for key, values in verilator.markers.items():
        assert np.allclose(values, icarus.markers[key], rtol=0, atol=TIME_S), key
    period = 1 / reference_hz
    errors = {simulator: phase_errors(trace.reference, trace.divided, period) for simulator, trace in traces.items()}
    assert errors["verilator"][1] == errors["icarus"][1]
    assert np.allclose(errors["verilator"][0], errors["icarus"][0], rtol=0, atol=TIME_S)


# CASES
def cold_start(folder, executable):
    return model.cold_start(folder, PARAMETERS, 281.25e6, "cold_start", executable)


def preset_step(folder, executable):
    """Bench loop's preset run: 0.2% off, a quarter-period reference step after two cycles."""
    values = model.read_parameters(PARAMETERS)
    code, vreg = model.operating_point(values, BAND, loop.TARGET_HZ)
    model.preset_trajectory(folder, PARAMETERS, loop.REFERENCE_HZ, BAND, code, loop.table_trim(BAND), vreg,
                            values["bias_nominal_vbias_v"], 0.002, 0.0, loop.STEP_CYCLE, loop.PHASE_STEP * loop.PERIOD,
                            loop.TRANSISTOR_CYCLES + 1, "preset_step", executable)
    return model.read_trace(folder / "preset_step.trace")


def transfer(folder, executable):
    """Three tones over 1 us, from 0.2 us after the preset."""
    values = model.read_parameters(PARAMETERS)
    code, vreg = model.operating_point(values, BAND, 16 * 250e6)
    tones = model.write_tones(folder / "transfer.tones", frequencies=(4e6, 10e6, 20e6), amplitude=3e-12)
    return model.simulate(folder, "transfer", PARAMETERS, 250e6, model.PRESET_LATEST_S + 1.2e-6, executable,
                          preset=True, band=BAND, code=code, trim=-1, vreg=f"{vreg:.6f}",
                          vfine=f"{values['bias_nominal_vbias_v']:.6f}", tones=tones, modulate_after_preset_s="2e-07",
                          modulation_s="1e-06")


def noisy_transfer(folder, executable):
    """A seeded transfer run of the sigma sweep, cut to 1 us: the ring's walk, the sampler's jitter and 2 ps on
    the reference edges draw the same numbers in both."""
    parameters = folder / "noisy_parameters.txt"
    parameters.write_text(PARAMETERS.read_text() + "noise_ring_walk_s2_per_s 2e-16\nnoise_sampler_jitter_s 5e-13\n")
    tones = model.write_tones(folder / "noisy.tones", model.NOISE_TONES_HZ, model.NOISE_TONE_S)
    values = model.read_parameters(PARAMETERS)
    code, vreg = model.operating_point(values, BAND, 16 * 250e6)
    return model.simulate(folder, "noisy", parameters, 250e6, model.PRESET_LATEST_S + 1.2e-6, executable,
                          preset=True, band=BAND, code=code, trim=-1, vreg=f"{vreg:.6f}",
                          vfine=f"{values['bias_nominal_vbias_v']:.6f}", tones=tones, modulate_after_preset_s="2e-07",
                          modulation_s="1e-06", noise_seed=3, reference_jitter_s="2e-12")


def supply_ramp(folder, executable):
    """Bench blocks' supply ramp at its rate, over 10 mV from 0.2 us after lock."""
    return model.supply_ramp(folder, PARAMETERS, 250e6, BAND, "supply_ramp", executable)[3]


# TESTS
def test_cold_start_agrees(builds):
    traces = run_both(builds, cold_start)
    assert_agree(traces, 281.25e6)
    locks = {simulator: model.lock_of(trace, 281.25e6) for simulator, trace in traces.items()}
    assert locks["verilator"] == pytest.approx(locks["icarus"], abs=TIME_S)


def test_preset_run_with_a_phase_step_agrees(builds):
    traces = run_both(builds, preset_step)
    assert_agree(traces, loop.REFERENCE_HZ)
    assert "C" in traces["verilator"].markers


def test_transfer_run_with_tones_agrees(builds):
    traces = run_both(builds, transfer)
    assert_agree(traces, 250e6)
    assert "M" in traces["verilator"].markers


def test_noisy_transfer_run_agrees(builds):
    traces = run_both(builds, noisy_transfer)
    assert_agree(traces, 250e6)
    quiet = run_both(builds, transfer)["verilator"]
    assert not np.allclose(quiet.divided[:200], traces["verilator"].divided[:200], rtol=0, atol=TIME_S)


def test_supply_ramp_agrees(builds, monkeypatch):
    monkeypatch.setattr(model, "RAMP_AFTER_LOCK_S", 0.2e-6)
    monkeypatch.setattr(model, "RAMP_S", 10e-3 / 3.5e3)
    monkeypatch.setattr(model, "RAMP_TO", model.RAMP_FROM - 0.01)
    monkeypatch.setattr(model, "RAMP_HOLD_S", 0.2e-6)
    traces = run_both(builds, supply_ramp)
    assert_agree(traces, 250e6)
    assert "P" in traces["verilator"].markers
    assert traces["verilator"].column("vdd")[-1] == pytest.approx(model.RAMP_FROM - 0.01)


# FAILURES
def test_a_garbled_trace_fails(tmp_path):
    path = tmp_path / "garbled.trace"
    path.write_text("R 4.0e-09\nD 4.1e-09\nS 6.0e-09 0 0 4\nF 0\nE 1.0e-08\n")
    with pytest.raises(SimulationError, match="unreadable trace line"):
        model.read_trace(path)


def test_a_trace_without_its_end_fails(tmp_path):
    path = tmp_path / "cut.trace"
    path.write_text("R 4.0e-09\nD 4.1e-09\n")
    with pytest.raises(SimulationError, match="did not reach its end"):
        model.read_trace(path)


@pytest.mark.parametrize("simulator", model.SIMULATORS)
def test_a_build_failure_fails(tmp_path, simulator):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module model_tb;\n  initial begin\nendmodule\n")
    with pytest.raises(SimulationError, match="failed"):
        model.build(tmp_path / simulator, extra=(broken,), simulator=simulator)
