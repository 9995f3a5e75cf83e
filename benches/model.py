import argparse
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches.controller import SOURCES
from benches.measure import (LOCK_CYCLES, MeasureError, combined_transfer, lock_figures, lock_time, loop_figures,
                             phase_errors, sampler_sigma, tone_pairs, transfer_corners, transfer_figures,
                             transfer_scatter)
from benches.spice import ROOT, SimulationError, Workers, figures as print_figures, timed_run

# SOURCES
MODEL = ["model/parameters.sv", "model/noise.sv", "model/bias_model.sv", "model/dac_model.sv",
         "model/regulator_model.sv", "model/ring_model.sv", "model/divider_model.sv", "model/pfd_model.sv", "model/pump_model.sv",
         "model/fine_filter_model.sv", "model/sampler_model.sv", "model/model_checks.sv", "model/rivclk_model.sv",
         "model/model_tb.sv"]
CONTROLLER = list(SOURCES)
TOP = "model_tb"

# SETTINGS
RATIO = 16
STEP_S = 40e-12             # model time step
REFERENCES_HZ = (187.5e6, 250e6, 281.25e6)     # supply ramp and per-reference figures
SWEEP_FROM_HZ, SWEEP_TO_HZ = 187.5e6, 281.25e6  # lock-time sweep over the specification's reference range
SWEEP_STEP_HZ = 2.5e6
CHANGE_WIDTH_HZ = 0.4e6     # bisection narrows each band change to less than this
CHANGE_SIDES_HZ = (0.25e6, 0.5e6)
LOCK_STOP_S = 6e-6          # cold start record, 1.2 times the lock-time limit
LOCK_HOLD_S = 1e-6          # run on after LOCK rises, to show it held
LOCK_LIMIT_S = 5e-6         # the specification's reset to lock
PRESET_LATEST_S = 1e-6      # a preset takes effect when the controller's start slot ends, 0.8 us at most
TRANSFER_SETTLE_S = 1e-6    # preset to the start of the modulation
TONE_CORNER_HZ = 5e6        # below it a tone's amplitude grows as 1/f, where the loop leaves little of it at
                            # the sampler and its own noise is highest
RAMP_FROM, RAMP_TO = 0.735, 0.665
RAMP_AFTER_LOCK_S = 1e-6
RAMP_S = 20e-6
RAMP_HOLD_S = 2e-6

# NOISE
NOISE_SIZES = ROOT / "tests" / "cases" / "noise_sizes.txt"
NOISE_SWEEP = ROOT / "tests" / "cases" / "noise_sweep.txt"
NOISE_NAMES = ("noise_ring_walk_s2_per_s", "noise_sampler_jitter_s", "noise_sampler_sigma_s")
NOISE_TONES_HZ = (1e6, 1.5e6, 2e6, 2.25e6, 2.5e6, 2.75e6, 3e6, 3.25e6, 3.5e6, 4e6, 4.5e6, 5e6, 6e6, 7e6, 8e6, 10e6,
                  12e6, 14e6, 17e6, 20e6, 25e6, 30e6, 40e6)   # denser where the integral path peaks
NOISE_TONE_SHARE = 0.09     # each tone from TONE_CORNER_HZ up, against the chip's sigma at the sampler, so the
                            # 23 tones together add about a tenth to sigma^2 at any corner's noise
NOISE_TONE_S = 0.2e-12      # the fixed tone of the simulators' agreement case and the transfer tests
NOISE_TRANSFER_S = 16e-6    # every tone a whole number of its periods
NOISE_SEEDS = tuple(range(1, 33))
NOISE_INJECTED_S = (0.0, 1e-12, 2e-12, 3e-12, 5e-12, 7e-12, 10e-12)   # reference edge jitter of the sigma sweep
NOISY_STARTS_LEAST = 53     # noisy cold starts a corner
NOISY_LOCK_STOP_S = 12e-6   # a noisy cold start may run past 5 us: its record shows how far
NOISY_LOCK_HOLD_S = 2e-6
NOISY_LOCK_CYCLES = 128     # jitter alone moves a 32-period window by 27 ppm rms at ss, 272.5 MHz


