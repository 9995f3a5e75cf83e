import subprocess
from pathlib import Path

from benches.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/thermometer.sv", "rtl/integrator.sv", "rtl/freq_count.sv", "rtl/band_search.sv", "rtl/lock_detect.sv",
           "rtl/ref_watchdog.sv", "rtl/regs.sv", "rtl/sequencer.sv", "rtl/rivclk_ctrl.sv")
PRESET_TOP = "benches/preset_top.sv"
TOP = "preset_top"

# preset_top's ports in d_cosim order: inputs, then outputs, each vector most significant bit first.
INPUTS = ("REFCLK", "BB", "DIV8", "RST_N")
OUTPUTS = (("THERM", 31), ("BIN", 4), ("BAND", 7), ("TRIM", 2), ("PUMP_EN", 1), ("BIAS_EN", 1), ("LOCK", 1),
           ("CAL_FAIL", 1), ("CODE", 9), ("HELD", 1))

EDGE = "20p"         # rise and fall of every logic line
INPUT_DELAY = "1p"   # adc_bridge delay; XSPICE defaults are 1 ns
LOGIC_DELAY = "100p"  # d_cosim delay


def build(folder, preset_code, preset_band):
    """Compile rivclk_ctrl in preset_top for one preset into folder and return the .vvp file."""
    if not (0 <= preset_code <= 511 and 0 <= preset_band <= 7):
        raise ValueError(f"preset code {preset_code} or band {preset_band} out of range")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice lowers the case of sim_args, so the name is lower case and the file stays in the run folder.
    vvp = folder / f"controller_c{preset_code}_b{preset_band}.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(vvp),
               f"-P{TOP}.PRESET_CODE={preset_code}", f"-P{TOP}.PRESET_BAND={preset_band}"]
    command += [str(ROOT / source) for source in SOURCES + (PRESET_TOP,)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not vvp.exists():
        raise SimulationError(f"iverilog failed for {vvp.name}: {done.stderr.strip()}")
    return vvp


def instance(vvp, inputs, outputs, vdd, name="controller", digital=()):
    """SPICE lines that run preset_top on analog nets: bridges in, d_cosim, bridges out.

    inputs maps REFCLK, BB, DIV8 and RST_N to nodes. outputs maps each output port to a list of nodes
    indexed by bit (outputs["THERM"][0] is THERM0); a port left out is not bridged. vdd is a number or a
    parameter name. RST_N must be low at the start for three REFCLK falling edges, then high.
    digital names the inputs whose nodes are already digital (an XSPICE model's output), which reach
    d_cosim without a bridge.
    """
    if set(inputs) != set(INPUTS):
        raise ValueError(f"inputs must be {', '.join(INPUTS)}, got {', '.join(inputs)}")
    if not set(digital) <= set(INPUTS) or len(set(digital)) == len(INPUTS):
        raise ValueError(f"digital inputs must be some of {', '.join(INPUTS)}, got {', '.join(digital)}")
    widths = dict(OUTPUTS)
    for port, nodes in outputs.items():
        if port not in widths or len(nodes) != widths[port]:
            raise ValueError(f"{port} needs {widths.get(port, 'no')} nodes, got {len(nodes)}")
    vvp = Path(vvp)
    if vvp.name != vvp.name.lower():
        raise ValueError(f"{vvp.name}: ngspice lowers the case of sim_args, so the name must be lower case")

    high = f"{{{vdd}}}" if isinstance(vdd, str) else f"{vdd:g}"
    half = f"{{{vdd}/2}}" if isinstance(vdd, str) else f"{vdd / 2:g}"

    bridged_in = [port for port in INPUTS if port not in digital]
    digital_in = {port: inputs[port] if port in digital else f"{name}_{port.lower()}" for port in INPUTS}
    digital_out = {port: [f"{name}_{port.lower()}{k}" for k in range(width)] for port, width in OUTPUTS}
    ordered = [node for port, _ in OUTPUTS for node in reversed(digital_out[port])]
    bridged = [port for port, _ in OUTPUTS if port in outputs]

    lines = [
        "* CONTROLLER LOGIC",
        f"a{name}_in [{' '.join(inputs[port] for port in bridged_in)}] [{' '.join(digital_in[port] for port in bridged_in)}]"
        f" {name}_adc",
        f"a{name} [{' '.join(digital_in[port] for port in INPUTS)}] [{' '.join(ordered)}] {name}_logic",
    ]
    if bridged:
        lines.append(f"a{name}_out [{' '.join(node for port in bridged for node in digital_out[port])}]"
                     f" [{' '.join(node for port in bridged for node in outputs[port])}] {name}_dac")
    lines += [
        f".model {name}_adc adc_bridge in_low={half} in_high={half} rise_delay={INPUT_DELAY} fall_delay={INPUT_DELAY}",
        f".model {name}_dac dac_bridge out_low=0 out_high={high} out_undef={half} t_rise={EDGE} t_fall={EDGE}",
        f'.model {name}_logic d_cosim simulation="ivlng" sim_args=["./{vvp.name}"] delay={LOGIC_DELAY}',
    ]
    return "\n".join(lines)
