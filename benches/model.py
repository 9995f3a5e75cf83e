import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches.measure import (MeasureError, jitter_transfer, lock_time, loop_figures, phase_errors,
                             transfer_figures)
from benches.spice import ROOT, SimulationError

# SOURCES
# The controller is a stand-in of the model's own until the controller RTL is merged.
MODEL = ["model/parameters.sv", "model/bias_model.sv", "model/dac_model.sv", "model/regulator_model.sv",
         "model/ring_model.sv", "model/divider_model.sv", "model/pfd_model.sv", "model/pump_model.sv",
         "model/fine_filter_model.sv", "model/sampler_model.sv", "model/model_checks.sv", "model/rivclk_model.sv",
         "model/model_tb.sv"]
CONTROLLER = ["rtl/thermometer.sv", "rtl/integrator.sv", "model/ctrl_standin.sv"]
TOP = "model_tb"

# SETTINGS
RATIO = 16
STEP_S = 20e-12             # model time step
REFERENCES_HZ = (187.5e6, 250e6, 281.25e6)
LOCK_STOP_S = 10e-6         # cold start record, twice the lock-time limit
LOCK_HOLD_S = 1e-6          # run on after LOCK rises, to show it held
TRANSFER_SETTLE_S = 1e-6    # preset to the start of the modulation
TRANSFER_S = 4e-6           # modulated record; every tone is a whole number of its periods
TONES_HZ = (1e6, 1.5e6, 2e6, 3e6, 4e6, 5e6, 6e6, 7e6, 8e6, 9e6, 10e6, 11e6, 12e6, 14e6, 16e6, 18e6,
            20e6, 25e6, 30e6, 40e6)
TONE_S = 3e-12              # displacement amplitude of each tone from TONE_CORNER_HZ up
TONE_CORNER_HZ = 5e6        # below it the amplitude grows as 1/f, so that the phase error the loop leaves
                            # stays well above the bang-bang path's own wander
