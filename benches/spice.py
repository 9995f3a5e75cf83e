import dataclasses
import os
import queue
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches.store import Store

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "store"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Lines of an ngspice log that make a run worthless.
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"interrupted due to error|unable to open|undefined parameter|no such command|"
                   r"too (few|many) parameters for subcircuit|could not find a valid modelname")


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    """Measures printed by one ngspice run, and the saved vectors."""

    name: str
    measures: dict
    log: Path
    data: dict = field(default_factory=dict)
    seconds: float = float("nan")     # CPU
    points: int = 0

    def __getitem__(self, key):
        return self.measures[key.lower()]


@dataclass
class Context:
    """One corner of one bench run, as signoff hands it over."""

    corner: str
    process: str
    vdd: float
    temp: float
    params: dict
    folder: Path
    header: Path
    netlist: Path
    store: Store = None       # stored runs, or None to run every deck

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                                     "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE",
                                     "SIGNOFF_WIRES") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        environment = os.environ
        return cls(environment["SIGNOFF_CORNER"], environment.get("SIGNOFF_PROCESS", environment["SIGNOFF_CORNER"]),
                   float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]),
                   {name: float(environment[f"SIGNOFF_{name.upper()}"]) for name in ("rscale", "cscale", "wires")},
                   Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_HEADER"]),
                   Path(environment["SIGNOFF_NETLIST"]), Store(STORE))

    def unstored(self):
        """The same context running every deck, for runs that measure their own cost."""
        return dataclasses.replace(self, store=None)

    def deck(self, name, body, parents=(), vectors=(), commands=(), until=None):
        """The text of a deck: header, leaf cells, parent blocks, the body, and a control block that saves vectors.
        With until, a (vector, level) pair, the analysis ends early once the vector rises above the level."""
        lines = [f"* {name}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / parent}"' for parent in parents]
        lines += [body.strip(), ".control", "set num_threads=1"]
        if until is not None:
            lines.append(f"stop when {until[0]} > {until[1]:g}")
        lines += ["run", "rusage all", *commands]
        if vectors:
            lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                      f"wrdata {name}.dat " + " ".join(vectors)]
        # Without quit, batch mode runs the analysis a second time after the control block.
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def simulate(self, name, body, parents=(), vectors=(), stop=None, may_fail=(), commands=(), until=None):
        """Run one deck in the bench folder. stop is the transient's end, checked against the saved time axis.

        commands are control lines run after the analysis, such as 'let x = v(a)' and 'print x'.
        until, a (vector, level) pair with the vector among those saved, ends the analysis once the vector
        rises above the level; a run that ends before stop is then accepted only with the vector above it.
        """
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        cost = self.folder / f"{name}.cost"
        text = self.deck(name, body, parents, vectors, commands, until)
        deck.write_text(text)

        def execute():
            with open(log, "w") as stream:
                return timed_run(["ngspice", "-b", deck.name], cost, cwd=self.folder, stdout=stream,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

        if self.store is None:
            returncode, cpu = execute()
        else:
            returncode, cpu, stored = self.store.run(text, self.folder, name, execute)
            if stored is not None:
                cost.write_text(f"cpu_seconds = 0.000\nwall_seconds = 0.000\nstored_cpu_seconds = {stored:.3f}\n")
        text = log.read_text(errors="replace")
        if returncode != 0 or FATAL.search(text):
            found = FATAL.search(text)
            raise SimulationError(f"ngspice run {name} failed ({found[0].strip() if found else 'exit ' + str(returncode)}); see {log}")
        measures = read_measures(text)
        failed = [word.lower() for word in re.findall(r"(?im)^\s*(?:error: measure\s+)?(\w+)\s*.*failed!", text)]
        failed += [word.lower() for word in re.findall(r"(?im)measure\s+(\w+)\s*:\s*failed", text)]
        if unexpected := sorted(set(failed) - {word.lower() for word in may_fail}):
            raise SimulationError(f"ngspice run {name}: measure {', '.join(unexpected)} failed; see {log}")
        run = Run(name, measures, log)
        # ngspice's own "Total analysis time" is wall time, which grows with the machine's load.
        points = re.search(r"Transient timepoints = (\d+)", text)
        run.seconds = cpu
        run.points = int(points[1]) if points else 0
        if vectors:
            run.data = read_data(self.folder / f"{name}.dat")
            ended = until is not None and run.data[until[0].lower()][-1] > until[1]
            if stop is not None and run.data["time"][-1] < stop * (1 - 1e-6) and not ended:
                raise SimulationError(f"ngspice run {name} ended at {run.data['time'][-1]:.4g} s, before {stop:.4g} s; see {log}")
        return run


def header_copy(context, pattern, replacement, name):
    """A copy of the corner's header, in the context's folder, with the one match of pattern replaced."""
    changed, count = re.subn(pattern, replacement, context.header.read_text())
    if count != 1:
        raise SimulationError(f"{context.header}: {count} lines match {pattern!r}, one expected")
    header = context.folder / name
    header.write_text(changed)
    return header


def timed_run(command, cost, **options):
    """Run a command to its end and write its own CPU and wall seconds into the file cost, for the cost table.
    Returns the exit code and the CPU seconds."""
    started = time.monotonic()
    process = subprocess.Popen(command, **options)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    Path(cost).write_text(f"cpu_seconds = {cpu:.3f}\nwall_seconds = {time.monotonic() - started:.3f}\n")
    return process.returncode, cpu


def read_cost(path):
    """CPU and wall seconds of one run, as timed_run writes them."""
    found = dict(re.findall(rf"(?m)^(cpu_seconds|wall_seconds) = ({NUMBER})$", Path(path).read_text()))
    if set(found) != {"cpu_seconds", "wall_seconds"}:
        raise SimulationError(f"{path}: not a cost file")
    return float(found["cpu_seconds"]), float(found["wall_seconds"])


class Workers:
    """At most count runs at once, each worker with a run folder of its own under the bench's folder.

    A job is a function whose first argument is the worker's context. Only the caller waits on the
    futures, never a job, so that no worker is held waiting on another."""

    def __init__(self, context, count):
        self.pool = ThreadPoolExecutor(max_workers=count)
        self.free = queue.SimpleQueue()
        for index in range(count):
            folder = context.folder / f"worker{index}"
            folder.mkdir(exist_ok=True)
            self.free.put(dataclasses.replace(context, folder=folder))

    def submit(self, function, *arguments):
        def job():
            own = self.free.get()
            try:
                return function(own, *arguments)
            finally:
                self.free.put(own)
        return self.pool.submit(job)

    def __enter__(self):
        return self

    def __exit__(self, *details):
        self.pool.shutdown(wait=True, cancel_futures=details[0] is not None)


def checked_record(time, values, name="values"):
    """time and values as two finite vectors of one length, time not running backwards."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise SimulationError(f"time and {name} must be two vectors of one length, not {time.shape} and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SimulationError("the record holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise SimulationError("time runs backwards")
    return time, values


def read_measures(text):
    """Every 'name = number' line of a log, by lower-case name; the last one wins."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)", text):
        found[name.lower()] = float(value)
    return found


