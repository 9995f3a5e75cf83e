import numpy as np

from benches import ring
from benches.measure import crossings, duty_cycle, quadrature_spacings
from benches.mismatch import rms_mv
from benches.spice import Context, SimulationError, Workers, figures
from benches.tuning import operating_point, ring_frequency
from benches.window import mismatched_body, ring_copies

SEEDS = range(1, 21)         # fixed
WORKERS = 3                  # ngspice runs at once, each in a folder of its own
TARGET_GHZ = 4.5
CODES = (0, 511)             # the VREG window's ends on the tuning path
MIDDLE_CODE = 256            # the band search's trial code
OUTPUTS = ("ck0", "ck90", "ck180", "ck270")
TURNS = 6                    # whole turns of the four phases after start-up
SETTLED_DEG = 0.2            # spread of one spacing over the turns of a settled run
TUNED = 0.02                 # a seed's frequency off the target by more than this is tuned again, once


def run_stop(ghz):
    """Start-up and TURNS periods, with one spare, at a ring of ghz."""
    return float(np.ceil((ring.SETTLE + (TURNS + 1.5) / (ghz * 1e9)) * 1e10) / 1e10)


# MEASUREMENT
def phase_figures(time, waves, level, start):
    """Frequency in GHz, spacings in degrees (rows of four, one a turn, rising edges then falling edges) with the
    mean of each spacing over its turns, and the duty cycles in percent of the four outputs after start. A spacing
    that moves over the turns means the run has not settled."""
    rising = [crossings(time, waves[name], level, True) for name in OUTPUTS]
    falling = [crossings(time, waves[name], level, False) for name in OUTPUTS]
    rising = [edges[edges > start] for edges in rising]
    falling = [edges[edges > start] for edges in falling]
    if any(edges.size < TURNS for edges in rising + falling):
        raise SimulationError(f"an output has fewer than {TURNS} edges after start-up")
    period = float(np.mean(np.diff(rising[0])))
    turns = [quadrature_spacings(rising, period), quadrature_spacings(falling, period)]
    spread = max(np.ptp(one, axis=0).max() for one in turns)
    if spread > SETTLED_DEG:
        raise SimulationError(f"spacings move by {spread:.3f} deg over the turns: not settled")
    duties = [duty_cycle(up, down, period) for up, down in zip(rising, falling)]
    means = np.concatenate([one.mean(axis=0) for one in turns])
    return 1e-9 / period, np.vstack(turns), means, duties


def seed_summary(spacings, duties):
    """Least and greatest spacing, and the duty cycle furthest from 50% with its sign, for one seed."""
    worst_duty = max(duties, key=lambda duty: abs(duty - 50))
    return float(np.min(spacings)), float(np.max(spacings)), float(worst_duty)


def spread_figures(seeds):
    """Figures over seeds, each {'spacings': array, 'means': the eight mean spacings, 'duties': list, 'ghz': float}:
    the extremes and their seeds, the rms of the mean spacings about 90 degrees, and the duty extremes."""
    if not seeds:
        raise SimulationError("no seed to judge")
    means = np.array([seed["means"] for seed in seeds.values()])
    low = min(seeds, key=lambda seed: np.min(seeds[seed]["spacings"]))
    high = max(seeds, key=lambda seed: np.max(seeds[seed]["spacings"]))
    duties = np.array([seed["duties"] for seed in seeds.values()])
    return {"spacing_min_deg": float(np.min(seeds[low]["spacings"])), "spacing_min_seed": low,
            "spacing_max_deg": float(np.max(seeds[high]["spacings"])), "spacing_max_seed": high,
            "spacing_sigma_deg": float(np.sqrt(np.mean((means - 90) ** 2))),
            "seeds_outside": sum(1 for seed in seeds.values()
                                 if np.min(seed["spacings"]) < 86 or np.max(seed["spacings"]) > 94),
            "duty_min_pct": float(duties.min()), "duty_max_pct": float(duties.max()),
            "seed_ghz_min": min(seed["ghz"] for seed in seeds.values()),
            "seed_ghz_max": max(seed["ghz"] for seed in seeds.values())}


# RUNS
def ring_run(context, band, vreg, vfine, name, body=None, parents=ring.PARENTS):
    """Frequency, spacings and duty cycles of the ring bench's deck (ring, buffers, serializer and divider loads);
    body, if given, rewrites the deck, and parents holds what it calls."""
    stop = run_stop(TARGET_GHZ * 0.9)
    text = ring.deck_body(context, band, vreg, vfine, stop)
    run = context.simulate(name, body(text) if body else text, parents=parents,
                           vectors=tuple(f"v({name})" for name in OUTPUTS), stop=stop)
    waves = {name: run.data[f"v({name})"] for name in OUTPUTS}
    ghz, spacings, means, duties = phase_figures(run.data["time"], waves, context.vdd / 2, ring.SETTLE)
    return {"ghz": ghz, "spacings": spacings, "means": means, "duties": duties}


