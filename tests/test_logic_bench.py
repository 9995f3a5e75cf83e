import pytest

from benches.logic import (CASES, PARAMETERS, WORST_SEED_PARAMETERS, LogicError, case_parameters, parse_case,
                           read_misses)

LOG = """CASE lock_250 reference 250.0000 MHz
PASS lock_250: LOCK at 3.100 us
FAIL lock_250: LOCK held 0.5 us
MODEL_ASSERTIONS lock_250 0
DONE lock_250 checks 2 failures 1
"""


def test_a_case_log_gives_its_checks_and_failures():
    checks, failed, lines = parse_case(LOG, "lock_250")
    assert (checks, failed) == (2, 1)
    assert lines == ["PASS lock_250: LOCK at 3.100 us", "FAIL lock_250: LOCK held 0.5 us"]


def test_lines_of_another_case_are_not_counted():
    checks, failed, _ = parse_case(LOG.replace("FAIL lock_250", "FAIL lock_281p25"), "lock_250")
    # The count the bench gave no longer matches the lines read: one failure more.
    assert failed == 1 and checks == 2


def test_a_case_cut_short_fails():
    checks, failed, lines = parse_case(LOG.replace("DONE lock_250 checks 2 failures 1\n", ""), "lock_250")
    assert failed == 2 and "did not reach its end" in lines[-1]
    _, failed, _ = parse_case(LOG, "lock_250", returncode=1)
    assert failed == 2


def test_an_empty_log_fails():
    checks, failed, _ = parse_case("", "lock_250")
    assert checks == 1 and failed == 1


def test_model_assertions_fail_the_case():
    checks, failed, lines = parse_case(LOG.replace("MODEL_ASSERTIONS lock_250 0", "MODEL_ASSERTIONS lock_250 3")
                                       .replace("FAIL lock_250: LOCK held", "PASS lock_250: LOCK held")
                                       .replace("failures 1", "failures 0"), "lock_250")
    assert (checks, failed) == (3, 1) and "3 model assertions" in lines[-1]


def test_a_miscounted_log_fails():
    _, failed, lines = parse_case(LOG.replace("checks 2 failures 1", "checks 2 failures 0"), "lock_250")
    assert failed == 2 and "counted" in lines[-1]


def test_listed_misses_name_cases_with_a_reason(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text(f"# comment\n{CASES[1]} no lock at tt\n")
    assert read_misses(path) == {CASES[1]: "no lock at tt"}
    path.write_text("lock_999 no such case\n")
    with pytest.raises(LogicError):
        read_misses(path)
    path.write_text(f"{CASES[1]}\n")
    with pytest.raises(LogicError):
        read_misses(path)


def test_the_worst_seed_case_runs_on_its_own_parameter_file(tmp_path):
    base, worst = tmp_path / "base.txt", tmp_path / "worst.txt"
    base.write_text("model_step_s 4e-11\n")
    with pytest.raises(LogicError):
        case_parameters(CASES, base, worst)
    worst.write_text("model_step_s 4e-11\n")
    files = case_parameters(CASES, base, worst)
    assert files["boundary_worst_seed"] == worst and files["lock_250"] == base


def test_the_committed_parameter_files_hold_the_same_names():
    names = [{line.split()[0] for line in path.read_text().splitlines() if line and not line.startswith("#")}
             for path in (PARAMETERS, WORST_SEED_PARAMETERS)]
    assert names[0] == names[1] and "ring_band7_ghz2" in names[0]