# PARAMETER FILE
def write_parameters(path, parameters):
    """One 'name value' a line, as the model reads them; the time step is the model's own setting."""
    values = {"model_step_s": STEP_S} | dict(parameters)
    lines = ["# Model parameters, written by bench blocks from the block runs of this corner."]
    for name, value in values.items():
        value = float(value)
        if not np.isfinite(value):
            raise SimulationError(f"model parameter {name} is not finite")
        lines.append(f"{name} {value:.10g}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise SimulationError(f"{path}:{number}: expected 'name value', found {line!r}")
        values[words[0]] = float(words[1])
    return values


# BUILD AND RUN
# Verilator runs the model for bench blocks and bench loop. Icarus runs bench logic, whose check of unknown
# controller outputs needs 4-state logic, and the agreement test beside Verilator. Both compile the same sources.
SIMULATORS = ("verilator", "icarus")
EXECUTABLES = {"verilator": "model", "icarus": "model.vvp"}
# One build job and one Verilator thread: the build runs beside the bench's other workers. Registers start at 0,
# as they do in 2-state logic anyway. No contraction of a product and a sum into one rounding, so that the C++
# does the model's arithmetic step by step as Icarus does.
VERILATOR_OPTIONS = ("--binary", "--timing", "--x-assign", "0", "--x-initial", "0", "-Wno-fatal", "--build-jobs", "1",
                     "--verilate-jobs", "1", "-CFLAGS", "-ffp-contract=off", "--MAKEFLAGS", "OPT_FAST=-O1")
ICARUS_OPTIONS = ("-g2012",)


def build(folder, rtl=ROOT / "rtl", top=TOP, extra=(), simulator="verilator"):
    """Compile the model and the controller RTL in rtl into folder, with Verilator (folder/model) or Icarus
    (folder/model.vvp). The build's CPU goes into folder/model_build.cost, its messages into model_build.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / EXECUTABLES[simulator]
    sources = [ROOT / name for name in MODEL if name != f"model/{TOP}.sv"] + [Path(rtl) / Path(name).name for name in CONTROLLER]
    sources += [ROOT / name for name in extra] if extra else [ROOT / f"model/{TOP}.sv"]
    if simulator == "verilator":
        command = ["verilator", *VERILATOR_OPTIONS, "--top-module", top, "-Mdir", str(folder / "model_verilator"),
                   "-o", str(executable.resolve())]
    elif simulator == "icarus":
        command = ["iverilog", *ICARUS_OPTIONS, "-s", top, "-o", str(executable)]
    else:
        raise SimulationError(f"no simulator {simulator}; the model runs in {' or '.join(SIMULATORS)}")
    executable.unlink(missing_ok=True)
    log = folder / "model_build.log"
    with open(log, "w") as stream:
        returncode, _ = timed_run([*command, *(str(source) for source in sources)], folder / "model_build.cost",
                                  stdout=stream, stderr=subprocess.STDOUT)
    if returncode != 0 or not executable.exists():
        text = log.read_text(errors="replace").strip()
        raise SimulationError(f"{command[0]} failed (exit {returncode}); see {log}: {text[-600:]}")
    return executable


STATE_COLUMNS = ("time", "lock", "cal_fail", "band", "code", "pump_en", "vreg", "vfine", "vdd", "bb", "trim", "vbias",
                 "vref", "state")


@dataclass
class Trace:
    """Reference and divided rising edges, the state at each REF fall, and the markers of one model run."""

    reference: np.ndarray
    divided: np.ndarray
    states: np.ndarray      # by STATE_COLUMNS
    markers: dict = field(default_factory=dict)
    failures: int = 0

    def column(self, name):
        return self.states[:, STATE_COLUMNS.index(name)]


def read_trace(path):
    if not Path(path).exists():
        raise SimulationError(f"{path}: the model run wrote no trace")
    reference, divided, states, markers, failures, end = [], [], [], {}, None, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        try:
            if words[0] == "R":
                reference.append(float(words[1]))
            elif words[0] == "D":
                divided.append(float(words[1]))
            elif words[0] == "S" and len(words) == len(STATE_COLUMNS) + 1:
                states.append([float(word) for word in words[1:]])
            elif words[0] in ("M", "P", "L", "C", "X") and len(words) >= 2:
                markers[words[0]] = [float(word) for word in words[1:]]
            elif words[0] == "F" and len(words) == 2:
                failures = int(words[1])
            elif words[0] == "E" and len(words) == 2:
                end = float(words[1])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise SimulationError(f"{path}:{number}: unreadable trace line {line!r}") from None
    if end is None or failures is None:
        raise SimulationError(f"{path}: the model run did not reach its end")
    if not reference or not divided or not states:
        raise SimulationError(f"{path}: no reference edges, divided edges or states")
    markers["E"] = [end]
    return Trace(np.array(reference), np.array(divided), np.array(states), markers, failures)


def simulate(folder, name, parameters, reference_hz, stop_s, executable=None, **arguments):
    """One model run; arguments become plusargs (True for a bare flag). The executable is a build's, Verilator's
    built into folder if none is given. Fails on any assertion failure."""
    folder = Path(folder)
    if executable is None:
        executable = folder / EXECUTABLES["verilator"]
        if not executable.exists():
            build(folder)
    executable = Path(executable)
    trace = folder / f"{name}.trace"
    log = folder / f"{name}.log"
    plusargs = [f"+parameters={parameters}", f"+trace={trace}", f"+reference_hz={reference_hz:.10g}", f"+stop_s={stop_s:.6g}"]
    plusargs += [f"+{key}" if value is True else f"+{key}={value}" for key, value in arguments.items()]
    command = ["vvp", "-n", str(executable)] if executable.suffix == ".vvp" else [str(executable.resolve())]
    trace.unlink(missing_ok=True)
    with open(log, "w") as stream:
        returncode, _ = timed_run([*command, *plusargs], folder / f"{name}.cost", stdout=stream,
                                  stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    # Icarus prints FATAL, Verilator %Fatal and %Error.
    if returncode != 0 or "FATAL" in text or "%Fatal" in text or "%Error" in text:
        raise SimulationError(f"model run {name} failed (exit {returncode}); see {log}")
    result = read_trace(trace)
    if result.failures:
        raise SimulationError(f"model run {name}: {result.failures} assertion failures; see {log}")
    return result


# OPERATING POINT FROM THE FITS
def _through(x, points, values):
    """The model's three-point line (end segments extended), as model/parameters.sv has it."""
    (x0, x1, x2), (y0, y1, y2) = points, values
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0) if x < x1 else y1 + (y2 - y1) * (x - x1) / (x2 - x1)


def _inverse(y, points, values):
    """x on the three-point line for y; the values must rise."""
    (x0, x1, x2), (y0, y1, y2) = points, values
    if not y0 < y1 < y2:
        raise SimulationError(f"the fitted values do not rise: {y0:.4g}, {y1:.4g}, {y2:.4g}")
    return _through(y, (y0, y1, y2), (x0, x1, x2))


