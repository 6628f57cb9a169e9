"""Control block interface timing."""

import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from typing import Callable, NamedTuple

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUIT = os.path.join(ROOT, "benches", "timing", "ctrl_column.sp")
CELLS = (
    "coorbit_ctrl", "coorbit_decoder", "coorbit_wordline", "coorbit_cell",
    "coorbit_wdrv", "coorbit_precharge", "coorbit_sense",
)

# bitcell lines whose wire the circuit reduces by what each cell carries
CELL = "coorbit_cell"
CELL_LINES = ("RBL", "WBL", "WBLB", "RWL", "WWL")

EDGE_NS = 0.2
SOURCE_OHMS = "1k"
FIRST_EDGE_NS = 3.0
HIGH_NS = 8.0
RET_HIGH_NS = 10.0
PERIOD_NS = 20.0
TAIL_NS = 0.3
STEP_NS = 0.01
MAX_STEP_NS = 0.1

# settled means within 10% of the rail
BAND = 0.1

STEPS = 8
WORKERS = 2

# ngspice stops a run at this many accepted time points, about ten times the longest run (the
# 50 MHz sequence takes about 2,000 at tt)
POINT_LIMIT = 20000

# brackets as (passing offset, failing offset) of the input edge from the clock edge, in ns
SETUP_BRACKET = (-2.0, 1.0)
HOLD_BRACKET = (2.0, -1.5)
RET_HOLD_BRACKET = (8.0, 1.0)
RET_HOLD_STEPS = 9
LOW_BRACKET = (6.0, 0.3)

INPUTS = ["A0", "A1", "A2", "A3", "WE", "RET"] + [f"DIN{bit}" for bit in range(16)]
ROWS = 5
NODES = (
    ["clk", "aq0", "aq1", "dq0", "xdut.weq", "xdut.rdok", "xdut.acc", "xdut.tx", "xdut.den",
     "rden", "wren", "lat", "pre_b", "rbl", "dout"]
    + [f"rwl{row}" for row in range(ROWS)]
    + [f"wwl{row}" for row in range(ROWS)]
    + [f"xc{row}.q" for row in range(ROWS)]
)
FATAL = re.compile(
    r"error|abort|timestep too small|singular matrix|no such vector|not found|cannot|can't",
    re.IGNORECASE,
)

STOPPED = re.compile(r"simulation interrupted", re.IGNORECASE)
SINGULAR = re.compile(r"^Warning: singular matrix:", re.IGNORECASE)
GMIN_DONE = re.compile(r"^Note: Dynamic gmin stepping completed", re.IGNORECASE)

PRINT_LOCK = threading.Lock()


class TimingError(Exception):
    """A run, a waveform or a search that gives no figure."""


def progress(message):
    with PRINT_LOCK:
        print(f"ctrl_timing: {message}", flush=True)


# stimulus

class Plan(NamedTuple):
    """Clock edges, input changes and initial states of one run, times in ns."""

    clock: list
    start: dict
    changes: dict
    cells: dict
    latches: dict
    stop: float


def pwl(start, changes):
    """PWL text of a logic source whose edges are centred on the given times."""
    def level(bit):
        return "{vdd}" if bit else "0"

    points = ["0", level(start)]
    last_end = 0.0
    current = start
    for centre, bit in sorted(changes):
        if bit == current:
            continue
        begin, end = centre - EDGE_NS / 2, centre + EDGE_NS / 2
        if begin <= last_end:
            raise TimingError(f"an edge at {centre:g} ns overlaps the one before")
        points += [f"{begin:.4f}n", level(current), f"{end:.4f}n", level(bit)]
        last_end = end
        current = bit
    return "pwl(" + " ".join(points) + ")"


def clock_changes(clock):
    changes = []
    for rise, fall in clock:
        changes += [(rise, 1), (fall, 0)]
    return changes


class Column(NamedTuple):
    """Cells that signoff's netlist defines, and the bitcell's own wire on each line in F."""

    given: frozenset
    wire: dict
    source: str


