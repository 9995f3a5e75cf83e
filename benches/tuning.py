import re

import numpy as np

from benches import ring
from benches.measure import time_average
from benches.spice import NUMBER, SimulationError, last_point

# TUNING PART
TUNING = "rivclk_tuning"
TUNING_PARENTS = ("analog/rivclk_tuning.sp",)
RESET_CODE = 256           # the controller's reset code, where the ring's load is measured
RESET_BAND = ring.RESET_BAND  # its ring current loads the operating points
LOAD_TOLERANCE = 0.002     # VREG move, in volts, below which the load is not measured again
PARENTS = ("analog/vco_ring.sp", "analog/divider16.sp", "analog/rivclk_tuning.sp", "analog/rivclk_clock.sp",
           "analog/rivclk_analog.sp")
THERMOMETER = [f"THERM{index}" for index in range(31)]
BINARY = [f"BIN{index}" for index in range(4)]
BAND = [f"B{index}" for index in range(7)]
CODE = [f"CODE{index}" for index in range(9)]
TUNING_PORTS = f"REF DIV EN PUMP_EN TRIM0 TRIM1 {' '.join(THERMOMETER)} {' '.join(BINARY)} BB VFINE VREG"

# RING WITH A SOURCE
# The ring bench's run holds four periods after start-up down to 1.7 GHz. A slower ring is run once more,
# as long as the periods it showed need, or over three times the time where it showed too few to tell;
# one that still shows too few fails.
STOP = ring.STOP
SLOW_STRETCH = 3
# Each band draws its own current from the regulator, whose window is found with the reset band's load:
# the top band at code 511 draws about twice that, which moves VREG by 3 mV at tt. The regulator's output
# resistance at each window end moves each band's VREG by its current's difference from that load. A table
# of ring runs from an ideal VREG source only chooses points; every figure of a range row comes from the
# whole path below.
SOURCE_LINE = "Rreg"

# WHOLE PATH
# The ring, its buffers and the divider's first stage run from rivclk_tuning on transistors: bias_gen,
# dac9 and the regulator make VREG at a static code, and the idle pump holds VFINE at VBIAS through Rp.
# The slow part starts from its own operating point with the band's ring current as its load, every node
# of it set by .ic, so VREG holds over the run; the ring starts as in the ring bench, with uic. An operating
# point of the whole deck with those nodes held took 123 s of gmin stepping at tt against the run's 30 s,
# and moved the frequency by 0.08%.
# A run whose mean VREG leaves the operating point's by more than LOAD_TOLERANCE is run again with the
# load it measured.
PATH_SENSE = "Vpath"
PATH_ATTEMPTS = 3
PATH_REMOVED = ("Vdd", "Vreg", "Rreg", "Vfine", "Rfine", "Cfine")


# CODE LINES
def code_lines(code):
    coarse, fine = code >> 4, code & 15
    return [coarse > index for index in range(31)], [bool(fine >> bit & 1) for bit in range(4)]


def static_lines(values, names):
    return "\n".join(f"V{name.lower()} {name} 0 " + ("{vdd}" if value else "0") for name, value in zip(names, values))


def trim_lines(trim):
    """TRIM0 and TRIM1 levels for a trim code 0..3."""
    return trim & 1, trim >> 1 & 1


# SLOW PART
def op_body(code, load_ohm, trim=1, cell=TUNING, guess=None):
    """rivclk_tuning (or a copy named cell) at one DAC code with the pump idle, the ring as a resistive load
    (none when load_ohm is None), and an operating point, started from guess (node voltages) if given."""
    thermometer, binary = code_lines(code)
    nodeset = "\n".join(f".nodeset v({node})={value:.8g}" for node, value in (guess or {}).items())
    return f"""
Vdd VDD 0 {{vdd}}
Ven EN 0 {{vdd}}
Vpump_en PUMP_EN 0 0
Vtrim0 TRIM0 0 {'{vdd}' if trim_lines(trim)[0] else 0}
Vtrim1 TRIM1 0 {'{vdd}' if trim_lines(trim)[1] else 0}
Vref REF 0 0
Vdiv DIV 0 0
xtuning VDD 0 {TUNING_PORTS} {cell}
{'' if load_ohm is None else f'Rring VREG 0 {load_ohm:.6g}'}
{static_lines(thermometer, THERMOMETER)}
{static_lines(binary, BINARY)}
{nodeset}
.op
"""


