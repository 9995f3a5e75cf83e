from pathlib import Path

import pytest

from benches import store
from benches.store import Store, StoreError

CELLS = """* cells
.subckt leaf A B
R1 A B 1k
.ends leaf
.subckt parent A B
X1 A B leaf
.ends parent
.subckt other A B
R1 A B {2k*rscale}
.ends other
"""


def deck(folder, body="Xp IN 0 parent", control=("tran 1p 1n", "wrdata out.dat v(in)")):
    (folder / "cells.sp").write_text(CELLS) if not (folder / "cells.sp").exists() else None
    return "\n".join(["* run", '.include "cells.sp"', "Vin IN 0 1", body, ".control", *control, ".endc", ".end"])


# KEYS
def test_key_follows_reached_cells_only(tmp_path):
    first = store.digest(deck(tmp_path), tmp_path)
    (tmp_path / "cells.sp").write_text(CELLS.replace("{2k*rscale}", "{6k*rscale}"))
    assert store.digest(deck(tmp_path), tmp_path) == first
    (tmp_path / "cells.sp").write_text(CELLS.replace("R1 A B 1k", "R1 A B 3k"))
    assert store.digest(deck(tmp_path), tmp_path) != first


def test_key_ignores_comments_and_continuations(tmp_path):
    first = store.digest(deck(tmp_path), tmp_path)
    again = store.digest(deck(tmp_path, body="* the parent\nXp IN\n+ 0 parent $ label"), tmp_path)
    assert again == first


def test_key_follows_the_deck(tmp_path):
    assert store.digest(deck(tmp_path), tmp_path) != store.digest(deck(tmp_path, body="Xp IN 0 other"), tmp_path)


@pytest.mark.parametrize("body", ["Vn N 0 trnoise(1m 1p 0 0)", "Vf N 0 pwl file=wave.txt",
                                  "Acosim [a] [b] logic\n.model logic d_cosim simulation=\"ivlng\""])
def test_deck_that_reads_more_is_not_stored(tmp_path, body):
    assert store.digest(deck(tmp_path, body="Xp IN 0 parent\n" + body), tmp_path) is None


def test_garbled_decks_fail(tmp_path):
    with pytest.raises(StoreError, match="no subcircuit"):
        store.digest(deck(tmp_path, body="Xp IN 0 missing"), tmp_path)
    (tmp_path / "cells.sp").write_text(CELLS.replace(".ends other\n", ""))
    with pytest.raises(StoreError, match="no .ends"):
        store.digest(deck(tmp_path), tmp_path)
    with pytest.raises(StoreError, match="missing"):
        store.digest('* run\n.include "absent.sp"\n.end', tmp_path)


def test_outputs_of_the_control_lines():
    text = "\n".join(["* run", ".control", "stop when v(a) > 0.5", "run", "wrdata out.dat v(a)",
                      "set filetype=ascii", "write state.raw", "print sweep_code >> sweep.txt", ".endc"])
    assert store.outputs(text) == ["out.dat", "state.raw", "sweep.txt"]


# RUNS
def ran(folder, calls, code=0):
    def execute():
        calls.append(1)
        (folder / "run.log").write_text("x = 1\n")
        (folder / "out.dat").write_text("time v(in)\n0 1\n")
        return code, 2.5
    return execute


def test_second_run_takes_the_stored_one(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    first.mkdir(), second.mkdir()
    runs, calls = Store(tmp_path / "store"), []
    assert runs.run(deck(first), first, "run", ran(first, calls)) == (0, 2.5, None)
    assert runs.run(deck(second), second, "run", ran(second, calls)) == (0, 0.0, 2.5)
    assert calls == [1]
    assert (second / "out.dat").read_text() == "time v(in)\n0 1\n"
    assert (second / "run.log").read_text() == "x = 1\n"


def test_failed_or_incomplete_runs_are_run_again(tmp_path):
    runs, calls = Store(tmp_path / "store"), []
    runs.run(deck(tmp_path), tmp_path, "run", ran(tmp_path, calls, code=1))
    runs.run(deck(tmp_path), tmp_path, "run", ran(tmp_path, calls))
    assert calls == [1, 1]
    entry = next(path for path in (tmp_path / "store").iterdir() if path.is_dir())
    (entry / "out.dat").write_text("cut")
    assert runs.run(deck(tmp_path), tmp_path, "run", ran(tmp_path, calls))[2] is None
    assert calls == [1, 1, 1]


def test_outputs_of_every_control_block():
    text = "\n".join(["* run", ".control", "set xtrtol=7", ".endc", "R1 a 0 1k", ".control", "run",
                      "wrdata out.dat v(a)", ".endc", ".end"])
    assert store.outputs(text) == ["out.dat"]
