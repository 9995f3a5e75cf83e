import re

import numpy as np
import pytest

from benches import loop, plots, tuning
from benches.measure import MeasureError
from benches.spice import SimulationError

RAW = """Title: * ring
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(p0)\tvoltage
\t2\ti(vreg)\tcurrent
\t3\tv(xring.xs0.fp)\tvoltage
Values:
 0\t0.000000e+00
\t1.0e-01
\t-2.0e-04
\t3.0e-01
 1\t6.000000e-09
\t5.5e-01
\t-3.0e-04
\t2.5e-01
"""


# RING STATE
def test_last_point_reads_the_last_instant_and_voltages_only(tmp_path):
    path = tmp_path / "ring.raw"
    path.write_text(RAW)
    instant, nodes = loop.last_point(path)
    assert instant == pytest.approx(6e-9)
    assert nodes == {"p0": pytest.approx(0.55), "xring.xs0.fp": pytest.approx(0.25)}


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    lambda text: text.replace("\t2.5e-01\n", ""),
    lambda text: text.replace("5.5e-01", "five"),
    lambda text: text.replace("Values:\n", ""),
    lambda text: text.replace(" 1\t6.000000e-09", " 0\t6.000000e-09"),
])
def test_last_point_refuses_a_garbled_file(tmp_path, garble):
    path = tmp_path / "ring.raw"
    path.write_text(garble(RAW))
    with pytest.raises(SimulationError):
        loop.last_point(path)


def test_raw_point_reads_the_first_instant(tmp_path):
    path = tmp_path / "ring.raw"
    path.write_text(RAW)
    instant, nodes = loop.raw_point(path, 0)
    assert instant == 0.0
    assert nodes == {"p0": pytest.approx(0.1), "xring.xs0.fp": pytest.approx(0.3)}


def test_raw_point_refuses_a_misnumbered_first_point(tmp_path):
    path = tmp_path / "ring.raw"
    path.write_text(RAW.replace(" 0\t0.000000e+00", " 1\t0.000000e+00"))
    with pytest.raises(SimulationError):
        loop.raw_point(path, 0)


def test_stop_time_reads_the_stop_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small; time = 4.52355e-07, "
                   "timestep = 2.5e-23: cause unrecorded.\n")
    assert loop.stop_time(log) == pytest.approx(452.355e-9)


def test_stop_time_is_none_for_a_run_that_did_not_stop_or_a_missing_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 12.5\n")
    assert loop.stop_time(log) is None
    assert loop.stop_time(tmp_path / "none.log") is None


def test_last_point_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        loop.last_point(tmp_path / "none.raw")


def ring_nodes():
    nodes = {f"p{phase}": 0.1 * phase for phase in range(8)}
    nodes |= {"xring.xs0.fp": 0.2, "xring.xs0.s0p": 0.3, "xbuffer.avg0": 0.4, "ck90": 0.5, "ckdiv": 0.6,
              "vreg": 0.55, "vfine": 0.35, "b0": 0.7, "diva": 0.1, "xdiv0.n_a_3": 0.7}
    return nodes


def test_clock_nodes_map_into_the_loop_hierarchy():
    mapped = loop.clock_nodes(ring_nodes(), "xanalog.xclock.")
    assert mapped["xanalog.xclock.p3"] == pytest.approx(0.3)
    assert mapped["xanalog.xclock.xring.xs0.fp"] == pytest.approx(0.2)
    assert mapped["xanalog.xclock.xbuffer.avg0"] == pytest.approx(0.4)
    assert mapped["xanalog.xclock.ckdiv"] == pytest.approx(0.6)
    assert mapped["ck90"] == pytest.approx(0.5)
    # Supplies, band lines and the bench's own loads are not the ring's.
    assert not any(node.endswith(("vreg", "vfine", "b0", "diva")) or "xdiv0" in node for node in mapped)


@pytest.mark.parametrize("missing", ["p5", "xring.xs0.fp", "xring.xs0.s0p"])
def test_clock_nodes_refuse_a_state_without_ring_nodes(missing):
    nodes = ring_nodes()
    del nodes[missing]
    with pytest.raises(SimulationError):
        loop.clock_nodes(nodes, "xanalog.xclock.")


# CODE SEARCH
def fake_slow_part(curve):
    calls = []

    def slow_part(context, code, load_ohm, name, trim=1):
        calls.append(code)
        return {"vreg": curve(code), "vfine": 0.35}
    return slow_part, calls


