import re
import subprocess

import numpy as np
from scipy.optimize import brentq, nnls

from benches import fits, loop, pump, ring, tuning
from benches.measure import MeasureError, crossings
from benches.pump import table_trim
from benches.regulator import bandwidth
from benches.spice import ROOT, Context, SimulationError, Workers, complex_vectors, figures, read_data

# IMPULSE SENSITIVITY RUN
# One transient of the ring bench's deck at the 4 GHz point with small charge kicks into P0. The kicks are
# spaced by a whole number of periods and a golden-ratio share of one, so each lands at a new phase, and each
# one's amplitude disturbance has died out well before the next. The last kicks carry twice the charge and
# check that the shift scales with it.
KICKS = 44
DOUBLE_KICKS = 4
KICK_COULOMB = 0.5e-15     # small beside a node's charge swing; the double kicks check it
KICK_WIDTH = 2e-12         # base of the triangular current pulse
KICK_SPACING = 4.618       # periods between kicks
FIRST_KICK = 5e-9          # after the ring bench's start-up, with several periods before it
RECOVERY_PERIODS = 1.5     # edges this soon after a kick are not used to measure its shift
GUARD_PERIODS = 0.1        # nor edges this soon before it
POINTS_PER_PERIOD = 200
KICK_NODE = "P0"
PHASES = [f"p{phase}" for phase in range(8)]
LINEARITY_LIMIT = 0.2      # double kicks against twice the single ones, share of the sensitivity's peak


def kick_times(period, kicks=KICKS + DOUBLE_KICKS, first=FIRST_KICK, spacing=KICK_SPACING):
    return [first + index * spacing * period for index in range(kicks)]


def kick_source(times, charges, width=KICK_WIDTH, node=KICK_NODE):
    """A current source that puts each charge into node as a triangular pulse centred on its time."""
    if len(times) != len(charges) or not len(times):
        raise SimulationError(f"{len(times)} kick times for {len(charges)} charges")
    points = ["0 0"]
    for time, charge in zip(times, charges):
        peak = 2 * charge / width
        points += [f"{time - width / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + width / 2:.6e} 0"]
    return f"Ikick 0 {node} PWL({' '.join(points)}) $ charge kicks into the ring node"


def kicked_body(context, band, vreg, vfine, period, times, charges, stop):
    """The ring bench's deck with the kicks, and a step limit that keeps POINTS_PER_PERIOD points a period."""
    text = ring.deck_body(context, band, vreg, vfine, stop)
    text, count = re.subn(r"(?m)^\.tran .*$", f".tran 0.5p {stop:.6e} 0 {period / POINTS_PER_PERIOD:.4e} uic", text)
    if count != 1:
        raise SimulationError(f"the ring bench's deck has {count} .tran lines, not one")
    return text + "\n* KICKS\n" + kick_source(times, charges) + "\n"


# IMPULSE SENSITIVITY MEASURE
def line_at(edges, index, at):
    """Least-squares line through edges against their indices, evaluated at index at."""
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} edges in a window; two or more needed")
    slope, intercept = np.polyfit(np.asarray(index, dtype=float), np.asarray(edges, dtype=float), 1)
    return intercept + slope * at, slope


def kick_shift(series, kick, before, after, recovery, guard=0.0):
    """Time shift in seconds that a kick at time kick leaves on one edge series (rising times of one node),
    from lines through the edges of the windows before (from before to the kick) and after (from recovery past
    the kick to after). Positive when the edges come later."""
    series = np.asarray(series, dtype=float)
    index = np.arange(series.size)
    # An edge under way as the kick arrives takes part of its shift, so it belongs to neither window.
    early = (series > before) & (series < kick - guard)
    late = (series > kick + recovery) & (series < after)
    if early.sum() < 2 or late.sum() < 2:
        raise MeasureError(f"{early.sum()} edges before and {late.sum()} after the kick at {kick * 1e9:.4g} ns; "
                           "two each needed")
    # The kick sits at a fractional edge index on the line before it.
    at_before, slope = line_at(series[early], index[early], 0.0)
    position = (kick - at_before) / slope
    return line_at(series[late], index[late], position)[0] - line_at(series[early], index[early], position)[0]


def kick_phase(reference, kick, period):
    """Phase of a kick in the cycle, 0 to 1, from the last rising edge of the reference node before it."""
    reference = np.asarray(reference, dtype=float)
    before = reference[reference <= kick]
    if not before.size or kick - before[-1] > 1.5 * period:
        raise MeasureError(f"no reference edge within a period before the kick at {kick * 1e9:.4g} ns")
    return float(((kick - before[-1]) / period) % 1.0)


def shifts(series, reference, kicks, stop, period, recovery=RECOVERY_PERIODS):
    """Phase (0 to 1) and time shift of every kick, the shift the mean over every edge series, with the
    standard error of that mean. series is a list of edge-time arrays that the kicks all move alike."""
    if len(series) < 1:
        raise MeasureError("no edge series")
    found = []
    for number, kick in enumerate(kicks):
        before = kicks[number - 1] + recovery * period if number else kick - (KICK_SPACING - recovery) * period
        after = kicks[number + 1] if number + 1 < len(kicks) else stop
        moves = np.array([kick_shift(edges, kick, before, after, recovery * period, GUARD_PERIODS * period)
                          for edges in series])
        spread = moves.std(ddof=1) / np.sqrt(moves.size) if moves.size > 1 else 0.0
        found.append((kick_phase(reference, kick, period), float(moves.mean()), float(spread)))
    return found


def periodic_interpolation(phases, values, at):
    """Values at phases (0 to 1), linearly interpolated round the cycle at the phases at."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.size < 4 or phases.shape != values.shape:
        raise MeasureError(f"{phases.size} phases for {values.size} values; four or more needed")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasureError("two kicks share one phase")
    wrapped = np.concatenate(([phases[-1] - 1], phases, [phases[0] + 1]))
    extended = np.concatenate(([values[-1]], values, [values[0]]))
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped, extended)


def sensitivity(found, charge, period):
    """The impulse sensitivity in rad/C at each kick's phase, from its time shift: a later edge is a phase lag,
    so a shift dt is -2 pi dt / period of phase."""
    phases = np.array([phase for phase, _, _ in found])
    values = np.array([-2 * np.pi * shift / period / charge for _, shift, _ in found])
    return phases, values


def linearity_error(phases, values, double_phases, double_values):
    """Largest difference between the double kicks' sensitivity and the single kicks' at the same phase, as a share
    of the single kicks' largest magnitude."""
    expected = periodic_interpolation(phases, values, double_phases)
    peak = np.max(np.abs(values))
    if not peak > 0:
        raise MeasureError("the kicks moved nothing")
    return float(np.max(np.abs(np.asarray(double_values) - expected)) / peak)


