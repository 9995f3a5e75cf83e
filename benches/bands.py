import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.interpolate import PchipInterpolator

from benches import ring, tuning
from benches.spice import Context, SimulationError, code_sweep_commands, figures, read_code_sweep

PARENTS = ("analog/rivclk_tuning.sp",)
CODES = range(512)
LINES = tuning.THERMOMETER + tuning.BINARY
GRID_POINTS = 5            # ring runs a band across the VREG window
LOAD_BAND = 4              # the ring's load on the regulator is taken at this band
# A ring run that counts too few periods is run once more this many times longer.
LONG_RUN = 3
TABLE = "bands_table.txt"
GRID = "bands_grid.txt"
PLOT = "tuning_curves.png"
SWEEP_NAMES = ("code", "vreg", "vref", "vbias")


# DAC SWEEP
def line_levels(code):
    thermometer, binary = tuning.code_lines(code)
    return dict(zip(LINES, thermometer + binary))


def sweep_body(load_ohm):
    """rivclk_tuning at code 0 with the pump idle and the ring as a resistive load on VREG."""
    load = f"Rring VREG 0 {load_ohm:.6g}" if load_ohm is not None else "* no ring load"
    return f"""
* SUPPLIES AND STATIC LINES
Vdd VDD 0 {{vdd}}
Ven EN 0 {{vdd}}
Vpump_en PUMP_EN 0 0
Vtrim0 TRIM0 0 {{vdd}}
Vtrim1 TRIM1 0 0
Vref REF 0 0
Vdiv DIV 0 0
* TUNING
xtuning VDD 0 {tuning.TUNING_PORTS} rivclk_tuning
{load}
* CODE LINES
{tuning.static_lines([False] * len(LINES), LINES)}
* Every op starts afresh and needs gmin stepping here, so the plain Newton attempt before it is skipped.
.option noopiter
.op
"""


def sweep_commands(codes, vdd, output):
    """Control lines that append the operating point at each code to output; the deck sets code 0's lines."""
    if codes[0] != 0:
        raise ValueError("the sweep starts at code 0, where the deck sets its lines")
    return code_sweep_commands(codes, line_levels, vdd, output, (("vreg", "v(vreg)"), ("vref", "v(xtuning.vref)"),
                                                                 ("vbias", "v(xtuning.vbias)")))


def read_sweep(path, codes):
    """VREG, VREF and VBIAS at each code from the sweep's output, as arrays in code order."""
    table = np.array(list(read_code_sweep(path, codes, SWEEP_NAMES).values()))
    return {name: table[:, index] for index, name in enumerate(SWEEP_NAMES[1:])}


def sweep(context, codes, load_ohm, name):
    output = context.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    context.simulate(name, sweep_body(load_ohm), parents=PARENTS,
                     commands=sweep_commands(list(codes), context.vdd, output.name))
    return read_sweep(output, codes)


# DAC MEASURES
def dac_linearity(vreg):
    """Worst DNL and INL in LSB, the code of each, and 1 when every step rises, from VREG at codes 0..N.

    The LSB is the mean step between the end codes; DNL of code k is its step from code k-1.
    """
    vreg = np.asarray(vreg, dtype=float)
    if vreg.ndim != 1 or vreg.size < 3 or not np.all(np.isfinite(vreg)):
        raise SimulationError("VREG per code is empty, short or not finite")
    lsb = (vreg[-1] - vreg[0]) / (vreg.size - 1)
    if not lsb > 0:
        raise SimulationError(f"VREG does not rise from the first code to the last: {vreg[0]:.5f} to {vreg[-1]:.5f} V")
    dnl = np.diff(vreg) / lsb - 1
    inl = (vreg - vreg[0]) / lsb - np.arange(vreg.size)
    worst_dnl, worst_inl = int(np.argmax(np.abs(dnl))), int(np.argmax(np.abs(inl)))
    return {"dnl_worst_lsb": dnl[worst_dnl], "dnl_worst_code": worst_dnl + 1,
            "inl_worst_lsb": inl[worst_inl], "inl_worst_code": worst_inl,
            "monotonic": int(np.all(np.diff(vreg) > 0))}


# BAND CURVES
def interpolate(grid, frequency, vreg):
    """Frequency at each VREG by a shape-preserving cubic through the measured points; no extrapolation."""
    grid, frequency, vreg = (np.asarray(values, dtype=float) for values in (grid, frequency, vreg))
    if grid.ndim != 1 or grid.size < 2 or grid.shape != frequency.shape:
        raise SimulationError("the VREG grid and its frequencies differ in shape or hold under two points")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(frequency))) or np.any(np.diff(grid) <= 0):
        raise SimulationError("the VREG grid must be finite and rising, with finite frequencies")
    found = PchipInterpolator(grid, frequency, extrapolate=False)(vreg)
    if not np.all(np.isfinite(found)):
        raise SimulationError(f"VREG {np.nanmin(vreg):.5f}..{np.nanmax(vreg):.5f} V leaves the grid "
                              f"{grid[0]:.5f}..{grid[-1]:.5f} V")
    return found


