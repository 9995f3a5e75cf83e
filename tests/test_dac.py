import numpy as np
import pytest

from benches import dac
from benches.spice import ROOT, SimulationError

LSB = 130e-6


def straight(steps=None):
    """VREF at every code on a 130 uV line from 0.2933 V, with the given codes moved by a share of an LSB."""
    vref = {code: 0.2933 + code * LSB for code in dac.ALL_CODES}
    for code, shift in (steps or {}).items():
        vref[code] += shift * LSB
    return vref


def reversed_order(vref):
    return dict(sorted(vref.items(), reverse=True))


# LINEARITY
def test_linearity_of_a_straight_line_in_either_order():
    for vref in (straight(), reversed_order(straight())):
        found = dac.linearity(vref)
        assert found["dnl_worst_lsb"] == pytest.approx(0, abs=1e-9)
        assert found["inl_worst_lsb"] == pytest.approx(0, abs=1e-9)
        assert found["monotonic"] == 1
        assert found["falling_steps"] == 0
        assert found["first_falling_code"] == -1


def test_linearity_finds_the_worst_dnl_and_inl_in_either_order():
    # Code 300 sits 0.6 LSB high: its step is +0.6 and the next one -0.6.
    for vref in (straight({300: 0.6}), reversed_order(straight({300: 0.6}))):
        found = dac.linearity(vref)
        assert abs(found["dnl_worst_lsb"]) == pytest.approx(0.6, rel=1e-6)
        assert found["dnl_worst_code"] in (300, 301)
        assert found["inl_worst_lsb"] == pytest.approx(0.6, rel=1e-6)
        assert found["inl_worst_code"] == 300
        assert found["monotonic"] == 1
    found = dac.linearity(straight({256: -0.8}))
    assert found["dnl_worst_lsb"] == pytest.approx(-0.8, rel=1e-6)
    assert found["dnl_worst_code"] == 256


@pytest.mark.parametrize("code", [1, 2, 16, 255, 256, 496, 510, 511])
def test_linearity_catches_a_step_down_anywhere(code):
    # Code 'code' lies 1.5 LSB below its line, so its own step falls by half an LSB.
    for vref in (straight({code: -1.5}), reversed_order(straight({code: -1.5}))):
        found = dac.linearity(vref)
        assert found["monotonic"] == 0
        assert found["falling_steps"] == 1
        assert found["first_falling_code"] == code


def test_linearity_catches_a_step_down_from_the_first_code():
    # Code 0 lies 1.5 LSB high, so the first step, into code 1, falls.
    for vref in (straight({0: 1.5}), reversed_order(straight({0: 1.5}))):
        found = dac.linearity(vref)
        assert found["monotonic"] == 0
        assert found["first_falling_code"] == 1


def test_linearity_catches_a_flat_step():
    vref = straight()
    vref[100] = vref[99]
    found = dac.linearity(vref)
    assert found["monotonic"] == 0
    assert found["first_falling_code"] == 100


def test_linearity_refuses_a_missing_garbled_or_falling_transfer():
    vref = straight()
    del vref[37]
    with pytest.raises(SimulationError):
        dac.linearity(vref)
    vref = straight()
    vref[512] = 0.5
    with pytest.raises(SimulationError):
        dac.linearity(vref)
    vref = straight()
    vref[200] = float("nan")
    with pytest.raises(SimulationError):
        dac.linearity(vref)
    vref = {code: 0.36 - code * LSB for code in dac.ALL_CODES}
    with pytest.raises(SimulationError):
        dac.linearity(vref)
    with pytest.raises(SimulationError):
        dac.linearity({})


# SWEEP DECK AND ITS OUTPUT
def test_sweep_commands_step_only_the_lines_that_change():
    lines = dac.sweep_commands([0, 1, 15, 16], 0.7, "out.txt")
    alters = [line for line in lines if line.startswith("alter")]
    # 0 to 1: BIN0 rises. 1 to 15: BIN1..BIN3 rise. 15 to 16: BIN0..BIN3 fall, THERM0 rises.
    assert alters == ["alter vbin0 dc = 0.7", "alter vbin1 dc = 0.7", "alter vbin2 dc = 0.7", "alter vbin3 dc = 0.7",
                      "alter vtherm0 dc = 0.7", "alter vbin0 dc = 0", "alter vbin1 dc = 0", "alter vbin2 dc = 0",
                      "alter vbin3 dc = 0"]
    assert lines.count("op") == 3
    assert sum(line.endswith(">> out.txt") for line in lines) == 4
    with pytest.raises(ValueError):
        dac.sweep_commands([], 0.7, "out.txt")