def test_choose_code_finds_the_nearest_code_on_a_bent_curve(monkeypatch):
    # A bent transfer: the straight line between the end codes is 6 mV off in the middle.
    def curve(code):
        return 0.46 + 0.1 * code / 511 + 0.024 * (code / 511) * (1 - code / 511)
    slow_part, calls = fake_slow_part(curve)
    monkeypatch.setattr(loop, "slow_part", slow_part)
    target = curve(300) + 0.00004
    code, point, low, high = loop.choose_code(None, target, 500.0, 1)
    assert code == 300 and point["vreg"] == pytest.approx(curve(300))
    assert (low, high) == (pytest.approx(0.46), pytest.approx(0.56))
    assert len(calls) <= 2 + loop.CODE_STEPS


def test_choose_code_refuses_a_vreg_out_of_reach(monkeypatch):
    slow_part, _ = fake_slow_part(lambda code: 0.46 + 0.1 * code / 511)
    monkeypatch.setattr(loop, "slow_part", slow_part)
    with pytest.raises(SimulationError):
        loop.choose_code(None, 0.57, 500.0, 1)
    with pytest.raises(SimulationError):
        loop.choose_code(None, 0.45, 500.0, 1)


# SETTLING RUN CRITERIA
def test_sampled_reads_levels_at_instants():
    time = np.linspace(0, 10, 101)
    square = np.where((time % 4) < 2, 0.7, 0.0)
    assert list(loop.sampled(time, square, [1.0, 3.0, 5.0, 7.05], 0.35)) == [1, 0, 1, 0]


@pytest.mark.parametrize("instants", [[11.0], [-1.0], [], [np.nan]])
def test_sampled_refuses_instants_outside_or_garbled(instants):
    time = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError):
        loop.sampled(time, np.zeros(101), instants, 0.35)


def test_sampled_refuses_a_garbled_record():
    time = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError):
        loop.sampled(time, np.zeros(100), [1.0], 0.35)
    with pytest.raises(MeasureError):
        loop.sampled(time[::-1], np.zeros(101), [1.0], 0.35)


def test_sign_changes_count_only_the_last_window():
    bits = [1, 0, 1, 0] + [1] * 6 + [0, 0, 1]
    assert loop.sign_changes(bits, 5) == 2
    assert loop.sign_changes(bits, 13) == 6
    assert loop.sign_changes([0] * 8, 8) == 0


def test_sign_changes_refuse_short_or_garbled_bits():
    with pytest.raises(MeasureError):
        loop.sign_changes([0, 1], 3)
    with pytest.raises(MeasureError):
        loop.sign_changes([0, 2, 1], 3)


def test_held_since_finds_the_last_rise():
    assert loop.held_since([0, 0, 1, 1, 0, 1, 1, 1]) == 5
    assert loop.held_since([1, 1, 1]) == 0
    assert loop.held_since([1, 1, 0]) is None


def test_held_since_refuses_garbled_flags():
    with pytest.raises(MeasureError):
        loop.held_since([])
    with pytest.raises(MeasureError):
        loop.held_since([0, 0.5, 1])


# TRIM TABLE
def regs(table):
    return f"module regs;\n  // BAND TO TRIM TABLE\n  localparam logic [15:0] TRIM_TABLE = {{{table}}};\nendmodule\n"


def test_table_trim_reads_band_seven_first(tmp_path):
    source = tmp_path / "regs.sv"
    source.write_text(regs("2'd3, 2'd2, 2'b01, 2'd0, 2'd0, 2'd1, 2'd2, 2'd3"))
    assert [loop.table_trim(band, source) for band in range(8)] == [3, 2, 1, 0, 0, 1, 2, 3]
    source.write_text(regs("2'd0, 2'd1, 2'd1, 2'd1, 2'd2, 2'd2, 2'd3, 2'd3"))
    assert loop.table_trim(0, source) == 3 and loop.table_trim(7, source) == 0


def test_table_trim_reads_the_controllers_table():
    assert loop.table_trim(4) in range(4)


@pytest.mark.parametrize("text", [
    regs("2'd1, 2'd1, 2'd1"),
    regs("2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd4"),
    regs("2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1, TRIM"),
    "module regs;\nendmodule\n",
    regs("2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1") * 2,
])
def test_table_trim_refuses_a_garbled_table(tmp_path, text):
    source = tmp_path / "regs.sv"
    source.write_text(text)
    with pytest.raises(SimulationError):
        loop.table_trim(3, source)


def test_table_trim_refuses_a_band_out_of_range_or_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        loop.table_trim(8)
    with pytest.raises(OSError):
        loop.table_trim(3, tmp_path / "none.sv")


# SIMULATOR COST
def test_simulator_cost_sums_every_run_cost(tmp_path):
    (tmp_path / "a.cost").write_text("cpu_seconds = 1.5\nwall_seconds = 2\n")
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "b.cost").write_text("cpu_seconds = 0.25\nwall_seconds = 0.3\n")
    (tmp_path / "c.log").write_text("Total analysis time (seconds) = 7\n")
    (tmp_path / "command.log").write_text("preset_band = 4\n")
    assert loop.simulator_cost(tmp_path) == (pytest.approx(1.75), 2)