def subcircuits(text):
    """Bodies of the subcircuits of a netlist, by lower-case name."""
    found = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1:
            name = words[1].lower()
            found[name] = [line]
        elif name is not None:
            found[name].append(line)
            if words[:1] and words[0].lower() == ".ends":
                name = None
    return found


def spice_number(text):
    """A SPICE value such as 1.2e-16 or 0.93f, in base units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise TimingError(f"cannot read the value {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def cell_wire(body):
    """Capacitance of a bitcell subcircuit on each of its wordlines and bitlines."""
    header = body[0].split()
    ports = [port.upper() for port in header[2:]]
    missing = [line for line in CELL_LINES if line not in ports]
    if missing:
        raise TimingError(f"{CELL} has no port {', '.join(missing)}")
    wire = {line: 0.0 for line in CELL_LINES}
    for line in body[1:]:
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise TimingError(f"cannot read the capacitor line: {line.strip()}")
        value = spice_number(words[3])
        for net in {words[1].upper(), words[2].upper()}:
            if net in wire:
                wire[net] += value
    return wire


def column_of(netlist=None):
    """The cells that a netlist gives, and the bitcell's wire from it or from the schematic."""
    given = {}
    if netlist is not None:
        try:
            with open(netlist) as handle:
                given = subcircuits(handle.read())
        except OSError as error:
            raise TimingError(f"cannot read {netlist}: {error.strerror}") from None
    if CELL in given:
        body, source = given[CELL], "signoff's netlist"
    else:
        path = os.path.join(ROOT, "cells", CELL + ".sp")
        with open(path) as handle:
            body, source = subcircuits(handle.read()).get(CELL), "cells/" + CELL + ".sp"
        if body is None:
            raise TimingError(f"{path} defines no {CELL}")
    return Column(frozenset(given), cell_wire(body), source)


def deck(plan, header, netlist, column=None):
    column = column or column_of()
    lines = [
        "Coorbit control timing run",
        f".include {header}",
        f".include {netlist}",
    ]

    # the project's cells that the netlist from signoff does not give
    lines += [f".include {os.path.join(ROOT, 'cells', cell + '.sp')}" for cell in CELLS
              if cell not in column.given]
    lines.append(".param " + " ".join(f"cell_{line.lower()}={column.wire[line]:.6e}" for line in CELL_LINES))
    lines += [f".include {CIRCUIT}", ""]

    # sources through the pin resistance
    lines.append("* inputs")
    sources = [("clk", pwl(0, clock_changes(plan.clock)))]
    for pin in INPUTS:
        sources.append((pin.lower(), pwl(plan.start.get(pin, 0), plan.changes.get(pin, []))))
    for node, text in sources:
        lines.append(f"V{node.upper()} {node}_src 0 {text}")
        lines.append(f"R{node.upper()} {node}_src {node} {SOURCE_OHMS}")
    lines.append("")

    # initial states of the cells and of the closed latches
    lines.append("* initial states")
    states = []
    for row in range(16):
        bit = plan.cells.get(row, 1)
        states += [f"v(xc{row}.q)={'{vdd}' if bit else 0}", f"v(xc{row}.qb)={0 if bit else '{vdd}'}"]
    if "dq0" in plan.latches:
        bit = plan.latches["dq0"]
        states += [f"v(dq0)={'{vdd}' if bit else 0}", f"v(xdut.xldin0.x)={0 if bit else '{vdd}'}"]
    if "dout" in plan.latches:
        bit = plan.latches["dout"]
        states += [f"v(xsense.mb)={0 if bit else '{vdd}'}", f"v(xsense.m)={'{vdd}' if bit else 0}"]
    for first in range(0, len(states), 6):
        lines.append(".ic " + " ".join(states[first:first + 6]))
    lines.append("")

    vectors = " ".join(f"v({node})" for node in NODES)
    lines += [
        f".save {vectors}",
        f".tran {STEP_NS}n {plan.stop:.4f}n 0 {MAX_STEP_NS}n",
        "",
    ]
    lines += control(vectors)
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def control(vectors):
    return [
        ".control",
        f"stop after {POINT_LIMIT}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata waves.dat {vectors}",
        ".endc",
    ]