def simulate_op(context, name, body, parents, commands, again=True):
    """An operating-point run, once more without the plain Newton attempt if it fails and again is set. At ff
    and 0.665 V with Rp tripled every homotopy failed after that attempt, and dynamic gmin stepping converged
    at once without it."""
    try:
        return context.simulate(name, body, parents=parents, commands=commands)
    except SimulationError as error:
        if not again or ("timestep too small" not in str(error).lower() and "(error)" not in str(error).lower()):
            raise
    return context.simulate(f"{name}_noopiter", body.replace("\n.op\n", "\n.option noopiter\n.op\n"),
                            parents=parents, commands=commands)


def solve(context, name, body, guess, parents, commands, read):
    """An operating point, read and checked by read(run, name): from the nodes of guess where one is given,
    and where that fails from nothing. body(start) gives the deck from a start's nodes (None for none).

    At ff a mismatch seed's point from the nominal point's nodes can fail after 75 s of gmin and source
    stepping, where from nothing it takes 3.5 s (bench window, seed 12 at code 0)."""
    if guess:
        try:
            return read(simulate_op(context, name, body(guess), parents, commands, again=False), name)
        except SimulationError:
            name = f"{name}_unguided"
    return read(simulate_op(context, name, body(None), parents, commands), name)


def checked_point(values, vdd, name):
    """Node voltages of an operating point, each finite and within the supply's reach."""
    if not values:
        raise SimulationError(f"{name}: no node voltages")
    wrong = [node for node, value in values.items() if not (np.isfinite(value) and -SUPPLY_REACH <= value <= vdd + SUPPLY_REACH)]
    if wrong:
        raise SimulationError(f"{name}: garbled operating point at {', '.join(sorted(wrong)[:5])}")
    return values


# POWER-UP FALLBACK
# A lone .op of some mismatched copies ends with NaN on every node at ff after gmin stepping, source stepping
# and the transient start (design note on the window offset). The deck's own power-up then gives the point:
# VDD rises over POWER_RISE, EN after it, the bias start-up path starts the references, and the last instant
# is taken once VREG, VREF and VBIAS have each moved less than SETTLED_VOLTS over the record's last POWER_TAIL.
# Only that tail is kept: the whole record of every node took 1 GB at ff, and minutes to read.
SUPPLY_REACH = 0.05        # volts outside 0 to VDD that an operating point's node may read
POWER_RISE = 100e-9
POWER_ENABLE = 200e-9
POWER_STOP = 2e-6
POWER_TAIL = 200e-9
POWER_STEP = 5e-9
SETTLED_VOLTS = 0.5e-3
FALLBACKS = "operating_point_fallbacks.txt"
SETTLED_NODES = ("vreg", "xtuning.vref", "xtuning.vbias")

# COLD START
# With trap or gear at the default tolerances, ngspice stops with "timestep too small" at bias_gen's
# enable node as EN rises (tt, from all-zero and from the EN-low operating point alike). Gear with
# these tighter tolerances runs; gear suits a start-up, where nothing oscillates. Trap with bench dac's
# 50 ps limit still stops at tt, at 0.64 us, and costs seven times the CPU where it runs.
COLD_OPTIONS = "method=gear chgtol=1e-16 reltol=1e-4 trtol=1 vntol=1e-7"
EDGE = 1e-9