def read_data(path):
    """Vectors written by wrdata with a single scale and a header line, by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    with open(path) as stream:
        names = stream.readline().split()
        table = np.loadtxt(stream, ndmin=2)
    if not names or table.size == 0 or table.shape[1] != len(names):
        raise SimulationError(f"{path}: the header names {len(names)} columns and the table has {table.shape[1] if table.size else 0}")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def last_point(path):
    """Every node voltage of an ngspice ASCII raw file at its last time point, as (time, {node: volts})."""
    return raw_point(path, -1)


def raw_point(path, index):
    """Every node voltage of an ngspice ASCII raw file of a transient at one of its points (0 the first,
    -1 the last), as (time, {node: volts})."""
    text = Path(path).read_text(errors="replace")
    head, found, values = text.partition("\nValues:\n")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)$", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)$", head)
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t\S+$", head)
    if not (found and count and points) or len(names) != int(count[1]) or not names or names[0] != "time":
        raise SimulationError(f"{path}: not an ASCII raw file of a transient")
    tokens = values.split()
    width = len(names) + 1
    if int(points[1]) < 1 or len(tokens) != int(points[1]) * width:
        raise SimulationError(f"{path}: {len(tokens)} values for {points[1]} points of {len(names)} vectors")
    number = range(int(points[1]))[index]
    chosen = tokens[number * width:(number + 1) * width]
    try:
        if int(chosen[0]) != number:
            raise SimulationError(f"{path}: point {number} is numbered {chosen[0]}")
        numbers = [float(token) for token in chosen[1:]]
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable value ({error})") from None
    return numbers[0], {name[2:-1]: value for name, value in zip(names[1:], numbers[1:])
                        if name.startswith("v(") and name.endswith(")")}


def code_sweep_commands(codes, levels, vdd, output, measures):
    """Control lines that append an operating point at each code to output, altering only the DC sources of the
    lines that change from one code to the next; the deck's own analysis gives the first code. levels(code)
    maps each line to its level, and measures are (name, expression) pairs, printed as sweep_NAME after
    sweep_code. The values go to a file of their own: in the log, ngspice's gmin-stepping notes break into
    printed lines."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to sweep")
    lines, previous = ["option numdgt=12"], None
    for code in codes:
        now = levels(code)
        if previous is not None:
            lines += [f"alter v{name.lower()} dc = {vdd:g}" if now[name] else f"alter v{name.lower()} dc = 0"
                      for name in now if now[name] != previous[name]]
            lines.append("op")
        lines += [f"let sweep_code = {code}"] + [f"let sweep_{name} = {expression}" for name, expression in measures]
        lines.append("print " + " ".join(["sweep_code"] + [f"sweep_{name}" for name, _ in measures]) + f" >> {output}")
        previous = now
    return lines