# waveforms

class Waves:
    """Saved node voltages of one run on their common time scale, in ns and V."""

    def __init__(self, time_ns, columns):
        self.time = time_ns
        self.columns = columns

    def __getitem__(self, node):
        if node not in self.columns:
            raise TimingError(f"the run saved no v({node})")
        return self.columns[node]

    def at(self, node, when):
        return float(np.interp(when, self.time, self[node]))

    def window(self, node, start, end):
        """Samples in [start, end], with interpolated values at both ends."""
        values = self[node]
        inside = (self.time > start) & (self.time < end)
        return np.concatenate(([self.at(node, start)], values[inside], [self.at(node, end)]))

    def crossing(self, node, level, rising, start, end=math.inf):
        """First time in [start, end] at which the node crosses level, or None."""
        values = self[node] - level
        for index in np.nonzero((self.time[1:] >= start) & (self.time[:-1] <= end))[0]:
            before, after = values[index], values[index + 1]
            if (before < 0 <= after) if rising else (before > 0 >= after):
                fraction = before / (before - after)
                when = self.time[index] + fraction * (self.time[index + 1] - self.time[index])
                if start <= when <= end:
                    return float(when)
        return None


def read_waves(path, nodes=NODES):
    """Read what ngspice's wrdata writes with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}") from None
    if len(rows) < 3:
        raise TimingError(f"{path} holds no waveform")

    header = rows[0]
    if header[0] != "time":
        raise TimingError(f"{path} does not start with a time column")
    wanted = [f"v({node})" for node in nodes]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise TimingError(f"{path} lacks {', '.join(missing)}")

    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise TimingError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
    try:
        table = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise TimingError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise TimingError(f"{path} holds a non-finite value")
    time_ns = table[:, 0] * 1e9
    if np.any(np.diff(time_ns) < 0):
        raise TimingError(f"{path} runs backwards in time")
    return Waves(time_ns, {node: table[:, header.index(f"v({node})")] for node in nodes})


def check_log(text):
    """Refuse a log with an error, except a singular matrix that gmin stepping resolved.

    Off read stacks leave floating nodes in the cells, so the first solve of the
    operating point is singular and ngspice steps gmin to a solution.
    """
    lines = text.splitlines()
    resolved = next((index for index, line in enumerate(lines) if GMIN_DONE.search(line)), -1)
    for index, line in enumerate(lines):
        if index < resolved and SINGULAR.search(line):
            continue
        if FATAL.search(line):
            raise TimingError(f"ngspice reported: {line.strip()}")


def run_deck(folder, text):
    """Run one deck in ngspice in its own folder; any error or a stopped run fails."""
    os.makedirs(folder, exist_ok=True)
    for name in ("waves.dat", "run.log"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)

    # Name the kit for its .spiceinit, whose OSDI paths use $PDK_ROOT/$PDK.
    environment = dict(os.environ, PDK="ihp-sg13g2")
    log_path = os.path.join(folder, "run.log")
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(
                ["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                stdout=log, stderr=subprocess.STDOUT,
            )
    except OSError as error:
        raise TimingError(f"cannot run ngspice: {error.strerror}") from None
    with open(log_path) as handle:
        log_text = handle.read()
    if STOPPED.search(log_text):
        raise TimingError(f"ngspice stopped the run in {folder} at its limit of {POINT_LIMIT} time points")
    check_log(log_text)
    if result.returncode != 0:
        raise TimingError(f"ngspice exited with {result.returncode} in {folder}")


def simulate(folder, plan, header, netlist, column=None):
    """Run one plan in its own folder and return its waveforms."""
    run_deck(folder, deck(plan, header, netlist, column))
    waves = read_waves(os.path.join(folder, "waves.dat"))
    if waves.time[-1] < plan.stop - 1e-3:
        raise TimingError(f"the run in {folder} stopped at {waves.time[-1]:.3f} ns")
    return waves


# pass criteria

class Judge:
    """Collects the reasons for which a run fails its criterion."""

    def __init__(self, waves, vdd):
        self.waves = waves
        self.vdd = vdd
        self.reasons = []

    @property
    def passed(self):
        return not self.reasons

    def edge(self, node, rising, start, end=math.inf):
        """Time of the node's 50% crossing, or None with a reason."""
        when = self.waves.crossing(node, self.vdd / 2, rising, start, end)
        if when is None:
            self.reasons.append(f"{node} never {'rose' if rising else 'fell'} after {start:.3f} ns")
        return when

    def settled(self, node, bit, start, end):
        """The node stays within the band of its rail from start to end."""
        if start is None or end is None:
            return
        values = self.waves.window(node, start, end)
        if bit and values.min() < (1 - BAND) * self.vdd:
            self.reasons.append(f"{node} dips to {values.min():.3f} V between {start:.3f} and {end:.3f} ns")
        if not bit and values.max() > BAND * self.vdd:
            self.reasons.append(f"{node} rises to {values.max():.3f} V between {start:.3f} and {end:.3f} ns")

    def pulses(self, node, start, end):
        """The node reaches the band of the upper rail."""
        peak = self.waves.window(node, start, end).max()
        if peak < (1 - BAND) * self.vdd:
            self.reasons.append(f"{node} peaks at {peak:.3f} V only")

    def quiet(self, *nodes, start, end):
        for node in nodes:
            self.settled(node, 0, start, end)

    def level(self, node, bit, when):
        value = self.waves.at(node, when)
        if (value < (1 - BAND) * self.vdd) if bit else (value > BAND * self.vdd):
            self.reasons.append(f"{node} is {value:.3f} V at {when:.3f} ns, not {bit}")