def cold_body(code, load_ohm, stop, max_step, supply_rise, enable_time, cell=TUNING, trim=1, record_from=0):
    """rivclk_tuning (or a copy named cell) from all-zero at one DAC code with the pump idle and the ring as a
    resistor (none when load_ohm is None): the supply rises over supply_rise, then EN at enable_time. High
    control lines follow the supply through 1 kOhm, as a gate's output would; low ones are held at 0 V.
    Time points before record_from are not kept."""
    thermometer, binary = code_lines(code)
    trim0, trim1 = trim_lines(trim)
    names = ["PUMP_EN", "TRIM0", "TRIM1", "REF", "DIV"] + THERMOMETER + BINARY
    levels = [False, trim0, trim1, False, False] + thermometer + binary
    lines = "\n".join(f"R{name.lower()} {name} VDD 1k" if level else f"V{name.lower()} {name} 0 0"
                      for name, level in zip(names, levels))
    return f"""
* SUPPLY AND ENABLE
Vdd VDD 0 PWL(0 0 {supply_rise:.4g} {{vdd}})
Ven EN 0 PWL(0 0 {enable_time:.4g} 0 {enable_time + EDGE:.4g} {{vdd}})

* CONTROL LINES
{lines}

* TUNING, THE RING AS A RESISTOR
xtuning VDD 0 {TUNING_PORTS} {cell}
{'' if load_ohm is None else f'Rring VREG 0 {load_ohm:.6g}'}

* Every node starts at 0 V.
.option {COLD_OPTIONS}
.tran 1p {stop:.4g} {record_from:.4g} {max_step:.4g} uic
"""


def settled_tail(time, waves, stop=POWER_STOP, tail=POWER_TAIL, volts=SETTLED_VOLTS):
    """The largest move of any wave over the record's last tail; the record must reach stop and have settled."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise SimulationError("the power-up record's time axis is not a rising finite vector")
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"the power-up record ends at {time[-1]:.4g} s, before {stop:.4g} s")
    if not waves:
        raise SimulationError("no waves to judge the power-up by")
    after = time >= time[-1] - tail
    moves = {}
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise SimulationError(f"the power-up record of {name} is not finite or not as long as its time axis")
        moves[name] = float(np.ptp(wave[after]))
    unsettled = {name: move for name, move in moves.items() if move > volts}
    if unsettled:
        raise SimulationError("not settled at the power-up's end: " +
                              ", ".join(f"{name} moves {move * 1e3:.3g} mV" for name, move in unsettled.items()))
    return max(moves.values())


def power_up(context, name, code, load_ohm, trim=1, cell=TUNING, parents=PARENTS):
    """Every node of rivclk_tuning at the end of its own power-up, for an operating point that a lone .op
    cannot find. The fallback is written down in the run folder."""
    raw = context.folder / f"{name}.raw"
    vectors = tuple(f"v({node})" for node in SETTLED_NODES)
    body = cold_body(code, load_ohm, POWER_STOP, POWER_STEP, POWER_RISE, POWER_ENABLE, cell, trim,
                     POWER_STOP - POWER_TAIL)
    run = context.simulate(name, body, parents=parents, vectors=vectors,
                           stop=POWER_STOP, commands=("set filetype=ascii", f"write {raw.name}"))
    move = settled_tail(run.data["time"], {node: run.data[f"v({node})"] for node in SETTLED_NODES})
    _, nodes = last_point(raw)
    raw.unlink()
    nodes = {node: value for node, value in nodes.items() if "#" not in node and node not in ("ref", "div")}
    checked_point(nodes, context.vdd, name)
    with open(context.folder / FALLBACKS, "a") as stream:
        stream.write(f"{name}: operating point from the deck's power-up, {POWER_STOP * 1e6:g} us, "
                     f"last {POWER_TAIL * 1e9:g} ns within {move * 1e3:.3g} mV\n")
    return nodes


def fallback_count(folder):
    """Operating points in a bench's folders that came from the deck's power-up."""
    return sum(len(path.read_text().splitlines()) for path in folder.rglob(FALLBACKS))


def fallback(context, name, error, code, load_ohm, trim, cell, parents):
    """The power-up's point for an operating point that failed with error; both failures fail the bench."""
    try:
        return power_up(context, f"{name}_power_up", code, load_ohm, trim, cell, parents)
    except SimulationError as second:
        raise SimulationError(f"{name}: the operating point failed ({error}) and so did its power-up ({second})") from None


