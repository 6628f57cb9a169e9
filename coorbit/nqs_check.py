"""Timer chain NQS check."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from coorbit.ctrl_timing import TimingError, read_waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONTROL_NETLIST = os.path.join(ROOT, "cells", "coorbit_ctrl.sp")
BLOCK_DECK = os.path.join(ROOT, "benches", "blocks", "ctrl.sp")
CONTROL_INCLUDE = ".include $ROOT/cells/coorbit_ctrl.sp"
MODELS = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", "models")
KIT_CARDS = "sg13g2_moslv_parm.lib"
KIT_DEVICES = "sg13g2_moslv_mod.lib"
KIT_DEVICE = "sg13_lv_nmos"
KIT_MODEL = "sg13g2_lv_nmos_psp"

# reference cards: the kit's NQS build with NQS on, and with it off as a control
NQS_SWITCH = 5
CARDS = {
    "kit": None,
    "nqs": ("coorbit_nqs_nmos", NQS_SWITCH),
    "qs": ("coorbit_qs_nmos", 0),
}

# drawn chain, seven segments of 1 um from TX to TM
CHAIN_PREFIX = "XMTC"
CHAIN_COUNT = 7
CHAIN_WIDTH_UM = 0.15
CHAIN_LENGTH_UM = 7.0
SEGMENTS = 7

# corners of the check, as (corner, supply, temperature)
CORNERS = [("ss", 1.08, 70), ("ff", 1.32, 0)]

# Under the project's solver setting (gear, reltol 2e-4) the NQS build at swnqs 4 and 5 stops
# with "timestep too small" at the first rising edge, 20.3 ns into the run. At reltol 1e-4 it
# runs through, so every card of the check runs at that tolerance.
SOLVER = ".option reltol=1e-4"

# pass bounds
PULSE_TOLERANCE_PCT = 3.0
TX_LIMIT_MV = 50.0

# The control card is the same NQS build with NQS off, so it must repeat the kit's pulse to
# the solver's tolerance. A larger gap means the copied card is not the kit's.
CONTROL_TOLERANCE_PCT = 0.2

# The deck's own measures and the waveform measures see the same time points.
AGREEMENT_PCT = 0.2
AGREEMENT_MV = 1.0

# pulse measured against the deck's figure, in the R10 cycle whose edge is at 40 ns
CYCLE_START_NS = 20.0
PERIOD_NS = 20.0
CYCLES = 16
MEASURED_CYCLE = 1
TX_WINDOW_NS = (10.0, 330.0)
STOP_NS = 330.0

WORKERS = 2
NODES = ["clk", "xdut.acc", "xdut.tx", "xdut.tm"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FATAL = re.compile(r"^\s*error|timestep too small|singular matrix|simulation interrupted|"
                   r"no such vector|unknown subckt|unknown model|could not find", re.IGNORECASE)
SINGULAR = re.compile(r"^Warning: singular matrix:", re.IGNORECASE)
GMIN_DONE = re.compile(r"^Note: Dynamic gmin stepping completed", re.IGNORECASE)


class NqsError(Exception):
    """A card, netlist, run or figure that the check cannot use."""


def progress(message):
    print(f"nqs_check: {message}", flush=True)


# reference card

def read_kit(pdk_root, name):
    path = os.path.join(pdk_root, MODELS, name)
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise NqsError(f"cannot read the kit's {name} under {pdk_root}: {error.strerror}") from None


def kit_card(lines):
    """Lines of the kit's quasi-static lv NMOS card, up to the blank line after it."""
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".model", KIT_MODEL]), None)
    if start is None:
        raise NqsError(f"the kit's cards hold no .model {KIT_MODEL}")
    header = lines[start].split()
    if len(header) < 3 or header[2].lower() != "psp103va":
        raise NqsError(f"{KIT_MODEL} is not a psp103va card")
    end = start + 1
    while end < len(lines) and lines[end].strip().startswith("+"):
        end += 1
    card = lines[start:end]
    if any(re.search(r"\bswnqs\b", line, re.IGNORECASE) for line in card):
        raise NqsError(f"{KIT_MODEL} already sets swnqs")
    return card


