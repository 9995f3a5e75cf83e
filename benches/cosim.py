import subprocess
from pathlib import Path

from benches.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/thermometer.sv", "rtl/integrator.sv", "rtl/integral_top.sv")
TOP = "integral_top"

EDGE = "20p"         # rise and fall of every logic line
INPUT_DELAY = "1p"   # adc_bridge and d_cosim delays; XSPICE defaults are 1 ns


def build(folder, preset_code, preset_band, gear=2):
    """Compile the integral path for one preset into folder and return the .vvp file."""
    if not (0 <= preset_code <= 511 and 0 <= preset_band <= 7 and 0 <= gear <= 3):
        raise ValueError(f"preset code {preset_code}, band {preset_band} or gear {gear} out of range")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice lowers the case of sim_args, so the name is lower case and the file stays in the run folder.
    vvp = folder / f"integral_c{preset_code}_b{preset_band}_g{gear}.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(vvp),
               f"-P{TOP}.PRESET_CODE={preset_code}", f"-P{TOP}.PRESET_BAND={preset_band}", f"-P{TOP}.GEAR={gear}"]
    command += [str(ROOT / source) for source in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not vvp.exists():
        raise SimulationError(f"iverilog failed for {vvp.name}: {done.stderr.strip()}")
    return vvp


def instance(vvp, ref_node, bb_node, therm_nodes, bin_nodes, band_nodes, vdd, rst_node=None, code_nodes=None,
             name="integral"):
    """SPICE lines that run the integral path on analog nets: bridges in, d_cosim, bridges out.

    Node lists are indexed by bit (therm_nodes[0] is THERM0). vdd is a number or a parameter name.
    A given rst_node must start high and fall after time 0. Without one, a reset pulse from 2 ps to 100 ps
    is added, so the outputs hold the preset from 3 ps on and the logic runs from the second REF falling edge.
    """
    for label, nodes, width in (("THERM", therm_nodes, 31), ("BIN", bin_nodes, 4), ("BAND", band_nodes, 7),
                                ("CODE", code_nodes or [None] * 9, 9)):
        if len(nodes) != width:
            raise ValueError(f"{label} needs {width} nodes, got {len(nodes)}")
    vvp = Path(vvp)
    if vvp.name != vvp.name.lower():
        raise ValueError(f"{vvp.name}: ngspice lowers the case of sim_args, so the name must be lower case")

    high = f"{{{vdd}}}" if isinstance(vdd, str) else f"{vdd:g}"
    half = f"{{{vdd}/2}}" if isinstance(vdd, str) else f"{vdd / 2:g}"

    def digital(label, width):
        return [f"{name}_{label}{k}" for k in range(width)]

    # Icarus ports are ordered inputs then outputs, each vector most significant bit first.
    inputs = [f"{name}_ref", f"{name}_bb", f"{name}_rst_n"]
    outputs = {"therm": digital("therm", 31), "bin": digital("bin", 4), "band": digital("band", 7),
               "code": digital("code", 9)}
    ordered = [node for label in ("therm", "bin", "band", "code") for node in reversed(outputs[label])]

    lines = ["* INTEGRAL PATH LOGIC"]
    if not rst_node:
        # Icarus starts every input at 0 before its processes wait on them, so a reset held low from
        # time 0 is never seen: RST_N must fall after the start.
        rst_node = f"{name}_reset"
        lines.append(f"V{name}_reset {rst_node} 0 pwl(0 {high} 1p {high} 2p 0 100p 0 101p {high})")
    lines += [
        f"a{name}_in [{ref_node} {bb_node} {rst_node}] [{' '.join(inputs)}] {name}_adc",
        f"a{name} [{' '.join(inputs)}] [{' '.join(ordered)}] {name}_logic",
        f"a{name}_out [{' '.join(outputs['therm'] + outputs['bin'] + outputs['band'])}]"
        f" [{' '.join(list(therm_nodes) + list(bin_nodes) + list(band_nodes))}] {name}_dac",
    ]
    if code_nodes:
        lines.append(f"a{name}_code [{' '.join(outputs['code'])}] [{' '.join(code_nodes)}] {name}_dac")
    lines += [
        f".model {name}_adc adc_bridge in_low={half} in_high={half} rise_delay={INPUT_DELAY} fall_delay={INPUT_DELAY}",
        f".model {name}_dac dac_bridge out_low=0 out_high={high} out_undef={half} t_rise={EDGE} t_fall={EDGE}",
        f'.model {name}_logic d_cosim simulation="ivlng" sim_args=["./{vvp.name}"] delay={INPUT_DELAY}',
    ]
    return "\n".join(lines)