def test_simulator_cost_refuses_a_folder_without_runs(tmp_path):
    with pytest.raises(SimulationError):
        loop.simulator_cost(tmp_path)


# SETTLING RUN LENGTH
def parameters(path):
    text = (loop.TRIM_TABLE.parent.parent / path).read_text()
    return {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}


def test_settling_run_covers_the_latest_preset_lock_and_its_hold():
    assert loop.LOCK_LATEST == 462
    assert loop.SETTLING_CYCLES == 2 + 8 + 462 + 1 + 32


def test_settling_run_length_follows_the_controllers_parameters():
    control, wrapper = parameters("rtl/rivclk_ctrl.sv"), parameters("benches/preset_top.sv")
    assert loop.PRESET_START_CYCLES == wrapper["START_CYCLES"]
    assert wrapper["HOLD_CYCLES"] == loop.LOCK_HOLD + 1
    assert loop.HOLD_CYCLES == control["APPROACH_CYCLES"]
    assert loop.GEAR_MEDIUM_LIMIT == control["GEAR_MEDIUM_LIMIT"]
    assert loop.DETECTOR_CYCLES == control["DETECT_CYCLES"]


# LOCK TRANSIENT PLOT
def phase_table(path, cycles):
    np.savetxt(path, np.column_stack([np.arange(cycles), np.linspace(400, 0, cycles)]))
    return path


def test_lock_transient_draws_the_controls_panel(tmp_path):
    settling, transistor = phase_table(tmp_path / "s.txt", 40), phase_table(tmp_path / "t.txt", 20)
    controls = tmp_path / "c.txt"
    np.savetxt(controls, np.column_stack([np.arange(40), np.full(40, 277), np.arange(40) % 2, np.arange(40) > 30]),
               fmt="%d")
    plots.lock_transient(settling, transistor, tmp_path / "none.txt", tmp_path / "plot.png", "tt", controls)
    assert (tmp_path / "plot.png").stat().st_size > 0


def test_lock_transient_draws_without_a_settling_run(tmp_path):
    transistor, model = phase_table(tmp_path / "t.txt", 20), phase_table(tmp_path / "m.txt", 20)
    plots.lock_transient(tmp_path / "none.txt", transistor, model, tmp_path / "plot.png", "tt")
    assert (tmp_path / "plot.png").stat().st_size > 0


def test_lock_transient_refuses_a_missing_transistor_run(tmp_path):
    with pytest.raises(OSError):
        plots.lock_transient(tmp_path / "none.txt", tmp_path / "none.txt", tmp_path / "none.txt",
                             tmp_path / "plot.png", "tt")


def test_lock_transient_refuses_garbled_controls(tmp_path):
    settling, transistor = phase_table(tmp_path / "s.txt", 40), phase_table(tmp_path / "t.txt", 20)
    controls = tmp_path / "c.txt"
    np.savetxt(controls, np.column_stack([np.arange(40), np.full(40, 277)]), fmt="%d")
    with pytest.raises(ValueError):
        plots.lock_transient(settling, transistor, tmp_path / "none.txt", tmp_path / "plot.png", "tt", controls)


# TRIM CHECK
def test_trims_from_the_table_throughout():
    loop.check_trims([0, 0, 0, 0, 0], 0)
    loop.check_trims([3, 3, 3], 3)


def test_trims_off_the_table_fail():
    with pytest.raises(SimulationError):
        loop.check_trims([1, 0, 0, 0, 0], 0)      # the old reset value first
    with pytest.raises(SimulationError):
        loop.check_trims([0, 0, 0, 2, 0], 0)      # leaves the table
    with pytest.raises(SimulationError):
        loop.check_trims([1, 1, 1], 3)            # never the table's
    with pytest.raises(SimulationError):
        loop.check_trims([], 0)                   # nothing read


# TRANSISTOR RUN TRTOL
def test_trtol_lines_set_the_xspice_override_before_the_run():
    assert loop.trtol_lines(7) == ".control\nset xtrtol=7\n.endc"


@pytest.mark.parametrize("trtol", [0, 0.5, -7, float("nan"), float("inf"), 21, "7", True, None])
def test_trtol_lines_refuse_a_garbled_trtol(trtol):
    with pytest.raises(ValueError):
        loop.trtol_lines(trtol)