def operating_point(parameters, band, target_hz, supply="nominal"):
    """The DAC code and VREG that put a band on target with VFINE at VBIAS, at the corner's supply or at the
    low or high one."""
    vregs = [parameters[f"ring_vreg{index}_v"] for index in range(3)]
    hz = [1e9 * parameters[f"ring_band{band}_ghz{index}"] for index in range(3)]
    vreg = _inverse(target_hz, vregs, hz)
    vref = _inverse(vreg, [parameters[f"dac_{supply}_code{code}_vref_v"] for code in (0, 256, 511)],
                    [parameters[f"regulator_{supply}_code{code}_vreg_v"] for code in (0, 256, 511)])
    code = _inverse(vref, (0, 256, 511), [parameters[f"dac_{supply}_code{code}_vref_v"] for code in (0, 256, 511)])
    if not 0 <= code <= 511:
        raise SimulationError(f"band {band} reaches {target_hz / 1e9:.4g} GHz only at code {code:.0f}, outside 0..511")
    return int(round(code)), vreg


# LOCK FROM A COLD RESET
def megahertz(reference_hz):
    """A reference in MHz to the Hz, without trailing zeros."""
    return f"{reference_hz / 1e6:.6f}".rstrip("0").rstrip(".")


def lock_of(trace, reference_hz, cycles=LOCK_CYCLES):
    """Lock time in s of a cold start's trace, the frequency judged over windows of cycles divided periods. A
    record that ends unlocked or cannot be measured fails."""
    try:
        return lock_time(trace.divided, trace.column("time"), trace.column("lock"), 1 / reference_hz, cycles=cycles)
    except MeasureError as error:
        raise SimulationError(f"cold start at {megahertz(reference_hz)} MHz has no lock time: {error}") from None


def cold_start(folder, parameters, reference_hz, name, executable=None, stop_s=LOCK_STOP_S, hold_s=LOCK_HOLD_S,
               **arguments):
    """Trace of a cold reset, with hold_s after LOCK rises or stop_s in all."""
    return simulate(folder, name, parameters, reference_hz, stop_s, executable, stop_after_lock_s=f"{hold_s:.6g}",
                    **arguments)