# searches

def bisect(passes, good, bad, steps=STEPS):
    """Return the passing offset nearest the boundary between good and bad.

    passes(offset) must hold at good and fail at bad. Each step halves the
    bracket, so the answer lies within |good - bad| / 2**steps of the
    boundary, on its passing side. An end of the bracket is run only if the
    halving never moved off it, because a midpoint on each side already
    shows where the boundary lies.
    """
    first_good, first_bad = good, bad
    for _ in range(steps):
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    if good == first_good and not passes(good):
        raise TimingError(f"the passing end {good:g} ns of the bracket fails")
    if bad == first_bad and passes(bad):
        raise TimingError(f"the failing end {bad:g} ns of the bracket passes")
    return good


def worst(values):
    """Return (key, value) of the largest value; a missing value is an error."""
    if not values:
        raise TimingError("nothing to take the worst of")
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise TimingError(f"{key} has no value")
    key = max(values, key=lambda key: values[key])
    return key, values[key]


class Search(NamedTuple):
    """One bisection: a run plan and its criterion as functions of the offset."""

    name: str
    bracket: tuple
    plan: Callable
    judge: Callable
    sign: float
    steps: int = STEPS


def single(start, changes, cells=None, latches=None, high=HIGH_NS):
    rise = FIRST_EDGE_NS
    return Plan([(rise, rise + high)], start, changes, cells or {}, latches or {}, rise + high + TAIL_NS)


def window():
    return FIRST_EDGE_NS, FIRST_EDGE_NS + HIGH_NS


def address_search(kind, rising):
    """A0 between rows 0 and 1 in a read.

    Reads set the address setup, because RDEN rises about 50 ps ahead of
    WREN. The four address latches and their decoder loads are alike, so
    A0 stands for every bit.
    """
    old = 0 if rising else 1
    new = 1 - old
    kept = new if kind == "setup" else old

    def plan(offset):
        return single({"A0": old}, {"A0": [(FIRST_EDGE_NS + offset, new)]}, cells={0: 0, 1: 1})

    def judge(judgement, offset):
        edge, fall = window()
        begin = judgement.edge("rden", True, edge) if kind == "setup" else edge
        judgement.settled("aq0", kept, begin, fall)
        judgement.pulses(f"rwl{kept}", edge, fall)
        judgement.quiet(f"rwl{1 - kept}", start=edge, end=fall)

    return Search(f"{kind}_a_{direction(rising)}", bracket(kind), plan, judge, sign(kind))


