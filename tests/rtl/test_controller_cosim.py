import subprocess

import numpy as np
import pytest

from benches.controller import build, instance
from benches.spice import FATAL, read_data

VDD = 0.7
STOP = 140e-9
PRESET_CODE, PRESET_BAND = 300, 3
PORTS = {"THERM": 31, "BIN": 4, "BAND": 7, "TRIM": 2, "PUMP_EN": 1, "BIAS_EN": 1, "LOCK": 1, "CAL_FAIL": 1, "CODE": 9}
NODES = {port: [f"{port}{k}" for k in range(width)] for port, width in PORTS.items()}


def deck(vvp):
    nets = [node for nodes in NODES.values() for node in nodes]
    return "\n".join([
        "* controller in d_cosim",
        f".param vdd={VDD}",
        "VREF REF 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)",
        "VDIV8 DIV8 0 pulse(0 {vdd} 1.5n 20p 20p 0.98n 2n)",
        "VBB BB 0 0",
        "* RST_N low from the start for three REF falling edges, then high",
        "VRST RST_N 0 pwl(0 0 14n 0 14.02n {vdd})",
        instance(vvp, {"REFCLK": "REF", "BB": "BB", "DIV8": "DIV8", "RST_N": "RST_N"}, NODES, "vdd"),
        *[f"C{net} {net} 0 1f" for net in nets],
        ".option method=trap",
        f".tran 1p {STOP:g} 0 5p",
        ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        "wrdata controller.dat " + " ".join(f"v({net})" for net in nets),
        ".endc", ".end", ""])


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("controller")
    vvp = build(folder, PRESET_CODE, PRESET_BAND)
    (folder / "controller.sp").write_text(deck(vvp))
    done = subprocess.run(["ngspice", "-b", "controller.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not FATAL.search(log), log
    data = read_data(folder / "controller.dat")
    assert data["time"][-1] >= STOP * (1 - 1e-6)
    return data


def word(data, port, at):
    return sum(1 << k for k, net in enumerate(NODES[port])
               if np.interp(at, data["time"], data[f"v({net.lower()})"]) > VDD / 2)


def dac(data, at):
    return 16 * bin(word(data, "THERM", at)).count("1") + word(data, "BIN", at)


def test_outputs_at_the_preset_after_reset(waves):
    # REF falls at 3, 7 and 11 ns with RST_N low: the outputs hold the preset from the first fall, and
    # TRIM the band table's trim for band 3.
    at = 5e-9
    assert word(waves, "CODE", at) == PRESET_CODE
    assert word(waves, "THERM", at) == (1 << (PRESET_CODE >> 4)) - 1 and word(waves, "BIN", at) == PRESET_CODE & 15
    assert word(waves, "BAND", at) == 0b1111000
    assert word(waves, "TRIM", at) == 2
    assert [word(waves, port, at) for port in ("PUMP_EN", "BIAS_EN", "LOCK", "CAL_FAIL")] == [0, 0, 0, 0]


def test_bias_then_pump_after_the_start_slot(waves):
    # RST_N rises at 14 ns; the falling edges after it are at 15, 19, 23 ns and so on.
    assert word(waves, "BIAS_EN", 13e-9) == 0 and word(waves, "BIAS_EN", 29e-9) == 1
    assert word(waves, "PUMP_EN", 50e-9) == 0 and word(waves, "PUMP_EN", 70e-9) == 1


def test_code_holds_through_the_hold_slot(waves):
    # The start slot ends at the falling edge of 51 ns; from 55 ns, with the pump on, the code holds for
    # 12 cycles, to the first step of the 1/8-LSB walk at 103 ns.
    for at in (60e-9, 80e-9, 102e-9):
        assert word(waves, "CODE", at) == PRESET_CODE and dac(waves, at) == PRESET_CODE
    assert word(waves, "BAND", 110e-9) == 0b1111000 and word(waves, "CAL_FAIL", 110e-9) == 0


def test_code_walks_up_an_eighth_of_an_lsb_a_cycle(waves):
    # BB is held low, so the walk goes up from 103 ns: the dither first carries at the fourth step
    # (115 ns) for one cycle, and the integer code reaches the next LSB at the eighth (131 ns).
    assert dac(waves, 113e-9) == PRESET_CODE
    assert dac(waves, 117e-9) == PRESET_CODE + 1 and dac(waves, 121e-9) == PRESET_CODE
    assert word(waves, "CODE", 129e-9) == PRESET_CODE and word(waves, "CODE", 135e-9) == PRESET_CODE + 1


def test_refuses_bad_arguments(tmp_path):
    with pytest.raises(ValueError):
        build(tmp_path, 512, 3)
    with pytest.raises(ValueError):
        build(tmp_path, 300, 8)
    good = {"REFCLK": "R", "BB": "B", "DIV8": "D", "RST_N": "N"}
    with pytest.raises(ValueError):
        instance(tmp_path / "Controller.vvp", good, NODES, 0.7)
    with pytest.raises(ValueError):
        instance(tmp_path / "controller.vvp", {"REFCLK": "R", "BB": "B", "DIV8": "D"}, NODES, 0.7)
    with pytest.raises(ValueError):
        instance(tmp_path / "controller.vvp", good, {"THERM": NODES["THERM"][:30]}, 0.7)