def nqs_card(card, model, switch):
    """The card on the NQS build, renamed, with only swnqs added."""
    header = card[0].split(None, 3)
    first = f".model {model} pspnqs103va"
    if len(header) > 3:
        first += " " + header[3]
    return [first] + card[1:] + [f"+ swnqs         =  {switch}"]


def rfmode_zero(lines):
    """The body of a kit device with only its rfmode = 0 branch."""
    kept = []
    depth = 0
    inside = False
    keep = True
    found = 0
    for line in lines:
        word = line.strip().split("(")[0].split()[0].lower() if line.strip() else ""
        if word == ".if":
            depth += 1
            if depth == 1 and "rfmode" in line:
                inside = True
                found += 1
                continue
        elif word in (".else", ".elseif") and depth == 1 and inside:
            keep = False
            continue
        elif word == ".endif":
            depth -= 1
            if depth == 0 and inside:
                inside = False
                keep = True
                continue
        if keep:
            kept.append(line)
    if found != 1 or depth != 0:
        raise NqsError(f"{KIT_DEVICE} has no single rfmode branch")
    return kept


def kit_device(lines):
    """Lines of the kit's sg13_lv_nmos subcircuit."""
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", KIT_DEVICE]), None)
    if start is None:
        raise NqsError(f"the kit's devices hold no .subckt {KIT_DEVICE}")
    end = next((index for index in range(start, len(lines))
                if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise NqsError(f"{KIT_DEVICE} has no .ends")
    return lines[start:end + 1]


def reference_device(device, card, name, switch):
    """The kit's device on a renamed NQS card, its rfmode = 0 branch alone."""
    model = f"{name}_psp"
    body = []
    included = 0
    for line in rfmode_zero(device[1:-1]):
        if line.strip().lower() == f".include {KIT_CARDS}":
            body += nqs_card(card, model, switch)
            included += 1
            continue
        body.append(re.sub(rf"\b{KIT_MODEL}\b", model, line))
    if included != 1:
        raise NqsError(f"{KIT_DEVICE} does not include {KIT_CARDS} once")
    if not any(re.search(rf"\s{model}\b", line) for line in body if line.strip().lower().startswith("n")):
        raise NqsError(f"{KIT_DEVICE} has no device on {KIT_MODEL}")
    header = device[0].split()
    return [" ".join([".subckt", name] + header[2:])] + body + [f".ends {name}"]


def reference_cards(pdk_root):
    """Text of the reference subcircuits, typed out from the kit at run time."""
    card = kit_card(read_kit(pdk_root, KIT_CARDS))
    device = kit_device(read_kit(pdk_root, KIT_DEVICES))
    lines = ["* Reference NMOS cards typed out from the kit's lv card by coorbit.nqs_check"]
    for label, target in CARDS.items():
        if target is None:
            continue
        name, switch = target
        lines += ["", f"* {label}: {KIT_MODEL} on pspnqs103va, swnqs = {switch}"]
        lines += reference_device(device, card, name, switch)
    return "\n".join(lines) + "\n"


# chain variants

CHAIN_LINE = re.compile(
    rf"^({CHAIN_PREFIX}(\d+))\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+({KIT_DEVICE})\s+w=(\S+)u\s+l=(\S+)u(.*)$")


def chain_lines(lines):
    """Indices and fields of the chain devices, checked against the drawn chain."""
    found = []
    for index, line in enumerate(lines):
        if line.startswith(CHAIN_PREFIX):
            match = CHAIN_LINE.match(line)
            if not match:
                raise NqsError(f"cannot read chain device line: {line.strip()}")
            found.append((index, match))
    if len(found) != CHAIN_COUNT:
        raise NqsError(f"the control netlist holds {len(found)} chain devices, not {CHAIN_COUNT}")
    indices = [index for index, _ in found]
    if indices != list(range(indices[0], indices[0] + CHAIN_COUNT)):
        raise NqsError("the chain devices are not on adjacent lines")

    # check the series path TX, TC1, ... TM
    node = "TX"
    length = 0.0
    for number, (_, match) in enumerate(found, start=1):
        name, _, drain, gate, source, bulk = match.groups()[:6]
        if name != f"{CHAIN_PREFIX}{number}":
            raise NqsError(f"chain device {number} is named {name}")
        if drain != node or gate != "VDD" or bulk != "VSS":
            raise NqsError(f"{name} is not in series from {node} with its gate on VDD")
        if float(match.group(8)) != CHAIN_WIDTH_UM:
            raise NqsError(f"{name} is {match.group(8)} um wide, not {CHAIN_WIDTH_UM}")
        length += float(match.group(9))
        node = source
    if node != "TM":
        raise NqsError(f"the chain ends on {node}, not TM")
    if not math.isclose(length, CHAIN_LENGTH_UM, abs_tol=1e-9):
        raise NqsError(f"the chain is {length:g} um long, not {CHAIN_LENGTH_UM:g}")
    return indices, [match for _, match in found]


def chain_variant(text, device, segments):
    """The control netlist with its chain split into segments on the given device."""
    lines = text.splitlines()
    indices, matches = chain_lines(lines)
    if segments == CHAIN_COUNT:
        chain = [f"{match.group(1)} {' '.join(match.groups()[2:6])} {device} w={match.group(8)}u "
                 f"l={match.group(9)}u{match.group(10)}" for match in matches]
    else:
        if segments < 1:
            raise NqsError(f"cannot split the chain into {segments} segments")
        length = CHAIN_LENGTH_UM / segments
        nodes = ["TX"] + [f"TC{number}" for number in range(1, segments)] + ["TM"]
        chain = [f"{CHAIN_PREFIX}{number} {nodes[number - 1]} VDD {nodes[number]} VSS {device} "
                 f"w={CHAIN_WIDTH_UM:g}u l={length:.6g}u $ segment {number} of {segments}"
                 for number in range(1, segments + 1)]
    lines[indices[0]:indices[-1] + 1] = chain
    return "\n".join(lines) + "\n"


def check_deck(block_text, header, cells, cards, control):
    """The ctrl_block deck on a control netlist variant, writing its timer waveforms."""
    lines = block_text.splitlines()
    if lines.count(CONTROL_INCLUDE) != 1:
        raise NqsError(f"the block deck does not hold '{CONTROL_INCLUDE}' once")
    if sum(line.strip() == "run" for line in lines) != 1:
        raise NqsError("the block deck does not hold one 'run' line")
    deck = [lines[0], f".include {header}", SOLVER, f".include {cells}", f".include {cards}"]
    for line in lines[1:]:
        if line == CONTROL_INCLUDE:
            deck.append(f".include {control}")
            continue
        if "$ROOT" in line:
            raise NqsError(f"the block deck uses $ROOT beyond the control netlist: {line.strip()}")
        deck.append(line)
        if line.strip() == "run":
            deck += ["set wr_singlescale", "set wr_vecnames",
                     "wrdata waves.dat " + " ".join(f"v({node})" for node in NODES)]
    return "\n".join(deck) + "\n"


# runs

def check_log(text):
    """Refuse a log with an error, except a singular matrix that gmin stepping resolved."""
    lines = text.splitlines()
    resolved = next((index for index, line in enumerate(lines) if GMIN_DONE.search(line)), -1)
    for index, line in enumerate(lines):
        if index < resolved and SINGULAR.search(line):
            continue
        if FATAL.search(line):
            raise NqsError(f"ngspice reported: {line.strip()}")


def printed(text):
    """Figures that the deck echoes as 'name = number'."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def run_ngspice(folder, deck):
    """Run one deck in its own folder; return its log text."""
    os.makedirs(folder, exist_ok=True)
    for name in ("waves.dat", "run.log"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)

    # Name the kit for its .spiceinit, whose OSDI paths use $PDK_ROOT/$PDK.
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log_path = os.path.join(folder, "run.log")
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise NqsError(f"cannot run ngspice: {error.strerror}") from None
    with open(log_path) as handle:
        text = handle.read()
    check_log(text)
    if result.returncode != 0:
        raise NqsError(f"ngspice exited with {result.returncode} in {folder}")
    return text


# measures

def load_waves(path):
    try:
        waves = read_waves(path, NODES)
    except TimingError as error:
        raise NqsError(str(error)) from None
    if waves.time[-1] < STOP_NS - 1e-3:
        raise NqsError(f"{path} stops at {waves.time[-1]:.3f} ns, before {STOP_NS:g} ns")
    return waves


def pulse_widths(waves, vdd):
    """ACC pulse width of every cycle, in ns, between its 50% crossings."""
    widths = []
    for cycle in range(CYCLES):
        start = CYCLE_START_NS + cycle * PERIOD_NS - PERIOD_NS / 4
        end = start + PERIOD_NS
        rise = waves.crossing("xdut.acc", vdd / 2, True, start, end)
        if rise is None:
            raise NqsError(f"ACC does not rise in cycle {cycle}")
        fall = waves.crossing("xdut.acc", vdd / 2, False, rise, end)
        if fall is None:
            raise NqsError(f"ACC does not fall in cycle {cycle}")
        widths.append(fall - rise)
    return widths


def rail_excess(waves, vdd):
    """TX above VDD and TM below ground at their worst, in mV."""
    start, end = TX_WINDOW_NS
    tx = waves.window("xdut.tx", start, end)
    tm = waves.window("xdut.tm", start, end)
    return 1000.0 * (float(tx.max()) - vdd), -1000.0 * float(tm.min())


def difference_pct(value, reference):
    """Signed difference of value from reference, in percent of the reference."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
        raise NqsError(f"cannot compare {value} with {reference}")
    return 100.0 * (value - reference) / reference


def worst_difference(values, references):
    """Signed difference of largest size over paired values, with its index."""
    if not values or len(values) != len(references):
        raise NqsError(f"{len(values)} values against {len(references)} references")
    differences = [difference_pct(value, reference) for value, reference in zip(values, references)]
    index = max(range(len(differences)), key=lambda number: abs(differences[number]))
    return index, differences[index]


def measure(folder, log, vdd):
    """Figures of one run from its waveforms, checked against the deck's own measures."""
    waves = load_waves(os.path.join(folder, "waves.dat"))
    widths = pulse_widths(waves, vdd)
    tx_over, tm_under = rail_excess(waves, vdd)
    own = printed(log)
    for name in ("acc_width_ns", "tx_over_mv"):
        if name not in own:
            raise NqsError(f"the run in {folder} printed no {name}")
    if abs(difference_pct(widths[MEASURED_CYCLE], own["acc_width_ns"])) > AGREEMENT_PCT:
        raise NqsError(f"pulse {widths[MEASURED_CYCLE]:.4f} ns from the waveform, "
                       f"{own['acc_width_ns']:.4f} ns from the deck")
    if abs(tx_over - own["tx_over_mv"]) > AGREEMENT_MV:
        raise NqsError(f"TX {tx_over:.2f} mV over VDD from the waveform, {own['tx_over_mv']:.2f} mV from the deck")
    return {"widths_ns": widths, "acc_width_ns": widths[MEASURED_CYCLE],
            "tx_over_mv": tx_over, "tm_under_mv": tm_under}


def compare(runs):
    """Figures of the reference and control cards against the kit's card."""
    kit = runs["kit"]
    figures = {}
    for label in ("kit", "nqs", "qs"):
        figures[f"acc_width_{label}_ns"] = runs[label]["acc_width_ns"]
        figures[f"tx_over_{label}_mv"] = runs[label]["tx_over_mv"]
        figures[f"tm_under_{label}_mv"] = runs[label]["tm_under_mv"]
    for label in ("nqs", "qs"):
        figures[f"acc_diff_{label}_pct"] = difference_pct(runs[label]["acc_width_ns"], kit["acc_width_ns"])
        cycle, worst = worst_difference(runs[label]["widths_ns"], kit["widths_ns"])
        figures[f"acc_worst_{label}_pct"] = worst
        figures[f"acc_worst_{label}_cycle"] = cycle
    return figures


def verdicts(figures):
    """(name, passed) of each bound on one corner's figures."""
    return [
        ("pulse within 3%", abs(figures["acc_worst_nqs_pct"]) <= PULSE_TOLERANCE_PCT),
        ("TX within 50 mV, kit card", figures["tx_over_kit_mv"] <= TX_LIMIT_MV),
        ("TX within 50 mV, NQS card", figures["tx_over_nqs_mv"] <= TX_LIMIT_MV),
        ("control card repeats the kit", abs(figures["acc_worst_qs_pct"]) <= CONTROL_TOLERANCE_PCT),
    ]


# bench, run by signoff at one corner

def bench_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise NqsError(f"{', '.join(missing)} not set; run this through signoff sim")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise NqsError(f"{name} names no file: {os.environ[name]}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        segments = int(float(os.environ.get("SIGNOFF_SEGMENTS", SEGMENTS)))
    except ValueError as error:
        raise NqsError(f"SIGNOFF_VDD or SIGNOFF_SEGMENTS is not a number: {error}") from None
    return os.environ["SIGNOFF_DIR"], vdd, segments


def bench():
    started = time.monotonic()
    folder, vdd, segments = bench_environment()
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd:g} V, "
             f"{os.environ.get('SIGNOFF_TEMP', '?')} C, {segments} segments, {WORKERS} ngspice runs at a time")

    # type out the reference cards from the kit
    cards = os.path.join(folder, "reference_nmos.spice")
    with open(cards, "w") as handle:
        handle.write(reference_cards(os.environ["PDK_ROOT"]))

    # write one control netlist and deck for each card
    with open(CONTROL_NETLIST) as handle:
        control_text = handle.read()
    with open(BLOCK_DECK) as handle:
        block_text = handle.read()
    decks = {}
    for label, target in CARDS.items():
        device = KIT_DEVICE if target is None else target[0]
        netlist = os.path.join(folder, f"coorbit_ctrl_{label}.sp")
        with open(netlist, "w") as handle:
            handle.write(chain_variant(control_text, device, segments))
        decks[label] = check_deck(block_text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                  cards, netlist)

    # run the cards two at a time
    def one(label):
        begun = time.monotonic()
        run_folder = os.path.join(folder, label)
        log = run_ngspice(run_folder, decks[label])
        result = measure(run_folder, log, vdd)
        seconds = time.monotonic() - begun
        progress(f"{label} card: pulse {result['acc_width_ns']:.4f} ns, TX {result['tx_over_mv']:.2f} mV "
                 f"over VDD ({seconds:.1f} s)")
        return label, result, seconds

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(one, CARDS))
    runs = {label: result for label, result, _ in outcomes}
    figures = compare(runs)

    # record for the summary
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "vdd": vdd,
              "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")), "segments": segments,
              "figures": figures, "runs": runs,
              "seconds": {label: seconds for label, _, seconds in outcomes}}
    with open(os.path.join(folder, "nqs.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    progress(f"done in {time.monotonic() - started:.0f} s")
    return 0


# summary over the corners

def load_record(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise NqsError(f"cannot read {path}: {error}") from None
    for key in ("corner", "vdd", "temp", "segments", "figures"):
        if key not in record:
            raise NqsError(f"{path} has no {key!r}")
    needed = ["acc_width_kit_ns", "acc_width_nqs_ns", "acc_worst_nqs_pct", "acc_worst_qs_pct",
              "tx_over_kit_mv", "tx_over_nqs_mv"]
    for name in needed:
        value = record["figures"].get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NqsError(f"{path} has no number for {name}")
    return record


def records(out):
    found = []
    for base, _, files in sorted(os.walk(out)):
        if "nqs.json" in files:
            found.append(load_record(os.path.join(base, "nqs.json")))
    return found


def summary(found):
    """Lines of the table and the passed and failed counts."""
    lines = [f"{'corner':<18} {'segments':>8} {'kit ns':>8} {'NQS ns':>8} {'NQS %':>7} {'worst %':>8} "
             f"{'control %':>9} {'TX kit mV':>9} {'TX NQS mV':>9}"]
    passed = failed = 0
    for record in sorted(found, key=lambda item: (item["corner"], item["segments"])):
        figures = record["figures"]
        place = f"{record['corner']} {record['vdd']:g} V {record['temp']:g} C"
        lines.append(f"{place:<18} {record['segments']:>8} {figures['acc_width_kit_ns']:>8.4f} "
                     f"{figures['acc_width_nqs_ns']:>8.4f} {figures['acc_diff_nqs_pct']:>+7.2f} "
                     f"{figures['acc_worst_nqs_pct']:>+8.2f} {figures['acc_worst_qs_pct']:>+9.3f} "
                     f"{figures['tx_over_kit_mv']:>9.2f} {figures['tx_over_nqs_mv']:>9.2f}")
        for name, ok in verdicts(figures):
            lines.append(f"  {'PASS' if ok else 'FAIL'} {place}, {record['segments']} segments: {name}")
            passed += ok
            failed += not ok
    return lines, passed, failed


def run_corner(out, corner, vdd, temp, segments):
    folder = os.path.join(out, f"{corner}_{temp:g}C")
    command = ["signoff", "sim", "signoff/coorbit.toml", "nqs_check", "--corner", corner,
               "--at", f"vdd={vdd:g}", "--at", f"temp={temp:g}",
               "--at", "segments=" + ",".join(str(count) for count in segments), "-j", "1", "--out", folder]
    progress(" ".join(command))
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(out, f"{corner}_{temp:g}C.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NqsError(f"signoff sim at {corner} failed: {result.stdout[-600:]}{result.stderr[-600:]}")
    progress(f"{corner}, {vdd:g} V, {temp:g} C done in {time.monotonic() - started:.0f} s")
    return folder


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m coorbit.nqs_check",
                                     description="Compare the timer chain under the kit's card and its NQS build.")
    parser.add_argument("mode", nargs="?", default="run", choices=["run", "bench", "summary"],
                        help="run both corners (default), one corner under signoff, or summarise a folder")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "nqs"), help="folder of the runs")
    parser.add_argument("--segments", default=str(SEGMENTS),
                        help="chain splits of the same total length, with commas between them")
    options = parser.parse_args(arguments)
    try:
        if options.mode == "bench":
            return bench()
        if options.mode == "run":
            try:
                segments = [int(count) for count in options.segments.split(",")]
            except ValueError:
                raise NqsError(f"--segments {options.segments} is not a list of counts") from None
            os.makedirs(options.out, exist_ok=True)
            for corner, vdd, temp in CORNERS:
                folder = run_corner(options.out, corner, vdd, temp, segments)

                # check that each split reached its run
                done = sorted(record["segments"] for record in records(folder))
                if done != sorted(segments):
                    raise NqsError(f"{corner} ran {done} segments, not {sorted(segments)}")
        found = records(options.out)
        if not found:
            raise NqsError(f"no nqs.json under {options.out}")
    except NqsError as error:
        print(f"nqs_check: error: {error}", file=sys.stderr, flush=True)
        return 1

    lines, passed, failed = summary(found)
    for line in lines:
        print(line)
    print(f"nqs_check: {passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
