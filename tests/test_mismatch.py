import re

import numpy as np
import pytest

from benches import mismatch
from benches.mismatch import MismatchError

LEAF = """* The cells of a bench
.subckt pair VDD VSS IN OUT
Nup OUT IN VDD VDD pmos_lvt l=20n nfin=2
Ndown OUT IN VSS VSS nmos_lvt l=20n nfin=2 $x=0.071 $y=0.027
Rload OUT VSS {10k*rscale}
Xkid IN KID VSS kid
Cw OUT VSS {0.15f*wires}
.ends pair
.subckt kid A B VSS
Nkid B A VSS VSS nmos_rvt l=20n nfin=1
.ends
.subckt other A VSS
Nother A A VSS VSS nmos_rvt
+ l=40n nfin=4
.ends other
"""

PARENT = """.subckt top VDD VSS IN OUT
Xfirst VDD VSS IN MID pair $ first
Xsecond VDD VSS MID
+ OUT pair
Cw MID VSS {1f*wires}
.ends top
"""


# DRAWS
def test_known_seeds_give_known_draws():
    assert mismatch.offset(1, "bias", "Nhead") == pytest.approx(7.845214548295168e-3, abs=1e-15)
    assert mismatch.offset(1, "bias", "Nvbias") == pytest.approx(16.371712533878563e-3, abs=1e-15)
    assert mismatch.offset(2, "bias", "Nhead") == pytest.approx(3.3197678312122253e-3, abs=1e-15)
    assert mismatch.offset(7, "stage0", "Nn1") == pytest.approx(-15.881077394847537e-3, abs=1e-15)
    # Names are read without case, as ngspice reads them.
    assert mismatch.offset(1, "BIAS", "NHEAD") == mismatch.offset(1, "bias", "Nhead")


def test_rms_of_many_draws_is_near_sigma():
    draws = np.array([mismatch.offset(seed, "block", f"N{device}") for seed in range(20) for device in range(500)])
    assert np.sqrt(np.mean(draws ** 2)) == pytest.approx(0.010, rel=0.03)
    assert abs(draws.mean()) < 0.0005
    # Both signs, and tails as a normal law has them: about 4.6% beyond two sigma.
    assert 0.035 < np.mean(np.abs(draws) > 0.020) < 0.058
    assert mismatch.rms_mv(draws) == pytest.approx(1e3 * np.sqrt(np.mean(draws ** 2)))
    assert mismatch.offset(1, "block", "N1", sigma=0.02) == pytest.approx(2 * mismatch.offset(1, "block", "N1"))


def test_rms_mv_known_values():
    assert mismatch.rms_mv([0.003, -0.004]) == pytest.approx(1e3 * np.sqrt(12.5e-6))
    assert mismatch.rms_mv([-0.01]) == pytest.approx(10.0)
    with pytest.raises(MismatchError):
        mismatch.rms_mv([])


def test_seeds_and_instances_draw_apart():
    first = mismatch.draw(LEAF, [("a", "pair"), ("b", "pair")], 1)
    second = mismatch.draw(LEAF, [("a", "pair"), ("b", "pair")], 2)
    assert first.offsets[("a", "Nup")] != first.offsets[("b", "Nup")]
    assert first.offsets[("a", "Nup")] != second.offsets[("a", "Nup")]
    assert mismatch.draw(LEAF, [("a", "pair")], 1).offsets == {key: value for key, value in first.offsets.items()
                                                              if key[0] == "a"}


# COPIES
def statements(text):
    return [line for line in mismatch.logical_lines(text) if line.strip() and not line.startswith("*")]


def test_every_transistor_line_is_touched_and_no_other():
    result = mismatch.draw(LEAF, [("a", "pair"), ("b", "pair"), ("c", "other")], 5)
    source = mismatch.subcircuits(LEAF)
    copies = mismatch.subcircuits(result.text)
    assert set(copies) == {"pair_a_s5", "pair_b_s5", "other_c_s5"}
    assert result.names == {"a": "pair_a_s5", "b": "pair_b_s5", "c": "other_c_s5"}
    for label, block in (("a", "pair"), ("b", "pair"), ("c", "other")):
        original, copy = source[block], copies[result.names[label].lower()]
        assert len(original) == len(copy)
        assert copy[0].split()[1] == result.names[label] and copy[0].split()[2:] == original[0].split()[2:]
        assert copy[-1].split()[1] == result.names[label]
        for before, after in zip(original[1:-1], copy[1:-1]):
            if before.startswith("N"):
                device = before.split()[0]
                volts = result.offsets[(label, device)]
                found = re.findall(r"delvtrand=(\S+)", after)
                assert len(found) == 1 and float(found[0]) == pytest.approx(volts, rel=1e-6)
                # The offset stands before an inline comment, where ngspice still reads it.
                assert after.split("$")[0].strip().endswith(f"delvtrand={found[0]}")
                assert after.replace(f" delvtrand={found[0]}", "") == before
            else:
                assert after == before
    assert len(result.offsets) == 5
    # The child of a block is not copied and gets no offset.
    assert "kid" not in copies and "delvtrand" not in LEAF


