import math
import re
import subprocess

import numpy as np
import pytest
from scipy.stats import norm

from benches import model
from benches.spice import ROOT, SimulationError

SOURCES = ["model/parameters.sv", "model/noise.sv", "model/ring_model.sv", "model/sampler_model.sv",
           "tests/model/noise_tb.sv"]
PARAMETERS = ROOT / "tests" / "cases" / "logic_parameters.txt"
WALK_S2_PER_S = 1e-15
SAMPLER_JITTER_S = 0.5e-12


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    vvp = folder / "noise.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "noise_tb", *(str(ROOT / name) for name in SOURCES)],
                   check=True)
    parameters = folder / "parameters.txt"
    parameters.write_text(PARAMETERS.read_text() + f"noise_ring_walk_s2_per_s {WALK_S2_PER_S}\n"
                          f"noise_sampler_jitter_s {SAMPLER_JITTER_S}\n")
    return vvp, parameters


def run(bench, *plusargs, parameters=None):
    vvp, default = bench
    done = subprocess.run(["vvp", "-n", str(vvp), f"+parameters={parameters or default}", *plusargs],
                          capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout or not re.search(r"^done$", done.stdout, re.M):
        raise SimulationError(done.stdout + done.stderr)
    return done.stdout


# REFERENCE GENERATOR
MASK = (1 << 64) - 1


def reference_draws(seed, stream, count):
    """xorshift64* seeded by splitmix64, Box-Muller's cosine branch, as model/noise.sv has them."""
    z = (seed + 0x9E3779B97F4A7C15 * stream) & MASK
    z = ((z ^ (z >> 30)) * 0xBF58476D1CE4E5B9) & MASK
    z = ((z ^ (z >> 27)) * 0x94D049BB133111EB) & MASK
    state = (z ^ (z >> 31)) or 1

    def uniform():
        nonlocal state
        state ^= state >> 12
        state ^= (state << 25) & MASK
        state ^= state >> 27
        return ((((state * 0x2545F4914F6CDD1D) & MASK) >> 11) + 0.5) / 2.0 ** 53

    draws = []
    for _ in range(count):
        first, second = uniform(), uniform()
        draws.append(math.sqrt(-2 * math.log(first)) * math.cos(6.283185307179586 * second))
    return draws


# GAUSSIAN DRAWS
def test_gaussian_draws_match_the_reference_and_have_unit_variance(bench):
    count = 200_000
    output = run(bench, "+part=gaussian", "+noise_seed=7", f"+draws={count}")
    first = [float(value) for value in re.findall(r"^first \d+ (\S+)$", output, re.M)]
    assert first == pytest.approx(reference_draws(7, 1, 4), rel=1e-14)
    mean, variance, fourth = (float(value) for value in re.search(r"^moments (\S+) (\S+) (\S+)$", output, re.M).groups())
    assert abs(mean) < 4 / math.sqrt(count)
    assert variance == pytest.approx(1.0, abs=4 * math.sqrt(2 / count))
    assert fourth == pytest.approx(3.0, abs=0.1)
    other = run(bench, "+part=gaussian", "+noise_seed=8", "+draws=0")
    assert re.findall(r"^first \d+ (\S+)$", other, re.M)[0] != re.findall(r"^first \d+ (\S+)$", output, re.M)[0]


def test_a_garbled_or_negative_seed_fails(bench):
    for seed in ("abc", "-3", "0"):
        with pytest.raises(SimulationError):
            run(bench, "+part=gaussian", f"+noise_seed={seed}", "+draws=0")


# RING WALK
def walk_times(bench, steps, *plusargs, parameters=None):
    """Accumulated timing error of the ring from its phase at each step, after the first step's start."""
    output = run(bench, "+part=walk", f"+steps={steps}", *plusargs, parameters=parameters)
    values = np.array([[float(word) for word in line.split()[1:]] for line in re.findall(r"^phase .*$", output, re.M)])
    phase, frequency = values[1:, 0], values[1:, 1]
    step = model.STEP_S
    return np.cumsum(step - np.diff(phase) / frequency[1:])


def test_ring_walk_variance_grows_as_c_t(bench):
    times = walk_times(bench, 60_000, "+noise_seed=11")
    for lag in (1, 10, 100):
        spread = np.var(times[lag:] - times[:-lag])
        assert spread == pytest.approx(WALK_S2_PER_S * lag * model.STEP_S, rel=0.05 if lag < 100 else 0.25)


def test_ring_without_a_seed_does_not_walk(bench):
    times = walk_times(bench, 1000)
    assert np.abs(times).max() < 1e-20


def test_ring_walk_needs_its_size(bench, tmp_path):
    lacking = tmp_path / "lacking.txt"
    lacking.write_text(PARAMETERS.read_text())
    with pytest.raises(SimulationError):
        run(bench, "+part=walk", "+steps=10", "+noise_seed=1", parameters=lacking)
    negative = tmp_path / "negative.txt"
    negative.write_text(PARAMETERS.read_text() + "noise_ring_walk_s2_per_s -1e-15\nnoise_sampler_jitter_s 0\n")
    with pytest.raises(SimulationError):
        run(bench, "+part=walk", "+steps=10", "+noise_seed=1", parameters=negative)


# SAMPLER JITTER
def test_sampler_jitter_spreads_the_decision(bench):
    """BB is high where offset + n passes DIV's lead: one sigma either side gives 16% and 84%."""
    offset = model.read_parameters(PARAMETERS)["sampler_offset_s"]
    count = 4000
    for sigmas in (1.0, -1.0):
        lead = offset + sigmas * SAMPLER_JITTER_S
        output = run(bench, "+part=sampler", "+noise_seed=5", f"+draws={count}", f"+lead_s={lead:.6g}")
        high = int(re.search(r"^high (\d+) of", output, re.M).group(1))
        assert high / count == pytest.approx(1 - norm.cdf(sigmas), abs=0.025)


# WHOLE MODEL
def preset_run(folder, parameters, name, **noise):
    values = model.read_parameters(parameters)
    code, vreg = model.operating_point(values, 5, 250e6 * model.RATIO)
    return model.simulate(folder, name, parameters, 250e6, model.PRESET_LATEST_S + 0.6e-6, preset=True, band=5,
                          code=code, trim=-1, vreg=f"{vreg:.6f}", vfine=f"{values['bias_nominal_vbias_v']:.6f}",
                          stop_after_preset_s="0.6e-6", **noise)


def test_model_is_noiseless_without_a_seed_or_with_zero_sizes(bench, tmp_path):
    _, noisy_parameters = bench
    model.build(tmp_path)
    quiet = tmp_path / "quiet.txt"
    quiet.write_text(PARAMETERS.read_text() + "noise_ring_walk_s2_per_s 0\nnoise_sampler_jitter_s 0\n")
    plain = preset_run(tmp_path, PARAMETERS, "plain")
    zero = preset_run(tmp_path, quiet, "zero", noise_seed=3)
    assert np.array_equal(plain.divided, zero.divided) and np.array_equal(plain.reference, zero.reference)
    noisy = preset_run(tmp_path, noisy_parameters, "noisy", noise_seed=3, reference_jitter_s="2e-12")
    again = preset_run(tmp_path, noisy_parameters, "again", noise_seed=3, reference_jitter_s="2e-12")
    other = preset_run(tmp_path, noisy_parameters, "other", noise_seed=4, reference_jitter_s="2e-12")
    assert np.array_equal(noisy.divided, again.divided)
    assert not np.array_equal(noisy.divided[:100], other.divided[:100])
    # Reference edges move by the jitter asked, about 2 ps rms.
    period = 1 / 250e6
    start = noisy.markers["C"][0]
    edges = noisy.reference[noisy.reference > start]
    assert np.std(edges - start - period * np.round((edges - start) / period)) == pytest.approx(2e-12, rel=0.2)


def test_reference_jitter_without_a_seed_fails(tmp_path):
    model.build(tmp_path)
    with pytest.raises(SimulationError):
        preset_run(tmp_path, PARAMETERS, "unseeded", reference_jitter_s="2e-12")
