"""Bitcell sizing sweeps."""

import argparse
import csv
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

from coorbit.snm import CurveError, lobe_margins, read_curve

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = os.path.join(ROOT, "cells", "coorbit_cell.sp")
DECKS = os.path.join(ROOT, "benches", "sweeps")
RUNS = os.path.join(ROOT, "build", "sweeps")
PICTURE = os.path.join(ROOT, "doc", "sweeps.png")
KIT = "ihp-sg13g2"

SUPPLIES = (0.7, 0.8, 0.9, 1.0, 1.08, 1.2, 1.32)
RETENTION = 0.7
ACTIVE = 1.08
TYPICAL = 1.2
SAMPLES = 30
WORKERS = 2

# limits of the specification and the project
HOLD_MIN_MV = 50.0
READ_SNM_MIN_MV = 120.0
WRITE_MARGIN_MIN_MV = 150.0
WRITE_ABILITY_MAX_MV = 930.0
READ_CURRENT_MIN_UA = 20.0
LEAKAGE_MAX_NA = 1.0
TARGET_SIGMAS = 3.2
SCORE_TOLERANCE = 0.15

# write bitline power, writes alternating with reads at 50 MHz
BITS = 16
WORDS = 16
WRITE_RATE = 25e6

DEVICES = {
    "pull_down": ("MNL", "MNR"),
    "pull_up": ("MPL", "MPR"),
    "access": ("MAL", "MAR"),
    "tail": ("MTL", "MTR"),
    "read": ("MRA", "MRD", "MRF"),
}
SHORT = {"pull_down": "down", "pull_up": "up", "access": "access", "tail": "tail", "read": "read"}

SURVEY = (
    ("tt", 27), ("ss", 0), ("ss", 70), ("ff", 0), ("ff", 70),
    ("sf", 0), ("sf", 70), ("fs", 0), ("fs", 70),
)
HOLD_CORNERS = SURVEY
WRITE_CORNERS = (("tt", 27), ("ss", 0), ("sf", 0))
READ_CORNERS = (("tt", 27), ("ss", 0), ("ss", 70), ("ff", 70))
LEAKAGE_CORNER = ("ff", 70)
LOAD_CORNER = ("tt", 27)

SWEEPS = {
    "cell_ratio": ("pull_down", [(w, 0.13) for w in (0.15, 0.20, 0.30, 0.40, 0.50, 0.60)]),
    "pull_up_ratio": ("pull_up", [(0.15, l) for l in (0.13, 0.16, 0.20, 0.25, 0.30, 0.35, 0.40)]),
    "tail": ("tail", [(w, 0.13) for w in (0.15, 0.20, 0.25, 0.30, 0.40, 0.50)]),
    "read_stack": ("read", [(w, 0.13) for w in (0.15, 0.20, 0.30, 0.40, 0.50, 0.60, 0.80)]),
}

# figures each deck prints on its result lines
FIGURES = {
    "hold": ("curves",),
    "write": ("wbl_mv", "wbl_state", "wm_mv", "wm_state"),
    "read": ("iread_ua", "leak_one_pa", "leak_zero_pa"),
    "leakage": ("one_na", "zero_na", "q_one", "q_zero"),
    "load": ("wbl_selected_ff", "wbl_unselected_ff", "rwl_ff", "rbl_ff", "q_selected"),
}
FATAL = re.compile(
    r"error|aborted|timestep too small|singular matrix|no such vector|not found|cannot|can't",
    re.IGNORECASE,
)
DEVICE_LINE = re.compile(
    r"^(?P<head>X(?P<name>\w+)\s.*?\bw=)(?P<w>[0-9.]+)u(?P<middle>\s+l=)(?P<l>[0-9.]+)u",
    re.IGNORECASE,
)


class SweepError(Exception):
    """A run or a result that the sweeps cannot use."""


# cell variants

def read_sizes(text):
    """Return {device: (w, l)} in um for every device line of a cell."""
    sizes = {}
    for line in text.splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            name = match["name"].upper()
            if name in sizes:
                raise SweepError(f"device {name} appears twice in the cell")
            sizes[name] = (float(match["w"]), float(match["l"]))
    return sizes


def resize(text, sizes):
    """Return the cell text with each named device given its (w, l) in um."""
    found = set()
    lines = []
    for line in text.splitlines(keepends=True):
        match = DEVICE_LINE.match(line)
        if match and match["name"].upper() in sizes:
            name = match["name"].upper()
            if name in found:
                raise SweepError(f"device {name} appears twice in the cell")
            found.add(name)
            width, length = sizes[name]
            line = (
                f"{match['head']}{width:.2f}u{match['middle']}{length:.2f}u"
                + line[match.end():]
            )
        lines.append(line)
    missing = sorted(set(sizes) - found)
    if missing:
        raise SweepError(f"the cell has no device {', '.join(missing)}")
    return "".join(lines)


class Variant(NamedTuple):
    """Sizes of the five device groups, each (w, l) in um."""

    pull_down: tuple
    pull_up: tuple
    access: tuple
    tail: tuple
    read: tuple

    @property
    def name(self):
        parts = []
        for group, (width, length) in self._asdict().items():
            size = f"{width:.2f}" if math.isclose(length, 0.13) else f"{width:.2f}x{length:.2f}"
            parts.append(SHORT[group] + size)
        return "-".join(parts)

    def device_sizes(self):
        return {
            device: size
            for group, size in self._asdict().items()
            for device in DEVICES[group]
        }

    def ratio(self, group):
        width, length = getattr(self, group)
        access_width, access_length = self.access
        return (width / length) / (access_width / access_length)


def baseline(text):
    """Return the variant of the cell as drawn, refusing unequal pairs."""
    sizes = read_sizes(text)
    groups = {}
    for group, devices in DEVICES.items():
        found = {sizes.get(device) for device in devices}
        if None in found:
            raise SweepError(f"the cell lacks one of {', '.join(devices)}")
        if len(found) != 1:
            raise SweepError(f"the devices {', '.join(devices)} differ in size")
        groups[group] = found.pop()
    return Variant(**groups)