def data_search(kind, rising):
    """DIN0 in a write to row 1, which starts opposite to the data kept."""
    old = 0 if rising else 1
    new = 1 - old
    kept = new if kind == "setup" else old
    start = {"A0": 1, "WE": 1, "DIN0": old}

    def plan(offset):
        return single(start, {"DIN0": [(FIRST_EDGE_NS + offset, new)]}, cells={1: 1 - kept})

    def judge(judgement, offset):
        edge, fall = window()
        begin = judgement.edge("wren", True, edge) if kind == "setup" else edge
        judgement.settled("dq0", kept, begin, fall)
        judgement.level("xc1.q", kept, fall)

    return Search(f"{kind}_din_{direction(rising)}", bracket(kind), plan, judge, sign(kind))


def enable_search(kind, rising):
    """WE between a read and a write of 1 into row 1, which holds 0."""
    old = 0 if rising else 1
    new = 1 - old
    kept = new if kind == "setup" else old
    start = {"A0": 1, "WE": old, "DIN0": 1}

    # The DIN latches are closed while WE is low, so DQ0 holds the last write.
    latches = {"dq0": 0} if old == 0 else {}

    def plan(offset):
        return single(start, {"WE": [(FIRST_EDGE_NS + offset, new)]}, cells={1: 0}, latches=latches)

    def judge(judgement, offset):
        edge, fall = window()
        if kept:
            begin = judgement.edge("wren", True, edge) if kind == "setup" else edge
            judgement.settled("xdut.weq", 1, begin, fall)
            judgement.pulses("wren", edge, fall)
            judgement.quiet("rden", "lat", "pre_b", start=edge, end=fall)
            judgement.settled("dq0", 1, begin, fall)
            judgement.level("xc1.q", 1, fall)
        else:
            begin = judgement.edge("rden", True, edge) if kind == "setup" else edge
            judgement.settled("xdut.weq", 0, begin, fall)
            judgement.pulses("rden", edge, fall)
            judgement.quiet("wren", start=edge, end=fall)
            judgement.level("xc1.q", 0, fall)

    return Search(f"{kind}_we_{direction(rising)}", bracket(kind), plan, judge, sign(kind))


def retention_search(kind, rising):
    """RET against a read of row 1, which holds 1.

    RET is not latched, so its hold runs to the end of the access. Reads
    are the worst case, because RDOK drives six gates and WROK only two.
    """
    old = 0 if rising else 1
    new = 1 - old
    kept = new if kind == "setup" else old
    high = HIGH_NS if kind == "setup" else RET_HIGH_NS

    def plan(offset):
        changes = {"RET": [(FIRST_EDGE_NS + offset, new)]}
        return single({"A0": 1, "RET": old}, changes, cells={1: 1}, high=high)

    def judge(judgement, offset):
        edge = FIRST_EDGE_NS
        fall = edge + high
        if kind == "setup":
            begin = judgement.edge("xdut.acc", True, edge)
            judgement.settled("xdut.rdok", 1 - kept, begin, fall)
        elif kept == 0:
            judgement.settled("xdut.rdok", 1, edge, judgement.edge("pre_b", False, edge))
        else:
            judgement.settled("xdut.rdok", 0, edge, judgement.edge("xdut.acc", False, edge))
        if kept:
            judgement.quiet("rden", "wren", "lat", "pre_b", start=edge, end=fall)
        else:
            judgement.pulses("rden", edge, fall)
            judgement.pulses("lat", edge, fall)
            judgement.quiet("wren", start=edge, end=fall)

    name = f"{kind}_ret_{direction(rising)}"
    if kind == "setup":
        return Search(name, bracket(kind), plan, judge, sign(kind))
    return Search(name, RET_HOLD_BRACKET, plan, judge, sign(kind), RET_HOLD_STEPS)