# JITTER TRANSFER
def write_tones(path, frequencies, amplitude):
    """Tones with Schroeder phases, which keep the sum's peak low."""
    count = len(frequencies)
    lines = ["# hz amplitude_s phase_rad"]
    lines += [f"{hz:.10g} {amplitude * max(1.0, TONE_CORNER_HZ / hz):.6g} {-np.pi * index * index / count:.6f}"
              for index, hz in enumerate(frequencies)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# NOISE SIZES
def noise_sizes(corner, path=NOISE_SIZES):
    """The corner's noise sizes from the committed file ("corner name value" lines), and whether the file marks
    them provisional. A size missing, repeated or not a number fails."""
    sizes, provisional = {}, False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#"):
            provisional |= line.startswith(f"# {corner}: PROVISIONAL")
            continue
        words = line.split()
        if len(words) != 3:
            raise SimulationError(f"{path}:{number}: expected 'corner name value', found {line!r}")
        if words[0] != corner:
            continue
        if words[1] not in NOISE_NAMES or words[1] in sizes:
            raise SimulationError(f"{path}:{number}: unknown or repeated size {words[1]}")
        try:
            sizes[words[1]] = float(words[2])
        except ValueError:
            raise SimulationError(f"{path}:{number}: {words[2]!r} is not a number") from None
        if not np.isfinite(sizes[words[1]]) or sizes[words[1]] < 0:
            raise SimulationError(f"{path}:{number}: {words[1]} = {words[2]}")
    missing = [name for name in NOISE_NAMES if name not in sizes]
    if missing:
        raise SimulationError(f"{path}: no {', '.join(missing)} at {corner}")
    return sizes, provisional


# JITTER TRANSFER UNDER NOISE
@dataclass
class NoisePoint:
    """One point of the sigma sweep: a reference in its band, the reference edge jitter injected, and the
    transfer combined over the seeds, with its lowest and highest -3 dB frequencies."""

    reference_hz: float
    band: int
    code: int = 0
    trim: int = 0
    injected_s: float = 0.0
    sigma_s: float = 0.0
    tone_sigma_s: float = 0.0
    low_hz: float = 0.0
    high_hz: float = 0.0
    peaking_db: float = 0.0
    low_scatter_hz: float = 0.0
    high_scatter_hz: float = 0.0
    peaking_scatter_db: float = 0.0


def tone_amplitude(values):
    """Each tone's amplitude in s, from the chip's sigma at the sampler in the parameters' noise sizes."""
    sigma = values.get("noise_sampler_sigma_s")
    if sigma is None or not np.isfinite(sigma) or sigma <= 0:
        raise SimulationError(f"no usable noise_sampler_sigma_s among the parameters: {sigma}")
    return NOISE_TONE_SHARE * sigma


def noisy_record(folder, parameters, reference_hz, band, injected_s, seed, name, executable=None):
    """Tone amplitudes, phase errors and trim of one seeded transfer run, with the reference's edges jittered by
    injected_s rms beside tones of NOISE_TONE_SHARE of the corner's sigma."""
    values = read_parameters(parameters)
    code, vreg = operating_point(values, band, reference_hz * RATIO)
    tones = write_tones(Path(folder) / f"{name}.tones", NOISE_TONES_HZ, tone_amplitude(values))
    trace = simulate(folder, name, parameters, reference_hz, PRESET_LATEST_S + TRANSFER_SETTLE_S + NOISE_TRANSFER_S,
                     executable, preset=True, band=band, code=code, trim=-1, vreg=f"{vreg:.6f}",
                     vfine=f"{values['bias_nominal_vbias_v']:.6f}", tones=tones,
                     modulate_after_preset_s=f"{TRANSFER_SETTLE_S:.6g}", modulation_s=f"{NOISE_TRANSFER_S:.6g}",
                     noise_seed=seed, reference_jitter_s=f"{injected_s:.6g}")
    if "M" not in trace.markers:
        raise SimulationError(f"model run {name}: the preset never took effect")
    start = trace.markers["M"][0]
    try:
        given, found, errors = tone_pairs(trace.reference, trace.divided, 1 / reference_hz, NOISE_TONES_HZ, start,
                                          start + NOISE_TRANSFER_S)
    except MeasureError as error:
        raise SimulationError(f"model run {name}: {error}") from None
    return given, found, errors, code, int(trace.column("trim")[-1])


def noise_point(records, sampler_jitter_s, reference_hz, band, injected_s):
    """A sweep point from its seeds' records."""
    pairs = [(given, found) for given, found, _, _, _ in records]
    try:
        gains = combined_transfer(pairs)
        low, high = transfer_corners(NOISE_TONES_HZ, gains)
        peaking = transfer_figures(NOISE_TONES_HZ, gains)[1]
        scatter = transfer_scatter(NOISE_TONES_HZ, pairs)
        sigma = sampler_sigma([errors for _, _, errors, _, _ in records], sampler_jitter_s)
    except MeasureError as error:
        raise SimulationError(f"transfer at {megahertz(reference_hz)} MHz, band {band}, "
                              f"{injected_s * 1e12:g} ps injected: {error}") from None
    # The tones' own share of the sampler's sigma: each tone's phase error, (1 - H) X, from the combined H.
    tone_sigma = float(np.sqrt(np.mean([np.sum(np.abs((1 - gains) * given) ** 2) / 2 for given, _ in pairs])))
    return NoisePoint(reference_hz, band, records[0][3], records[0][4], injected_s, sigma, tone_sigma, low, high,
                      peaking, *scatter)


SWEEP_COLUMNS = ("reference_mhz", "band", "trim", "code", "injected_ps", "sigma_ps", "tone_sigma_ps", "bw_low_mhz",
                 "bw_high_mhz", "peaking_db", "bw_low_scatter_mhz", "bw_high_scatter_mhz", "peaking_scatter_db")


def write_noise_sweep(path, points, corner, sizes, provisional):
    lines = [f"# Jitter transfer under noise at {corner}, written by benches/model.py (model, parameters of this "
             "corner).",
             f"# Noise sizes: ring walk {sizes['noise_ring_walk_s2_per_s']:.4g} s^2/s, sampler "
             f"{sizes['noise_sampler_jitter_s'] * 1e12:.3g} ps rms" + (" (provisional)" if provisional else "") + ".",
             f"# Tones {tone_amplitude(sizes) * 1e12:.3g} ps, records {NOISE_TRANSFER_S * 1e6:g} us, seeds {NOISE_SEEDS[0]} to "
             f"{NOISE_SEEDS[-1]}, combined as sum(Y X*) / sum(|X|^2); bw_low and bw_high the first and last -3 dB.",
             "# " + " ".join(SWEEP_COLUMNS)]
    for point in sorted(points, key=lambda point: (point.reference_hz, point.injected_s)):
        lines.append(f"{point.reference_hz / 1e6:.6f} {point.band} {point.trim} {point.code} "
                     f"{point.injected_s * 1e12:.2f} {point.sigma_s * 1e12:.3f} {point.tone_sigma_s * 1e12:.3f} "
                     f"{point.low_hz / 1e6:.3f} {point.high_hz / 1e6:.3f} {point.peaking_db:.3f} "
                     f"{point.low_scatter_hz / 1e6:.3f} {point.high_scatter_hz / 1e6:.3f} {point.peaking_scatter_db:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_noise_sweep(path, corner=None):
    """Points of a sweep table as write_noise_sweep writes it; with a corner, the lines of that corner from the
    recorded table, whose lines start with their corner."""
    if not Path(path).exists():
        raise SimulationError(f"{path}: no sweep table")
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if corner is not None:
            if words[0] != corner:
                continue
            words = words[1:]
        try:
            if len(words) != len(SWEEP_COLUMNS):
                raise ValueError
            numbers = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}:{number}: unreadable sweep line {line!r}") from None
        points.append(NoisePoint(numbers[0] * 1e6, int(numbers[1]), int(numbers[3]), int(numbers[2]),
                                 numbers[4] * 1e-12, numbers[5] * 1e-12, numbers[6] * 1e-12, numbers[7] * 1e6,
                                 numbers[8] * 1e6, numbers[9], numbers[10] * 1e6, numbers[11] * 1e6, numbers[12]))
    if not points:
        raise SimulationError(f"{path}: no sweep points" + (f" at {corner}" if corner else ""))
    return points


def sweep_figures(points):
    """The rows' figures from a sweep: the least of the lowest -3 dB frequencies, the greatest of the highest,
    and the greatest peaking over every point, and where each was found."""
    if not points:
        raise SimulationError("no sweep points")
    least = min(points, key=lambda point: point.low_hz)
    most = max(points, key=lambda point: point.high_hz)
    peak = max(points, key=lambda point: point.peaking_db)
    figures = loop_figures([{"bandwidth_hz": point.low_hz, "peaking_db": point.peaking_db} for point in points]
                           + [{"bandwidth_hz": point.high_hz, "peaking_db": point.peaking_db} for point in points])
    figures |= {"bw_min_reference_mhz": least.reference_hz / 1e6, "bw_min_sigma_ps": least.sigma_s * 1e12,
                "bw_min_scatter_mhz": least.low_scatter_hz / 1e6,
                "bw_max_reference_mhz": most.reference_hz / 1e6, "bw_max_sigma_ps": most.sigma_s * 1e12,
                "bw_max_scatter_mhz": most.high_scatter_hz / 1e6,
                "peaking_reference_mhz": peak.reference_hz / 1e6, "peaking_sigma_ps": peak.sigma_s * 1e12,
                "peaking_scatter_db": peak.peaking_scatter_db,
                "noise_sigma_least_ps": min(point.sigma_s for point in points) * 1e12,
                "noise_sigma_most_ps": max(point.sigma_s for point in points) * 1e12,
                "noise_sweep_points": len(points)}
    return figures


def worst_points(points):
    """The (reference, band, injected jitter) of the least lowest -3 dB frequency, the greatest highest one and the
    greatest peaking."""
    chosen = [min(points, key=lambda point: point.low_hz), max(points, key=lambda point: point.high_hz),
              max(points, key=lambda point: point.peaking_db)]
    return sorted({(point.reference_hz, point.band, point.injected_s) for point in chosen})


def sweep_band_references(starts):
    """The references of the sigma sweep: for each band the lock sweep chose, the lowest and highest reference
    that chose it, so the range's ends and both sides of every band change; by reference, the band."""
    bands = {}
    for start in starts:
        if start.band is None:
            raise SimulationError(f"cold start at {megahertz(start.reference_hz)} MHz has no band")
        bands.setdefault(start.band, []).append(start.reference_hz)
    return {reference: band for band, references in bands.items() for reference in (min(references), max(references))}


def submit_noise_points(pool, path, chosen):
    """Every seed of every (reference, band, injected) point, by point."""
    return {point: [pool.submit(noisy_record_at, path, point[0], point[1], point[2], seed) for seed in NOISE_SEEDS]
            for point in chosen}


def noisy_record_at(place, path, reference_hz, band, injected_s, seed):
    name = f"model_noise_{label_of(reference_hz)}_{injected_s * 1e12:g}ps_seed{seed}".replace(".", "p")
    return noisy_record(place.folder, path, reference_hz, band, injected_s, seed, name, place.executable)


def collect_noise_points(futures, sampler_jitter_s):
    return [noise_point([future.result() for future in seeds], sampler_jitter_s, *point)
            for point, seeds in futures.items()]


# PRESET RUN FOR BENCH LOOP
def preset_trajectory(folder, parameters, reference_hz, band, code, trim, vreg, vfine, offset, phase_error_s,
                      step_cycle, step_s, cycles, name="model_preset", executable=None):
    """Per-cycle phase error in s (positive when the divided edge lags), from cycle 0 of a run that starts
    tracking from a preset: band, DAC code and pump trim by register override, VREG and VFINE at rest, the
    ring offset by the fraction offset from the target, the divided edge phase_error_s late at cycle 0, and
    the reference step_s earlier from cycle step_cycle on."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / reference_hz
    if cycles < 1:
        raise SimulationError("a preset run needs at least one cycle")
    # Cycle 0 follows the controller's start slot (model_tb.sv).
    trace = simulate(folder, name, parameters, reference_hz, PRESET_LATEST_S + (cycles + 2) * period, executable,
                     preset=True, band=int(band), code=int(code), trim=int(trim), vreg=f"{vreg:.6f}",
                     vfine=f"{vfine:.6f}", offset=f"{offset:.8g}", phase_error_s=f"{phase_error_s:.6g}",
                     step_cycle=int(step_cycle), step_s=f"{step_s:.6g}",
                     stop_after_preset_s=f"{(cycles + 2) * period:.6g}")
    if "C" not in trace.markers:
        raise SimulationError(f"model run {name}: the preset never took effect")
    first = trace.markers["C"][0]
    reference = trace.reference[trace.reference >= first - period / 4]
    errors, _ = phase_errors(reference, trace.divided, period)
    if errors.size < cycles:
        raise SimulationError(f"model run {name}: {errors.size} cycles with divided edges, {cycles} asked")
    return errors[:cycles]


# SUPPLY RAMP
def supply_ramp(folder, parameters, reference_hz, band, name, executable=None):
    """Whether LOCK holds through a supply ramp from RAMP_FROM to RAMP_TO and a hold after it, from a preset at
    the band given and the code that puts it on target at RAMP_FROM; the run stops 50 ns after a loss.
    Returns (held, supply at the loss or None, the code's excursion over the ramp, the trace); held is 0 and
    the excursion None when the loop did not lock before the ramp."""
    values = read_parameters(parameters)
    code, vreg = operating_point(values, band, reference_hz * RATIO, supply="high")
    # The record ends LOCK_STOP_S after the preset unless LOCK rises, which sets its end past the ramp and hold.
    trace = simulate(folder, name, parameters, reference_hz, PRESET_LATEST_S + LOCK_STOP_S, executable, vdd=RAMP_FROM,
                     ramp_to=RAMP_TO, ramp_after_lock_s=f"{RAMP_AFTER_LOCK_S:.6g}", ramp_s=f"{RAMP_S:.6g}",
                     hold_s=f"{RAMP_HOLD_S:.6g}", stop_on_loss=True, preset=True, band=int(band), code=code, trim=-1,
                     vreg=f"{vreg:.6f}", vfine=f"{values['bias_high_vbias_v']:.6f}")
    if "P" not in trace.markers:
        return 0, None, None, trace
    time, code_column = trace.column("time"), trace.column("code")
    after = time >= trace.markers["P"][0]
    excursion = float(code_column[after].max() - code_column[after].min()) if after.any() else 0.0
    if "X" in trace.markers:
        return 0, trace.markers["X"][1], excursion, trace
    held = bool(np.all(trace.column("lock")[after] == 1) and np.all(trace.column("cal_fail") == 0))
    return int(held), None, excursion, trace


# SEARCH START
def search_start(trace, parameters):
    """Time at which the band search starts, and VBIAS, VREF and VREG there as shares of their rest at code 256."""
    state = trace.column("state")
    searching = np.flatnonzero(state > 0)
    if not searching.size:
        raise SimulationError("the sequencer never left its start slot")
    index = searching[0]
    rest = {"vbias": parameters["bias_nominal_vbias_v"], "vref": parameters["dac_nominal_code256_vref_v"],
            "vreg": parameters["regulator_nominal_code256_vreg_v"]}
    return float(trace.column("time")[index]), {name: float(trace.column(name)[index]) / value
                                                for name, value in rest.items()}


def transfer_band(parameters, reference_hz, chosen):
    """The band chosen in the cold start if it reaches the target at VFINE = VBIAS, else the band whose code for
    the target lies nearest the middle of the range."""
    reach = {}
    for band in range(8):
        try:
            reach[band] = operating_point(parameters, band, reference_hz * RATIO)[0]
        except SimulationError:
            continue
    if chosen in reach:
        return chosen
    if not reach:
        raise SimulationError(f"no band reaches {reference_hz * RATIO / 1e9:.4g} GHz at VFINE = VBIAS")
    return min(reach, key=lambda band: abs(reach[band] - 256))


# FIGURES OF BENCH BLOCKS
@dataclass
class Place:
    folder: Path
    executable: Path | None = None   # one build for every worker


@dataclass
class Start:
    """One cold start of the sweep: the band and code it ended on, and its lock time in s or why it has none."""

    reference_hz: float
    kind: str
    band: int | None = None
    code: int | None = None
    lock_s: float | None = None
    failure: str = ""
    figures: dict = field(default_factory=dict)


def label_of(reference_hz):
    return megahertz(reference_hz).replace(".", "p")


def cold_figures(place, path, values, reference_hz, kind):
    """Cold start at one reference in a worker's folder. A reference of REFERENCES_HZ also gives its figures."""
    label = label_of(reference_hz)
    trace = cold_start(place.folder, path, reference_hz, f"model_lock_{label}", place.executable)
    start = Start(reference_hz, kind, int(trace.column("band")[-1]), int(trace.column("code")[-1]))
    try:
        start.lock_s = lock_of(trace, reference_hz)
    except SimulationError as error:
        start.failure = str(error)
    if reference_hz in REFERENCES_HZ:
        started, shares = search_start(trace, values)
        start.figures = {f"model_band_{label}": start.band,
                         f"model_code_{label}": start.code, f"model_state_{label}": int(trace.column("state")[-1]),
                         f"model_search_start_{label}_us": started * 1e6,
                         f"model_vbias_at_search_{label}_pct": 100 * shares["vbias"],
                         f"model_vref_at_search_{label}_pct": 100 * shares["vref"],
                         f"model_vreg_at_search_{label}_pct": 100 * shares["vreg"]}
        if start.lock_s is not None:
            start.figures[f"model_lock_{label}_us"] = start.lock_s * 1e6
    return start


def ramp_at(place, path, reference_hz, band):
    return supply_ramp(place.folder, path, reference_hz, band, "model_supply_ramp", place.executable)


# LOCK-TIME SWEEP
# Cold starts at every step of the reference range, ends included. Where two neighbours chose different
# bands, bisection runs narrow the change to less than CHANGE_WIDTH_HZ (three runs from a 2.5 MHz step),
# and references at CHANGE_SIDES_HZ either side of the narrowed interval's middle join the bisection runs,
# so that each side of every change holds at least three cold starts within 0.5 MHz of it. Near a band's end
# the search can choose by turns; a change that the side runs show inside that window is not narrowed further.
def sweep_references(low=SWEEP_FROM_HZ, high=SWEEP_TO_HZ, step=SWEEP_STEP_HZ):
    count = int(np.ceil((high - low) / step - 1e-9))
    return [low + index * step for index in range(count)] + [high]


def changes(starts):
    """Neighbouring pairs of references, by frequency, whose cold starts ended in different bands."""
    ordered = sorted((start for start in starts if start.band is not None), key=lambda start: start.reference_hz)
    return [(low.reference_hz, high.reference_hz) for low, high in zip(ordered, ordered[1:]) if low.band != high.band]


def side_references(pairs, done, low=SWEEP_FROM_HZ, high=SWEEP_TO_HZ):
    """References either side of each change, inside the range and not yet run."""
    found = set()
    for below, above in pairs:
        middle = (below + above) / 2
        for side in CHANGE_SIDES_HZ:
            for reference in (middle - side, middle + side):
                if low <= reference <= high and round(reference) not in done:
                    found.add(float(round(reference)))
    return sorted(found)


def write_sweep(path, starts):
    lines = ["# Cold starts of the lock-time sweep, written by bench blocks (model, parameters of this corner).",
             "# reference_mhz lock_us band code kind"]
    for start in sorted(starts, key=lambda start: start.reference_hz):
        lock = f"{start.lock_s * 1e6:.4f}" if start.lock_s is not None else "none"
        band = "none" if start.band is None else str(start.band)
        code = "none" if start.code is None else str(start.code)
        lines.append(f"{start.reference_hz / 1e6:.6f} {lock} {band} {code} {start.kind}")
    Path(path).write_text("\n".join(lines) + "\n")


def sweep(pool, path, values):
    """Cold starts over the reference range and around each band change, by reference in Hz."""
    starts = {}

    def run(references, kind):
        futures = {reference: pool.submit(cold_figures, path, values, reference, kind) for reference in references}
        for reference, future in futures.items():
            try:
                starts[round(reference)] = future.result()
            except SimulationError as error:
                starts[round(reference)] = Start(reference, kind, failure=str(error))

    def wide(pairs):
        # A middle already run gave no band: that run fails the bench, so its change is not narrowed.
        return [(below + above) / 2 for below, above in pairs
                if above - below >= CHANGE_WIDTH_HZ and round((below + above) / 2) not in starts]

    run(sweep_references(), "grid")
    pairs = changes(starts.values())
    while middles := wide(pairs):
        run(middles, "bisection")
        pairs = changes(starts.values())
    run(side_references(pairs, starts), "side")
    return starts, pairs


# NOISY COLD STARTS
# The recorded noise of the corner, one fixed seed a start, at every reference of the noiseless sweep, and at
# the middles of its widest gaps until there are NOISY_STARTS_LEAST.
def noisy_references(starts, least=NOISY_STARTS_LEAST):
    references = sorted({float(start.reference_hz) for start in starts})
    if len(references) < 2:
        raise SimulationError("the noisy cold starts need the noiseless sweep's references")
    while len(references) < least:
        gaps = np.diff(references)
        widest = int(np.argmax(gaps))
        references.insert(widest + 1, float(round(references[widest] + gaps[widest] / 2)))
    return references


def noisy_cold_figures(place, path, reference_hz, seed):
    trace = cold_start(place.folder, path, reference_hz, f"model_noisy_lock_{label_of(reference_hz)}", place.executable,
                       stop_s=NOISY_LOCK_STOP_S, hold_s=NOISY_LOCK_HOLD_S, noise_seed=seed)
    start = Start(reference_hz, f"seed{seed}", int(trace.column("band")[-1]), int(trace.column("code")[-1]))
    try:
        start.lock_s = lock_of(trace, reference_hz, NOISY_LOCK_CYCLES)
    except SimulationError as error:
        start.failure = str(error)
    return start


def noisy_sweep(pool, path, starts):
    """Noisy cold starts, by reference in Hz; seed k + 1 at the k-th reference from the bottom."""
    references = noisy_references(starts)
    futures = {reference: pool.submit(noisy_cold_figures, path, reference, seed)
               for seed, reference in enumerate(references, 1)}
    found = {}
    for seed, (reference, future) in enumerate(futures.items(), 1):
        try:
            found[round(reference)] = future.result()
        except SimulationError as error:
            found[round(reference)] = Start(reference, f"seed{seed}", failure=str(error))
    return found


def noisy_lock_figures(noisy, noiseless_us):
    """The noisy starts' worst lock time and count over the limit beside the noiseless worst; lock_time_us is
    the worse of the two."""
    worst = lock_figures({start.reference_hz: start.lock_s for start in noisy.values()})
    over = sum(start.lock_s > LOCK_LIMIT_S for start in noisy.values())
    return {"lock_time_noiseless_us": noiseless_us, "lock_time_noisy_us": worst["lock_time_us"],
            "lock_time_noisy_reference_mhz": worst["lock_time_worst_reference_mhz"],
            "lock_time_noisy_over_limit": over, "lock_time_noisy_starts": len(noisy),
            "lock_time_us": max(noiseless_us, worst["lock_time_us"])}


def failed_starts(starts, table):
    failed = [start for start in sorted(starts.values(), key=lambda start: start.reference_hz) if start.failure]
    if failed:
        raise SimulationError(f"{len(failed)} of {len(starts)} cold starts without a lock time (table in {table}): "
                              + "; ".join(start.failure for start in failed))


def noiseless_sweep(pool, path, values, folder):
    """The noiseless lock-time sweep, its table in folder, and its figures; a start without a lock time fails."""
    starts, pairs = sweep(pool, path, values)
    write_sweep(Path(folder) / "lock_sweep.txt", starts.values())
    failed_starts(starts, Path(folder) / "lock_sweep.txt")
    return starts, pairs, lock_figures({start.reference_hz: start.lock_s for start in starts.values()})


# SIGMA SWEEP
def noise_sweep(pool, path, references, sampler_jitter_s, injected=NOISE_INJECTED_S):
    """Every (reference, band) at every injected reference jitter, each over NOISE_SEEDS."""
    chosen = [(reference, band, jitter) for reference, band in sorted(references.items()) for jitter in injected]
    return collect_noise_points(submit_noise_points(pool, path, chosen), sampler_jitter_s)


def noise_figures(points, sizes, provisional):
    figures = sweep_figures(points)
    figures["noise_sizes_provisional"] = int(provisional)
    figures["noise_chip_sigma_ps"] = sizes["noise_sampler_sigma_s"] * 1e12
    for index, point in enumerate(sorted(points, key=lambda point: (point.reference_hz, point.injected_s)), 1):
        figures |= {f"noise{index}_reference_mhz": point.reference_hz / 1e6, f"noise{index}_band": point.band,
                    f"noise{index}_injected_ps": point.injected_s * 1e12, f"noise{index}_sigma_ps": point.sigma_s * 1e12,
                    f"noise{index}_bw_low_mhz": point.low_hz / 1e6, f"noise{index}_bw_high_mhz": point.high_hz / 1e6,
                    f"noise{index}_peaking_db": point.peaking_db,
                    f"noise{index}_peaking_scatter_db": point.peaking_scatter_db}
    return figures


def model_sweeps(folder, parameters, corner, workers=2, rtl=ROOT / "rtl"):
    """The make target's whole model sweep at a corner from a parameter file of bench blocks: the noiseless
    lock-time sweep, the noisy cold starts, and the jitter transfer at every band's reference ends over the
    sigma sweep. Tables go into folder; returns the figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = read_parameters(parameters)
    sizes, provisional = noise_sizes(corner)
    path = write_parameters(folder / "model_parameters.txt", values | sizes)
    executable = build(folder, rtl=rtl)
    figures = {}
    with Workers(Place(folder, executable), workers) as pool:
        starts, pairs, noiseless = noiseless_sweep(pool, path, values, folder)
        noisy = noisy_sweep(pool, path, starts.values())
        write_sweep(folder / "lock_sweep_noisy.txt", noisy.values())
        points = noise_sweep(pool, path, sweep_band_references(starts.values()), sizes["noise_sampler_jitter_s"])
    write_noise_sweep(folder / "noise_sweep.txt", points, corner, sizes, provisional)
    failed_starts(noisy, folder / "lock_sweep_noisy.txt")
    figures |= noisy_lock_figures(noisy, noiseless["lock_time_us"])
    figures |= noise_figures(points, sizes, provisional)
    figures["lock_time_references"] = len(starts)
    figures["lock_time_band_changes"] = len(pairs)
    return figures


def figures_from_blocks(folder, parameters, corner, workers=1, recorded=NOISE_SWEEP):
    """Lock time over the reference range without and with noise, jitter transfer under noise and the
    supply-ramp row from the model, with parameters measured at this corner, on at most workers model runs at
    once: the noiseless cold starts first, then the noisy ones, the transfers at the recorded sweep's worst
    points and the ramp. A cold start without a lock time fails the bench after its table is written, and no
    lock time is printed."""
    folder = Path(folder)
    sizes, provisional = noise_sizes(corner)
    worst = worst_points(read_noise_sweep(recorded, corner))
    path = write_parameters(folder / "model_parameters.txt", dict(parameters) | sizes)
    values = read_parameters(path)
    executable = build(folder)
    figures = {}
    with Workers(Place(folder, executable), workers) as pool:
        starts, pairs, noiseless = noiseless_sweep(pool, path, values, folder)
        figures |= noiseless
        figures["lock_time_references"] = len(starts)
        figures["lock_time_band_changes"] = len(pairs)
        named = {reference_hz: starts[round(reference_hz)] for reference_hz in REFERENCES_HZ}
        for start in named.values():
            figures |= start.figures
        bands = {reference_hz: transfer_band(values, reference_hz, start.band) for reference_hz, start in named.items()}
        # The reference whose code sits highest is nearest its top, where a falling supply takes the code.
        codes = {reference_hz: operating_point(values, bands[reference_hz], reference_hz * RATIO)[0]
                 for reference_hz in REFERENCES_HZ}
        highest = max(codes, key=codes.get)
        ramp = pool.submit(ramp_at, path, highest, bands[highest])
        chosen = [(reference, transfer_band(values, reference, band), injected) for reference, band, injected in worst]
        transfers = submit_noise_points(pool, path, chosen)
        noisy = noisy_sweep(pool, path, starts.values())
        write_sweep(folder / "lock_sweep_noisy.txt", noisy.values())
        failed_starts(noisy, folder / "lock_sweep_noisy.txt")
        figures |= noisy_lock_figures(noisy, noiseless["lock_time_us"])
        points = collect_noise_points(transfers, sizes["noise_sampler_jitter_s"])
        held, lost_at, excursion, _ = ramp.result()
    write_noise_sweep(folder / "noise_worst.txt", points, corner, sizes, provisional)
    figures |= noise_figures(points, sizes, provisional)

    figures["supply_ramp_locked"] = held
    figures["supply_ramp_reference_mhz"] = highest / 1e6
    # Figures only where the run gave them: no excursion without a lock before the ramp, no supply without a loss.
    if excursion is not None:
        figures["supply_ramp_code_excursion_lsb"] = excursion
    if lost_at is not None:
        figures["supply_ramp_lost_at_v"] = lost_at
    return figures


# MAKE TARGET
def main():
    parser = argparse.ArgumentParser(description="The model's sweeps at a corner: noiseless and noisy cold starts "
                                                 "and the jitter transfer over the sigma sweep.")
    parser.add_argument("--corner", required=True, choices=("tt", "ss", "ff"))
    parser.add_argument("--parameters", type=Path, required=True, help="model_parameters.txt of bench blocks")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the controller's RTL")
    arguments = parser.parse_args()
    print_figures(model_sweeps(arguments.out, arguments.parameters, arguments.corner, arguments.workers,
                               arguments.rtl))


if __name__ == "__main__":
    main()