# runs

class Run(NamedTuple):
    deck: str
    variant: Variant
    process: str
    temp: int
    seed: int
    supplies: tuple
    root: str

    @property
    def folder(self):
        sample = f"seed{self.seed}" if self.seed else "nominal"
        return os.path.join(
            self.root, self.deck, self.variant.name, f"{self.process}_{self.temp}C_{sample}"
        )

    @property
    def label(self):
        sample = f"seed {self.seed}" if self.seed else "nominal"
        return f"{self.deck} {self.process} {self.temp} C {sample} {self.variant.name}"


def token(supply):
    return f"{supply:g}"


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    ngspice = os.path.join(root, KIT, "libs.tech", "ngspice")
    models = os.path.join(ngspice, "models", "cornerMOSlv.lib")
    init = os.path.join(ngspice, ".spiceinit")
    for path in (models, init):
        if not os.path.isfile(path):
            raise SweepError(f"the kit file {path} is missing")
    return models, init


def deck_text(run, template, models):
    section = f"mos_{run.process}" + ("_mismatch" if run.seed else "")
    replacements = {
        "@MODELS@": f"{models} {section}",
        "@SEED@": str(run.seed or 1),
        "@TEMP@": str(run.temp),
        "@SUPPLIES@": " ".join(token(supply) for supply in run.supplies),
    }
    text = template
    for key, value in replacements.items():
        if key not in text:
            raise SweepError(f"the {run.deck} deck has no {key}")
        text = text.replace(key, value)
    return text


def parse_results(log, deck, supplies):
    """Return {supply: {figure: value}} from the result lines of a run log.

    Every supply must have exactly one value of every figure of the deck,
    and any line that looks like an ngspice error voids the run.
    """
    for line in log.splitlines():
        if not line.startswith("result ") and FATAL.search(line):
            raise SweepError(f"ngspice reported: {line.strip()}")

    wanted = {token(supply): supply for supply in supplies}
    found = {supply: {} for supply in supplies}
    for line in log.splitlines():
        if not line.startswith("result "):
            continue
        fields = dict(item.split("=", 1) for item in line.split()[1:] if "=" in item)
        level = fields.pop("vdd", None)
        if level not in wanted:
            raise SweepError(f"result line for an unknown supply: {line.strip()}")
        for name, text in fields.items():
            if name not in FIGURES[deck]:
                raise SweepError(f"unknown figure {name} in: {line.strip()}")
            try:
                value = float(text)
            except ValueError:
                raise SweepError(f"unreadable value in: {line.strip()}") from None
            if not math.isfinite(value):
                raise SweepError(f"non-finite value in: {line.strip()}")
            if name in found[wanted[level]]:
                raise SweepError(f"{name} printed twice at {level} V")
            found[wanted[level]][name] = value

    for supply, values in found.items():
        missing = [name for name in FIGURES[deck] if name not in values]
        if missing:
            raise SweepError(f"no {', '.join(missing)} at {token(supply)} V")
    return found


def hold_margins(folder, supply):
    """Return (snm, lobe of the stored 0, lobe of the stored 1) in mV."""
    level = token(supply)
    try:
        right = read_curve(os.path.join(folder, f"force_q_{level}.dat"), "q", "qb")
        left = read_curve(os.path.join(folder, f"force_qb_{level}.dat"), "qb", "q")
        zero, one = lobe_margins(right, left)
    except CurveError as error:
        raise SweepError(str(error)) from None
    return 1e3 * min(zero, one), 1e3 * zero, 1e3 * one


def same_files(folder, files):
    for name, text in files.items():
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            return False
        with open(path) as handle:
            if handle.read() != text:
                return False
    return True


def execute(run, cell_text, templates, models, init_text, reuse):
    """Simulate one run and return its records, or raise SweepError."""
    files = {
        "cell.sp": resize(cell_text, run.variant.device_sizes()),
        "run.sp": deck_text(run, templates[run.deck], models),
        ".spiceinit": init_text,
    }
    log_path = os.path.join(run.folder, "run.log")
    started = time.monotonic()
    if not (reuse and same_files(run.folder, files) and os.path.isfile(log_path)):
        shutil.rmtree(run.folder, ignore_errors=True)
        os.makedirs(run.folder)
        for name, text in files.items():
            with open(os.path.join(run.folder, name), "w") as handle:
                handle.write(text)

        # Name the kit for its .spiceinit, whose OSDI paths use $PDK_ROOT/$PDK,
        # because the calling shell may have PDK set for another kit.
        # The sweep steps of each deck bound the run, so it has no time limit.
        environment = dict(os.environ, PDK=KIT)
        with open(log_path, "w") as log:
            result = subprocess.run(
                ["ngspice", "-b", "run.sp"],
                cwd=run.folder,
                env=environment,
                stdout=log,
                stderr=subprocess.STDOUT,
            )
        if result.returncode != 0:
            raise SweepError(f"ngspice exited with {result.returncode}")
    with open(log_path) as handle:
        found = parse_results(handle.read(), run.deck, run.supplies)

    records = []
    for supply, values in found.items():
        if run.deck == "hold":
            snm, zero, one = hold_margins(run.folder, supply)
            values = {"snm_mv": snm, "snm_q0_mv": zero, "snm_q1_mv": one}
        if run.deck == "leakage":
            if values["q_one"] < 0.9 * supply or values["q_zero"] > 0.1 * supply:
                raise SweepError(f"a leakage cell lost its state at {token(supply)} V")
        for figure, value in values.items():
            records.append(Record(run, supply, figure, value))
    return records, time.monotonic() - started


class Record(NamedTuple):
    run: Run
    supply: float
    figure: str
    value: float