def sweep_text(codes, garble=None):
    rows = []
    for code in codes:
        values = {"code": f"{code}", "vref": f"{0.2933 + code * LSB:.9e}", "vbias": "3.46e-01",
                  "dac": "8.2e-05", "bias": "5.5e-05"}
        if garble == code:
            values["vref"] = "nan"
        rows += [f"sweep_{name} = {values[name]}" for name in dac.SWEEP_NAMES]
    return "\n".join(rows) + "\n"


def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(range(4)))
    found = dac.read_sweep(path, range(4))
    assert sorted(found) == [0, 1, 2, 3]
    assert found[3][0] == pytest.approx(0.2933 + 3 * LSB)
    assert found[2][1:] == pytest.approx((0.346, 8.2e-5, 5.5e-5))


def test_read_sweep_refuses_missing_short_garbled_or_shuffled_output(tmp_path):
    path = tmp_path / "sweep.txt"
    with pytest.raises(SimulationError):
        dac.read_sweep(path, range(4))
    path.write_text(sweep_text(range(3)))
    with pytest.raises(SimulationError):
        dac.read_sweep(path, range(4))
    path.write_text(sweep_text(range(4), garble=2))
    with pytest.raises(SimulationError):
        dac.read_sweep(path, range(4))
    path.write_text(sweep_text([0, 2, 1, 3]))
    with pytest.raises(SimulationError):
        dac.read_sweep(path, range(4))
    lines = sweep_text(range(4)).splitlines()
    lines[6], lines[7] = lines[7], lines[6]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        dac.read_sweep(path, range(4))


# UNIT SOURCES
NETLIST = """.subckt other VDD
Rtsource0 VDD X {1k*rscale}
.ends other
.subckt dac9 VDD VSS VREF
Rtsource0 VDD TSOURCE0 {192k*rscale} $ 16 LSB
Rtsource1 VDD TSOURCE1 {0.2meg*rscale}
Rtwice VDD A {1k*rscale}
Rtwice VDD B {1k*rscale}
Rplain VDD C 1k
.ends dac9
"""


def test_resistor_value_inside_the_cell_at_the_corner():
    assert dac.resistor_ohm(NETLIST, "dac9", "Rtsource0", 1.0) == pytest.approx(192e3)
    assert dac.resistor_ohm(NETLIST, "dac9", "Rtsource0", 1.2) == pytest.approx(230.4e3)
    assert dac.resistor_ohm(NETLIST, "dac9", "Rtsource1", 0.8) == pytest.approx(160e3)


def test_resistor_value_refuses_a_missing_doubled_or_unscaled_resistor():
    for name in ("Rmissing", "Rtwice", "Rplain"):
        with pytest.raises(SimulationError):
            dac.resistor_ohm(NETLIST, "dac9", name, 1.0)
    with pytest.raises(SimulationError):
        dac.resistor_ohm(NETLIST, "nocell", "Rtsource0", 1.0)


def test_unit_figures():
    current, least, most, headroom = dac.unit_figures(0.7, [0.6, 0.59], [0.37, 0.40], [200e3, 200e3])
    assert current == pytest.approx((0.1 / 200e3 + 0.11 / 200e3) / 2)
    assert least == pytest.approx(0.1)
    assert most == pytest.approx(0.11)
    assert headroom == pytest.approx(0.19)


def test_unit_figures_refuse_garbled_input():
    with pytest.raises(SimulationError):
        dac.unit_figures(0.7, [], [], [])
    with pytest.raises(SimulationError):
        dac.unit_figures(0.7, [0.6], [0.37, 0.4], [200e3])
    with pytest.raises(SimulationError):
        dac.unit_figures(0.7, [float("nan")], [0.37], [200e3])
    with pytest.raises(SimulationError):
        dac.unit_figures(0.7, [0.6], [0.37], [0.0])


# LOOP BREAKS
def test_every_dac_loop_breaks_once_in_the_cell():
    netlist = (ROOT / "analog" / "dac9.sp").read_text()
    for loop, (cell, device, node, _) in dac.LOOPS.items():
        if cell != "dac9":
            continue
        copy = dac.broken_copy(netlist, cell, device, node)
        assert copy.startswith(".subckt dac9_break ")
        assert f"Vloop_break loop_gate {node} DC 0 AC 1" in copy
    with pytest.raises(SimulationError):
        dac.broken_copy(netlist, "dac9", "Nnothing", "REF")