def slow_part(context, code, load_ohm, name, trim=1, cell=TUNING, parents=PARENTS, guess=None):
    """Operating point of rivclk_tuning (or a copy named cell) at one DAC code, with the ring as a resistive
    load (none when load_ohm is None) and the pump idle.

    The ring's latched stages defeat a DC solution of the whole loop, so this operating point, taken
    with the net names of rivclk_tuning, gives the loop runs their initial conditions. Where a lone .op
    fails, the deck's own power-up gives the point.
    """
    def read(run, name):
        nodes = {}
        # Kit cells' internal nets (with %) are kept too, since a run started with uic would start them at
        # 0 V. The models' internal nodes (with #) take no initial condition.
        for node, value in re.findall(rf"(?m)^\s*([a-z][\w.%]*)\s*=\s*({NUMBER})\s*$", run.log.read_text(errors="replace")):
            if node not in ("ref", "div"):
                nodes[node] = float(value)
        for needed in ("vdd", "vreg", "vfine", "xtuning.vref", "xtuning.vbias"):
            if needed not in nodes:
                raise SimulationError(f"{name}: no operating point for {needed}; see {run.log}")
        return checked_point(nodes, context.vdd, name)

    try:
        return solve(context, name, lambda start: op_body(code, load_ohm, trim, cell, start), guess, parents,
                     ("print all",), read)
    except SimulationError as error:
        return fallback(context, name, error, code, load_ohm, trim, cell, parents)


def reach_load(context):
    """The reset band's ring as a resistance on VREG, at the middle of the DAC's VREG reach without the ring
    and VFINE at VBIAS, both from operating points of the slow part at this corner."""
    idle = [slow_part(context, code, None, f"reach_idle_code{code}") for code in (0, 511)]
    middle = (idle[0]["vreg"] + idle[1]["vreg"]) / 2
    _, current = ring.frequency(context, RESET_BAND, middle, idle[0]["xtuning.vbias"], "reach_load")
    # To four digits: the idle points move by a few microvolts with any change to the slow part, which
    # would change every deck that carries the load; the run store then serves those decks.
    return float(f"{middle / current:.4g}")


# IDLE DETECTOR
# With REF and DIV held low the PFD's hold nodes are dynamic, and an operating point leaves them at a leakage
# balance near 0.28 V with UP and DN both high. Its reset loop then resolves a few nanoseconds into a run, and
# at ff it stopped the loop's settling run with "timestep too small" at 60 ps. Runs that start from such a
# point take the detector as a reset leaves it, and solve the pump and VFINE around it.
PFD = "xtuning.xpfd."
PFD_HIGH = ("xtuning.upb", "xtuning.dnb", PFD + "up_hold", PFD + "dn_hold", PFD + "up_arm", PFD + "dn_arm",
            PFD + "up_stack", PFD + "dn_stack", PFD + "rst_b")
PFD_LOW = ("xtuning.up", "xtuning.dn", PFD + "up_foot", PFD + "dn_foot", PFD + "rst_a", PFD + "rst")
PUMP_SOLVED = re.compile(r"vfine|xtuning\.xpump\..+")


def idle_detector(nodes, vdd):
    """Held nodes of a start with the detector as a reset leaves it and the pump and VFINE left out, to be solved
    around it; every detector node must be there."""
    if missing := [node for node in PFD_HIGH + PFD_LOW if node not in nodes]:
        raise SimulationError(f"the start holds no value for the detector's {', '.join(missing)}")
    kept = {node: value for node, value in nodes.items() if not PUMP_SOLVED.fullmatch(node)}
    return kept | {node: vdd if node in PFD_HIGH else 0.0 for node in PFD_HIGH + PFD_LOW}