# statistics and picks

class Spread(NamedTuple):
    mean: float
    sigma: float
    worst: float
    count: int
    failed: int


def spread(values, sense):
    """Mean, sigma and worst of samples; None marks a sample that failed.

    sense is "min" when small values are bad (a margin) and "max" when large
    values are bad (a write level). A failed sample makes the worst None,
    and with fewer than two good samples the mean and sigma are None too.
    """
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be min or max, not {sense!r}")
    if not values:
        raise SweepError("no samples")
    good = [value for value in values if value is not None]
    failed = len(values) - len(good)
    if len(good) < 2:
        return Spread(None, None, None, len(values), failed)
    sigma = statistics.stdev(good)
    if sigma == 0.0:
        raise SweepError("the samples do not vary, so the mismatch models were not in effect")
    worst = None if failed else (min(good) if sense == "min" else max(good))
    return Spread(statistics.fmean(good), sigma, worst, len(values), failed)


def distance(result, limit, sense):
    """Sigmas from the mean to the limit, positive when the mean meets it.

    A spread with a failed sample is minus infinity, since that sample has
    no level at all (a cell that cannot be written).
    """
    if result.failed or result.sigma is None:
        return -math.inf
    gap = result.mean - limit if sense == "min" else limit - result.mean
    return gap / result.sigma


def worst_of(values, sense):
    """Return the key of the worst value in {key: value}, None counting worst."""
    if not values:
        raise SweepError("nothing to choose the worst from")
    for key, value in values.items():
        if value is None:
            return key
    pick = min if sense == "min" else max
    return pick(values, key=lambda key: values[key])


def pick_balanced(candidates, drawn=None):
    """Return the key whose smaller sigma distance is largest.

    candidates maps a size to (meets every limit, [sigma distances]). Sizes
    that miss a limit are never picked, and None comes back if all miss.
    The drawn size is kept when its score is within SCORE_TOLERANCE of the
    best, because 30 samples give sigma only to about 13 %.
    """
    scores = {key: min(distances) for key, (meets, distances) in candidates.items() if meets}
    if not scores:
        return None
    best = max(scores, key=lambda key: scores[key])
    if drawn in scores and scores[drawn] >= (1 - SCORE_TOLERANCE) * scores[best]:
        return drawn
    return best


def pick_smallest(candidates):
    """Return the smallest size that meets its limits and target, else None.

    candidates maps a size (a number) to (meets every limit, sigma distance).
    """
    good = [key for key, (meets, reach) in candidates.items() if meets and reach >= TARGET_SIGMAS]
    return min(good) if good else None


# plan

class Plan(NamedTuple):
    root: str
    supplies: tuple
    seeds: tuple
    survey: tuple
    hold_corners: tuple
    write_corners: tuple
    read_corners: tuple
    picture: str

    @property
    def slow(self):
        return [corner for corner in self.write_corners if corner[0] != "tt"]

    @property
    def ss(self):
        return [corner for corner in self.read_corners if corner[0] == "ss"]


FULL = Plan(RUNS, SUPPLIES, tuple(range(1, SAMPLES + 1)), SURVEY, HOLD_CORNERS, WRITE_CORNERS, READ_CORNERS, PICTURE)
QUICK = Plan(
    os.path.join(RUNS, "quick"), (RETENTION, ACTIVE, TYPICAL), (1, 2, 3),
    (("tt", 27), ("sf", 0), ("ff", 70)),
    (("tt", 27), ("ff", 70)),
    (("tt", 27), ("sf", 0)),
    (("tt", 27), ("ss", 0), ("ff", 70)),
    os.path.join(RUNS, "quick", "sweeps.png"),
)


def variants(base):
    """Return {sweep: [variant, ...]} with the swept group resized."""
    return {
        sweep: [base._replace(**{group: size}) for size in sizes]
        for sweep, (group, sizes) in SWEEPS.items()
    }


def unique(runs):
    seen = {}
    for run in runs:
        seen.setdefault(run.folder, run)
    return list(seen.values())


def nominal_runs(plan, base, swept):
    runs = []
    hold_variants = swept["cell_ratio"] + swept["pull_up_ratio"]
    write_variants = hold_variants + swept["tail"]
    everything = write_variants + swept["read_stack"]
    load_variants = swept["tail"] + swept["read_stack"]

    def add(deck, variant, corner, supplies):
        runs.append(Run(deck, variant, *corner, 0, tuple(supplies), plan.root))

    for corner in plan.survey:
        add("hold", base, corner, plan.supplies)
        add("write", base, corner, plan.supplies)
    for variant in hold_variants:
        for corner in plan.hold_corners:
            add("hold", variant, corner, plan.supplies)
    for variant in write_variants:
        for corner in plan.write_corners:
            add("write", variant, corner, plan.supplies)
    for variant in swept["read_stack"]:
        for corner in plan.read_corners:
            add("read", variant, corner, plan.supplies)
    for variant in everything:
        add("leakage", variant, LEAKAGE_CORNER, (RETENTION,))
    for variant in load_variants:
        add("load", variant, LOAD_CORNER, plan.supplies)
    return unique(runs)