def read_code_sweep(path, codes, names):
    """The rows of 'sweep_NAME = value' lines that a code sweep prints, one row of names a code, names[0]
    being the code itself: {code: the row's other values}, in code order."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no sweep output {path}")
    found = re.findall(r"(?m)^sweep_(\w+) = (\S+)\s*$", path.read_text(errors="replace"))
    codes, names = list(codes), tuple(names)
    if len(found) != len(names) * len(codes):
        raise SimulationError(f"{path}: {len(found)} sweep values for {len(codes)} codes")
    result = {}
    for index, code in enumerate(codes):
        row = found[len(names) * index:len(names) * (index + 1)]
        if tuple(name for name, _ in row) != names:
            raise SimulationError(f"{path}: sweep values out of order at code {code}")
        if not all(re.fullmatch(NUMBER, value) for _, value in row):
            raise SimulationError(f"{path}: unreadable value at code {code}: {' '.join(value for _, value in row)}")
        values = [float(value) for _, value in row]
        if values[0] != code or not np.all(np.isfinite(values)):
            raise SimulationError(f"{path}: row {index} reads code {values[0]:g}, expected {code}")
        result[code] = tuple(values[1:])
    return result


def figures(values):
    """Print figures as signoff reads them."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def complex_vectors(run, nodes):
    """Frequency and one complex vector for each node, from real and imaginary parts saved by an AC run."""
    frequency = run.data.get("frequency")
    if frequency is None or len(frequency) < 100:
        raise SimulationError(f"{run.name}: no AC data")
    values = []
    for node in nodes:
        real, imaginary = run.data.get(f"real(v({node}))"), run.data.get(f"imag(v({node}))")
        if real is None or imaginary is None:
            raise SimulationError(f"{run.name}: v({node}) not saved")
        values.append(real + 1j * imaginary)
    return np.real(frequency), values