def test_written_copies_and_table(tmp_path):
    result = mismatch.draw(LEAF, [("a", "pair")], 3)
    path = result.write(tmp_path / "copies.sp")
    assert path.read_text() == result.text
    rows = [line.split() for line in path.with_suffix(".txt").read_text().splitlines() if not line.startswith("#")]
    assert {(label, device): float(mv) for label, device, mv in rows} == pytest.approx(
        {key: 1e3 * value for key, value in result.offsets.items()}, abs=1e-6)


def test_renamed_parent_points_each_instance_at_its_copy():
    result = mismatch.draw(LEAF, [("first", "pair"), ("second", "pair")], 4)
    text = mismatch.renamed_parent(PARENT, "top", "top_s4", {"Xfirst": result.names["first"],
                                                             "xsecond": result.names["second"]})
    lines = mismatch.subcircuits(text)["top_s4"]
    assert lines[1].split()[:5] == ["Xfirst", "VDD", "VSS", "IN", "MID"] and lines[1].split()[5] == "pair_first_s4"
    assert lines[1].endswith("$ first")
    assert lines[2].split() == ["Xsecond", "VDD", "VSS", "MID", "OUT", "pair_second_s4"]
    assert lines[3] == "Cw MID VSS {1f*wires}"


# GARBLED INPUT
@pytest.mark.parametrize("text, instances", [
    ("", [("a", "pair")]),
    (LEAF, [("a", "missing")]),
    (LEAF.replace(".ends pair", ""), [("a", "pair")]),
    (LEAF.replace(".ends pair", ".ends kid"), [("a", "pair")]),
    (LEAF.replace("Nup OUT IN VDD VDD pmos_lvt", "Nup OUT IN pmos_lvt"), [("a", "pair")]),
    (LEAF.replace("nfin=2\nNdown", "nfin=2 delvtrand=0.01\nNdown"), [("a", "pair")]),
    (LEAF.replace("Ndown", "Nup"), [("a", "pair")]),
    (".subckt pair A\n.subckt inner B\n.ends\n.ends\n", [("a", "pair")]),
    ("+ l=20n\n" + LEAF, [("a", "pair")]),
    (".ends\n" + LEAF, [("a", "pair")]),
    (LEAF + LEAF, [("a", "pair")]),
    (".subckt pair A\nRonly A 0 1k\n.ends\n", [("a", "pair")]),
    (LEAF, [("a", "pair"), ("A", "pair")]),
    (LEAF, [("a.b", "pair")]),
])
def test_garbled_netlist_fails(text, instances):
    with pytest.raises(MismatchError):
        mismatch.draw(text, instances, 1)


def test_a_child_defined_twice_is_left_alone():
    result = mismatch.draw(LEAF + ".subckt kid A B VSS\nNkid B A VSS VSS nmos_rvt\n.ends\n", [("a", "pair")], 1)
    assert result.names == {"a": "pair_a_s1"}
    with pytest.raises(MismatchError):
        mismatch.draw(LEAF + ".subckt kid A B VSS\nNkid B A VSS VSS nmos_rvt\n.ends\n", [("a", "kid")], 1)


def test_renamed_parent_refuses_a_missing_instance():
    with pytest.raises(MismatchError):
        mismatch.renamed_parent(PARENT, "top", "top_s1", {"Xthird": "pair"})
    with pytest.raises(MismatchError):
        mismatch.renamed_parent(PARENT, "nothing", "top_s1", {"Xfirst": "pair"})


def test_mismatched_parent_copies_every_instance():
    result = mismatch.mismatched_parent(LEAF, PARENT, "top", ["pair"], 6)
    assert mismatch.calls(PARENT, "top", ["pair"]) == [("Xfirst", "pair"), ("Xsecond", "pair")]
    assert result.names == {"Xfirst": "pair_Xfirst_s6", "Xsecond": "pair_Xsecond_s6", "top": "top_s6"}
    copies = mismatch.subcircuits(result.text)
    assert set(copies) == {"pair_xfirst_s6", "pair_xsecond_s6", "top_s6"}
    assert copies["top_s6"][1].split()[5] == "pair_Xfirst_s6" and copies["top_s6"][2].split()[-1] == "pair_Xsecond_s6"
    assert len(result.offsets) == 4
    with pytest.raises(MismatchError):
        mismatch.mismatched_parent(LEAF, PARENT, "top", ["pair", "other"], 6)
