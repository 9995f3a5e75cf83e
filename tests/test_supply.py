from pathlib import Path

import numpy as np
import pytest

from benches import supply, tuning
from benches.measure import MeasureError, crossings
from benches.spice import Context, SimulationError

PERIOD = 250e-12
START = supply.SETTLE
STOP = supply.STOP


def modulated_edges(amplitude, period=PERIOD, phase=0.3, stop=STOP, ripple_hz=supply.RIPPLE_HZ):
    """Rising edges of a clock whose phase swings by amplitude seconds at the ripple frequency."""
    ideal = np.arange(0, stop, period)
    return ideal + amplitude * np.sin(2 * np.pi * ripple_hz * ideal + phase)


# PEAK-TO-PEAK DEVIATION
@pytest.mark.parametrize("amplitude", [0.5e-12, 1e-12, 2e-12])
@pytest.mark.parametrize("period", [PERIOD, 310e-12])
def test_known_modulation_gives_twice_its_amplitude(amplitude, period):
    jitter, hz = supply.supply_jitter(modulated_edges(amplitude, period), START)
    assert jitter == pytest.approx(2 * amplitude, rel=0.02)
    assert hz == pytest.approx(1 / period, rel=1e-4)


def test_constant_frequency_gives_no_jitter():
    jitter, hz = supply.supply_jitter(np.arange(0, STOP, PERIOD) + 17e-12, START)
    assert jitter < 1e-18
    assert hz == pytest.approx(1 / PERIOD)


def test_waveform_edges_carry_the_modulation():
    time = np.arange(0, STOP, 1e-12)
    amplitude = 1.5e-12
    shifted = time - amplitude * np.sin(2 * np.pi * supply.RIPPLE_HZ * time)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * shifted / PERIOD)
    jitter, _ = supply.supply_jitter(crossings(time, wave, 0.35), START)
    assert jitter == pytest.approx(2 * amplitude, rel=0.05)


def test_deviation_removes_only_a_line():
    edges = np.arange(40) * PERIOD + 5e-12
    residual, hz = supply.deviation(edges + 1e-12 * (np.arange(40) == 20))
    assert np.ptp(residual) == pytest.approx(1e-12, rel=0.05)
    assert residual[20] > 0.9e-12


# GARBLED EDGES
def test_too_few_edges_fail():
    with pytest.raises(MeasureError, match="edges"):
        supply.deviation(np.arange(supply.LEAST_EDGES - 1) * PERIOD)


def test_a_nan_edge_fails():
    edges = modulated_edges(1e-12)
    edges[50] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        supply.supply_jitter(edges, START)


def test_fewer_than_three_ripple_periods_fail():
    short = modulated_edges(1e-12, stop=START + 2.5 / supply.RIPPLE_HZ)
    with pytest.raises(MeasureError, match="ripple periods"):
        supply.supply_jitter(short, START)
    with pytest.raises(MeasureError, match="at least 3"):
        supply.supply_jitter(modulated_edges(1e-12), START, periods=2)


def test_a_record_starting_late_fails():
    edges = modulated_edges(1e-12)
    with pytest.raises(MeasureError, match="ripple periods"):
        supply.supply_jitter(edges[edges > START + 1e-9], START)


def test_a_missing_edge_fails():
    edges = np.delete(modulated_edges(1e-12), 60)
    with pytest.raises(MeasureError, match="missing or extra"):
        supply.supply_jitter(edges, START)


def test_falling_times_fail():
    edges = modulated_edges(1e-12)
    edges[[40, 41]] = edges[[41, 40]]
    with pytest.raises(MeasureError):
        supply.supply_jitter(edges, START)


# DRIFT
def test_drift_reads_a_slowing_clock_and_ignores_the_ripple():
    index = np.arange(int(STOP / PERIOD))
    slowing = np.cumsum(PERIOD * (1 + 1e-4 * index / index[-1]))
    assert supply.drift_ppm(slowing, START) > 50
    assert supply.drift_ppm(slowing[::-1][0] - slowing[::-1] + 1e-9, START) < -50
    assert abs(supply.drift_ppm(modulated_edges(2e-12), START)) < 5


# WORST OF TWO
def test_worst_picks_the_greater_in_either_order():
    assert supply.worst({"code0": 1.2, "code511": 3.4}) == ("code511", 3.4)
    assert supply.worst({"code0": 3.4, "code511": 1.2}) == ("code0", 3.4)


def test_worst_refuses_garbled_figures():
    with pytest.raises(MeasureError):
        supply.worst({})
    with pytest.raises(MeasureError):
        supply.worst({"code0": np.nan, "code511": 1.0})


