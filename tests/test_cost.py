import pytest

from benches import cost


def write_run(folder, name, cpu, wall, points=None):
    path = folder / f"{name}.cost"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"cpu_seconds = {cpu}\nwall_seconds = {wall}\n")
    if points is not None:
        path.with_suffix(".log").write_text(f"Transient timepoints = {points}\nTotal analysis time (seconds) = 1\n")


def test_runs_are_grouped_by_purpose(tmp_path):
    corner = tmp_path / "spec" / "loop" / "tt"
    (corner / "command.log").parent.mkdir(parents=True)
    (corner / "command.log").write_text("")
    write_run(corner, "preset_band4_low", 7.0, 8.0, 3000)
    write_run(corner, "fit0", 6.0, 7.0, 3000)
    write_run(corner, "settling295", 1200.0, 1210.0, 60000)
    write_run(corner, "settling295_probe", 10.0, 11.0, 900)
    write_run(corner / "transistor", "transistor12", 700.0, 705.0, 40000)
    write_run(corner / "transistor", "transistor12_probe", 120.0, 121.0, 5000)
    write_run(corner / "transistor" / "model", "model_preset", 2.0, 2.0)
    write_run(corner / "model" / "worker0", "model_b0_v0", 7.0, 7.5, 3000)
    rows = cost.table(tmp_path)
    assert rows[("spec", "loop", "tt", "preset")] == [2, 13.0, 6000, 15.0, 0]
    assert rows[("spec", "loop", "tt", "settling run")][:3] == [1, 1200.0, 60000]
    assert rows[("spec", "loop", "tt", "settling start and probe")][0] == 1
    assert rows[("spec", "loop", "tt", "transistor run")][1] == 700.0
    assert rows[("spec", "loop", "tt", "transistor start and probe")][1] == 120.0
    assert rows[("spec", "loop", "tt", "model runs")][:3] == [1, 2.0, 0]
    assert rows[("spec", "loop", "tt", "block runs")][1] == 7.0
    assert set(cost.bench_times(tmp_path)) == {("spec", "loop", "tt")}


def test_worker_folders_keep_their_purpose(tmp_path):
    window = tmp_path / "spec" / "window" / "ss"
    blocks = tmp_path / "spec" / "blocks" / "ss"
    write_run(window / "worker0", "table_b3_p1", 9.0, 9.5, 3000)
    write_run(window / "worker1", "confirm_s4_b6_code0_run0", 30.0, 31.0, 3000)
    write_run(window / "worker1", "spread_dac9_s7", 0.5, 0.6)
    write_run(window / "worker0", "seed4_code0", 0.6, 0.7)
    write_run(blocks / "worker2", "path_b0_code0_run0", 40.0, 41.0, 3000)
    write_run(blocks / "worker2", "model_b0_v0", 7.0, 7.5, 3000)
    rows = cost.table(tmp_path)
    assert rows[("spec", "window", "ss", "ring table")][1] == 9.0
    assert rows[("spec", "window", "ss", "confirmation")][1] == 30.0
    assert rows[("spec", "window", "ss", "spread by block")][1] == 0.5
    assert rows[("spec", "window", "ss", "operating points")][1] == 0.6
    assert rows[("spec", "blocks", "ss", "whole path")][1] == 40.0
    assert rows[("spec", "blocks", "ss", "block runs")][1] == 7.0


def test_fault_reruns_are_their_own_check(tmp_path):
    write_run(tmp_path / "faults" / "pump_rp_triple" / "spec" / "blocks" / "ss" / "worker1", "model_b3_v0", 5.0, 5.0, 10)
    write_run(tmp_path / "faults" / "pump_rp_triple" / "spec" / "blocks" / "ss" / "worker2", "model_lock_250", 9.0, 9.0)
    rows = cost.table(tmp_path)
    assert rows[("faults/pump_rp_triple", "blocks", "ss", "block runs")][1] == 5.0
    assert rows[("faults/pump_rp_triple", "blocks", "ss", "model runs")][1] == 9.0


def test_garbled_or_missing_costs_fail(tmp_path):
    with pytest.raises(cost.CostError):
        cost.table(tmp_path)
    run = tmp_path / "spec" / "window" / "tt" / "seed1_code0.cost"
    run.parent.mkdir(parents=True)
    run.write_text("cpu_seconds = 1\n")
    with pytest.raises(cost.CostError):
        cost.table(tmp_path)
    stray = tmp_path / "elsewhere" / "run.cost"
    stray.parent.mkdir()
    stray.write_text("cpu_seconds = 1\nwall_seconds = 1\n")
    run.write_text("cpu_seconds = 1\nwall_seconds = 1\n")
    with pytest.raises(cost.CostError):
        cost.table(tmp_path)


def test_stored_runs_are_counted_apart(tmp_path):
    corner = tmp_path / "spec" / "blocks" / "tt"
    write_run(corner / "worker0", "model_b0_v0", 7.0, 7.5, 3000)
    stored = corner / "worker1" / "model_b1_v0.cost"
    stored.parent.mkdir(parents=True)
    stored.write_text("cpu_seconds = 0.000\nwall_seconds = 0.000\nstored_cpu_seconds = 6.500\n")
    rows = cost.table(tmp_path)
    assert rows[("spec", "blocks", "tt", "block runs")][:2] == [2, 7.0]
    assert rows[("spec", "blocks", "tt", "block runs")][4] == 1


def test_table_in_yardstick_runs(tmp_path):
    write_run(tmp_path / "spec" / "blocks" / "tt", "model_b0_v0", 70.0, 75.0, 3000)
    (tmp_path / "spec" / "blocks" / "tt" / "command.log").write_text("")
    text = cost.markdown(cost.table(tmp_path), cost.bench_times(tmp_path), (7.0, 8.0))
    assert "| spec | blocks | tt | block runs | 1 | 0 | 70 | 10 | 3000 | 75 |" in text
    assert "10 yardstick runs" in text


def test_missing_or_garbled_yardstick_fails(tmp_path):
    with pytest.raises(cost.CostError, match="no yardstick"):
        cost.yardstick(tmp_path)
    (tmp_path / "yardstick.cost").write_text("cpu_seconds = 0\nwall_seconds = 1\n")
    with pytest.raises(cost.CostError, match="no CPU"):
        cost.yardstick(tmp_path)
    (tmp_path / "yardstick.cost").write_text("cpu = 3\n")
    with pytest.raises(cost.CostError):
        cost.yardstick(tmp_path)


def test_supply_runs_by_purpose(tmp_path):
    corner = tmp_path / "spec" / "supply" / "tt"
    for name, cpu in (("reach_load", 1.0), ("band5_code0", 2.0), ("worker0/ripple_code0_ring0", 3.0),
                      ("worker0/ripple_code0_op", 4.0), ("worker0/ripple_code0_pump", 5.0),
                      ("worker0/ripple_code0_supply", 6.0), ("worker0/ripple_code0", 7.0)):
        write_run(corner, name, cpu, cpu)
    rows = cost.table(tmp_path)
    assert rows[("spec", "supply", "tt", "window and band runs")][1] == 3.0
    assert rows[("spec", "supply", "tt", "ring state")][1] == 3.0
    assert rows[("spec", "supply", "tt", "operating points and pump guess")][1] == 15.0
    assert rows[("spec", "supply", "tt", "whole path with ripple")][1] == 7.0