def test_check_trtol_reads_the_override(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * run\nOverride trtol to 7 for xspice 'A' devices\nDoing analysis at TEMP = 25\n")
    loop.check_trtol(log, 7)


@pytest.mark.parametrize("text", [
    "Reducing trtol to 1 for xspice 'A' devices\n",                                  # the override not applied
    "Override trtol to 3 for xspice 'A' devices\n",                                  # another trtol
    "Override trtol to seven for xspice 'A' devices\n",                              # unreadable
    "Override trtol to 7 for xspice 'A' devices\nOverride trtol to 1 for xspice 'A' devices\n",  # two runs
    "Doing analysis at TEMP = 25\n",                                                 # not reported
])
def test_check_trtol_refuses_a_log_at_another_or_no_trtol(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(SimulationError):
        loop.check_trtol(log, 7)


def test_check_trtol_refuses_a_missing_log(tmp_path):
    with pytest.raises(SimulationError):
        loop.check_trtol(tmp_path / "missing.log", 7)


# CONTROLLER INPUTS
def test_controller_takes_a_digital_div8_without_a_bridge(tmp_path):
    from benches import controller
    vvp = tmp_path / "controller.vvp"
    lines = controller.instance(vvp, {"REFCLK": "REF", "BB": "BB", "DIV8": "EIGHTH", "RST_N": "RST_N"}, {}, 0.7,
                                digital=("DIV8",)).splitlines()
    bridge = next(line for line in lines if line.startswith("acontroller_in "))
    logic = next(line for line in lines if line.startswith("acontroller "))
    assert bridge == "acontroller_in [REF BB RST_N] [controller_refclk controller_bb controller_rst_n] controller_adc"
    assert logic.startswith("acontroller [controller_refclk controller_bb EIGHTH controller_rst_n] ")


def test_controller_bridges_every_input_by_default(tmp_path):
    from benches import controller
    lines = controller.instance(tmp_path / "controller.vvp", {"REFCLK": "REF", "BB": "BB", "DIV8": "DIV8", "RST_N": "RST_N"},
                                {}, 0.7).splitlines()
    assert "acontroller_in [REF BB DIV8 RST_N] [controller_refclk controller_bb controller_div8 controller_rst_n]" \
        " controller_adc" in lines


@pytest.mark.parametrize("digital", [("DIV16",), ("REFCLK", "BB", "DIV8", "RST_N")])
def test_controller_refuses_an_unknown_or_every_input_as_digital(tmp_path, digital):
    from benches import controller
    with pytest.raises(ValueError):
        controller.instance(tmp_path / "controller.vvp", {"REFCLK": "REF", "BB": "BB", "DIV8": "DIV8", "RST_N": "RST_N"},
                            {}, 0.7, digital=digital)


# COUNT
def test_count_ratio_follows_the_phase_through_uneven_periods():
    # Sixteen output periods a divided period, the output running 3% fast in the first quarter of each.
    periods = np.tile(np.r_[np.full(4, 0.97), np.full(12, 1.01)], 8)
    outputs = np.r_[0.0, np.cumsum(periods)]
    divided = outputs[:120:16] + 0.3
    assert loop.count_ratio(outputs, divided) == pytest.approx(16.0, abs=1e-9)
    assert loop.count_ratio(outputs, outputs[::15][:8] + 0.3) == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("divided", [[5.0], [5.0, 4.0], [-1.0, 20.0], [5.0, 500.0]])
def test_count_ratio_refuses_garbled_edges(divided):
    outputs = np.arange(100.0)
    with pytest.raises(MeasureError):
        loop.count_ratio(outputs, divided)


# SLOW PART
class FakeRun:
    def __init__(self, folder, text):
        self.log = folder / "run.log"
        self.log.write_text(text)


def test_slow_part_retries_a_failed_operating_point_without_the_plain_newton_attempt(tmp_path):
    calls = []

    class Context:
        vdd = 0.7

        def simulate(self, name, body, parents=(), commands=()):
            calls.append((name, ".option noopiter" in body))
            if len(calls) == 1:
                raise SimulationError(f"ngspice run {name} failed (Error); see log")
            return FakeRun(tmp_path, "vdd = 0.7\nvreg = 0.5\nvfine = 0.35\nxtuning.vref = 0.34\nxtuning.vbias = 0.35\n")

    nodes = tuning.slow_part(Context(), 0, 500.0, "op")
    assert calls == [("op", False), ("op_noopiter", True)]
    assert nodes["vreg"] == 0.5


def test_slow_part_does_not_retry_other_failures_and_fails_when_its_power_up_fails(tmp_path):
    calls = []

    class Context:
        vdd = 0.7
        folder = tmp_path

        def simulate(self, name, body, parents=(), commands=(), vectors=(), stop=None):
            calls.append(name)
            raise SimulationError(f"ngspice run {name} failed (unable to open); see log")

    with pytest.raises(SimulationError, match="so did its power-up"):
        tuning.slow_part(Context(), 0, 500.0, "op")
    assert calls == ["op", "op_power_up"]
