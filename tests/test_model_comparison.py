import numpy as np
import pytest

from benches import loop, model
from benches.measure import model_error_pct
from benches.spice import ROOT

PARAMETERS = ROOT / "tests" / "cases" / "logic_parameters.txt"
BAND = 4
OFFSET = 0.002             # the preset tolerance


def preset_run(folder, parameters, offset, phase_error, name):
    values = model.read_parameters(parameters)
    code, vreg = model.operating_point(values, BAND, loop.TARGET_HZ)
    return model.preset_trajectory(folder, parameters, loop.REFERENCE_HZ, BAND, code, loop.table_trim(BAND), vreg,
                                   values["bias_nominal_vbias_v"], offset, phase_error, loop.STEP_CYCLE,
                                   loop.PHASE_STEP * loop.PERIOD, loop.TRANSISTOR_CYCLES + 1, name)


def scaled_pump(folder, share):
    """The parameters with both pump currents scaled, which scales the proportional path's bandwidth."""
    values = model.read_parameters(PARAMETERS)
    for name in ("pump_up_a", "pump_down_a"):
        values[name] *= share
    values.pop("model_step_s")
    return model.write_parameters(folder / f"pump_{share:g}.txt", values)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparison")
    model.build(folder)
    # The loop runs OFFSET off its target; the comparison starts the model from the offset that the two
    # cycles before the step show, and from the first cycle's error.
    truth = preset_run(folder, PARAMETERS, OFFSET, 0.0, "truth")
    measured = (truth[0] - truth[1]) / loop.PERIOD
    scores = {share: model_error_pct(preset_run(folder, path, measured, truth[0], f"share_{share:g}"), truth,
                                     step=loop.STEP_CYCLE)
              for share, path in ((1.0, PARAMETERS), (0.5, scaled_pump(folder, 0.5)), (2.0, scaled_pump(folder, 2.0)))}
    return truth, measured, scores


def test_the_step_comes_after_two_cycles_in_lock(runs):
    truth, measured, _ = runs
    assert abs(truth[0]) < 10e-12
    assert truth[loop.STEP_CYCLE] == pytest.approx(loop.PHASE_STEP * loop.PERIOD, rel=0.05)
    assert measured == pytest.approx(OFFSET, rel=0.3)


def test_the_right_model_scores_a_few_percent_from_the_measured_offset(runs):
    assert runs[2][1.0] < 8


@pytest.mark.parametrize("share", [0.5, 2.0])
def test_half_or_twice_the_bandwidth_fails(runs, share):
    assert runs[2][share] > 20


def test_the_comparison_covers_the_ten_cycles_after_the_step(runs):
    truth = runs[0]
    assert truth.size - loop.STEP_CYCLE == loop.CORRECTION_CYCLES + 1
    assert np.all(np.isfinite(truth))