def direction(rising):
    return "rise" if rising else "fall"


def bracket(kind):
    return SETUP_BRACKET if kind == "setup" else HOLD_BRACKET


def sign(kind):
    # a setup is the time before the edge, a hold the time after it
    return -1.0 if kind == "setup" else 1.0


def input_searches():
    searches = []
    for kind in ("setup", "hold"):
        for rising in (True, False):
            searches.append(address_search(kind, rising))
            searches.append(data_search(kind, rising))
            searches.append(enable_search(kind, rising))
            searches.append(retention_search(kind, rising))
    return searches


# sequences

def cycles(high, low, count):
    edges = []
    rise = FIRST_EDGE_NS
    for _ in range(count):
        edges.append((rise, rise + high))
        rise += high + low
    return edges


def operations_plan(clock, operations, cells, latches):
    """Inputs for (kind, row, data) operations, each set at the falling edge before it."""
    start = {}
    changes = {}
    for index, (kind, row, data) in enumerate(operations):
        levels = {"WE": int(kind == "W"), "A0": row & 1, "A1": (row >> 1) & 1, "A2": (row >> 2) & 1}
        if kind == "W":
            levels["DIN0"] = data
        for pin, bit in levels.items():
            if index == 0:
                start[pin] = bit
            else:
                changes.setdefault(pin, []).append((clock[index - 1][1], bit))
    stop = clock[-1][1] + TAIL_NS
    return Plan(clock, start, changes, cells, latches, stop)


SEQUENCE = [("R", 0, None), ("R", 1, None), ("R", 2, None), ("R", 3, None), ("W", 4, 1), ("R", 4, None)]
SEQUENCE_CELLS = {0: 1, 1: 1, 2: 0, 3: 0, 4: 0}


def sequence_figures(waves, clock, vdd):
    """Access ends and output hold of the 50 MHz sequence.

    Returns the figures and a list of faults, where the sequence did not
    read or write what it should.
    """
    figures = {}
    faults = []
    ends = {"acc": [], "pre_b": [], "wwl": []}
    contents = dict(SEQUENCE_CELLS)
    widths = []
    dout = 0
    holds = {}
    for index, (kind, row, data) in enumerate(SEQUENCE):
        _, fall = clock[index]
        until = clock[index + 1][0] if index + 1 < len(clock) else fall

        # times from the clock pin, which lags the source through its 1 kOhm
        rise = waves.crossing("clk", vdd / 2, True, clock[index][0] - EDGE_NS, fall)
        if rise is None:
            faults.append(f"CLK does not rise in cycle {index}")
            continue

        def end(node):
            when = waves.crossing(node, vdd / 2, False, rise, fall)
            if when is None:
                faults.append(f"{node} does not fall in cycle {index}")
                return None
            return when - rise

        ends["acc"].append(end("xdut.acc"))
        start = waves.crossing("xdut.acc", vdd / 2, True, rise, fall)
        if start is not None and ends["acc"][-1] is not None:
            widths.append(ends["acc"][-1] + rise - start)
        if kind == "W":
            ends["wwl"].append(end(f"wwl{row}"))

            # the DIN latches open once the timer has reset after the falling edge
            if index:
                opened = waves.crossing("xdut.den", vdd / 2, True, clock[index - 1][1], rise)
                if opened is None:
                    faults.append(f"the DIN latches stay closed before cycle {index}")
                else:
                    figures["den_open_ns"] = opened - clock[index - 1][1]
            contents[row] = data
            if np.ptp(waves.window("dout", rise, until)) > BAND * vdd:
                faults.append(f"DOUT moves in the write of cycle {index}")
            continue
        ends["pre_b"].append(end("pre_b"))

        # first move of DOUT by a tenth of the swing from the value held
        expected = contents[row]
        if dout:
            change = waves.crossing("dout", (1 - BAND) * vdd, False, rise, until)
        else:
            change = waves.crossing("dout", BAND * vdd, True, rise, until)
        if change is not None:
            holds.setdefault(f"{dout}{expected}", []).append(change - rise)
        final = waves.at("dout", fall)
        if (final < (1 - BAND) * vdd) if expected else (final > BAND * vdd):
            faults.append(f"DOUT is {final:.3f} V at the end of the read of row {row}, not {expected}")
        dout = expected

    if faults:
        return figures, faults
    figures["acc_width_ns"] = max(widths)
    figures["acc_fall_ns"] = max(ends["acc"])
    figures["preb_fall_ns"] = max(ends["pre_b"])
    figures["wwl_fall_ns"] = max(ends["wwl"])
    if not holds:
        faults.append("DOUT never changed")
        return figures, faults
    for case, times in sorted(holds.items()):
        figures[f"dout_hold_{case}_ns"] = min(times)
    figures["dout_hold_ns"] = min(min(times) for times in holds.values())
    return figures, faults


