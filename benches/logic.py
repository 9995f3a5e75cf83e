import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from concurrent.futures import ThreadPoolExecutor

from benches import model
from benches.controller import ROOT, SOURCES
from benches.spice import SimulationError, timed_run

RESET_BENCH = ROOT / "tests" / "rtl" / "reset_tb.sv"
RESULT = re.compile(r"^unknown_outputs = (\d+)$", re.M)

# SELF-CHECKING BENCH
# model/logic_tb.sv around the real-number model, with block parameters from a bench blocks run at tt.
PARAMETERS = ROOT / "tests" / "cases" / "logic_parameters.txt"
# The same with the ring's band table of bench window's seed of least band overlap.
WORST_SEED_PARAMETERS = ROOT / "tests" / "cases" / "logic_parameters_worst_seed.txt"
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"
# The long hop cases start early, so that two workers end together.
CASES = ("lock_187p5", "lock_250", "lock_281p25", "hop_up", "hop_down", "hop_edge", "boundary_271p9",
         "boundary_worst_seed", "above_range", "below_range", "band_override", "code_override", "reset_mid_lock",
         "missing_edge", "supply_step")
WORST_SEED_CASES = ("boundary_worst_seed",)
WORKERS = 2
CHECK = re.compile(r"^(PASS|FAIL) (\w+): (.*)$", re.M)
DONE = re.compile(r"^DONE (\w+) checks (\d+) failures (\d+)$", re.M)
ASSERTIONS = re.compile(r"^MODEL_ASSERTIONS (\w+) (\d+)$", re.M)


class LogicError(RuntimeError):
    pass


def unknown_outputs(folder, rtl=ROOT / "rtl"):
    """Output bits of rivclk_ctrl found unknown after reset in Icarus (tests/rtl/reset_tb.sv), from the RTL in rtl."""
    folder = Path(folder)
    vvp = folder / "reset_tb.vvp"
    sources = [str(Path(rtl) / Path(source).name) for source in SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(vvp), *sources, str(RESET_BENCH)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not vvp.exists():
        raise LogicError(f"iverilog failed: {done.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_tb.log").write_text(done.stdout + done.stderr)
    found = RESULT.findall(done.stdout)
    if done.returncode != 0 or len(found) != 1:
        raise LogicError(f"reset test gave no single result (exit {done.returncode}): {done.stdout.strip()[-400:]}")
    return int(found[0])


def parse_case(text, name, returncode=0, log="the log"):
    """(checks, failed checks, lines) of one case's log. A case that does not reach its end counts one failure
    more, as do failed model assertions; a log with no check at all counts one check that failed."""
    lines = [f"{verdict} {case}: {what}" for verdict, case, what in CHECK.findall(text) if case == name]
    ends = [(int(checks), int(failed)) for case, checks, failed in DONE.findall(text) if case == name]
    assertions = [int(count) for case, count in ASSERTIONS.findall(text) if case == name]
    if returncode != 0 or len(ends) != 1 or len(assertions) != 1:
        lines.append(f"FAIL {name}: the case did not reach its end (exit {returncode}); see {log}")
        return len(lines), sum(line.startswith("FAIL") for line in lines), lines
    checks, failed = ends[0]
    if checks != len(lines) or failed != sum(line.startswith("FAIL") for line in lines) or checks == 0:
        lines.append(f"FAIL {name}: {checks} checks and {failed} failures counted, {len(lines)} lines read; see {log}")
        return len(lines), sum(line.startswith("FAIL") for line in lines), lines
    if assertions[0]:
        lines.append(f"FAIL {name}: {assertions[0]} model assertions failed; see {log}")
        checks, failed = checks + 1, failed + 1
    return checks, failed, lines


def run_case(folder, vvp, name, parameters=PARAMETERS):
    """One case of the logic bench in Icarus: (checks, failed checks, lines)."""
    log = Path(folder) / f"logic_{name}.log"
    with open(log, "w") as stream:
        returncode, _ = timed_run(["vvp", "-n", str(vvp), f"+parameters={parameters}", f"+case={name}"],
                                  Path(folder) / f"logic_{name}.cost", stdout=stream, stderr=subprocess.STDOUT)
    return parse_case(log.read_text(errors="replace"), name, returncode, log.name)


def read_misses(path=MISSES):
    """Listed misses: 'case reason' a line, '#' starts a comment. Each must name a case of the bench."""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        if name not in CASES or not reason.strip():
            raise LogicError(f"{path}:{number}: expected a case of the bench and a reason, found {line!r}")
        misses[name] = reason.strip()
    return misses


def case_parameters(cases, parameters=PARAMETERS, worst_seed=WORST_SEED_PARAMETERS):
    """The parameter file of each case: the worst seed's for WORST_SEED_CASES, the bench's own for the rest."""
    files = {name: Path(worst_seed if name in WORST_SEED_CASES else parameters) for name in cases}
    if missing := sorted({str(path) for path in files.values() if not path.exists()}):
        raise LogicError(f"no parameter file {', '.join(missing)}")
    return files


def self_checking(folder, rtl=ROOT / "rtl", parameters=PARAMETERS, cases=CASES, worst_seed=WORST_SEED_PARAMETERS):
    """Failed checks by case and the PASS and FAIL lines of the self-checking bench."""
    folder = Path(folder)
    files = case_parameters(cases, parameters, worst_seed)
    try:
        vvp = model.build(folder, rtl=rtl, top="logic_tb", extra=("model/logic_tb.sv",), simulator="icarus")
    except SimulationError as error:
        raise LogicError(str(error)) from None
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda name: run_case(folder, vvp, name, files[name]), cases))
    lines = [line for _, _, case_lines in results for line in case_lines]
    return {name: failed for name, (_, failed, _) in zip(cases, results)}, lines


def main():
    parser = argparse.ArgumentParser(description="Logic bench: self-checking cases around the model, and the "
                                                 "controller's Icarus reset test.")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the controller's RTL")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS, help="model parameter file")
    parser.add_argument("--worst-seed-parameters", type=Path, default=WORST_SEED_PARAMETERS,
                        help="model parameter file with the worst seed's band table")
    parser.add_argument("--misses", type=Path, default=MISSES, help="listed misses")
    parser.add_argument("--case", action="append", choices=CASES, dest="cases",
                        help="run this case alone (repeat for more); every case by default")
    arguments = parser.parse_args()
    cases = tuple(arguments.cases or CASES)
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        misses = read_misses(arguments.misses)
        with tempfile.TemporaryDirectory() as scratch:
            where = Path(folder) if folder else Path(scratch)
            failed, lines = self_checking(where, arguments.rtl, arguments.parameters, cases,
                                          arguments.worst_seed_parameters)
            count = unknown_outputs(where, arguments.rtl)
    except (LogicError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"# {line}")
    # A listed miss stays in the run and is printed, but its failed checks are counted apart.
    for name, reason in ((name, reason) for name, reason in misses.items() if name in failed):
        state = "still fails" if failed[name] else "passes now; take it off the list"
        print(f"# listed miss {name} ({state}): {reason}")
    print(f"failures = {sum(count for name, count in failed.items() if name not in misses)}")
    print(f"listed_miss_failures = {sum(count for name, count in failed.items() if name in misses)}")
    print(f"cases = {len(failed)}")
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
