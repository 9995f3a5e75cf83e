from benches import fits, model, ring, tuning
from benches.spice import Context, figures

WORKERS = 3               # ngspice or model runs at once; a fault on a model row reruns this bench at every corner


def measure(context):
    parameters = fits.model_parameters(context, tuning.reach_load(context), WORKERS)
    low, high = parameters["regulator_nominal_code0_vreg_v"], parameters["regulator_nominal_code511_vreg_v"]
    vbias = parameters["bias_nominal_vbias_v"]

    # RANGE
    table = {band: (parameters[f"ring_band{band}_ghz0"], parameters[f"ring_band{band}_ghz2"]) for band in ring.BANDS}
    values = {"vreg_code0_v": low, "vreg_code511_v": high, "vbias_v": vbias,
              "vfine_ring_load_ff": parameters["vfine_ring_load_f"] * 1e15}
    for band, (slow, fast) in table.items():
        values[f"band{band}_code0_ghz"] = slow
        values[f"band{band}_code511_ghz"] = fast
    values["fmin_ghz"] = min(slow for slow, _ in table.values())
    values["fmax_ghz"] = max(fast for _, fast in table.values())
    values["overlap_pct"] = ring.least_overlap(table)

    # MODEL
    values |= model.figures_from_blocks(context.folder, parameters, WORKERS)
    return values


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