# RESET POINT
def operating_point(context, code, load_ohm, name, tuning=TUNING, parents=TUNING_PARENTS, guess=None):
    """VREG, VREF and VBIAS of rivclk_tuning at one DAC code, with the ring as a resistor and the pump idle;
    from the deck's power-up where a lone .op fails.

    guess, the nodes of a nearby point (slow_part's), starts Newton there: a mismatch seed's point at ss then
    takes 6 iterations and 0.5 s of CPU, against 1,576 and 4.9 s of gmin stepping from nothing."""
    commands = ("let op_vreg = v(VREG)", "let op_vref = v(xtuning.VREF)", "let op_vbias = v(xtuning.VBIAS)",
                "print op_vreg op_vref op_vbias")

    def read(run, name):
        try:
            point = {key: run[f"op_{key}"] for key in ("vreg", "vref", "vbias")}
        except KeyError as missing:
            raise SimulationError(f"{name}: no operating point for {missing}; see {run.log}") from None
        return checked_point(point, context.vdd, name)

    try:
        return solve(context, name, lambda start: op_body(code, load_ohm, 1, tuning, start), guess, parents,
                     commands, read)
    except SimulationError as error:
        nodes = fallback(context, name, error, code, load_ohm, 1, tuning, parents)
        return {"vreg": nodes["vreg"], "vref": nodes["xtuning.vref"], "vbias": nodes["xtuning.vbias"]}


def reset_load(context):
    """The ring as a resistor: its mean current at the reset band and code, with VFINE at VBIAS.

    The regulator's VREG with no load gives the first ring run; the load is measured once more if
    the loaded VREG has moved.
    """
    point = operating_point(context, RESET_CODE, 1e9, "load_unloaded")
    for attempt in range(3):
        _, current = ring_frequency(context, RESET_BAND, point["vreg"], point["vbias"], f"load_ring{attempt}",
                                    body=source_body(0))
        load = point["vreg"] / current
        loaded = operating_point(context, RESET_CODE, load, f"load_op{attempt}")
        if abs(loaded["vreg"] - point["vreg"]) < LOAD_TOLERANCE:
            return load, current, loaded
        point = loaded
    raise SimulationError(f"the ring's load does not settle: VREG {point['vreg']:.4f} V after three ring runs")


def source_body(resistance):
    """A rewrite of the ring bench's deck that puts resistance in place of its regulator impedance."""
    def rewrite(text):
        lines, done = [], 0
        for line in text.splitlines():
            words = line.split()
            if words and words[0] == SOURCE_LINE:
                line = " ".join(words[:3] + [f"{max(resistance, 1e-3):.6g}", "$ regulator output resistance"])
                done += 1
            lines.append(line)
        if done != 1:
            raise SimulationError(f"the ring bench's deck has {done} {SOURCE_LINE} lines, not one")
        return "\n".join(lines)
    return rewrite


def ring_frequency(context, band, vreg, vfine, name, body=None, parents=ring.PARENTS, stop=STOP):
    """Frequency in GHz and VREG current of the ring bench's deck over stop.

    A ring too slow to count is run longer, once. One that still makes no four periods after start-up, or
    stops, fails the bench: it is never counted as 0 GHz.
    """
    for _ in range(2):
        text = ring.deck_body(context, band, vreg, vfine, stop)
        run = context.simulate(name, body(text) if body else text, parents=parents, vectors=("v(p0)", "i(vreg)"),
                               stop=stop)
        try:
            return ring.frequency_and_current(run.data["time"], run.data["v(p0)"], run.data["i(vreg)"], vreg / 2)
        except ring.ShortRun as short:
            stop = short.longer(stop)
        except SimulationError as error:
            if "too slow or stopped" not in str(error):
                raise SimulationError(f"ring run {name}: {error}") from None
            stop *= SLOW_STRETCH
        name = f"{name}_long"
    raise SimulationError(f"ring run {name}: the ring stops or runs too slowly to count at band {band}, "
                          f"VREG {vreg:.4f} V, VFINE {vfine:.4f} V")