class Results:
    """Records indexed by run and figure."""

    def __init__(self, records):
        self.values = {}
        for record in records:
            run = record.run
            key = (run.deck, run.variant, run.process, run.temp, run.seed, record.supply, record.figure)
            self.values[key] = record.value

    def get(self, deck, variant, corner, supply, figure, seed=0):
        key = (deck, variant, corner[0], corner[1], seed, supply, figure)
        if key not in self.values:
            sample = f"seed {seed}" if seed else "nominal"
            raise SweepError(
                f"no {figure} of {deck} for {variant.name} at {corner_label(corner)}, "
                f"{token(supply)} V, {sample}"
            )
        return self.values[key]

    def write_level(self, variant, corner, supply, figure="wbl_mv", seed=0):
        """Write-ability or write margin in mV, None where the search failed."""
        state = "wbl_state" if figure == "wbl_mv" else "wm_state"
        if self.get("write", variant, corner, supply, state, seed) != 0.0:
            return None
        return self.get("write", variant, corner, supply, figure, seed)

    def hold(self, variant, corner, supply, seed=0):
        return self.get("hold", variant, corner, supply, "snm_mv", seed)

    def iread(self, variant, corner, supply, seed=0):
        return self.get("read", variant, corner, supply, "iread_ua", seed)

    def leakage(self, variant, seed=0):
        """VDDA current of a cell in nA, the mean of its two states."""
        one = self.get("leakage", variant, LEAKAGE_CORNER, RETENTION, "one_na", seed)
        zero = self.get("leakage", variant, LEAKAGE_CORNER, RETENTION, "zero_na", seed)
        return (one + zero) / 2


def worst_hold_corner(results, variant, corners, supply):
    return worst_of({corner: results.hold(variant, corner, supply) for corner in corners}, "min")


def worst_write_corner(results, variant, corners, supply):
    values = {corner: results.write_level(variant, corner, supply) for corner in corners if corner[0] != "tt"}
    return worst_of(values, "max")


def worst_read_corner(results, variant, corners, supply):
    values = {corner: results.iread(variant, corner, supply) for corner in corners if corner[0] == "ss"}
    return worst_of(values, "min")


def mismatch_runs(plan, results, swept):
    """Return the sample runs and the corner chosen for each variant and deck."""
    runs = []
    chosen = {}
    hold_variants = swept["cell_ratio"] + swept["pull_up_ratio"]
    write_variants = hold_variants + swept["tail"]

    def add(deck, variant, corner, supply):
        chosen[(deck, variant)] = corner
        runs.extend(Run(deck, variant, *corner, seed, (supply,), plan.root) for seed in plan.seeds)

    for variant in hold_variants:
        add("hold", variant, worst_hold_corner(results, variant, plan.hold_corners, RETENTION), RETENTION)
    for variant in write_variants:
        add("write", variant, worst_write_corner(results, variant, plan.write_corners, ACTIVE), ACTIVE)
    for variant in swept["read_stack"]:
        add("read", variant, worst_read_corner(results, variant, plan.read_corners, ACTIVE), ACTIVE)
    return unique(runs), chosen


# execution

def run_all(runs, stage, context, reuse):
    cell_text, templates, models, init_text = context
    print(f"sweeps: {stage}, {len(runs)} runs on {WORKERS} ngspice processes", flush=True)
    records = []
    failures = []

    def one(run):
        try:
            return run, *execute(run, cell_text, templates, models, init_text, reuse), None
        except (OSError, SweepError) as error:
            return run, [], 0.0, str(error)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for count, (run, found, seconds, error) in enumerate(pool.map(one, runs), start=1):
            if error:
                failures.append((run, error))
                print(f"sweeps: {count}/{len(runs)} FAILED {run.label}: {error}", flush=True)
            else:
                records += found
                print(f"sweeps: {count}/{len(runs)} {run.label} ({seconds:.1f} s)", flush=True)
    return records, failures


def write_csv(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["deck", "variant", *DEVICES, "process", "temp_c", "seed", "vdd", "figure", "value"])
        for record in records:
            run = record.run
            sizes = [f"{w:.2f}/{l:.2f}" for w, l in run.variant]
            writer.writerow(
                [run.deck, run.variant.name, *sizes, run.process, run.temp, run.seed,
                 token(record.supply), record.figure, f"{record.value:.6g}"]
            )
    print(f"sweeps: wrote {path}")


# tables

def corner_label(corner):
    return f"{corner[0]} {corner[1]} C"


def number(value, digits=1):
    return "fails" if value is None else f"{value:.{digits}f}"


def rst_table(title, header, rows):
    def line(cells):
        return ", ".join('"' + str(cell).replace('"', '""') + '"' for cell in cells)

    lines = [f".. csv-table:: {title}", f"   :header: {line(header)}", ""]
    lines += [f"   {line(row)}" for row in rows]
    return "\n".join(lines) + "\n"


