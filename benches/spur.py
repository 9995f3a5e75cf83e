import numpy as np

from benches import pump, ring
from benches.spice import SimulationError

# REFERENCE SPUR
# In lock the integral path drives the sampler's mean to zero, so DIV lags REF at the detector by the sampler's
# time offset, and the proportional path holds VFINE within a millivolt of VBIAS. The detector, the pump at
# the trim of the controller's table, bias_gen, Rp, Cr and the ring's fine-tune gates run on transistors at
# that offset, and the ripple on VFINE over one reference period after two more gives each harmonic's
# amplitude A_k. Narrowband FM turns it into a spur of Kf·A_k/(2·k·f_ref) at k·f_ref from the carrier, with Kf
# of the band at the output frequency: the band's measured Kf at mid-window, in proportion to the frequency
# as the model's ring has it. The figure is the worst over the references, every band whose window holds 16
# times the reference (each at its own trim), the harmonics, and the offsets: the sampler's nominal and 2 ps
# either side for its mismatch, which is not measured yet. The pump's own up/down mismatch at each trim is in
# the transistor runs.
REFERENCES_HZ = tuple(187.5e6 + 15.625e6 * np.arange(7))      # 3.0 to 4.5 GHz in 0.25 GHz steps
RATIO = 16
OFFSET_SPREAD = 2e-12


def spur_dbc(kf, amplitude, reference, harmonic=1):
    """Sideband in dBc of a tone of amplitude volts at harmonic times the reference, through Kf in Hz/V."""
    if not (np.isfinite(kf) and kf > 0 and np.isfinite(reference) and reference > 0 and harmonic >= 1):
        raise SimulationError(f"no spur from Kf {kf:.4g} Hz/V at {reference:.4g} Hz, harmonic {harmonic}")
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise SimulationError(f"ripple amplitude {amplitude:.4g} V must be positive")
    return float(20 * np.log10(kf * amplitude / (2 * harmonic * reference)))


def worst(lines):
    """The line of the highest spur among (dBc, conditions) pairs."""
    lines = list(lines)
    if not lines:
        raise SimulationError("no spur lines")
    if not all(np.isfinite(level) for level, _ in lines):
        raise SimulationError("a spur line is not finite")
    return max(lines, key=lambda line: line[0])


def bands_at(parameters, frequency):
    """Bands whose window in the model's ring fit holds frequency in Hz."""
    bands = [band for band in ring.BANDS
             if parameters[f"ring_band{band}_ghz0"] * 1e9 <= frequency <= parameters[f"ring_band{band}_ghz2"] * 1e9]
    if not bands:
        raise SimulationError(f"no band reaches {frequency / 1e9:.4g} GHz")
    return bands


def band_kf(parameters, band, frequency):
    """Kf in Hz/V of a band at frequency in Hz, from its mid-window Kf in proportion to the frequency."""
    kf, middle = parameters[f"ring_band{band}_kf_ghz_per_v"], parameters[f"ring_band{band}_ghz1"]
    if not (kf > 0 and middle > 0):
        raise SimulationError(f"band {band}: Kf {kf:.4g} GHz/V at {middle:.4g} GHz")
    return kf * 1e9 * frequency / (middle * 1e9)


def offsets(parameters):
    nominal = parameters["sampler_offset_s"]
    return (nominal - OFFSET_SPREAD, nominal, nominal + OFFSET_SPREAD)


def runs(parameters, references=REFERENCES_HZ):
    """The (reference, trim code, offset) points to run: each reference at the trim of every band that holds
    16 times it, at each offset."""
    points = set()
    for reference in references:
        for band in bands_at(parameters, RATIO * reference):
            points |= {(reference, pump.TRIM_CODES[pump.table_trim(band)], offset) for offset in offsets(parameters)}
    return sorted(points)


def submit(pool, parameters, load, references=REFERENCES_HZ):
    """Ripple runs on the pool's workers, by point."""
    names = {point: f"spur_{point[0] / 1e6:g}_trim{point[1]}_{index}".replace(".", "p")
             for index, point in enumerate(runs(parameters, references))}
    return {point: pool.submit(pump.ripple_run, name, *point, load) for point, name in names.items()}


def spur_figures(parameters, ripples, references=REFERENCES_HZ):
    """The worst spur and its conditions from the ripple runs, each (harmonic amplitudes, CPU seconds) by point,
    the worst at the nominal offset, and the CPU of the runs."""
    lines, nominal = [], []
    for reference in references:
        frequency = RATIO * reference
        for band in bands_at(parameters, frequency):
            code = pump.TRIM_CODES[pump.table_trim(band)]
            kf = band_kf(parameters, band, frequency)
            for index, offset in enumerate(offsets(parameters)):
                if (reference, code, offset) not in ripples:
                    raise SimulationError(f"no ripple run at {reference / 1e6:g} MHz, trim {code}, {offset * 1e12:.3g} ps")
                amplitudes, _ = ripples[(reference, code, offset)]
                for harmonic, amplitude in enumerate(amplitudes, 1):
                    line = (spur_dbc(kf, amplitude, reference, harmonic),
                            {"ref_mhz": reference / 1e6, "band": band, "trim": pump.TRIM_CODES.index(code),
                             "offset_ps": offset * 1e12, "harmonic": harmonic, "ripple_uv": amplitude * 1e6,
                             "kf_ghz_per_v": kf / 1e9})
                    lines.append(line)
                    if index == 1:
                        nominal.append(line)
    level, conditions = worst(lines)
    values = {"spur_dbc": level} | {f"spur_{name}": value for name, value in conditions.items()}
    values["spur_nominal_offset_dbc"] = worst(nominal)[0]
    values["spur_runs"] = len(ripples)
    values["spur_cpu_s"] = sum(seconds for _, seconds in ripples.values())
    return values