def controller_band(middles, target=TARGET_GHZ):
    """The lowest band whose frequency at the trial code, from {band: GHz}, exceeds the target; the top band if
    none does."""
    fast = [band for band, ghz in middles.items() if ghz > target]
    return min(fast) if fast else max(middles)


def target_vreg(context, band, vfine, window):
    """The VREG at which the nominal ring runs at the target in one band, by secant steps from the window's ends."""
    points = [(vreg, ring_frequency(context, band, vreg, vfine, f"tune_b{band}_{index}")[0])
              for index, vreg in enumerate(window)]
    for step in range(4):
        (v1, f1), (v2, f2) = points[-2:]
        vreg = v1 + (TARGET_GHZ - f1) / (f2 - f1) * (v2 - v1)
        ghz = ring_frequency(context, band, vreg, vfine, f"tune_b{band}_step{step}",
                             stop=ring.short_stop(TARGET_GHZ))[0]
        points.append((vreg, ghz))
        if abs(ghz / TARGET_GHZ - 1) < 0.002:
            return vreg, (f2 - f1) / (v2 - v1)
    raise SimulationError(f"band {band} does not settle at {TARGET_GHZ} GHz: {points}")


def seed_run(context, netlist, seed, band, vreg, vfine, gain):
    """One seed's ring and buffer, tuned again once if the mismatch moved the frequency by over TUNED."""
    draw, path = ring_copies(context.folder, netlist, seed)
    body, parents = mismatched_body(draw.names), (*ring.PARENTS, path)
    result = ring_run(context, band, vreg, vfine, f"seed{seed}", body, parents)
    if abs(result["ghz"] / TARGET_GHZ - 1) > TUNED:
        result = ring_run(context, band, vreg + (TARGET_GHZ - result["ghz"]) / gain, vfine, f"seed{seed}_tuned", body,
                          parents)
    result["offsets"] = list(draw.offsets.values())
    return result


def measure(context):
    netlist = context.netlist.read_text()
    values = {}

    # TUNING POINT
    # VFINE rests at VBIAS. The band is the controller's: the lowest band that runs faster than the target at
    # code 256, one lower if it cannot reach the target at code 0.
    ends = [operating_point(context, code, 1e9, f"window_code{code}") for code in CODES]
    window = (ends[0]["vreg"], ends[1]["vreg"])
    vfine = ends[0]["vbias"]
    middle = operating_point(context, MIDDLE_CODE, 1e9, f"window_code{MIDDLE_CODE}")["vreg"]
    with Workers(context, WORKERS) as pool:
        futures = {band: pool.submit(ring_frequency, band, middle, vfine, f"middle_b{band}") for band in ring.BANDS}
        middles = {band: future.result()[0] for band, future in futures.items()}
    band = controller_band(middles)
    bottom = ring_frequency(context, band, window[0], vfine, f"bottom_b{band}")[0]
    if bottom > TARGET_GHZ and band > min(ring.BANDS):
        band -= 1
    vreg, gain = target_vreg(context, band, vfine, window)
    if not window[0] <= vreg <= window[1]:
        raise SimulationError(f"band {band} reaches {TARGET_GHZ} GHz at VREG {vreg:.4f} V, outside the window "
                              f"{window[0]:.4f} to {window[1]:.4f} V")
    nominal = ring_run(context, band, vreg, vfine, "nominal")
    values.update({"band": band, "vreg_v": vreg, "vreg_code0_v": window[0], "vreg_code511_v": window[1],
                   "vfine_v": vfine, "nominal_ghz": nominal["ghz"],
                   "nominal_spacing_min_deg": float(nominal["spacings"].min()),
                   "nominal_spacing_max_deg": float(nominal["spacings"].max()),
                   "nominal_duty_min_pct": min(nominal["duties"]), "nominal_duty_max_pct": max(nominal["duties"])})

    # SEEDS
    with Workers(context, WORKERS) as pool:
        futures = {seed: pool.submit(seed_run, netlist, seed, band, vreg, vfine, gain) for seed in SEEDS}
        seeds = {seed: future.result() for seed, future in futures.items()}
    for seed, result in seeds.items():
        low, high, duty = seed_summary(result["spacings"], result["duties"])
        values[f"seed{seed}_min_deg"], values[f"seed{seed}_max_deg"], values[f"seed{seed}_duty_pct"] = low, high, duty
    values.update(spread_figures(seeds))
    values["seeds"] = len(seeds)
    values["vth_sigma_mv"] = rms_mv(offset for result in seeds.values() for offset in result["offsets"])
    return values


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
