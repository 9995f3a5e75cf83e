import subprocess

import numpy as np
import pytest

from benches.cosim import build, instance
from benches.spice import FATAL, read_data

VDD = 0.7
STOP = 60e-9
FIRST_FALL = 3.01e-9  # REF falling edges at the middle of the 20 ps ramp
THERM = [f"THERM{k}" for k in range(31)]
BIN = [f"BIN{k}" for k in range(4)]
BAND = [f"B{k}" for k in range(7)]
CODE = [f"CODE{k}" for k in range(9)]


def deck(vvp):
    nets = THERM + BIN + BAND + CODE
    return "\n".join([
        "* integral path in d_cosim",
        f".param vdd={VDD}",
        "VREFSRC refsrc 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)",
        "RREF refsrc REF 1k",
        "CREF REF 0 1f",
        "* BB low for ten cycles, then high",
        "VBBSRC bbsrc 0 pwl(0 0 41.2n 0 41.22n {vdd})",
        "RBB bbsrc BB 1k",
        "CBB BB 0 1f",
        instance(vvp, "REF", "BB", THERM, BIN, BAND, "vdd", code_nodes=CODE),
        *[f"C{net} {net} 0 1f" for net in nets],
        ".option method=trap",
        f".tran 1p {STOP:g} 0 2p",
        ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        "wrdata cosim.dat " + " ".join(f"v({net})" for net in ["REF"] + nets),
        ".endc", ".end", ""])


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    vvp = build(folder, 300, 3, gear=0)
    (folder / "cosim.sp").write_text(deck(vvp))
    done = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not FATAL.search(log), log
    data = read_data(folder / "cosim.dat")
    assert data["time"][-1] >= STOP * (1 - 1e-6)
    return data


def word(data, nets, at):
    return sum(1 << k for k, net in enumerate(nets) if np.interp(at, data["time"], data[f"v({net.lower()})"]) > VDD / 2)


def test_code_steps_one_lsb_a_cycle_by_bb(waves):
    # Reset holds through the first two falling edges, then BB = 0 steps up and BB = 1 steps down.
    expected = [300, 300] + [301 + n for n in range(8)] + [307 - n for n in range(5)]
    for cycle, code in enumerate(expected):
        at = FIRST_FALL + 4e-9 * cycle + 0.5e-9
        therm = word(waves, THERM, at)
        assert word(waves, CODE, at) == code, f"cycle {cycle}"
        assert therm == (1 << (code >> 4)) - 1 and word(waves, BIN, at) == code & 15, f"cycle {cycle}"


def test_band_lines_follow_preset(waves):
    assert word(waves, BAND, 10e-9) == 0b1111000


def test_outputs_hold_between_falling_edges(waves):
    for cycle in range(12):
        fall = FIRST_FALL + 4e-9 * cycle
        assert word(waves, BIN, fall + 0.1e-9) == word(waves, BIN, fall + 3.9e-9)


def test_refuses_bad_arguments(tmp_path):
    with pytest.raises(ValueError):
        build(tmp_path, 512, 3)
    with pytest.raises(ValueError):
        build(tmp_path, 300, 8)
    with pytest.raises(ValueError):
        instance(tmp_path / "Integral.vvp", "REF", "BB", THERM, BIN, BAND, 0.7)
    with pytest.raises(ValueError):
        instance(tmp_path / "integral.vvp", "REF", "BB", THERM[:30], BIN, BAND, 0.7)