# RING DEVICES
# The kicked node's own devices are those with a drain or source on it. By the ring's symmetry every node
# has the same devices, sensitivity and noise a phase apart, so the ring's noise is RING_NODES times the
# kicked node's. Each device is held at its terminal voltages of INSTANTS instants of one running period and
# its drain-current noise taken from .noise there; the band switches and the buffer's input devices put no
# channel noise on the node and are left out.
INSTANTS = 32
RING_NODES = 8
STAGE = "Xs0"              # the stage whose OUTP is P0
NOISE_SWEEP = "dec 4 1k 10g"
FIT_LOW, FIT_HIGH = 1e3, 10e9
FIT_TOLERANCE = 0.1        # largest misfit of a white plus 1/f density, share


def subckt(text, name):
    """Ports and instance lines (continuations joined) of one subcircuit in a netlist's text."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)\s*\.subckt\s+{re.escape(name)}\s", line + " ")]
    if len(starts) != 1:
        raise SimulationError(f"{len(starts)} subcircuits named {name}, one expected")
    head = lines[starts[0]].split()
    body = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"(?i)\s*\.ends", line):
            return [port.upper() for port in head[2:]], body
        words = line.split("$")[0].split()
        if words and not words[0].startswith("*"):
            body.append(words)
    raise SimulationError(f"subcircuit {name} has no .ends")


def instance_nodes(words, ports):
    """Nodes of an X instance's line against the subcircuit's ports it names."""
    if len(words) != len(ports) + 2:
        raise SimulationError(f"instance {words[0]} has {len(words) - 2} nodes for {len(ports)} ports")
    return dict(zip(ports, (node.upper() for node in words[1:-1])))


def node_devices(netlist, ring_text, deck_text, stage=STAGE, node=KICK_NODE):
    """Devices of the vco_stage instance stage with a drain or source on the ring's node, each as (name,
    {terminal: deck node}, model and sizes), the deck nodes in ngspice's vector names."""
    stage_ports, stage_body = subckt(netlist, "vco_stage")
    ring_ports, ring_body = subckt(ring_text, "vco_ring")
    found = [words for words in ring_body if words[0].upper() == stage.upper()]
    ring_lines = [line.split() for line in deck_text.splitlines() if line.split()[:1] == ["Xring"]]
    if len(found) != 1 or len(ring_lines) != 1:
        raise SimulationError(f"{len(found)} instances {stage} in vco_ring and {len(ring_lines)} rings in the deck")
    in_ring = instance_nodes(found[0], stage_ports)
    on_top = instance_nodes(ring_lines[0], ring_ports)

    def deck_node(local):
        if local not in in_ring:
            return f"xring.{stage}.{local}".lower()
        outer = in_ring[local]
        if outer not in on_top:
            return f"xring.{outer}".lower()
        return on_top[outer].lower()

    devices = []
    for words in stage_body:
        if not words[0].upper().startswith("N"):
            continue
        terminals = dict(zip(("d", "g", "s", "b"), (deck_node(local.upper()) for local in words[1:5])))
        if node.lower() in (terminals["d"], terminals["s"]):
            devices.append((words[0].lower(), terminals, " ".join(words[5:])))
    if not devices:
        raise SimulationError(f"no device of {stage} has a drain or source on {node}")
    return devices


def instant_voltages(data, nodes, times):
    """Voltages of nodes at times, by node, from a transient's saved vectors; ground reads 0 V."""
    values = {}
    for node in nodes:
        if node == "0":
            values[node] = np.zeros(len(times))
            continue
        key = f"v({node})"
        if key not in data:
            raise SimulationError(f"the impulse run did not save {key}")
        values[node] = np.interp(times, data["time"], data[key])
    return values


def held_devices_body(devices, voltages):
    """Every device copied once an instant, each terminal held by a source at its voltage there, and the drain
    source's current sensed as the voltage of an output node O{instant}_{device}."""
    lines = ["Vnoise_in NOISE_IN 0 DC 0 AC 1", "Rnoise_in NOISE_IN 0 1k"]
    count = len(next(iter(voltages.values())))
    for instant in range(count):
        for name, terminals, sizes in devices:
            label = f"{instant}_{name}"
            nodes = []
            for terminal in ("d", "g", "s", "b"):
                nodes.append(f"{terminal.upper()}{label}")
                lines.append(f"V{terminal}{label} {terminal.upper()}{label} 0 {voltages[terminals[terminal]][instant]:.6f}")
            lines.append(f"N{label} {' '.join(nodes)} {sizes}")
            lines.append(f"H{label} O{label} 0 Vd{label} 1")
    return "\n".join(lines + [".op"])