LOW_SEQUENCE = [("R", 2, None), ("W", 1, 1), ("W", 0, 0), ("R", 1, None), ("R", 0, None)]
LOW_CELLS = {0: 1, 1: 0, 2: 0, 3: 0}


def access_widths(judgement, clock):
    widths = []
    for rise, fall in clock:
        start = judgement.edge("xdut.acc", True, rise, fall)
        end = judgement.edge("xdut.acc", False, rise, fall)
        if start is not None and end is not None:
            widths.append(end - start)
    return widths


def low_search(high):
    """Least low time after which a changed address, WE and data are all used correctly."""
    def plan(low):
        return operations_plan(cycles(high, low, len(LOW_SEQUENCE)), LOW_SEQUENCE, LOW_CELLS, {"dout": 1})

    def judge(judgement, low):
        clock = cycles(high, low, len(LOW_SEQUENCE))
        contents = dict(LOW_CELLS)
        for index, (kind, row, data) in enumerate(LOW_SEQUENCE):
            rise, fall = clock[index]
            enable, line = ("wren", "wwl") if kind == "W" else ("rden", "rwl")
            begin = judgement.edge(enable, True, rise, fall)
            if begin is None:
                continue
            judgement.settled("aq0", row & 1, begin, fall)
            judgement.settled("aq1", (row >> 1) & 1, begin, fall)
            for other in range(4):
                if other == row:
                    judgement.pulses(f"{line}{other}", rise, fall)
                else:
                    judgement.quiet(f"{line}{other}", start=rise, end=fall)
            if kind == "W":
                judgement.settled("dq0", data, begin, fall)
                judgement.quiet("rden", "lat", start=rise, end=fall)
                contents[row] = data
            else:
                judgement.quiet("wren", start=rise, end=fall)
                judgement.level("dout", contents[row], fall)
            for cell, bit in contents.items():
                judgement.level(f"xc{cell}.q", bit, fall)
        return min(access_widths(judgement, clock), default=None)

    return Search("clock_low", LOW_BRACKET, plan, judge, 1.0)


# bench