# WHOLE PATH RUNS
def path_body(context, band, code, start, stop, cell=TUNING):
    """The ring bench's ring, buffers and loads fed by rivclk_tuning (or a copy named cell) at one static
    code, every slow node started at start (slow_part's nodes)."""
    ring_text = ring.deck_body(context, band, start["vreg"], start["vfine"], stop)
    lines, removed = [], set()
    for line in ring_text.splitlines():
        words = line.split()
        if words and words[0] in PATH_REMOVED:
            removed.add(words[0])
            continue
        if words and words[0] == "Xring":
            if words[1] != "VREG":
                raise SimulationError(f"the ring bench's ring takes {words[1]}, not VREG")
            line = " ".join(["Xring", "VRING", *words[2:]])
        if words and words[0].lower() == ".ic":
            kept = [word for word in words[1:] if not word.lower().startswith(("v(vreg)", "v(vfine)"))]
            line = " ".join([".ic", *kept])
        lines.append(line)
    if missing := sorted(set(PATH_REMOVED) - removed):
        raise SimulationError(f"the ring bench's deck has no {', '.join(missing)} line to replace")
    held = "\n".join(f".ic v({node})={value:.6g}" for node, value in start.items())
    return (op_body(code, None, 1, cell).replace("\n.op\n", "\n") + f"\n{PATH_SENSE} VREG VRING 0 $ current sense\n"
            + "\n".join(lines) + "\n* SLOW PART AT ITS OPERATING POINT\n" + held + "\n")


def path_frequency(context, band, code, load_ohm, name, cell=TUNING, parents=PARENTS, body=None, stop=STOP,
                   guess=None):
    """Frequency in GHz, VREG current and mean VREG of the ring on the whole path at one band and static code;
    guess, the nodes of a nearby point, starts the slow part's operating point.

    body, if given, rewrites the deck (a mismatched ring). A ring too slow to count in stop is run once more,
    as long as the periods it showed need; one that stops fails."""
    first = stop
    for attempt in range(PATH_ATTEMPTS):
        start = slow_part(context, code, load_ohm, f"{name}_op{attempt}", 1, cell, parents, guess)
        stop = first
        for length in range(2):
            text = path_body(context, band, code, start, stop, cell)
            run = context.simulate(f"{name}_run{attempt}" + ("_long" if length else ""), body(text) if body else text,
                                   parents=parents, vectors=("v(p0)", f"i({PATH_SENSE})", "v(vreg)"), stop=stop)
            time, wave = run.data["time"], run.data["v(p0)"]
            try:
                ghz, amperes = ring.frequency_and_current(time, wave, -run.data[f"i({PATH_SENSE.lower()})"],
                                                          start["vreg"] / 2)
                break
            except ring.ShortRun as short:
                if length:
                    raise SimulationError(f"path run {name}: the ring runs too slowly to count at band {band}, "
                                          f"code {code}") from None
                stop = short.longer(stop)
            except SimulationError as error:
                raise SimulationError(f"path run {name} (band {band}, code {code}): {error}") from None
        vreg = time_average(time, run.data["v(vreg)"], ring.SETTLE, time[-1])
        if not amperes > 0:
            raise SimulationError(f"path run {name}: the ring draws {amperes:.4g} A from VREG")
        if abs(vreg - start["vreg"]) <= LOAD_TOLERANCE:
            return {"ghz": ghz, "amperes": amperes, "vreg": vreg, "vfine": start["vfine"], "load_ohm": load_ohm,
                    "attempts": attempt + 1}
        load_ohm = vreg / amperes
    raise SimulationError(f"path run {name}: VREG {vreg:.4f} V still {1e3 * (vreg - start['vreg']):+.2f} mV from its "
                          f"operating point after {PATH_ATTEMPTS} loads")