RAMP_FROM, RAMP_TO = 0.735, 0.665
RAMP_AFTER_LOCK_S = 1e-6
RAMP_S = 20e-6
RAMP_HOLD_S = 2e-6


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
def build(folder):
    """Compile the model and the controller with Icarus into folder/model.vvp."""
    vvp = Path(folder) / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", TOP, *(str(ROOT / name) for name in MODEL + CONTROLLER)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not vvp.exists():
        raise SimulationError(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")
    return vvp


STATE_COLUMNS = ("time", "lock", "cal_fail", "band", "code", "pump_en", "vreg", "vfine", "vdd", "bb", "trim")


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
            elif words[0] in ("M", "P", "L", "C") and len(words) >= 2:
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


def simulate(folder, name, parameters, reference_hz, stop_s, **arguments):
    """One model run; arguments become plusargs (True for a bare flag). Fails on any assertion failure."""
    folder = Path(folder)
    vvp = folder / "model.vvp"
    if not vvp.exists():
        build(folder)
    trace = folder / f"{name}.trace"
    log = folder / f"{name}.log"
    plusargs = [f"+parameters={parameters}", f"+trace={trace}", f"+reference_hz={reference_hz:.10g}", f"+stop_s={stop_s:.6g}"]
    plusargs += [f"+{key}" if value is True else f"+{key}={value}" for key, value in arguments.items()]
    with open(log, "w") as stream:
        done = subprocess.run(["vvp", "-n", str(vvp), *plusargs], stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "FATAL" in text:
        raise SimulationError(f"model run {name} failed (exit {done.returncode}); see {log}")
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


def operating_point(parameters, band, target_hz):
    """The DAC code and VREG that put a band on target with VFINE at VBIAS, at the corner's supply."""
    vregs = [parameters[f"ring_vreg{index}_v"] for index in range(3)]
    hz = [1e9 * parameters[f"ring_band{band}_ghz{index}"] for index in range(3)]
    vreg = _inverse(target_hz, vregs, hz)
    vref = _inverse(vreg, [parameters[f"dac_nominal_code{code}_vref_v"] for code in (0, 256, 511)],
                    [parameters[f"regulator_nominal_code{code}_vreg_v"] for code in (0, 256, 511)])
    code = _inverse(vref, (0, 256, 511), [parameters[f"dac_nominal_code{code}_vref_v"] for code in (0, 256, 511)])
    if not 0 <= code <= 511:
        raise SimulationError(f"band {band} reaches {target_hz / 1e9:.4g} GHz only at code {code:.0f}, outside 0..511")
    return int(round(code)), vreg


# LOCK FROM A COLD RESET
def cold_start(folder, parameters, reference_hz, name, **arguments):
    """Lock time in s from a cold reset (None if not locked by the end of the record), and the trace."""
    trace = simulate(folder, name, parameters, reference_hz, LOCK_STOP_S, stop_after_lock_s=f"{LOCK_HOLD_S:.6g}", **arguments)
    try:
        locked = lock_time(trace.divided, trace.column("time"), trace.column("lock"), 1 / reference_hz)
    except MeasureError:
        locked = None
    return locked, trace


# JITTER TRANSFER
def write_tones(path, frequencies=TONES_HZ, amplitude=TONE_S):
    """Tones with Schroeder phases, which keep the sum's peak low."""
    count = len(frequencies)
    lines = ["# hz amplitude_s phase_rad"]
    lines += [f"{hz:.10g} {amplitude * max(1.0, TONE_CORNER_HZ / hz):.6g} {-np.pi * index * index / count:.6f}"
              for index, hz in enumerate(frequencies)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def transfer(folder, parameters, reference_hz, band, trim, name):
    """-3 dB frequency and peaking of the jitter transfer at a band and the trim given, at the code that puts
    the ring on target, from a preset run with the reference phase-modulated."""
    values = read_parameters(parameters)
    code, vreg = operating_point(values, band, reference_hz * RATIO)
    tones = write_tones(Path(folder) / f"{name}.tones")
    trace = simulate(folder, name, parameters, reference_hz, TRANSFER_SETTLE_S + TRANSFER_S, preset=True, band=band,
                     code=code, trim=trim, vreg=f"{vreg:.6f}", vfine=f"{values['bias_nominal_vbias_v']:.6f}",
                     tones=tones, modulate_at_s=f"{TRANSFER_SETTLE_S:.6g}", modulation_s=f"{TRANSFER_S:.6g}")
    start = trace.markers["M"][0]
    gains = jitter_transfer(trace.reference, trace.divided, 1 / reference_hz, TONES_HZ, start, start + TRANSFER_S)
    np.savetxt(Path(folder) / f"{name}_transfer.txt",
               np.column_stack([np.array(TONES_HZ) / 1e6, 20 * np.log10(np.abs(gains)), np.degrees(np.angle(gains))]),
               header=f"tone_mhz gain_db phase_deg (model, band {band}, code {code}, trim {trim})", fmt="%.6g")
    bandwidth, peaking = transfer_figures(TONES_HZ, gains)
    return bandwidth, peaking, code


# PRESET RUN FOR BENCH LOOP
def preset_trajectory(folder, parameters, reference_hz, band, code, trim, vreg, vfine, offset, phase_error_s,
                      step_cycle, step_s, cycles, name="model_preset"):
    """Per-cycle phase error in s (positive when the divided edge lags), from cycle 0 of a run that starts
    tracking from a preset: band, DAC code and pump trim by register override, VREG and VFINE at rest, the
    ring offset by the fraction offset from the target, the divided edge phase_error_s late at cycle 0, and
    the reference step_s earlier from cycle step_cycle on."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / reference_hz
    if cycles < 1:
        raise SimulationError("a preset run needs at least one cycle")
    # Cycle 0 is the preset run's 16th reference cycle (model_tb.sv).
    stop = (16 + cycles + 2) * period
    trace = simulate(folder, name, parameters, reference_hz, stop, preset=True, band=int(band), code=int(code),
                     trim=int(trim), vreg=f"{vreg:.6f}", vfine=f"{vfine:.6f}", offset=f"{offset:.8g}",
                     phase_error_s=f"{phase_error_s:.6g}", step_cycle=int(step_cycle), step_s=f"{step_s:.6g}")
    first = trace.markers["C"][0]
    reference = trace.reference[trace.reference >= first - period / 4]
    errors, _ = phase_errors(reference, trace.divided, period)
    if errors.size < cycles:
        raise SimulationError(f"model run {name}: {errors.size} cycles with divided edges, {cycles} asked")
    return errors[:cycles]


# SUPPLY RAMP
def supply_ramp(folder, parameters, reference_hz, name):
    """Whether LOCK holds from lock through a supply ramp from RAMP_FROM to RAMP_TO and a hold after it,
    and the DAC code's excursion over the ramp and hold (None if the loop did not lock before the ramp)."""
    trace = simulate(folder, name, parameters, reference_hz, LOCK_STOP_S + RAMP_AFTER_LOCK_S + RAMP_S + RAMP_HOLD_S,
                     vdd=RAMP_FROM, ramp_to=RAMP_TO, ramp_after_lock_s=f"{RAMP_AFTER_LOCK_S:.6g}",
                     ramp_s=f"{RAMP_S:.6g}", hold_s=f"{RAMP_HOLD_S:.6g}")
    if "P" not in trace.markers:
        return 0, None, trace
    time, lock, code = trace.column("time"), trace.column("lock"), trace.column("code")
    ramp = trace.markers["P"][0]
    after = time >= ramp
    held = bool(np.all(lock[after] == 1) and np.all(trace.column("cal_fail") == 0))
    return int(held), float(code[after].max() - code[after].min()), trace


# FIGURES OF BENCH BLOCKS
def figures_from_blocks(folder, parameters):
    """Lock time, jitter transfer and the supply-ramp row from the model, with parameters measured at this corner."""
    folder = Path(folder)
    path = write_parameters(folder / "model_parameters.txt", parameters)
    build(folder)
    values, runs, codes = {}, [], {}
    for reference_hz in REFERENCES_HZ:
        label = f"{reference_hz / 1e6:g}".replace(".", "p")
        locked, trace = cold_start(folder, path, reference_hz, f"model_lock_{label}")
        band = int(trace.column("band")[-1])
        # The trim that the controller's table gives for the band it chose, read from its output.
        trim = int(trace.column("trim")[-1])
        bandwidth, peaking, code = transfer(folder, path, reference_hz, band, trim, f"model_transfer_{label}")
        runs.append({"lock_s": locked, "record_s": LOCK_STOP_S, "bandwidth_hz": bandwidth, "peaking_db": peaking})
        codes[reference_hz] = int(trace.column("code")[-1])
        values |= {f"model_locked_{label}": int(locked is not None),
                   f"model_lock_{label}_us": (locked if locked is not None else LOCK_STOP_S) * 1e6,
                   f"model_band_{label}": band, f"model_trim_{label}": trim, f"model_code_{label}": codes[reference_hz],
                   f"model_transfer_code_{label}": code, f"model_bw_{label}_mhz": bandwidth / 1e6,
                   f"model_peaking_{label}_db": peaking}
    # A run not locked by the end of its record counts the record's length, a lower bound.
    values |= loop_figures(runs)
    values["model_all_locked"] = int(all(run["lock_s"] is not None for run in runs))

    # The reference whose code sat highest is nearest its top, where a falling supply takes the code.
    worst = max(codes, key=codes.get)
    held, excursion, _ = supply_ramp(folder, path, worst, "model_supply_ramp")
    values["supply_ramp_locked"] = held
    # No excursion when the loop never locked before the ramp.
    if excursion is not None:
        values["supply_ramp_code_excursion_lsb"] = excursion
    values["supply_ramp_reference_mhz"] = worst / 1e6
    return values