def noise_commands(outputs, source, data):
    """Control lines that run .noise at each output in turn and append each spectrum to data."""
    lines = ["set appendwrite", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for index, output in enumerate(outputs):
        lines += [f"noise v({output}) {source} {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                  f"wrdata {data} onoise_spectrum"]
    return lines


def read_spectra(path, count):
    """Frequency and count onoise spectra (V/sqrt(Hz)) that noise_commands appended to one file."""
    if not path.exists():
        raise SimulationError(f"no noise output {path}")
    blocks, rows = [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "frequency":
            rows = []
            blocks.append(rows)
            continue
        if rows is None or len(words) != 2:
            raise SimulationError(f"{path}: unreadable line {line!r}")
        rows.append([float(word) for word in words])
    if len(blocks) != count:
        raise SimulationError(f"{path}: {len(blocks)} spectra, {count} expected")
    tables = [np.array(rows) for rows in blocks]
    frequency = tables[0][:, 0]
    if any(table.shape != tables[0].shape or not np.array_equal(table[:, 0], frequency) for table in tables):
        raise SimulationError(f"{path}: the spectra differ in their frequencies")
    return frequency, [table[:, 1] for table in tables]


def fitted_band(frequency, density, low, high):
    """The frequencies and densities from low to high, checked for a fit: finite, positive, four or more."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise MeasureError("frequency and density differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("a density or frequency is not finite")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 4:
        raise MeasureError(f"{inside.sum()} points between {low:.3g} and {high:.3g} Hz; four or more needed")
    f, s = frequency[inside], density[inside]
    if not np.all(s > 0):
        raise MeasureError("a noise density is not positive")
    return f, s


def white_and_flicker(frequency, density, low=FIT_LOW, high=FIT_HIGH, tolerance=FIT_TOLERANCE):
    """White level A and flicker coefficient B of a power density S(f) = A + B/f, fitted over low to high by
    least squares on the relative error, each at least 0; the fit must meet every point within tolerance."""
    f, s = fitted_band(frequency, density, low, high)
    (white, flicker), _ = nnls(np.column_stack((1 / s, 1 / (f * s))), np.ones(f.size))
    misfit = np.max(np.abs((white + flicker / f) / s - 1))
    if misfit > tolerance:
        raise MeasureError(f"white plus 1/f misses the density by {misfit:.1%} between {low:.3g} and {high:.3g} Hz")
    return float(white), float(flicker)


def white_and_flicker_with_walk(frequency, density, low, high, tolerance):
    """White level A and flicker coefficient B of S(f) = A + B/f + C/f^2, fitted as white_and_flicker does. The
    1/f^2 term takes a source whose noise falls past a corner inside the band, such as a filtered resistor, and
    is left out of what a white-plus-flicker model carries."""
    f, s = fitted_band(frequency, density, low, high)
    (white, flicker, walk), _ = nnls(np.column_stack((1 / s, 1 / (f * s), 1 / (f * f * s))), np.ones(f.size))
    misfit = np.max(np.abs((white + flicker / f + walk / f ** 2) / s - 1))
    if misfit > tolerance:
        raise MeasureError(f"white, 1/f and 1/f^2 miss the density by {misfit:.1%} between {low:.3g} and {high:.3g} Hz")
    return float(white), float(flicker)


def ring_sources(phases, values, instants, densities):
    """The ring node's white and flicker phase-noise coefficients: S_phi'(f) = white + flicker / f, one-sided,
    in rad^2/s, from the sensitivity (rad/C at phases) and each device's (A, B) at each instant (phases
    (k + 0.5) / instants of one period). The effective sensitivity of a device is the sensitivity times the
    square root of its own density at that instant."""
    at = (np.arange(instants) + 0.5) / instants
    gain = periodic_interpolation(phases, values, at)
    white = flicker = 0.0
    for device in densities.values():
        device = np.asarray(device, dtype=float)
        if device.shape != (instants, 2) or np.any(device < 0):
            raise MeasureError(f"a device's densities are not {instants} non-negative (A, B) pairs")
        white += float(np.mean(gain ** 2 * device[:, 0]))
        flicker += float(np.mean(gain * np.sqrt(device[:, 1]))) ** 2
    return white, flicker


# LOOP
# A linear phase-domain loop in time units (seconds of output timing), on the real-number model's equations:
# the pump's charge Icp*te a reference cycle into Rp with Cr and the VBIAS network, Kf of the band, and the
# bang-bang bit integrated at the tracking step into the DAC's code, through the DAC's pole, the regulator's
# response and Kreg. The bit's linearised gain is sqrt(2/pi)/sigma, with sigma the rms timing error the sampler
# sees, which the loop's own noise sets, so sigma is solved as a fixed point. The bit's own quantisation,
# (pi/2 - 1) sigma^2 of white timing noise at its input, enters the integral path as a source of its own.
TRACKING_STEP_LSB = 1 / 1024   # the integral path's step a reference cycle once locked
RATIO = 16
JITTER_LOW, JITTER_HIGH = 10e3, 100e6       # the specification's integration band
SIGMA_LOW, SIGMA_HIGH = 1e3, 2e9            # the timing error the sampler sees, from the grid's ends
GRID = np.logspace(3, np.log10(2e9), 251)   # offset frequencies, 40 a decade
SIGMA_BRACKET = (1e-15, 1e-9)


def integrated_rms(frequency, density, low, high):
    """Square root of the integral of a one-sided density over low to high, trapezoidal on a log axis between
    the grid's points; the grid must cover low to high."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("frequency and density must be two vectors of one length")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise MeasureError("a density is negative or not finite")
    if np.any(np.diff(frequency) <= 0) or not frequency[0] <= low * (1 + 1e-9) or not frequency[-1] >= high * (1 - 1e-9):
        raise MeasureError(f"the grid {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover {low:.3g} to {high:.3g} Hz")
    inside = (frequency > low) & (frequency < high)
    axis = np.concatenate(([low], frequency[inside], [high]))
    # Power-law pieces integrate far better on log axes than on linear ones.
    values = np.exp(np.interp(np.log(axis), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    values[values <= 1e-299] = 0.0
    return float(np.sqrt(np.trapezoid(values * axis, np.log(axis))))


def damping(peaking_db):
    """Damping of the second-order low-pass of this peaking, as the real-number model's regulator takes it."""
    if peaking_db <= 0.01:
        return 1 / np.sqrt(2)
    peak = 10 ** (peaking_db / 20)
    return float(np.sqrt((1 - np.sqrt(1 - 1 / peak ** 2)) / 2))


def regulator_response(frequency, bandwidth_hz, peaking_db):
    """VREG against VREF, normalised to 1 at DC: the model's second-order low-pass of this -3 dB point and
    peaking, or first order where it shows none."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    if peaking_db <= 0.01:
        return 1 / (1 + s / (2 * np.pi * bandwidth_hz))
    zeta = damping(peaking_db)
    omega = 2 * np.pi * bandwidth_hz / np.sqrt(1 - 2 * zeta ** 2 + np.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))
    return omega ** 2 / (s ** 2 + 2 * zeta * omega * s + omega ** 2)


def fine_impedance(frequency, loop):
    """VFINE against the pump's current: Cr on VFINE, Rp to VBIAS, VBIAS's source resistance and decoupling."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    bias = loop["bias_source_ohm"] / (1 + s * loop["bias_source_ohm"] * loop["bias_decap_f"])
    return 1 / (s * loop["pump_cr_f"] + 1 / (loop["pump_rp_ohm"] + bias))


def open_loop(frequency, loop, sigma):
    """Proportional and integral parts of the loop gain at frequency, the integral part's bit at rms timing
    error sigma at the sampler."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    reference = loop["reference_hz"]
    proportional = loop["kf_hz_per_v"] * loop["pump_a"] * reference * fine_impedance(frequency, loop) / (loop["f0_hz"] * s)
    bit = np.sqrt(2 / np.pi) / sigma
    slow = loop["dac"](frequency) * loop["regulator"](frequency)
    integral = loop["lsb"] * loop["step_lsb"] * bit * reference * slow / s ** 2
    return proportional, integral


def transfers(frequency, loop, sigma):
    """|transfer|^2 from each kind of source to the output's timing: 'oscillator' for what enters at the ring
    (1/(1+L)), 'sampler' for timing noise at the sampler's input (L_i/(1+L)), and 'error_oscillator' and
    'error_sampler' from the same sources to the timing error the sampler sees."""
    proportional, integral = open_loop(frequency, loop, sigma)
    total = proportional + integral
    sensitivity = 1 / (1 + total)
    bang = integral / (1 + total)
    return {"oscillator": np.abs(sensitivity) ** 2, "sampler": np.abs(bang) ** 2,
            "error_oscillator": np.abs(sensitivity) ** 2, "error_sampler": np.abs(1 - bang) ** 2,
            "jitter": np.abs(total / (1 + total)) ** 2}


def quantisation_density(sigma, reference_hz):
    """One-sided timing density at the sampler's input that stands for the bit's own quantisation: the bit's
    variance left over from its linear part, 1 - 2/pi, over its gain squared, white up to half the reference."""
    return (np.pi / 2 - 1) * sigma ** 2 / (reference_hz / 2)


def sampler_error(frequency, loop, oscillator, sampler, sigma, low=SIGMA_LOW, high=SIGMA_HIGH):
    """rms timing error the sampler sees at sigma: the oscillator's sources through 1/(1+L), its own input noise
    through 1 - L_i/(1+L), and the bit's quantisation through L_i/(1+L). oscillator and sampler are one-sided
    timing densities (s^2/Hz) on frequency; the quantisation's is white up to half the reference."""
    gains = transfers(frequency, loop, sigma)
    quantisation = np.where(frequency < loop["reference_hz"] / 2, quantisation_density(sigma, loop["reference_hz"]), 0.0)
    density = gains["error_oscillator"] * oscillator + gains["error_sampler"] * sampler + gains["sampler"] * quantisation
    return integrated_rms(frequency, density, low, high)


def solve_sigma(frequency, loop, oscillator, sampler, bracket=SIGMA_BRACKET):
    """The rms timing error at the sampler that the loop's noise sets with the bit's gain at that error."""
    def excess(log_sigma):
        sigma = np.exp(log_sigma)
        return np.log(sampler_error(frequency, loop, oscillator, sampler, sigma) / sigma)

    low, high = np.log(bracket[0]), np.log(bracket[1])
    if not excess(low) > 0 > excess(high):
        raise MeasureError(f"no fixed point of sigma between {bracket[0]:.3g} and {bracket[1]:.3g} s")
    return float(np.exp(brentq(excess, low, high, xtol=1e-6)))


def loop_figures(frequency, loop, sigma):
    """Closed-loop -3 dB bandwidth and peaking of the jitter transfer, the proportional crossover and the integral
    zero at sigma."""
    gains = transfers(frequency, loop, sigma)
    corner, peaking = bandwidth(frequency, np.sqrt(gains["jitter"]))
    crossover = loop["kf_hz_per_v"] * loop["pump_a"] * loop["pump_rp_ohm"] / (2 * np.pi * RATIO)
    zero = (loop["f0_hz"] * loop["lsb"] * loop["step_lsb"] * np.sqrt(2 / np.pi)
            / (sigma * loop["kf_hz_per_v"] * loop["pump_a"] * loop["pump_rp_ohm"]) / (2 * np.pi))
    return {"bandwidth_hz": corner, "peaking_db": peaking, "proportional_crossover_hz": crossover,
            "integral_zero_hz": zero}


def dither_density(frequency, reference_hz, lsb, dac, regulator):
    """One-sided fractional-frequency density of the first-order modulator's quantisation: 1/12 LSB^2 of white
    error over half the reference, shaped by 1 - z^-1, held a reference cycle by the DAC, then through the
    DAC's and regulator's responses (complex, normalised to 1 at DC) at lsb of frequency an LSB."""
    frequency = np.asarray(frequency, dtype=float)
    shaped = 4 * np.sin(np.pi * frequency / reference_hz) ** 2 / 12 / (reference_hz / 2)
    held = np.sinc(frequency / reference_hz) ** 2
    return lsb ** 2 * shaped * held * np.abs(dac) ** 2 * np.abs(regulator) ** 2


def timing_density(fractional, frequency):
    """One-sided timing density (s^2/Hz) of a fractional-frequency density: integrated once."""
    return np.asarray(fractional, dtype=float) / (2 * np.pi * np.asarray(frequency, dtype=float)) ** 2


# BLOCK NOISE
# .noise of each block at its operating point, each in a deck of its own. The pump's and the bias
# generator's shares on VFINE are their devices' own spectra in one deck; the pump's current noise while both
# its currents run (the detector's reset pulse, once a reference cycle) counts for the pulse's share of the cycle.
BLOCK_SWEEP = "dec 10 1k 10g"
CODE_STEP = 8              # DAC codes either side of the point for the LSB
WHITE_FM_LOW, WHITE_FM_HIGH = 10e3, 1e6     # where a block's frequency noise is fitted as white plus flicker FM
SOURCE_FIT_TOLERANCE = 0.25


def block_devices(netlist, cell, instance):
    """The noise vector names of every transistor and resistor of one cell under one instance name."""
    _, body = subckt(netlist, cell)
    names = [f"onoise_{words[0][0].lower()}.{instance.lower()}.{words[0].lower()}" for words in body
             if words[0][0].upper() in "NR"]
    if not names:
        raise SimulationError(f"no transistor or resistor in {cell}")
    return names


def noise_run(context, name, body, output, source, vectors=(), parents=()):
    """A .noise run at output from the deck's operating point: frequency, the output's density in V^2/Hz, and each
    named device vector's density."""
    text = body.rstrip() + f"\n.noise v({output}) {source} {BLOCK_SWEEP} 1\n"
    data = context.folder / f"{name}.dat"
    context.simulate(name, text, parents=parents, commands=("setplot noise1", "set wr_singlescale", "set wr_vecnames",
                                           "option numdgt=8", f"wrdata {data.name} onoise_spectrum " + " ".join(vectors)))
    found = read_data(data)
    missing = [vector for vector in ("frequency", "onoise_spectrum", *vectors) if vector not in found]
    if missing:
        raise SimulationError(f"{name}: no {', '.join(missing)} in {data}")
    return found["frequency"], found["onoise_spectrum"] ** 2, {vector: found[vector] ** 2 for vector in vectors}


def replaced(text, old, new):
    if text.count(old) != 1:
        raise SimulationError(f"{text.count(old)} lines {old!r} in a deck, one expected")
    return text.replace(old, new)


def fine_noise(context, netlist, load):
    """Density at VFINE of the bias generator's and the idle pump's devices, Rp among them, with the ring's fine
    gates as load in F: frequency, bias share, pump share and the whole."""
    body = replaced(fits.network_body("VFINE", load), ".ac dec 20 1k 10g", "")
    bias, pump = block_devices(netlist, "bias_gen", "xbias"), block_devices(netlist, "charge_pump", "xpump")
    frequency, whole, parts = noise_run(context, "noise_vfine", body, "VFINE", "Iprobe", bias + pump)
    bias_share = sum(parts[name] for name in bias)
    pump_share = sum(parts[name] for name in pump)
    if np.any(bias_share + pump_share > whole * 1.01):
        raise SimulationError("noise_vfine: the devices' shares exceed the whole")
    return frequency, bias_share, pump_share, whole


def pump_on_body(trim):
    """The pump with both currents on at the table's trim and VFINE held at VBIAS by a source, whose current is
    sensed as the voltage of SENSED."""
    return f"""
* SUPPLY AND CONTROLS
Vdd VDD 0 {{vdd}}
{pump.static("en", "EN", "{vdd}")}
{pump.trim_lines(pump.TRIM_CODES[trim])}
Vup UP 0 {{vdd}}
Vupb UPB 0 0
Vdn DN 0 {{vdd}}
Vdnb DNB 0 0

* BIAS
xbias VDD 0 EN VBIAS IBIAS0 IBIAS1 IBIAS2 IBIAS3 bias_gen
Cvbias VBIAS 0 {{1f*wires}}
Cibias0 IBIAS0 0 {{1f*wires}}
{pump.bias_loads()}

* PUMP WITH VFINE HELD AT VBIAS
Vhold HOLD VBIAS 0 AC 1
Vsense HOLD VFINE 0
xpump VDD 0 EN UP UPB DN DNB TRIM0 TRIM1 IBIAS0 HOLD VFINE charge_pump
Hsense SENSED 0 Vsense 1
"""


def pump_on_noise(context, netlist, trim):
    """The pump's own current noise into VFINE, A^2/Hz, with both its currents on."""
    names = block_devices(netlist, "charge_pump", "xpump")
    frequency, _, parts = noise_run(context, "noise_pump_on", pump_on_body(trim), "SENSED", "Vhold", names)
    return frequency, sum(parts[name] for name in names)


def dac_noise(context, code, load, trim, start):
    """Density at VREF of rivclk_tuning at the code, the ring as its resistance on VREG, from the preset's nodes."""
    body = replaced(tuning.op_body(code, load, trim, guess=start), "\n.op\n", "\nVnoise_in NOISE_IN 0 DC 0 AC 1\nRnoise_in NOISE_IN 0 1k\n")
    frequency, whole, _ = noise_run(context, "noise_vref", body, "xtuning.VREF", "Vnoise_in", parents=tuning.PARENTS)
    return frequency, whole


def regulator_noise(context, vref, load):
    """The regulator with VREF from a noiseless source and the ring's load: its own density at VREG, and VREG against
    VREF (complex, from an AC run)."""
    text = fits.regulator_body(vref, load, "reference")
    frequency, whole, _ = noise_run(context, "noise_vreg", replaced(text, ".ac dec 40 10k 1g", ""), "VREG", "Vref")
    run = context.simulate("regulator_response", replaced(text, ".ac dec 40 10k 1g", ".ac dec 40 1k 10g"),
                           vectors=("real(v(VREG))", "imag(v(VREG))"))
    response_frequency, (response,) = complex_vectors(run, ("vreg",))
    return frequency, whole, response_frequency, response


def dac_pole(context, load):
    """The DAC's VREF filter time constant from a one-unit code step, as bench blocks takes it."""
    run = context.simulate("dac_step", fits.step_body(load, fits.STEP_CODE), vectors=("v(VREF)",), stop=fits.STEP_STOP)
    return fits.rising_time(run.data["time"], run.data["v(vref)"], fits.STEP_AT, float(run.data["v(vref)"][-1]))


# SAMPLER
# The StrongARM is linearised at its balance: REF high, DIV at the point where the sampler's two input buffers
# cross, so both input devices see one voltage and the latch sits at its unstable middle. Its input-referred
# rms voltage at DIV is the output's whole noise over the DC gain from DIV, and the divided edge's slope turns
# it into time.
SAMPLER_SWEEP = (0.2, 0.5, 0.0005)
BALANCE_VOLTS = 1e-3


def sampler_body(div, analysis):
    return f"""
Vdd VDD 0 {{vdd}}
Vref REF 0 {{vdd}}
Vdiv DIV 0 DC {div:.6f} AC 1
Xdut VDD 0 REF DIV BB bb_sampler
Xload 0 VDD BB BBL INVx1_ASAP7_75t_R $ flop input of the controller
Cdiv DIV 0 {{1f*wires}}
Cbb BB 0 {{1f*wires}}
{analysis}
"""


def sampler_noise(context):
    """Input-referred rms noise of the sampler at DIV in volts, and the balance voltage of DIV."""
    low, high, step = SAMPLER_SWEEP
    run = context.simulate("sampler_balance", sampler_body(0.35, f".dc Vdiv {low} {high} {step}"),
                           vectors=("v(xdut.divb)", "v(xdut.divd)"))
    sweep = run.data.get("v-sweep")
    if sweep is None:
        raise SimulationError(f"sampler_balance: no sweep vector ({', '.join(run.data)})")
    difference = run.data["v(xdut.divb)"] - run.data["v(xdut.divd)"]
    cross = crossings(sweep, difference, 0.0, rising=False)
    if len(cross) != 1:
        raise SimulationError(f"sampler_balance: the input buffers cross {len(cross)} times over the sweep")
    balance = float(cross[0])
    point = context.simulate("sampler_point", sampler_body(balance, ".op"),
                             commands=("let latch_offset = v(xdut.outp) - v(xdut.outn)", "print latch_offset"))
    if "latch_offset" not in point.measures:
        raise SimulationError(f"sampler_point: no latch offset; see {point.log}")
    if abs(point["latch_offset"]) > BALANCE_VOLTS:
        raise SimulationError(f"the sampler's latch sits {point['latch_offset'] * 1e3:.3g} mV off balance at DIV "
                              f"{balance:.4f} V")
    frequency, whole, parts = noise_run(context, "noise_sampler", sampler_body(balance, ""), "xdut.outp,xdut.outn",
                                        "Vdiv", ("inoise_spectrum",))
    gain = np.sqrt(whole[0] / parts["inoise_spectrum"][0])
    if not np.isfinite(gain) or not gain > 0:
        raise SimulationError("the sampler shows no gain from DIV at its balance")
    return integrated_rms(frequency, whole, frequency[0], frequency[-1]) / gain, balance


# RUNS
WORKERS = 3


def impulse_run(context, band, vreg, vfine, period, nodes):
    """The kicked ring: its saved vectors, the kicks' times and charges, and the run's end."""
    times = kick_times(period)
    charges = [KICK_COULOMB] * KICKS + [2 * KICK_COULOMB] * DOUBLE_KICKS
    stop = times[-1] + KICK_SPACING * period
    body = kicked_body(context, band, vreg, vfine, period, times, charges, stop)
    run = context.simulate("impulse", body, parents=ring.PARENTS, vectors=tuple(f"v({node})" for node in nodes), stop=stop)
    return run.data, times, charges, stop


def device_noise(context, devices, voltages):
    """(A, B) of every device's drain-current density A + B/f at every instant, by device."""
    count = len(next(iter(voltages.values())))
    outputs = [f"O{instant}_{name}" for instant in range(count) for name, _, _ in devices]
    data = context.folder / "ring_devices.dat"
    data.unlink(missing_ok=True)
    context.simulate("ring_devices", held_devices_body(devices, voltages),
                     commands=noise_commands(outputs, "Vnoise_in", data.name))
    frequency, spectra = read_spectra(data, len(outputs))
    densities = {name: np.zeros((count, 2)) for name, _, _ in devices}
    for output, spectrum in zip(outputs, spectra):
        instant, name = output[1:].split("_", 1)
        try:
            densities[name][int(instant)] = white_and_flicker(frequency, spectrum ** 2)
        except MeasureError as error:
            raise SimulationError(f"device {name} at instant {instant}: {error}") from None
    return densities


def source_resistance(deck_text, name=tuning.SOURCE_LINE):
    """The ring bench's regulator source resistance, from its deck."""
    found = [line.split() for line in deck_text.splitlines() if line.split()[:1] == [name]]
    if len(found) != 1 or len(found[0]) < 4:
        raise SimulationError(f"the ring bench's deck has {len(found)} {name} lines, one expected")
    return float(found[0][3])


def edge_slope(time, wave, level):
    """Median slope in V/s of a wave's rising crossings of level."""
    edges = crossings(time, wave, level)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising edges; two or more needed")
    return float(np.median(np.interp(edges, time, np.gradient(wave, time))))


def interpolated(frequency, density, grid=GRID):
    """A density on the grid, log-log between its points; the grid must lie inside its frequencies."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"a spectrum of {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover the grid")
    if not np.all(density > 0):
        raise MeasureError("a block's noise density is not positive")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


# SPECTRA BY SOURCE
OSCILLATOR_SOURCES = ("ring", "ring_flicker", "pump", "bias", "dac", "regulator", "dither")
SAMPLER_SOURCES = ("sampler", "bang_bang")
WHITE_FM_SOURCES = ("pump", "bias", "dac", "regulator")


def closed_loop(grid, loop_values, oscillator, sampler, sigma):
    """Each source's one-sided output timing density in the closed loop: oscillator sources through 1/(1+L),
    the sampler's input noise and the bit's quantisation through L_i/(1+L)."""
    gains = transfers(grid, loop_values, sigma)
    closed = {name: gains["oscillator"] * density for name, density in oscillator.items()}
    closed["sampler"] = gains["sampler"] * sampler
    quantisation = np.where(grid < loop_values["reference_hz"] / 2,
                            quantisation_density(sigma, loop_values["reference_hz"]), 0.0)
    closed["bang_bang"] = gains["sampler"] * quantisation
    return closed


def phase_noise_dbc(timing, f0):
    """Single-sideband phase noise in dBc/Hz of a one-sided timing density at carrier f0."""
    return 10 * np.log10((2 * np.pi * f0) ** 2 * np.asarray(timing, dtype=float) / 2)


def run_name(folder):
    """The run folder under the project and the commit, for the table and the plot."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    try:
        place = folder.resolve().relative_to(ROOT)
    except ValueError:
        place = folder
    return f"{place}, commit {commit}{' with local changes' if dirty else ''}"


def write_table(path, grid, closed, free, f0, title):
    names = list(closed)
    lines = [f"# Phase noise by source at {f0 / 1e9:.4f} GHz, dBc/Hz, written by benches/noise.py (bench noise), "
             f"{title}. Estimate: simulated sensitivities and device noise, schematic.",
             "# closed loop by source, then closed loop and free running in all",
             "frequency_hz " + " ".join(names) + " closed free"]
    total = sum(closed.values())
    for index, frequency in enumerate(grid):
        row = [phase_noise_dbc(closed[name][index], f0) if closed[name][index] > 0 else -400.0 for name in names]
        row += [phase_noise_dbc(total[index], f0), phase_noise_dbc(free[index], f0)]
        lines.append(f"{frequency:.6e} " + " ".join(f"{value:.3f}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_plot(path, grid, closed, free, f0, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for name, density in closed.items():
        if np.any(density > 0):
            axis.semilogx(grid, phase_noise_dbc(np.maximum(density, 1e-300), f0), lw=1, label=name)
    axis.semilogx(grid, phase_noise_dbc(sum(closed.values()), f0), "k", lw=2, label="closed loop")
    axis.semilogx(grid, phase_noise_dbc(free, f0), "k--", lw=1, label="free running")
    axis.axvspan(JITTER_LOW, JITTER_HIGH, color="0.93", zorder=0)
    axis.set_xlim(grid[0], grid[-1])
    axis.set_ylim(-180, -40)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise estimate at {f0 / 1e9:.3f} GHz\n{title}", fontsize=8)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# BENCH
def measure(context):
    netlist = context.netlist.read_text()
    values = {}

    # 4 GHZ POINT
    # The band nearest mid-window, its code from the slow part's operating points, and the ring run there,
    # as bench loop presets them.
    chosen = loop.preset(context, table_trim)
    band, code, trim, start, state, fit = (chosen[key] for key in ("band", "code", "trim", "start", "state", "fit"))
    f0, vfine = state["hz"], start["vfine"]
    load = state["vreg"] / state["amperes"]
    probe = ring.deck_body(context, band, state["vreg"], vfine)
    vreg_source = state["vreg"] + source_resistance(probe) * state["amperes"]
    devices = node_devices(netlist, (ROOT / ring.PARENTS[0]).read_text(), probe)
    nodes = sorted(({node for _, terminals, _ in devices for node in terminals.values()} | set(PHASES) | {"diva"}) - {"0"})
    codes = (max(code - CODE_STEP, 0), min(code + CODE_STEP, 511))

    with Workers(context, WORKERS) as pool:
        impulse = pool.submit(impulse_run, band, vreg_source, vfine, 1 / f0, nodes)
        gates = pool.submit(ring.fine_capacitance, band, vreg_source, vfine, "fine_gates")
        steps = [pool.submit(tuning.slow_part, one, load, f"lsb_code{one}", trim, tuning.TUNING,
                                   tuning.PARENTS, start) for one in codes]
        reference_noise = pool.submit(dac_noise, code, load, trim, start)
        regulator_found = pool.submit(regulator_noise, start["xtuning.vref"], load)
        pole = pool.submit(dac_pole, load)
        sampler_found = pool.submit(sampler_noise)
        pump_on = pool.submit(pump_on_noise, netlist, trim)
        fine_load = gates.result()
        network = pool.submit(fits.network_fit, fine_load)
        fine = pool.submit(fine_noise, netlist, fine_load)
        pump_values = pool.submit(fits.pump_fit, fine_load)

        # IMPULSE SENSITIVITY
        data, times, charges, stop = impulse.result()
        level = state["vreg"] / 2
        series = [crossings(data["time"], data[f"v({node})"], level, rising) for node in PHASES for rising in (True, False)]
        reference = series[0]
        quiet = reference[(reference > ring.SETTLE) & (reference < times[0] - GUARD_PERIODS / f0)]
        if len(quiet) < 4:
            raise SimulationError(f"{len(quiet)} ring periods before the first kick; four or more needed")
        period = float(np.mean(np.diff(quiet[-4:])))
        found = shifts(series, reference, times, stop, period)
        phases, gains = sensitivity(found[:KICKS], KICK_COULOMB, period)
        double_phases, double_gains = sensitivity(found[KICKS:], 2 * KICK_COULOMB, period)
        linearity = linearity_error(phases, gains, double_phases, double_gains)
        if linearity > LINEARITY_LIMIT:
            raise SimulationError(f"the double kicks leave the single kicks' sensitivity by {linearity:.1%} of its "
                                  f"peak: not small signal")
        instants = quiet[-2] + (np.arange(INSTANTS) + 0.5) / INSTANTS * period
        voltages = instant_voltages(data, {node for _, terminals, _ in devices for node in terminals.values()}, instants)
        densities = pool.submit(device_noise, devices, voltages).result()

        vregs = [step.result()["vreg"] for step in steps]
        frequency_vref, vref_density = reference_noise.result()
        frequency_vreg, regulator_density, response_frequency, response = regulator_found.result()
        dac_tau = pole.result()
        sampler_volts, sampler_balance = sampler_found.result()
        frequency_on, on_density = pump_on.result()
        network_values = network.result()
        frequency_fine, bias_density, pump_density, _ = fine.result()
        pump_fitted = pump_values.result()

    # RING
    white, flicker = ring_sources(phases, gains, INSTANTS, densities)
    white, flicker = RING_NODES * white, RING_NODES * flicker
    omega = 2 * np.pi * f0

    # LOOP PARAMETERS
    magnitude = np.abs(response)
    regulator_bandwidth, regulator_peaking = bandwidth(response_frequency, magnitude)
    lsb = fit["kreg"] * (vregs[1] - vregs[0]) / (codes[1] - codes[0]) / f0
    pump_a = pump_fitted[f"pump_trim{trim}_share"] * (pump_fitted["pump_up_a"] + pump_fitted["pump_down_a"]) / 2
    loop_values = {"reference_hz": loop.REFERENCE_HZ, "f0_hz": f0, "kf_hz_per_v": fit["kf"], "pump_a": pump_a,
                   "lsb": lsb, "step_lsb": TRACKING_STEP_LSB,
                   "dac": lambda frequency: 1 / (1 + 2j * np.pi * np.asarray(frequency) * dac_tau),
                   "regulator": lambda frequency: regulator_response(frequency, regulator_bandwidth, regulator_peaking),
                   **network_values}
    duty = pump_fitted["pfd_reset_s"] * loop.REFERENCE_HZ

    # SOURCES
    # Fractional-frequency densities of the free-running oscillator, each source's own.
    grid = GRID
    fine_gain, supply_gain = (fit["kf"] / f0) ** 2, (fit["kreg"] / f0) ** 2
    on_volts = duty * interpolated(frequency_on, on_density) * np.abs(fine_impedance(grid, loop_values)) ** 2
    vref_gain = magnitude[0] ** 2 * np.abs(loop_values["regulator"](grid)) ** 2
    fractional = {"ring": np.full(grid.size, white / omega ** 2), "ring_flicker": flicker / grid / omega ** 2,
                  "pump": fine_gain * (interpolated(frequency_fine, pump_density) + on_volts),
                  "bias": fine_gain * interpolated(frequency_fine, bias_density),
                  "dac": supply_gain * interpolated(frequency_vref, vref_density) * vref_gain,
                  "regulator": supply_gain * interpolated(frequency_vreg, regulator_density),
                  "dither": dither_density(grid, loop.REFERENCE_HZ, lsb, loop_values["dac"](grid),
                                           loop_values["regulator"](grid))}
    oscillator = {name: timing_density(density, grid) for name, density in fractional.items()}
    slope = edge_slope(data["time"], data["v(diva)"], context.vdd / 2)
    sampler_seconds = sampler_volts / slope
    sampler_density = np.where(grid < loop.REFERENCE_HZ / 2, sampler_seconds ** 2 / (loop.REFERENCE_HZ / 2), 0.0)

    # CLOSED LOOP
    free = sum(oscillator.values())
    sigma = solve_sigma(grid, loop_values, free, sampler_density)
    closed = closed_loop(grid, loop_values, oscillator, sampler_density, sigma)
    shares = {name: integrated_rms(grid, density, JITTER_LOW, JITTER_HIGH) for name, density in closed.items()}

    # FIGURES
    values["rj_ps"] = 1e12 * float(np.sqrt(sum(share ** 2 for share in shares.values())))
    values.update({f"rj_{name}_ps": 1e12 * share for name, share in shares.items()})
    values["sigma_sampler_ps"] = 1e12 * sigma
    values["sampler_jitter_ps"] = 1e12 * sampler_seconds
    values.update(loop_figures(grid, loop_values, sigma))
    ring_white = white / omega ** 2
    others = {name: white_and_flicker_with_walk(grid, fractional[name], WHITE_FM_LOW, WHITE_FM_HIGH,
                                                 SOURCE_FIT_TOLERANCE)
              for name in WHITE_FM_SOURCES}
    white_all = ring_white + sum(level for level, _ in others.values())
    flicker_all = flicker / omega ** 2 + sum(level for _, level in others.values())
    values["ring_walk_s2_per_s"] = white_all / 2
    values["ring_walk_ring_s2_per_s"] = ring_white / 2
    values["flicker_corner_hz"] = flicker_all / white_all
    values["flicker_corner_ring_hz"] = flicker / white
    at = np.searchsorted(grid, 1e6)
    values["phase_noise_1mhz_dbc"] = float(np.interp(6.0, np.log10(grid[at - 1:at + 1]),
                                                     phase_noise_dbc(free[at - 1:at + 1], f0)))
    values["phase_noise_ring_1mhz_dbc"] = float(phase_noise_dbc(timing_density((white + flicker / 1e6) / omega ** 2, 1e6),
                                                                f0))
    values["phase_noise_closed_1mhz_dbc"] = float(np.interp(6.0, np.log10(grid[at - 1:at + 1]),
                                                            phase_noise_dbc(sum(closed.values())[at - 1:at + 1], f0)))

    # POINT AND PARAMETERS
    values.update({"band": band, "code": code, "trim": trim, "ghz": f0 / 1e9, "vreg_v": state["vreg"], "vfine_v": vfine,
                   "kf_ghz_per_v": fit["kf"] / 1e9, "kreg_ghz_per_v": fit["kreg"] / 1e9, "lsb_ppm": lsb * 1e6,
                   "pump_ua": pump_a * 1e6, "rp_ohm": network_values["pump_rp_ohm"],
                   "cr_pf": network_values["pump_cr_f"] * 1e12, "pfd_reset_ps": pump_fitted["pfd_reset_s"] * 1e12,
                   "dac_tau_ns": dac_tau * 1e9, "regulator_bandwidth_mhz": regulator_bandwidth / 1e6,
                   "regulator_peaking_db": regulator_peaking, "tracking_step_per_lsb": 1 / TRACKING_STEP_LSB,
                   "sampler_input_uv": sampler_volts * 1e6, "sampler_balance_v": sampler_balance,
                   "div_slope_v_per_ps": slope * 1e-12, "isf_kicks": len(found),
                   "isf_linearity_pct": 100 * linearity, "isf_rms_rad_per_fc": float(np.sqrt(np.mean(gains ** 2))) * 1e-15,
                   "isf_mean_rad_per_fc": float(np.mean(gains)) * 1e-15, "isf_ghz": 1e-9 / period,
                   "ring_devices": len(devices), "noise_instants": INSTANTS})

    title = run_name(context.folder)
    write_table(context.folder / "phase_noise.txt", grid, closed, free, f0, title)
    write_plot(context.folder / "phase_noise.png", grid, closed, free, f0, f"bench noise at {context.corner}, {title}")
    sensitivity_lines = ["# phase, rad/C, shift s, standard error s; single kicks then double kicks, written by "
                         f"benches/noise.py, {title}"]
    sensitivity_lines += [f"{phase:.5f} {gain:.6e} {shift:.6e} {error:.3e}"
                          for (phase, shift, error), gain in zip(found, np.concatenate((gains, double_gains)))]
    (context.folder / "impulse_sensitivity.txt").write_text("\n".join(sensitivity_lines) + "\n")
    return values


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