class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.column = column_of(netlist)
        self.vdd = vdd
        self.runs = 0
        self.most_points = 0
        self.stopped = threading.Event()

    def run(self, name, plan):
        if self.stopped.is_set():
            raise TimingError("stopped after a failure elsewhere")
        started = time.monotonic()
        waves = simulate(os.path.join(self.folder, name), plan, self.header, self.netlist, self.column)
        with PRINT_LOCK:
            self.runs += 1
            self.most_points = max(self.most_points, len(waves.time))
        return waves, time.monotonic() - started

    def search(self, search):
        """Bisect one search; return its figure and what the judge noted at it."""
        count = 0
        notes = {}

        def passes(offset):
            nonlocal count
            count += 1
            waves, seconds = self.run(f"{search.name}/run{count:02d}", search.plan(offset))
            judgement = Judge(waves, self.vdd)
            notes[offset] = search.judge(judgement, offset)
            verdict = "passes" if judgement.passed else "fails: " + "; ".join(judgement.reasons)
            progress(f"{search.name} at {offset:+.4f} ns {verdict} ({seconds:.1f} s)")
            return judgement.passed

        found = bisect(passes, *search.bracket, search.steps)
        value = search.sign * found
        progress(f"{search.name} found {value:.4f} ns")
        return value, notes[found]

    def sequence(self):
        clock = cycles(PERIOD_NS / 2, PERIOD_NS / 2, len(SEQUENCE))
        plan = operations_plan(clock, SEQUENCE, SEQUENCE_CELLS, {"dout": 0})
        waves, seconds = self.run("sequence", plan)
        figures, faults = sequence_figures(waves, clock, self.vdd)
        progress(f"sequence at 50 MHz done ({seconds:.1f} s)")
        if faults:
            raise TimingError("the 50 MHz sequence fails: " + "; ".join(faults))
        return figures

    def clock(self):
        """Access ends at 50 MHz, then the low-time searches at the least high time."""
        figures = self.sequence()
        high = math.ceil(max(figures["preb_fall_ns"], figures["wwl_fall_ns"]) / STEP_NS) * STEP_NS
        figures["clock_high_min_ns"] = high
        if high > HIGH_NS:
            raise TimingError(f"the access ends {high:.2f} ns after the edge, past the {HIGH_NS:g} ns "
                              "high phase of the input searches")
        low, width = self.search(low_search(high))
        if width is None:
            raise TimingError("the clock-low run at the boundary has no access pulse")
        figures["clock_low_min_ns"] = low
        figures["acc_width_at_low_min_ns"] = width
        return figures


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TimingError(f"{', '.join(missing)} not set; run this through signoff sim")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise TimingError(f"{name} names no file: {os.environ[name]}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise TimingError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from None
    return Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)


def worst_inputs(found):
    """Worst setup and hold of each input over its directions."""
    figures = {}
    for kind in ("setup", "hold"):
        for pin in ("a", "din", "we", "ret"):
            cases = {name: value for name, value in found.items() if name.startswith(f"{kind}_{pin}_")}
            key, value = worst(cases)
            figures[f"{kind}_{pin}_ns"] = value
            progress(f"{kind} of {pin.upper()} set by {key}")
    return figures


def main():
    started = time.monotonic()
    try:
        bench = environment()
        progress(f"corner {os.environ['SIGNOFF_CORNER']}, {bench.vdd:g} V, "
                 f"{os.environ.get('SIGNOFF_TEMP', '?')} C, {WORKERS} ngspice runs at a time")
        wire = ", ".join(f"{line} {1e15 * bench.column.wire[line]:.3f} fF" for line in CELL_LINES)
        progress(f"{CELL} from {bench.column.source}, its own wire {wire}")

        # The clock task runs in order, because its searches take the high time from its sequence.
        searches = input_searches()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            try:
                clock = pool.submit(bench.clock)
                outcomes = pool.map(bench.search, searches)
                found = {search.name: value for search, (value, _) in zip(searches, outcomes)}
                figures = clock.result()
            except TimingError:
                # stop the other searches at their next run
                bench.stopped.set()
                pool.shutdown(cancel_futures=True)
                raise
        inputs = worst_inputs(found)
    except TimingError as error:
        print(f"ctrl_timing: error: {error}", file=sys.stderr, flush=True)
        return 1

    period = figures["clock_high_min_ns"] + figures["clock_low_min_ns"]
    figures["period_min_ns"] = period
    figures["f_max_mhz"] = 1000.0 / period

    for name, value in sorted(found.items()):
        print(f"{name}_ns = {value:.4f}")
    for table in (inputs, figures):
        for name, value in table.items():
            print(f"{name} = {value:.4f}")
    progress(f"{bench.runs} runs in {time.monotonic() - started:.0f} s, at most {bench.most_points} "
             f"time points a run against the limit of {POINT_LIMIT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
