import numpy as np

from benches import fits, model, ring, spur, tuning
from benches.spice import Context, SimulationError, Workers, figures

WORKERS = 3               # ngspice or model runs at once; a fault on a model row reruns this bench at every corner
CODES = (0, 511)          # the band end points of the range rows
TARGET_GHZ = 4.0


# RANGE ON THE WHOLE PATH
CONFIRMED_PAIRS = 2       # band pairs of least overlap in the model's ring fit that run on the whole path


def path_points(table, pairs=CONFIRMED_PAIRS):
    """The (band, end) points to run on the whole path: band 0 at code 0, the top band at code 511, and
    both ends of both bands of the pairs of least overlap in the table."""
    shares = ring.pair_overlaps(table)
    chosen = sorted(shares, key=shares.get)[:pairs]
    points = {(min(table), 0), (max(table), 1)}
    for band in chosen:
        points |= {(band, 0), (band, 1), (band + 1, 0), (band + 1, 1)}
    return sorted(points), chosen


def path_ends(pool, parameters, points):
    """Runs of the bands at chosen (band, end) points on the whole path, each giving the frequency and VREG, by point.

    Each run starts with the band's own current from the model's ring fit as the regulator's load, and
    lasts as long as the fit's frequency needs."""
    jobs = {}
    for band, end in points:
        index = 2 * end
        vreg = parameters[f"ring_vreg{index}_v"]
        load = vreg / parameters[f"ring_band{band}_amps{index}"]
        stop = ring.short_stop(parameters[f"ring_band{band}_ghz{index}"])
        jobs[(band, end)] = pool.submit(tuning.path_frequency, band, CODES[end], load,
                                        f"path_b{band}_code{CODES[end]}", tuning.TUNING, tuning.PARENTS, None, stop)
    return jobs


# FREQUENCY PER LSB
def lsb_ppm(vregs, bands, target=TARGET_GHZ):
    """Frequency step of one DAC LSB at the target, in ppm, and the band that reaches it nearest mid-window.

    vregs are the window's VREG at codes 0, 256 and 511; bands maps each band to its frequencies there. The
    band's curve is the parabola through its three points."""
    vregs = np.asarray(vregs, dtype=float)
    if vregs.shape != (3,) or not np.all(np.isfinite(vregs)) or not np.all(np.diff(vregs) > 0):
        raise SimulationError(f"the window's VREG at codes 0, 256 and 511 must rise: {vregs}")
    best = None
    for band, ghz in bands.items():
        ghz = np.asarray(ghz, dtype=float)
        if ghz.shape != (3,) or not np.all(np.isfinite(ghz)) or not np.all(np.diff(ghz) > 0):
            raise SimulationError(f"band {band}: frequencies {ghz} do not rise over the window")
        if not ghz[0] <= target <= ghz[2]:
            continue
        curve = np.polyfit(vregs, ghz, 2)
        roots = [root.real for root in np.roots(curve - np.array([0, 0, target]))
                 if abs(root.imag) < 1e-12 and vregs[0] - 1e-9 <= root.real <= vregs[2] + 1e-9]
        if len(roots) != 1:
            raise SimulationError(f"band {band}: {len(roots)} points at {target} GHz inside the window")
        distance = abs(roots[0] - vregs[1])
        if best is None or distance < best[0]:
            slope = np.polyval(np.polyder(curve), roots[0])
            best = (distance, band, 1e6 * slope * (vregs[2] - vregs[0]) / 511 / target)
    if best is None:
        raise SimulationError(f"no band reaches {target} GHz inside the window")
    return best[2], best[1]


def measure(context):
    parameters = fits.model_parameters(context, tuning.reach_load(context), WORKERS)
    low, high = parameters["regulator_nominal_code0_vreg_v"], parameters["regulator_nominal_code511_vreg_v"]
    vbias = parameters["bias_nominal_vbias_v"]

    # RANGE
    # The model's ring fit (an ideal VREG source at the window's ends) chooses the points; every figure of a
    # range row is a run on the whole path.
    fit = {band: (parameters[f"ring_band{band}_ghz0"], parameters[f"ring_band{band}_ghz2"]) for band in ring.BANDS}
    points, pairs = path_points(fit)
    # The spur's ripple runs share the workers with the range's runs on the whole path.
    with Workers(context, WORKERS) as pool:
        jobs = path_ends(pool, parameters, points)
        ripples = spur.submit(pool, parameters, parameters["vfine_ring_load_f"])
        ends = {point: (job.result()["ghz"], job.result()["vreg"]) for point, job in jobs.items()}
        ripples = {point: job.result() for point, job in ripples.items()}
    values = {"vreg_code0_v": low, "vreg_code511_v": high, "vbias_v": vbias,
              "vfine_ring_load_ff": parameters["vfine_ring_load_f"] * 1e15}
    for (band, end), (ghz, vreg) in ends.items():
        values[f"band{band}_code{CODES[end]}_ghz"] = ghz
        values[f"band{band}_code{CODES[end]}_vreg_v"] = vreg
    values["fmin_ghz"] = ends[(min(ring.BANDS), 0)][0]
    values["fmax_ghz"] = ends[(max(ring.BANDS), 1)][0]
    confirmed = ring.pair_overlaps({band: (ends[(band, 0)][0], ends[(band, 1)][0])
                               for band in sorted({band for band, _ in points})
                               if (band, 0) in ends and (band, 1) in ends})
    values["overlap_pct"] = min(confirmed[band] for band in pairs)
    values["overlap_band"] = min(pairs, key=lambda band: confirmed[band])
    values["overlap_fit_pct"] = min(ring.pair_overlaps(fit).values())
    values["path_runs"] = len(points)
    values["lsb_ppm_4ghz"], values["lsb_band_4ghz"] = lsb_ppm(
        [parameters[f"ring_vreg{index}_v"] for index in range(3)],
        {band: [parameters[f"ring_band{band}_ghz{index}"] for index in range(3)] for band in ring.BANDS})

    # REFERENCE SPUR
    values |= spur.spur_figures(parameters, ripples)

    # MODEL
    values |= model.figures_from_blocks(context.folder, parameters, context.corner, WORKERS)
    values["operating_point_fallbacks"] = tuning.fallback_count(context.folder)
    return values


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