def band_reach(curves):
    """Lowest and highest frequency of each band over the codes."""
    if sorted(curves) != list(ring.BANDS):
        raise SimulationError(f"curves for bands {sorted(curves)}, expected {list(ring.BANDS)}")
    reach = {}
    for band, curve in curves.items():
        curve = np.asarray(curve, dtype=float)
        if curve.ndim != 1 or curve.size == 0 or not np.all(np.isfinite(curve)):
            raise SimulationError(f"band {band}: its curve is empty or not finite")
        reach[band] = (curve.min(), curve.max())
    return reach


def largest_step_ppm(curves):
    """Largest frequency step from one code to the next over every band, in ppm of the lower frequency."""
    return max(float(np.max(np.abs(np.diff(curve)) / np.minimum(curve[:-1], curve[1:]))) * 1e6
               for curve in curves.values())


def ring_point(context, band, vreg, vbias, name):
    """Ring frequency in GHz and supply current, with one longer run when the first counts too few periods."""
    try:
        return ring.frequency(context, band, vreg, vbias, name)
    except SimulationError as error:
        if "periods after start-up" not in str(error):
            raise
        print(f"{name}: {error}; run again over {LONG_RUN * ring.STOP:.3g} s as {name}_long", file=sys.stderr)
        return ring.frequency(context, band, vreg, vbias, f"{name}_long", stop=LONG_RUN * ring.STOP)


# OUTPUT
def write_table(path, vreg, curves):
    with open(path, "w") as stream:
        stream.write("band code vreg_v frequency_ghz\n")
        for band, curve in curves.items():
            for code, (volts, ghz) in enumerate(zip(vreg, curve)):
                stream.write(f"{band} {code} {volts:.7f} {ghz:.6f}\n")


def write_grid(path, grid, measured):
    with open(path, "w") as stream:
        stream.write("band vreg_v frequency_ghz current_ua\n")
        for band, points in measured.items():
            for volts, (ghz, amperes) in zip(grid, points):
                stream.write(f"{band} {volts:.7f} {ghz:.6f} {amperes * 1e6:.4f}\n")


def plot(curves, output, corner):
    """Frequency against DAC code, one curve a band, in the look of the datasheet's tuning-curve plot."""
    figure, axes = plt.subplots(figsize=(5, 3.6))
    for band, curve in curves.items():
        axes.plot(np.arange(len(curve)), curve, label=f"band {band}")
    axes.axhspan(3.0, 4.5, color="0.9", zorder=0)
    axes.set_xlim(0, 511)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring bands over every DAC code, schematic, {corner} (bench bands)", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


# BENCH
def measure(context):
    # The ring's load is taken at the middle of the unloaded window, then the sweep runs with it.
    ends = sweep(context, (0, 511), None, "bands_ends")
    middle = float(np.mean(ends["vreg"]))
    vbias = float(np.mean(ends["vbias"]))
    _, current = ring_point(context, LOAD_BAND, middle, vbias, "bands_load")
    load_ohm = middle / current
    dac = sweep(context, CODES, load_ohm, "bands_sweep")
    vreg, vbias = dac["vreg"], float(np.mean(dac["vbias"]))

    grid = np.linspace(vreg.min(), vreg.max(), GRID_POINTS)
    measured = {band: [ring_point(context, band, volts, vbias, f"bands_b{band}_v{index}")
                       for index, volts in enumerate(grid)] for band in ring.BANDS}
    curves = {band: interpolate(grid, [ghz for ghz, _ in points], vreg) for band, points in measured.items()}

    # One ring run between grid points tells how far the interpolation strays.
    check = (grid[1] + grid[2]) / 2
    check_ghz, _ = ring_point(context, LOAD_BAND, check, vbias, "bands_check")
    interpolated = interpolate(grid, [ghz for ghz, _ in measured[LOAD_BAND]], [check])[0]

    write_table(context.folder / TABLE, vreg, curves)
    write_grid(context.folder / GRID, grid, measured)
    plot(curves, context.folder / PLOT, context.corner)

    reach = band_reach(curves)
    values = {"vreg_code0_v": vreg[0], "vreg_code511_v": vreg[-1], "vbias_v": vbias,
              "vbias_spread_mv": 1e3 * float(np.ptp(dac["vbias"])),
              "load_ohm": load_ohm,
              "load_error_pct": 100 * (grid[GRID_POINTS // 2] / load_ohm / measured[LOAD_BAND][GRID_POINTS // 2][1] - 1)}
    values.update(dac_linearity(vreg))
    for band in ring.BANDS:
        values[f"band{band}_code0_ghz"] = curves[band][0]
        values[f"band{band}_code511_ghz"] = curves[band][-1]
    values["fmin_ghz"] = min(low for low, _ in reach.values())
    values["fmax_ghz"] = max(high for _, high in reach.values())
    values["overlap_pct"] = ring.least_overlap(reach)
    values["step_ppm_max"] = largest_step_ppm(curves)
    values["interpolation_error_pct"] = 100 * (interpolated / check_ghz - 1)
    return values


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
