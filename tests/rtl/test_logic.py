import shutil
import subprocess
import sys

import pytest

from benches.controller import ROOT, SOURCES
from benches.logic import CASES, LogicError, unknown_outputs

RESET_LINE = "      BAND     <= 7'(7'h7F << RESET_BAND);\n"


def rtl_copy(folder, edit=None):
    """A copy of the controller's RTL, with edit(text) applied to rivclk_ctrl.sv."""
    folder.mkdir()
    for source in SOURCES:
        shutil.copy(ROOT / source, folder)
    if edit:
        top = folder / "rivclk_ctrl.sv"
        text = top.read_text()
        changed = edit(text)
        assert changed != text, "edit found nothing to change"
        top.write_text(changed)
    return folder


def test_reset_leaves_no_output_unknown(tmp_path):
    assert unknown_outputs(tmp_path) == 0


def test_reset_test_counts_each_bit_of_an_unreset_port(tmp_path):
    # BAND's seven lines without their reset value stay unknown until the first clock edge after reset.
    rtl = rtl_copy(tmp_path / "rtl", lambda text: text.replace(RESET_LINE, ""))
    (tmp_path / "run").mkdir()
    assert unknown_outputs(tmp_path / "run", rtl) == 7


def test_reset_test_counts_an_unknown_after_release(tmp_path):
    # LOCK set unknown after the release; the reset test reads STATUS, whose bit 0 carries it too.
    rtl = rtl_copy(tmp_path / "rtl", lambda text: text.replace("LOCK     <= lock && detect_enable;",
                                                                "LOCK     <= 1'bx;"))
    (tmp_path / "run").mkdir()
    assert unknown_outputs(tmp_path / "run", rtl) == 2


def test_missing_source_fails(tmp_path):
    rtl = rtl_copy(tmp_path / "rtl")
    (rtl / "sequencer.sv").unlink()
    (tmp_path / "run").mkdir()
    with pytest.raises(LogicError):
        unknown_outputs(tmp_path / "run", rtl)


def test_bench_prints_the_figure_and_fails_without_rtl(tmp_path):
    # One case: bench logic runs every case in the specification's run.
    done = subprocess.run([sys.executable, "-m", "benches.logic", "--case", CASES[1]], cwd=ROOT, capture_output=True,
                          text=True)
    figures = [line for line in done.stdout.splitlines() if not line.startswith("#")]
    assert done.returncode == 0 and [line.split(" = ")[0] for line in figures] == \
        ["failures", "listed_miss_failures", "cases", "unknown_outputs"], done.stdout
    assert "unknown_outputs = 0" in figures and "cases = 1" in figures and "failures = 0" in figures
    done = subprocess.run([sys.executable, "-m", "benches.logic", "--rtl", str(tmp_path), "--case", CASES[1]],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "unknown_outputs" not in done.stdout
