import math

from benches.spice import Context, SimulationError, figures

THERMOMETER = [f"THERM{unit}" for unit in range(31)]
BINARY = [f"BIN{bit}" for bit in range(4)]
CODES = (0, 15, 16, 255, 256, 511)


def code_lines(code):
    """Thermometer and binary line levels for a 9-bit code."""
    if not 0 <= code <= 511:
        raise ValueError(f"code {code} outside 0..511")
    return [unit < code // 16 for unit in range(31)], [bool(code >> bit & 1) for bit in range(4)]


def body(code):
    """Bias generator, DAC and its regulator input load at one static code."""
    thermometer, binary = code_lines(code)
    # Each control line is a static level through a gate's output resistance.
    lines = "\n".join(f"V{name.lower()} {name}S 0 {'{vdd}' if level else 0}\nR{name.lower()} {name}S {name} 1k"
                      for name, level in zip(THERMOMETER + BINARY, thermometer + binary))
    return f"""
* SUPPLIES
Vdd VDD 0 {{vdd}}
Vdac VDDA 0 {{vdd}}

* BIAS
xbias VDD 0 VDD VBIAS IBIAS0 IBIAS1 IBIAS2 IBIAS3 bias_gen
Nload0 IBIAS0 IBIAS0 VDD VDD pmos_lvt l=20n nfin=2 $ other consumers
Nload2 IBIAS2 IBIAS2 VDD VDD pmos_lvt l=20n nfin=2 $ other consumers
Nload3 IBIAS3 IBIAS3 VDD VDD pmos_lvt l=20n nfin=2 $ other consumers
Cibias IBIAS1 0 {{1f*wires}}

* CODE LINES
{lines}

* DAC
xdac VDDA 0 IBIAS1 {' '.join(THERMOMETER)} {' '.join(BINARY)} VREF dac9
Cvref VREF 0 {{1f*wires}}
.op
"""


def transfer(vref):
    """LSB in V from the end points, and the worst DNL in LSB of the major carries 15-16 and 255-256, from {code: VREF}."""
    if not all(math.isfinite(vref[code]) for code in CODES):
        raise SimulationError("a VREF is not finite")
    lsb = (vref[511] - vref[0]) / 511
    if lsb <= 0:
        raise SimulationError(f"DAC transfer does not rise: {vref[0]:.4f} V at code 0, {vref[511]:.4f} V at 511")
    return lsb, max(abs((vref[16] - vref[15]) / lsb - 1), abs((vref[256] - vref[255]) / lsb - 1))


def measure(context):
    vref = {}
    power = {}
    for code in CODES:
        run = context.simulate(f"dac_code{code}", body(code),
                               commands=("let vref_op = v(VREF)", "print vref_op",
                                         "let dac_current = -i(Vdac)", "print dac_current"))
        for key in ("vref_op", "dac_current"):
            if key not in run.measures:
                raise SimulationError(f"dac_code{code}: {key} not printed")
        vref[code] = run["vref_op"]
        power[code] = run["dac_current"] * context.vdd

    lsb, dnl = transfer(vref)
    return {
        "vref_code0_v": vref[0],
        "vref_code256_v": vref[256],
        "vref_code511_v": vref[511],
        "dac_lsb_uv": lsb * 1e6,
        "dnl_major_lsb": dnl,
        "dac_power_uw": max(power.values()) * 1e6,
    }


def main():
    figures(measure(Context.from_environment()))


if __name__ == "__main__":
    main()