# RIPPLE AT VDD
def test_ripple_reads_the_tone_under_switching_spikes():
    time = np.arange(0, STOP, 0.5e-12)
    spikes = 2e-3 * (np.sin(2 * np.pi * 4e9 * time) > 0.95)
    wave = 0.7 + 5e-3 * np.sin(2 * np.pi * supply.RIPPLE_HZ * time + 1.0) + spikes
    end = START + supply.PERIODS / supply.RIPPLE_HZ
    assert supply.ripple_pp(time, wave, START, end) == pytest.approx(10e-3, rel=0.01)


def test_ripple_refuses_a_short_or_outside_window():
    time = np.arange(0, 20e-9, 1e-12)
    wave = 0.7 + 5e-3 * np.sin(2 * np.pi * supply.RIPPLE_HZ * time)
    with pytest.raises(MeasureError):
        supply.ripple_pp(time, wave, 1e-9, 5e-9)
    with pytest.raises(MeasureError):
        supply.ripple_pp(time, wave, 10e-9, 40e-9)


def test_ripple_check_holds_the_chip_to_ten_millivolts():
    supply.ripple_checked([10.03, 9.92])
    with pytest.raises(MeasureError):
        supply.ripple_checked([10.03, 9.7])
    with pytest.raises(MeasureError):
        supply.ripple_checked([np.nan])
    with pytest.raises(MeasureError):
        supply.ripple_checked([])


# BAND
WINDOW = (0.43, 0.54)


def test_reach_vreg_lies_on_the_line_through_the_ends():
    assert supply.reach_vreg((3.0, 5.0), WINDOW) == pytest.approx(0.485)
    assert supply.reach_vreg((3.5, 4.5), WINDOW) == pytest.approx(0.485)
    assert supply.reach_vreg((3.0, 3.9), WINDOW) is None
    assert supply.reach_vreg((4.1, 5.0), WINDOW) is None


def test_nearest_band_takes_the_band_nearest_mid_window():
    assert supply.nearest_band({3: (3.0, 4.1), 4: (3.5, 4.5), 5: (3.9, 5.2)}, WINDOW) == 4
    assert supply.nearest_band({4: (3.0, 4.1), 5: (3.5, 4.5)}, WINDOW) == 5
    assert supply.nearest_band({5: (3.5, 4.5), 4: (3.0, 4.1)}, WINDOW) == 5
    assert supply.nearest_band({5: (2.7, 3.95), 6: (3.4, 4.9)}, WINDOW) == 6


def test_nearest_band_refuses_no_reach_or_a_falling_band():
    with pytest.raises(SimulationError):
        supply.nearest_band({4: (2.0, 3.0)}, WINDOW)
    with pytest.raises(SimulationError):
        supply.nearest_band({4: (4.5, 3.5)}, WINDOW)
    with pytest.raises(SimulationError):
        supply.nearest_band({4: (np.nan, 4.5)}, WINDOW)


# DECK
CONTEXT = Context("tt", "tt", 0.7, 25, {}, Path("/tmp"), Path("header"), Path("netlist"))
START_NODES = {"vdd": 0.7, "vreg": 0.45, "vfine": 0.35, "xtuning.vref": 0.3, "xtuning.xpump.replica": 0.35}
START_NODES |= {node: 0.3 for node in tuning.PFD_HIGH + tuning.PFD_LOW}
RUNNING = {"p0": 0.45, "xring.xstage0.n1": 0.2, "ck0": 0.7}
LEVELS = (0.7012, 0.7008)


def test_ripple_body_puts_the_supply_behind_the_grid():
    text = supply.ripple_body(CONTEXT, 4, 0, START_NODES, RUNNING, STOP, LEVELS)
    assert supply.SUPPLY_LINE not in text.splitlines()
    assert "Vgrid GRID 0 DC 0.702 SIN(0.702 0.00505 1e+08)" in text
    assert "Rgrid GRID VDD 1 $ supply grid" in text
    assert "Ren EN VDD 1k $ control line held high" in text
    assert "Rb4 B4 VDD 1k $ control line held high" in text
    assert "Vb3 B3 0 0" in text
    assert "Xbuffer VDD 0 " in text


def test_ripple_body_starts_the_ring_running_without_uic():
    text = supply.ripple_body(CONTEXT, 4, 0, START_NODES, RUNNING, STOP, LEVELS)
    assert ".ic v(xring.xstage0.n1)=0.2" in text and ".ic v(xtuning.vref)=0.3" in text
    assert not any(line.startswith(".ic v(P0)") for line in text.splitlines())
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and not tran[0].endswith("uic")


