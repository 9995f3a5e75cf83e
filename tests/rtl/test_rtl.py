import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CONTROLLER = [ROOT / "rtl" / name for name in ("thermometer.sv", "integrator.sv", "freq_count.sv", "band_search.sv",
                                              "lock_detect.sv", "ref_watchdog.sv", "regs.sv", "sequencer.sv", "rivclk_ctrl.sv")]
INTEGRATOR = [ROOT / "rtl" / name for name in ("thermometer.sv", "integrator.sv")]

# Each testbench with the sources it needs.
BENCHES = {
    "integrator_tb": INTEGRATOR,
    "freq_count_tb": [ROOT / "rtl" / "freq_count.sv"],
    "lock_detect_tb": [ROOT / "rtl" / "lock_detect.sv"],
    "ref_watchdog_tb": [ROOT / "rtl" / "ref_watchdog.sv"],
    "band_search_tb": [ROOT / "rtl" / "band_search.sv"],
    "regs_tb": [ROOT / "rtl" / "regs.sv"],
    "sequencer_tb": [ROOT / "rtl" / "sequencer.sv"],
    "rivclk_ctrl_tb": CONTROLLER,
    "preset_top_tb": CONTROLLER + [ROOT / "benches" / "preset_top.sv"],
}


def run_bench(bench, sources, folder):
    vvp = folder / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-s", bench, "-o", str(vvp),
                    *map(str, sources), str(ROOT / "tests" / "rtl" / f"{bench}.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_passes(bench, tmp_path):
    done = run_bench(bench, BENCHES[bench], tmp_path)
    last = done.stdout.strip().splitlines()[-1]
    tally = re.fullmatch(r"(\d+) passed, (\d+) failed", last)
    assert tally, f"no tally line: {last!r}"
    assert int(tally[1]) > 0 and int(tally[2]) == 0 and done.returncode == 0, done.stdout


@pytest.mark.parametrize("top, sources", [("rivclk_ctrl", CONTROLLER)])
def test_synthesis_has_no_latch(top, sources, tmp_path):
    script = (f"read_slang {' '.join(map(str, sources))}; synth -top {top}; check -assert; "
              "select -assert-none t:$_DLATCH* t:$dlatch*")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