def text_table(title, header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    lines = [title]
    for row in [header] + rows:
        lines.append("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)))
    return "\n".join(lines) + "\n"


def size_text(variant, group):
    width, length = getattr(variant, group)
    return f"{width:.2f}/{length:.2f}"


def volts(supply):
    return f"{supply:.2f} V"


def corners_text(corners):
    return " and ".join(corner_label(corner) for corner in corners)


def worst_value(figure, variant, corners, supply, sense):
    """The worst of a figure over corners, None if any corner failed."""
    values = {corner: figure(variant, corner, supply) for corner in corners}
    return values[worst_of(values, sense)]


def against_supply(plan, items, group, figure, corners, sense, digits=1):
    """Rows of one figure against supply, each at the worst of the corners."""
    return [
        [size_text(variant, group)]
        + [number(worst_value(figure, variant, corners, supply, sense), digits) for supply in plan.supplies]
        for variant in items
    ]


class Sampled:
    """Mismatch statistics at the corner chosen for each variant."""

    def __init__(self, plan, results, base, swept, chosen):
        self.plan = plan
        self.base = base
        self.results = results
        self.items = swept
        self.chosen = chosen

    def hold(self, variant):
        corner = self.chosen[("hold", variant)]
        values = [self.results.hold(variant, corner, RETENTION, seed) for seed in self.plan.seeds]
        return corner, spread(values, "min")

    def write(self, variant, figure="wbl_mv", corner=None):
        corner = corner or self.chosen[("write", variant)]
        sense = "max" if figure == "wbl_mv" else "min"
        values = [self.results.write_level(variant, corner, ACTIVE, figure, seed) for seed in self.plan.seeds]
        return corner, spread(values, sense)

    def read(self, variant):
        corner = self.chosen[("read", variant)]
        values = [self.results.iread(variant, corner, ACTIVE, seed) for seed in self.plan.seeds]
        return corner, spread(values, "min")


def stats_text(result, digits=1):
    if result.failed:
        return f"fails in {result.failed} of {result.count}"
    return f"{result.mean:.{digits}f} / {result.sigma:.{digits}f} / {number(result.worst, digits)}"


def sigmas_text(reach):
    return "fails" if reach == -math.inf else f"{reach:.1f}"


def survey_table(plan, results, base):
    rows = [
        [
            corner_label(corner),
            number(results.hold(base, corner, RETENTION)),
            number(results.hold(base, corner, ACTIVE)),
            number(results.write_level(base, corner, ACTIVE)),
            number(results.write_level(base, corner, ACTIVE, "wm_mv")),
        ]
        for corner in plan.survey
    ]
    header = [
        "Corner", f"Hold SNM {RETENTION:g} V (mV)", f"Hold SNM {ACTIVE:g} V (mV)",
        f"Write-ability {ACTIVE:g} V (mV)", f"Write margin {ACTIVE:g} V (mV)",
    ]
    return ("Drawn cell at every corner, nominal devices", header, rows)


def ratio_tables(plan, results, sampled, sweep):
    """Tables of a ratio sweep and the balanced pick."""
    group = SWEEPS[sweep][0]
    label = "pull-down" if group == "pull_down" else "pull-up"
    items = sampled.items[sweep]
    out = [
        (
            f"Hold SNM (mV) against supply, {label} W/L, worst of {len(plan.hold_corners)} corners",
            [f"{label.capitalize()} W/L (um)", *map(volts, plan.supplies)],
            against_supply(plan, items, group, results.hold, plan.hold_corners, "min"),
        ),
        (
            f"Write-ability (mV) against supply, {label} W/L, worse of {corners_text(plan.slow)}",
            [f"{label.capitalize()} W/L (um)", *map(volts, plan.supplies)],
            against_supply(plan, items, group, results.write_level, plan.slow, "max"),
        ),
    ]

    # judge each size on its samples and pick the best balanced one
    rows = []
    candidates = {}
    for variant in items:
        hold_corner, hold = sampled.hold(variant)
        write_corner, write = sampled.write(variant)
        _, margin = sampled.write(variant, "wm_mv")
        read_snm = worst_value(results.hold, variant, plan.hold_corners, ACTIVE, "min")
        leak = results.leakage(variant)
        reach = [distance(hold, HOLD_MIN_MV, "min"), distance(write, WRITE_ABILITY_MAX_MV, "max")]
        meets = (
            hold.worst is not None and hold.worst >= HOLD_MIN_MV
            and write.worst is not None and write.worst <= WRITE_ABILITY_MAX_MV
            and margin.worst is not None and margin.worst >= WRITE_MARGIN_MIN_MV
            and read_snm is not None and read_snm >= READ_SNM_MIN_MV
            and leak <= LEAKAGE_MAX_NA
        )
        candidates[variant] = (meets, reach)
        rows.append([
            size_text(variant, group),
            f"{variant.ratio(group):.2f}",
            corner_label(hold_corner),
            stats_text(hold),
            sigmas_text(reach[0]),
            corner_label(write_corner),
            stats_text(write),
            sigmas_text(reach[1]),
            number(margin.worst),
            number(read_snm),
            f"{leak:.3f}",
        ])
    header = [
        f"{label.capitalize()} W/L (um)", "Ratio", "Hold corner",
        f"Hold SNM {RETENTION:g} V mean / sigma / worst (mV)", f"Sigmas above {HOLD_MIN_MV:g} mV",
        "Write corner", f"Write-ability {ACTIVE:g} V mean / sigma / worst (mV)",
        f"Sigmas below {WRITE_ABILITY_MAX_MV:g} mV", "Write margin, worst sample (mV)",
        f"Hold SNM {ACTIVE:g} V, worst corner, nominal (mV)", "Leakage ff 70 C (nA)",
    ]
    out.append((f"{label.capitalize()} W/L, {len(plan.seeds)} mismatch samples", header, rows))
    return out, (pick_balanced(candidates, sampled.base), candidates)


def tail_tables(plan, results, sampled):
    items = sampled.items["tail"]
    out = [(
        f"Write-ability (mV) against supply, tail W, worse of {corners_text(plan.slow)}",
        ["Tail W/L (um)", *map(volts, plan.supplies)],
        against_supply(plan, items, "tail", results.write_level, plan.slow, "max"),
    )]

    # judge write strength against the gate load on the write bitlines
    rows = []
    candidates = {}
    first = None
    for variant in items:
        corner, write = sampled.write(variant)
        _, margin = sampled.write(variant, "wm_mv")
        selected = results.get("load", variant, LOAD_CORNER, TYPICAL, "wbl_selected_ff")
        unselected = results.get("load", variant, LOAD_CORNER, TYPICAL, "wbl_unselected_ff")
        column = selected + (WORDS - 1) * unselected
        power = write_power_uw(column)
        first = power if first is None else first
        leak = results.leakage(variant)
        reach = distance(write, WRITE_ABILITY_MAX_MV, "max")
        meets = (
            write.worst is not None and write.worst <= WRITE_ABILITY_MAX_MV
            and margin.worst is not None and margin.worst >= WRITE_MARGIN_MIN_MV
            and leak <= LEAKAGE_MAX_NA
        )
        candidates[variant.tail[0]] = (meets, reach)
        rows.append([
            size_text(variant, "tail"),
            corner_label(corner),
            stats_text(write),
            sigmas_text(reach),
            number(margin.worst),
            f"{column:.2f}",
            f"{power:.2f}",
            f"{power - first:+.2f}",
            f"{leak:.3f}",
        ])
    header = [
        "Tail W/L (um)", "Write corner", f"Write-ability {ACTIVE:g} V mean / sigma / worst (mV)",
        f"Sigmas below {WRITE_ABILITY_MAX_MV:g} mV", "Write margin, worst sample (mV)",
        f"Tail gates a bitline, tt {TYPICAL:g} V (fF)", "Their power (uW)", "Change (uW)",
        "Leakage ff 70 C (nA)",
    ]
    out.append((f"Tail W, {len(plan.seeds)} mismatch samples and write-bitline load", header, rows))
    return out, (pick_smallest(candidates), candidates)


def write_power_uw(column_ff):
    """Power of one bitline of every pair charged on every write."""
    return BITS * column_ff * 1e-15 * TYPICAL**2 * WRITE_RATE * 1e6


def read_tables(plan, results, sampled):
    items = sampled.items["read_stack"]
    out = [(
        f"Read current (uA) against supply, read stack W, worse of {corners_text(plan.ss)}",
        ["Read stack W/L (um)", *map(volts, plan.supplies)],
        against_supply(plan, items, "read", results.iread, plan.ss, "min"),
    )]

    # judge the read current against the bitline and wordline loads it brings
    rows = []
    candidates = {}
    for variant in items:
        corner, current = sampled.read(variant)
        reach = distance(current, READ_CURRENT_MIN_UA, "min")
        typical = results.iread(variant, ("tt", 27), ACTIVE)
        leaks = [
            results.get("read", variant, LEAKAGE_CORNER, max(plan.supplies), figure)
            for figure in ("leak_one_pa", "leak_zero_pa")
        ]
        rbl = WORDS * results.get("load", variant, LOAD_CORNER, TYPICAL, "rbl_ff")
        rwl = BITS * results.get("load", variant, LOAD_CORNER, TYPICAL, "rwl_ff")
        meets = current.worst is not None and current.worst >= READ_CURRENT_MIN_UA
        candidates[variant.read[0]] = (meets, reach)
        rows.append([
            size_text(variant, "read"),
            f"{typical:.1f}",
            corner_label(corner),
            stats_text(current),
            sigmas_text(reach),
            f"{(WORDS - 1) * max(leaks) / 1e3:.3f}",
            f"{rbl:.1f}",
            f"{rwl:.1f}",
            f"{results.leakage(variant):.3f}",
        ])
    header = [
        "Read stack W/L (um)", f"tt 27 C {ACTIVE:g} V (uA)", "Corner",
        f"Read current {ACTIVE:g} V mean / sigma / worst (uA)", f"Sigmas above {READ_CURRENT_MIN_UA:g} uA",
        f"RBL leakage of {WORDS - 1} cells, ff 70 C {max(plan.supplies):g} V (nA)",
        f"Cell drains on RBL, tt {TYPICAL:g} V (fF)", f"Cell gates on RWL, tt {TYPICAL:g} V (fF)",
        "Leakage ff 70 C (nA)",
    ]
    out.append((f"Read stack W, {len(plan.seeds)} mismatch samples", header, rows))
    return out, (pick_smallest(candidates), candidates)


def all_tables(plan, results, base, swept, chosen):
    """Return [(title, header, rows)] and {sweep: (pick, candidates)}."""
    sampled = Sampled(plan, results, base, swept, chosen)
    found = [survey_table(plan, results, base)]
    picks = {}
    for sweep in ("cell_ratio", "pull_up_ratio"):
        tables, picks[sweep] = ratio_tables(plan, results, sampled, sweep)
        found += tables
    tables, picks["tail"] = tail_tables(plan, results, sampled)
    found += tables
    tables, picks["read_stack"] = read_tables(plan, results, sampled)
    found += tables
    return found, picks


# check of the drawn cell against the candidate

def candidate_of(base, picks):
    """Return the drawn cell with every group that has a pick set to it."""
    sizes = {}
    for sweep, (pick, _) in picks.items():
        group = SWEEPS[sweep][0]
        if isinstance(pick, Variant):
            sizes[group] = getattr(pick, group)
        elif pick is not None:
            sizes[group] = (pick, getattr(base, group)[1])
    return base._replace(**sizes)


def check_nominal_runs(plan, cells):
    runs = []
    for variant in cells:
        runs += [Run("hold", variant, *corner, 0, plan.supplies, plan.root) for corner in plan.hold_corners]
        runs += [Run("write", variant, *corner, 0, plan.supplies, plan.root) for corner in plan.survey]
        runs += [Run("read", variant, *corner, 0, plan.supplies, plan.root) for corner in plan.read_corners]
        runs.append(Run("leakage", variant, *LEAKAGE_CORNER, 0, (RETENTION,), plan.root))
        runs.append(Run("load", variant, *LOAD_CORNER, 0, plan.supplies, plan.root))
    return unique(runs)


def check_sample_runs(plan, results, cells, chosen):
    """Sample runs of each cell: hold and read at their worst corner, write at every slow corner."""
    runs = []
    for variant in cells:
        hold = worst_hold_corner(results, variant, plan.hold_corners, RETENTION)
        read = worst_read_corner(results, variant, plan.read_corners, ACTIVE)
        chosen[("hold", variant)] = hold
        chosen[("read", variant)] = read
        chosen.setdefault(("write", variant), worst_write_corner(results, variant, plan.write_corners, ACTIVE))
        for seed in plan.seeds:
            runs.append(Run("hold", variant, *hold, seed, (RETENTION,), plan.root))
            runs.append(Run("read", variant, *read, seed, (ACTIVE,), plan.root))
            runs += [Run("write", variant, *corner, seed, (ACTIVE,), plan.root) for corner in plan.slow]
    return unique(runs)


def check_table(plan, results, base, candidate, chosen):
    sampled = Sampled(plan, results, base, {}, chosen)
    slow_processes = {process for process, _ in plan.slow}
    hot = [corner for corner in plan.survey if corner[0] in slow_processes and corner not in plan.slow]
    columns = []
    for variant in (base, candidate):
        hold_corner, hold = sampled.hold(variant)
        read_corner, current = sampled.read(variant)
        writes = [sampled.write(variant, "wbl_mv", corner)[1] for corner in plan.slow]
        margins = [sampled.write(variant, "wm_mv", corner)[1] for corner in plan.slow]
        margin_worst = None if None in [margin.worst for margin in margins] else min(margin.worst for margin in margins)
        selected = results.get("load", variant, LOAD_CORNER, TYPICAL, "wbl_selected_ff")
        unselected = results.get("load", variant, LOAD_CORNER, TYPICAL, "wbl_unselected_ff")
        column = [
            f"{hold_corner[0]} {hold_corner[1]} C: {stats_text(hold)}",
            number(worst_value(results.hold, variant, plan.hold_corners, ACTIVE, "min")),
        ]
        column += [f"{stats_text(write)}, {sigmas_text(distance(write, WRITE_ABILITY_MAX_MV, 'max'))} sigma"
                   for write in writes]
        if hot:
            column.append(number(worst_value(results.write_level, variant, hot, ACTIVE, "max")))
        column += [
            number(margin_worst),
            f"{read_corner[0]} {read_corner[1]} C: {stats_text(current)}",
            f"{results.leakage(variant):.3f}",
            f"{write_power_uw(selected + (WORDS - 1) * unselected):.2f}",
            f"{WORDS * results.get('load', variant, LOAD_CORNER, TYPICAL, 'rbl_ff'):.1f}",
            f"{BITS * results.get('load', variant, LOAD_CORNER, TYPICAL, 'rwl_ff'):.1f}",
        ]
        columns.append(column)
    figures = [
        (f"Hold SNM {RETENTION:g} V, worst corner, mean / sigma / worst (mV)", f"at least {HOLD_MIN_MV:g}"),
        (f"Hold SNM {ACTIVE:g} V, worst of {len(plan.hold_corners)} corners, nominal (mV)", f"at least {READ_SNM_MIN_MV:g}"),
    ]
    figures += [(f"Write-ability {ACTIVE:g} V, {corner_label(corner)}, mean / sigma / worst (mV)",
                 f"at most {WRITE_ABILITY_MAX_MV:g}") for corner in plan.slow]
    if hot:
        figures.append(
            (f"Write-ability {ACTIVE:g} V, worse of {corners_text(hot)}, nominal (mV)", f"at most {WRITE_ABILITY_MAX_MV:g}")
        )
    figures += [
        (f"Write margin {ACTIVE:g} V, worst sample of {corners_text(plan.slow)} (mV)", f"at least {WRITE_MARGIN_MIN_MV:g}"),
        (f"Read current {ACTIVE:g} V, worse ss corner, mean / sigma / worst (uA)", f"at least {READ_CURRENT_MIN_UA:g}"),
        (f"Leakage ff 70 C {RETENTION:g} V, nominal (nA)", f"at most {LEAKAGE_MAX_NA:g}"),
        (f"Power of the tail gates, tt {TYPICAL:g} V (uW)", ""),
        (f"Cell drains on RBL, tt {TYPICAL:g} V (fF)", ""),
        (f"Cell gates on RWL, tt {TYPICAL:g} V (fF)", ""),
    ]
    rows = [[name, drawn, chosen_size, limit]
            for (name, limit), drawn, chosen_size in zip(figures, columns[0], columns[1])]
    header = ["Figure", f"Drawn ({base.name})", f"Candidate ({candidate.name})", "Limit"]
    return (f"Drawn cell against the candidate, {len(plan.seeds)} mismatch samples", header, rows)


# plot

def plot(plan, results, swept, chosen):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    sampled = Sampled(plan, results, None, swept, chosen)
    names = {"cell_ratio": "pull-down", "pull_up_ratio": "pull-up", "tail": "tail", "read_stack": "read stack"}
    curves = [
        ("cell_ratio", results.hold, plan.hold_corners, "min", "Hold SNM (mV)", None),
        ("pull_up_ratio", results.write_level, plan.slow, "max", "Write-ability (mV)", WRITE_ABILITY_MAX_MV),
        ("tail", results.write_level, plan.slow, "max", "Write-ability (mV)", WRITE_ABILITY_MAX_MV),
        ("read_stack", results.iread, plan.ss, "min", "Read current (uA)", READ_CURRENT_MIN_UA),
    ]
    figure, axes = pyplot.subplots(2, 3, figsize=(10.5, 6.0), dpi=72)
    panels = list(axes.flat)

    # draw each figure against supply, at the worst corner of each size
    for axis, (sweep, value, corners, sense, ylabel, limit) in zip(panels, curves):
        group = SWEEPS[sweep][0]
        for variant in swept[sweep]:
            points = [(supply, worst_value(value, variant, corners, supply, sense)) for supply in plan.supplies]
            points = [(supply, level) for supply, level in points if level is not None]
            if points:
                axis.plot(*zip(*points), marker=".", linewidth=1.0, label=size_text(variant, group))
        if limit is not None:
            axis.plot([ACTIVE], [limit], marker="x", color="black", linestyle="none", label="limit")
        which = "worst" if sense == "min" else "highest"
        where = corners_text(corners) if len(corners) < 3 else f"{len(corners)} corners"
        axis.set_title(f"{names[sweep]} W/L (um), {which} of {where}", fontsize=8)
        axis.set_xlabel("supply (V)", fontsize=8)
        axis.set_ylabel(ylabel, fontsize=8)
        axis.legend(fontsize=6, ncol=2)

    # draw the sampled write-ability of the pull-up lengths and tail widths
    for axis, sweep, index in ((panels[4], "pull_up_ratio", 1), (panels[5], "tail", 0)):
        group = SWEEPS[sweep][0]
        sizes, projected, worst = [], [], []
        for variant in swept[sweep]:
            _, write = sampled.write(variant)
            if write.failed:
                continue
            sizes.append(getattr(variant, group)[index])
            projected.append(write.mean + TARGET_SIGMAS * write.sigma)
            worst.append(write.worst)
        axis.plot(sizes, projected, marker=".", linewidth=1.0, label=f"mean + {TARGET_SIGMAS:g} sigma")
        axis.plot(sizes, worst, marker="o", linestyle="none", markersize=3, label=f"worst of {len(plan.seeds)}")
        axis.axhline(WRITE_ABILITY_MAX_MV, color="black", linewidth=0.8, label="limit")
        dimension = "L" if index else "W"
        axis.set_xlabel(f"{names[sweep]} {dimension} (um)", fontsize=8)
        axis.set_ylabel(f"Write-ability at {ACTIVE:g} V (mV)", fontsize=8)
        axis.set_title(f"{names[sweep]} {dimension}, {len(plan.seeds)} samples at the worst slow corner", fontsize=8)
        axis.legend(fontsize=6)

    # add the tail-gate power beside the tail widths
    twin = panels[5].twinx()
    widths, power = [], []
    for variant in swept["tail"]:
        selected = results.get("load", variant, LOAD_CORNER, TYPICAL, "wbl_selected_ff")
        unselected = results.get("load", variant, LOAD_CORNER, TYPICAL, "wbl_unselected_ff")
        widths.append(variant.tail[0])
        power.append(write_power_uw(selected + (WORDS - 1) * unselected))
    twin.plot(widths, power, color="grey", linestyle="--", linewidth=1.0)
    twin.set_ylabel("tail-gate power (uW, dashed)", fontsize=8)
    twin.tick_params(labelsize=7)

    for axis in panels:
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    figure.suptitle("Coorbit cell sizing sweeps, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(plan.picture)
    print(f"sweeps: wrote {plan.picture}")


# main

def load_inputs():
    models, init = kit_paths()
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on PATH")
    with open(CELL) as handle:
        cell_text = handle.read()
    with open(init) as handle:
        init_text = handle.read().rstrip("\n") + "\nset num_threads=1\n"
    templates = {}
    for deck in FIGURES:
        with open(os.path.join(DECKS, f"{deck}.sp")) as handle:
            templates[deck] = handle.read()
    return cell_text, templates, models, init_text


def report_failures(failures, total):
    print(f"sweeps: {len(failures)} of {total} runs failed", file=sys.stderr)
    for run, error in failures:
        print(f"sweeps: failed {run.label if run else 'plan'}: {error}", file=sys.stderr)
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coorbit.sweeps", description="Run the bitcell sizing sweeps.")
    parser.add_argument("--quick", action="store_true",
                        help="the drawn cell and the smallest size of each sweep, three supplies, three samples")
    parser.add_argument("--reuse", action="store_true",
                        help="keep the results of runs whose deck and cell are unchanged")
    args = parser.parse_args(argv)

    # read the cell, the decks and the kit
    try:
        context = load_inputs()
        base = baseline(context[0])
    except (OSError, SweepError) as error:
        print(f"sweeps: error: {error}", file=sys.stderr)
        return 1
    plan = QUICK if args.quick else FULL
    swept = variants(base)
    if args.quick:
        swept = {sweep: [base, items[0]] for sweep, items in swept.items()}
    os.makedirs(plan.root, exist_ok=True)
    print(f"sweeps: drawn cell {base.name}, runs in {plan.root}", flush=True)

    records = []
    done = set()
    failures = []

    def stage(runs, name):
        runs = [run for run in runs if run.folder not in done]
        done.update(run.folder for run in runs)
        found, failed = run_all(runs, name, context, args.reuse)
        records.extend(found)
        failures.extend(failed)
        return Results(records)

    def finish():
        write_csv(os.path.join(plan.root, "results.csv"), records)
        return report_failures(failures, len(done)) if failures else 0

    # simulate nominal devices, then the samples at each variant's worst corner
    results = stage(nominal_runs(plan, base, swept), "nominal devices")
    if failures:
        return finish()
    try:
        sample_runs, chosen = mismatch_runs(plan, results, swept)
    except SweepError as error:
        failures.append((None, str(error)))
        return finish()
    results = stage(sample_runs, f"{len(plan.seeds)} mismatch samples")
    if failures:
        return finish()

    # tabulate and pick, then check the picks together in one cell
    try:
        found, picks = all_tables(plan, results, base, swept, chosen)
        candidate = candidate_of(base, picks)
        if candidate != base:
            print(f"sweeps: candidate cell {candidate.name}", flush=True)
            results = stage(check_nominal_runs(plan, [candidate]), "candidate, nominal devices")
            if failures:
                return finish()
            results = stage(check_sample_runs(plan, results, [base, candidate], chosen),
                            f"drawn and candidate, {len(plan.seeds)} mismatch samples")
            if failures:
                return finish()
            found.append(check_table(plan, results, base, candidate, chosen))
        plot(plan, results, swept, chosen)
    except SweepError as error:
        failures.append((None, str(error)))
        return finish()

    # print and keep the tables
    path = os.path.join(plan.root, "tables.rst")
    with open(path, "w") as handle:
        for title, header, rows in found:
            print(text_table(title, header, rows))
            handle.write(rst_table(title, header, rows) + "\n")
    print(f"sweeps: wrote {path}")
    for sweep, (pick, _) in picks.items():
        group = SWEEPS[sweep][0]
        if pick is None:
            choice = "none meets every limit"
        elif isinstance(pick, Variant):
            choice = size_text(pick, group)
        else:
            choice = f"{pick:.2f}/{getattr(base, group)[1]:.2f}"
        print(f"sweeps: pick for {sweep}: {choice} (drawn {size_text(base, group)})")
    code = finish()
    print(f"sweeps: {len(done)} runs, none failed")
    return code


if __name__ == "__main__":
    sys.exit(main())
