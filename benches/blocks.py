from benches import loop, ring
from benches.spice import Context, figures


def band_table(context, low, high, vbias):
    """Frequency in GHz of every band at the VREG of code 0 and of code 511, with VFINE at VBIAS."""
    return {band: tuple(ring.frequency(context, band, vreg, vbias, f"range_b{band}_{label}")[0]
                        for vreg, label in ((low, "code0"), (high, "code511")))
            for band in ring.BANDS}


def measure(context):
    (low, high), vbias = loop.vreg_reach(context)
    table = band_table(context, low, high, vbias)
    values = {"vreg_code0_v": low, "vreg_code511_v": high, "vbias_v": vbias}
    for band, (slow, fast) in table.items():
        values[f"band{band}_code0_ghz"] = slow
        values[f"band{band}_code511_ghz"] = fast
    values["fmin_ghz"] = min(slow for slow, _ in table.values())
    values["fmax_ghz"] = max(fast for _, fast in table.values())
    values["overlap_pct"] = ring.least_overlap(table)
    return values


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