def test_ripple_body_starts_the_detector_idle_and_solves_the_pump():
    text = supply.ripple_body(CONTEXT, 4, 0, START_NODES, RUNNING, STOP, LEVELS)
    lines = text.splitlines()
    assert ".ic v(xtuning.xpfd.up_hold)=0.7" in lines and ".ic v(xtuning.up)=0" in lines
    assert ".ic v(xtuning.up)=0.3" not in lines
    assert ".nodeset v(vfine)=0.35" in lines and ".nodeset v(xtuning.xpump.replica)=0.35" in lines
    assert not any(line.startswith((".ic v(vfine)", ".ic v(xtuning.xpump.")) for line in lines)
    with pytest.raises(SimulationError, match="detector"):
        supply.ripple_body(CONTEXT, 4, 0, {"vdd": 0.7, "vreg": 0.45, "vfine": 0.35}, RUNNING, STOP, LEVELS)


def test_ripple_body_runs_on_klu():
    lines = supply.ripple_body(CONTEXT, 4, 0, START_NODES, RUNNING, STOP, LEVELS).splitlines()
    tran = [index for index, line in enumerate(lines) if line.startswith(".tran")]
    assert len(tran) == 1 and lines[tran[0] - 1] == ".option klu"
    assert lines[tran[0]] == f".tran 0.5p {STOP:.4g} 0 2e-12"


# PUMP GUESS
PUMP = {"vfine": 0.3459, "xtuning.xpump.replica": 0.0201}


def test_ripple_body_solves_the_pump_from_its_guess():
    lines = supply.ripple_body(CONTEXT, 4, 0, START_NODES, RUNNING, STOP, LEVELS, pump=PUMP).splitlines()
    assert ".nodeset v(vfine)=0.3459" in lines and ".nodeset v(xtuning.xpump.replica)=0.0201" in lines
    assert ".nodeset v(vfine)=0.35" not in lines


def test_pump_nodes_keep_only_the_solved_nodes():
    nodes = PUMP | {"vreg": 0.45, "xtuning.xpfd.up_hold": 0.7}
    assert supply.pump_nodes(nodes, START_NODES, 0.7, "guess") == PUMP


@pytest.mark.parametrize("garbled", [{"vfine": 0.3459}, PUMP | {"xtuning.xpump.tail": 0.33},
                                     PUMP | {"vfine": np.nan}, PUMP | {"xtuning.xpump.replica": 0.9}, {}])
def test_a_garbled_pump_guess_fails(garbled):
    with pytest.raises(SimulationError):
        supply.pump_nodes(garbled, START_NODES, 0.7, "guess")
    with pytest.raises(SimulationError):
        supply.ripple_body(CONTEXT, 4, 0, START_NODES, RUNNING, STOP, LEVELS, pump=garbled)


def test_the_pump_guess_needs_the_detector_in_the_start():
    with pytest.raises(SimulationError, match="detector"):
        supply.idle_pump(CONTEXT, 0, 600.0, {"vdd": 0.7, "vreg": 0.45, "vfine": 0.35}, "guess")


def test_running_nodes_keep_the_ring_buffers_and_loads():
    nodes = {f"p{phase}": 0.1 for phase in range(8)} | {"xring.xstage0.n1": 0.2, "xbuffer.avg0": 0.3, "ck0": 0.7,
                                                         "diva": 0.6, "vreg": 0.45, "vregs": 0.45, "vdd": 0.7, "b3": 0}
    kept = supply.running_nodes(nodes)
    assert set(kept) == {f"p{phase}" for phase in range(8)} | {"xring.xstage0.n1", "xbuffer.avg0", "ck0", "diva"}
    with pytest.raises(SimulationError):
        supply.running_nodes({"p0": 0.1, "xring.a": 0.2, "ck0": 0.7})


def test_ripple_body_splits_the_clock_supply():
    text = supply.ripple_body(CONTEXT, 4, 0, START_NODES, RUNNING, STOP, LEVELS, target="clock")
    assert "Vgrid GRID 0 DC 0.7012 SIN(0.7012 0 1e+08)" in text
    assert "Vgridck GRIDCK 0 DC 0.7008 SIN(0.7008 0.00505 1e+08)" in text
    assert "Xbuffer VDDCK 0 " in text and "Xdiv0 VDDCK 0 " in text
    tuning_only = supply.ripple_body(CONTEXT, 4, 0, START_NODES, RUNNING, STOP, LEVELS, target="tuning")
    assert "Vgrid GRID 0 DC 0.7012 SIN(0.7012 0.00505 1e+08)" in tuning_only
    with pytest.raises(SimulationError):
        supply.ripple_body(CONTEXT, 4, 0, START_NODES, RUNNING, STOP, (0.7, 0.7), target="ring")
