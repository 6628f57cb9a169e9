"""Coorbit model bench."""

import json
import math
import os
import re
import subprocess
import sys
import time

from coorbit import model, snm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SAMPLES = 30
FIRST_SEED = 1
ACTIVE_SUPPLIES = [0.9, 1.0, 1.08, 1.2, 1.32, 1.4]
ACCESS_SUPPLIES = [1.08, 1.2, 1.32]
RETENTION_SUPPLIES = [0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7]
RETENTION_LOW = 0.2
RETENTION_TARGET = 1e-6

VALUE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NGSPICE_FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|aborted|singular matrix"
                              r"|no such vector", re.IGNORECASE)
ARRAY_CELL = "coorbit_array"
SINGULAR_WARNING = re.compile(r"^\s*warning: singular matrix", re.IGNORECASE)
STEPPING_DONE = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)


class BenchError(RuntimeError):
    """A simulation of the model bench that failed or gave no usable figure."""


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER", "SIGNOFF_VRET"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def substitute(text, pattern, replacement, what):
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"the corner header has {count} {what} lines, not one")
    return result


def header(text, vdd, seed=None, mismatch=False):
    """The corner header at a supply, with the kit's mismatch section and a seed of its own if asked."""
    text = substitute(text, r"^\.param vdd=.*$", f".param vdd={vdd:g}", "vdd parameter")
    if mismatch:
        text = substitute(text, r"(cornerMOSlv\.lib\s+mos_\w+?)\s*$", r"\1_mismatch", "low-voltage MOS model")
    if seed is not None:
        text = substitute(text, r"\bseed=\d+", f"seed={seed}", "seed")
    return text


def parse_figures(log, names):
    """Values printed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({VALUE})\s*$", log, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise BenchError(f"'{name} = number' printed {len(found)} times, not once")
        value = float(found[0])
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        values[name] = value
    return values


def read_columns(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from error
    if len(rows) < 3:
        raise BenchError(f"{path} holds {max(len(rows) - 1, 0)} points")
    head = [name.lower() for name in rows[0]]
    columns = {}
    for name in names:
        if name.lower() not in head:
            raise BenchError(f"{path} has no column {name!r}")
        columns[name] = head.index(name.lower())
    data = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(head):
            raise BenchError(f"{path} line {number} has {len(row)} fields, not {len(head)}")
        for name, index in columns.items():
            try:
                value = float(row[index])
            except ValueError as error:
                raise BenchError(f"{path} line {number}: {error}") from error
            if not math.isfinite(value):
                raise BenchError(f"{path} line {number} holds a non-finite value")
            data[name].append(value)
    return data


def harmonic_current(volts, amps, top, bottom):
    """Current that charges a fixed capacitance over [bottom, top] in the same time, C dV / I."""
    points = sorted(zip(volts, amps))
    points = [(v, i) for v, i in points if bottom - 1e-9 <= v <= top + 1e-9]
    if len(points) < 3:
        raise BenchError(f"the read current sweep holds {len(points)} points between {bottom:.3f} and {top:.3f} V")
    if min(i for _, i in points) <= 0:
        raise BenchError("the read current is not positive over the sense swing")
    inverse = sum((v1 - v0) * (1.0 / i0 + 1.0 / i1) / 2.0 for (v0, i0), (v1, i1) in zip(points, points[1:]))
    return (points[-1][0] - points[0][0]) / inverse


def falling_crossing(inputs, outputs, level):
    """Input at which the output first falls through level, as the input is swept down."""
    for (input0, output0), (input1, output1) in zip(zip(inputs, outputs), zip(inputs[1:], outputs[1:])):
        if output0 < level <= output1 or output0 >= level > output1:
            return input0 + (input1 - input0) * (level - output0) / (output1 - output0)
    raise BenchError(f"the sense stage output never crosses {level:.3f} V")


def ngspice_failure(log):
    """The first line of an ngspice log that voids the run, or None.

    A singular matrix met while the operating point is found is only a warning when gmin or
    source stepping then completes, so such a warning fails the run only if no stepping follows it.
    """
    unresolved = None
    for line in log.splitlines():
        if SINGULAR_WARNING.search(line):
            unresolved = unresolved or line.strip()
        elif STEPPING_DONE.search(line):
            unresolved = None
        elif NGSPICE_FAILURES.search(line):
            return line.strip()
    return unresolved


def without_subcircuit(text, name):
    """A netlist without one subcircuit's definition, for decks that do not place it."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    result, count = pattern.subn("", text)
    if count != 1:
        raise BenchError(f"the netlist defines {name} {count} times, not once")
    return result


class Runner:
    def __init__(self, env):
        self.env = env
        self.folder = env["SIGNOFF_DIR"]
        with open(env["SIGNOFF_HEADER"]) as handle:
            self.header = handle.read()
        self.netlist = env["SIGNOFF_NETLIST"]
        self.cell_netlist = self.netlist
        self.count = 0
        self.seconds = 0.0

    def leave_out_array(self):
        """Give the decks that do not place the drawn array a netlist without it.

        The extracted array is most of the netlist's 16,000 lines, and ngspice spends about
        0.1 s parsing it in each of the bench's 158 small runs.
        """
        with open(self.netlist) as handle:
            text = without_subcircuit(handle.read(), ARRAY_CELL)
        self.cell_netlist = os.path.join(self.folder, "cells_without_array.spice")
        with open(self.cell_netlist, "w") as handle:
            handle.write(text)

    def start(self, name, body, vdd, seed=None, mismatch=False, array=False):
        """Start one deck in ngspice and return its job."""
        netlist = self.netlist if array else self.cell_netlist
        deck = "\n".join([f"Coorbit model {name}", header(self.header, vdd, seed, mismatch),
                          f".include {netlist}", body, ".end", ""])
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        log = open(os.path.join(self.folder, f"{name}.log"), "w")
        try:
            process = subprocess.Popen(["ngspice", "-b", path], cwd=self.folder, stdout=log,
                                       stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            log.close()
            raise BenchError("ngspice is not installed") from error
        return {"name": name, "process": process, "log": log, "start": time.monotonic()}

    def finish(self, job):
        """Wait for a job and return its log; any ngspice error fails the bench.

        A run has no limit of its own, because the steps of its sweep or the stop time of its
        transient bound it. The bench's minutes in signoff bound the whole bench.
        """
        name, process = job["name"], job["process"]
        try:
            code = process.wait()
        finally:
            job["log"].close()
        self.seconds += time.monotonic() - job["start"]
        self.count += 1
        with open(os.path.join(self.folder, f"{name}.log")) as handle:
            log = handle.read()
        if code != 0:
            raise BenchError(f"{name}: ngspice exited with {code}, see {name}.log")
        failure = ngspice_failure(log)
        if failure:
            raise BenchError(f"{name}: {failure}")
        return log

    def stop(self, job):
        """End a job that is no longer wanted."""
        if job["process"].poll() is None:
            job["process"].kill()
            job["process"].wait()
        job["log"].close()

    def run(self, name, body, vdd, seed=None, mismatch=False, array=False):
        """Run one deck and return its log."""
        return self.finish(self.start(name, body, vdd, seed, mismatch, array))

    def data(self, name):
        return os.path.join(self.folder, name)


def cell_deck(bench):
    """A committed cell bench without its title line."""
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        lines = handle.read().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def snm_mv(runner, name, bench, vdd, seed=None, mismatch=False):
    runner.run(name, cell_deck(bench).replace("force_q.dat", f"{name}_q.dat")
               .replace("force_qb.dat", f"{name}_qb.dat"), vdd, seed, mismatch)
    try:
        right = snm.read_curve(runner.data(f"{name}_q.dat"), "q", "qb")
        left = snm.read_curve(runner.data(f"{name}_qb.dat"), "qb", "q")
        zero, one = snm.lobe_margins(right, left)
    except snm.CurveError as error:
        raise BenchError(f"{name}: {error}") from error
    return 1000.0 * min(zero, one)


def write_margin_mv(runner, name, vdd, seed=None, mismatch=False):
    """Supply less the lowest WBL level that writes the cell."""
    log = runner.run(name, cell_deck("write_ability"), vdd, seed, mismatch)
    level = parse_figures(log, ["wbl_mv"])["wbl_mv"]
    if level > 1000.0 * vdd:
        raise BenchError(f"{name}: the cell cannot be written at {vdd:g} V")
    return 1000.0 * vdd - level


CELL_READ = """\
* one cell storing 1, its read wordline and bitline driven, one of them swept
xcell wwl rwl wbl wblb rbl vdda 0 coorbit_cell
vdda vdda 0 {vdd}
vrwl rwl_source 0 {vdd}
rrwl rwl_source rwl 1k
vwwl wwl_source 0 0
rwwl wwl_source wwl 1k
vwbl wbl_source 0 0
rwbl wbl_source wbl 1k
vwblb wblb_source 0 0
rwblb wblb_source wblb 1k
vrbl rbl 0 {vdd}
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0
.csparam supply={vdd}
.control
set wr_singlescale
set wr_vecnames
SWEEP
let current = -i(vrbl)
let q = v(xcell.q)
wrdata NAME.dat SWEPT current q
.endc"""

# read bitline swept down from the supply with the wordline raised
READ_CURRENT = CELL_READ.replace("SWEEP", "dc vrbl $&supply 0 -5m").replace("SWEPT", "v(rbl)")

# read wordline swept up from 0 V with the bitline at the supply
WORDLINE_CURRENT = CELL_READ.replace("SWEEP", "dc vrwl 0 $&supply 5m").replace("SWEPT", "v(rwl_source)")

SENSE = """\
* sense stage with its output latch closed, the read bitline swept down from the supply
xsense rbl lat dout vdd 0 coorbit_sense
vvdd vdd 0 {vdd}
vlat lat_source 0 0
rlat lat_source lat 1k
cdout dout 0 20f
vrbl rbl 0 {vdd}
.csparam supply={vdd}
.control
set wr_singlescale
set wr_vecnames
dc vrbl $&supply 0 -1m
let s = v(xsense.s)
wrdata NAME.dat v(rbl) s
.endc"""


def read_current_ua(runner, name, vdd, dv_mv):
    runner.run(name, READ_CURRENT.replace("NAME", name), vdd)
    data = read_columns(runner.data(f"{name}.dat"), ["v(rbl)", "current", "q"])
    if min(data["q"]) < 0.9 * vdd:
        raise BenchError(f"{name}: the stored 1 fell to {min(data['q']):.3f} V during the read sweep")
    return 1e6 * harmonic_current(data["v(rbl)"], data["current"], vdd, vdd - dv_mv / 1000.0)


def sense_swing_mv(runner, name, vdd):
    """Distance below the supply at which the skewed inverter switches."""
    runner.run(name, SENSE.replace("NAME", name), vdd)
    data = read_columns(runner.data(f"{name}.dat"), ["v(rbl)", "s"])
    return 1000.0 * (vdd - falling_crossing(data["v(rbl)"], data["s"], vdd / 2.0))


def wordline_current(runner, name, vdd):
    """The cell's read current against its wordline, with the read bitline at the supply."""
    runner.run(name, WORDLINE_CURRENT.replace("NAME", name), vdd)
    data = read_columns(runner.data(f"{name}.dat"), ["v(rwl_source)", "current", "q"])
    if min(data["q"]) < 0.9 * vdd:
        raise BenchError(f"{name}: the stored 1 fell to {min(data['q']):.3f} V during the wordline sweep")
    return data["v(rwl_source)"], [1e6 * current for current in data["current"]]


def block_deck(bench, **parameters):
    """A committed deck of the model's block runs, its parameters set by the run."""
    with open(os.path.join(ROOT, "benches", "model", f"{bench}.sp")) as handle:
        lines = handle.read().splitlines()
    text = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end").replace("$ROOT", ROOT)
    for parameter, value in parameters.items():
        text = substitute(text, rf"^\.param {parameter}=.*$", f".param {parameter}={value:.6g}",
                          f"{parameter} parameter")
    return text


def row_timing(runner, name, vdd):
    """Clock edge to the selected read wordline at half supply, and the wordline's waveform."""
    log = runner.run(name, block_deck("row").replace("row.dat", f"{name}.dat"), vdd)
    values = parse_figures(log, ["row_ns", "other_rwl_mv"])
    if values["other_rwl_mv"] > 100.0 * vdd:
        raise BenchError(f"{name}: an unselected wordline rose to {values['other_rwl_mv']:.0f} mV")
    if not 0 < values["row_ns"] < 5:
        raise BenchError(f"{name}: clock to wordline {values['row_ns']:g} ns lies outside the access")
    data = read_columns(runner.data(f"{name}.dat"), ["time", "v(clk)", "v(rwl1)"])
    times = [1e9 * time for time in data["time"]]
    try:
        edge = model.crossing_ns(times, data["v(clk)"], vdd / 2.0)
    except model.ModelError as error:
        raise BenchError(f"{name}: the clock: {error}") from error

    # keep the wordline from the clock edge to its peak, before the access pulse ends
    rwl = data["v(rwl1)"]
    first = next(index for index, time in enumerate(times) if time >= edge)
    peak = max(range(first, len(rwl)), key=lambda index: rwl[index])
    return values["row_ns"], times[first:peak + 1], rwl[first:peak + 1]


def output_delay_ns(runner, name, vdd, slope_v_per_ns, dv_mv):
    """Sense input at its trip level to DOUT at half supply, the bitline falling at the read's slope."""
    deck = block_deck("sense_out", rbl_slope=slope_v_per_ns * 1e9, rbl_trip=vdd - dv_mv / 1000.0)
    log = runner.run(name, deck, vdd)
    delay = parse_figures(log, ["out_ns"])["out_ns"]
    if not 0 < delay < 5:
        raise BenchError(f"{name}: sense to DOUT {delay:g} ns lies outside the access")
    return delay


def bitline_deck(dv_mv):
    """The extracted array with column 0's precharge and sense stage; RBL0 stepped down by dV."""
    words = range(16)
    pins = ([f"wwl{row}" for row in words] + [f"rwl{row}" for row in words]
            + [f"wbl{column}" for column in words] + [f"wblb{column}" for column in words]
            + [f"rbl{column}" for column in words] + ["vdd", "0"])
    lines = ["* array idle, every wordline and write bitline low, column 0 read-ready",
             f"xarray {' '.join(pins)} coorbit_array",
             "vvdd vdd 0 {vdd}",
             "vlow low 0 0"]
    for name in [f"wwl{row}" for row in words] + [f"rwl{row}" for row in words] + \
            [f"wbl{column}" for column in words] + [f"wblb{column}" for column in words]:
        lines.append(f"r{name} low {name} 1k")
    lines += ["* quiet neighbours held at the supply"]
    lines += [f"r{column} vdd rbl{column} 1k" for column in range(1, 16)]
    lines += ["* column 0 periphery, precharge released and output latch closed",
              "xpre pre_b rbl0 vdd coorbit_precharge",
              "xsense rbl0 lat dout0 vdd 0 coorbit_sense",
              "cdout dout0 0 20f",
              "vpre pre_b 0 {vdd}",
              "vlat lat 0 0",
              f"* RBL0 driven through 1 kOhm, stepped down by dV = {dv_mv:.1f} mV at 1 ns",
              f"vstep step 0 pwl(0 {{vdd}} 1n {{vdd}} 1.2n {{vdd - {dv_mv / 1000.0:.5f}}})",
              "rstep step rbl0 1k",
              "* The step's charge is integrated on a 1 pF meter, so the truncation error sets the",
              "* time step. A measure that integrated i(vstep) read 8% high on those steps.",
              "fmeter 0 meter vstep 1",
              "cmeter meter 0 1p",
              "rmeter meter 0 1e12",
              ".tran 5p 4n 0 1u",
              ".save i(vstep) v(rbl0) v(meter)",
              ".control",
              "run",
              "let baseline = 0",
              "meas tran baseline find i(vstep) at=0.9n > /dev/null",
              "let before = 0",
              "meas tran before find v(meter) at=0.9n > /dev/null",
              "let after = 0",
              "meas tran after find v(meter) at=4n > /dev/null",
              "let settled = 0",
              "meas tran settled find v(rbl0) at=4n > /dev/null",
              "let charge_fc = (after - before - baseline * 3.1n / 1p) * 1000",
              "print charge_fc settled",
              ".endc"]
    return "\n".join(lines)


def bitline_capacitance_ff(runner, vdd, dv_mv):
    log = runner.run("bitline", bitline_deck(dv_mv), vdd, array=True)
    values = parse_figures(log, ["charge_fc", "settled"])
    if abs(values["settled"] - (vdd - dv_mv / 1000.0)) > 0.005:
        raise BenchError(f"bitline: RBL0 settled at {values['settled']:.4f} V, not at the step's end")
    # the source takes up the charge the bitline gives off as it falls
    return values["charge_fc"] / (dv_mv / 1000.0)


def macro_deck():
    """The committed model read, with the drawn array taken from the bench's netlist."""
    with open(os.path.join(ROOT, "benches", "model_read.sp")) as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines[1:]
            if "cells/coorbit_array.sp" not in line and line.strip().lower() != ".end"]
    return "\n".join(kept).replace("$ROOT", ROOT)


def transistor_access(runner, job):
    log = runner.finish(job)
    values = parse_figures(log, ["errors", "bit_errors", "reads", "access_ns", "access_rise_ns",
                                 "access_fall_ns"])
    if values["errors"] != 0 or values["reads"] != 3:
        raise BenchError(f"macro_read: {values['errors']:g} of {values['reads']:g} words read back wrong")
    if not 0 < values["access_ns"] < 20:
        raise BenchError(f"macro_read: access {values['access_ns']:g} ns lies outside the cycle")
    return values


def samples(runner, name, measure):
    values = []
    for seed in range(FIRST_SEED, FIRST_SEED + SAMPLES):
        values.append(measure(seed))
    print(f"model: {name}: {SAMPLES} samples, {min(values):.1f} to {max(values):.1f} mV")
    return values


def main():
    macro_job = None
    try:
        env = environment()
        runner = Runner(env)
        vdd = float(env["SIGNOFF_VDD"])
        vret = float(env["SIGNOFF_VRET"])
        if vdd not in ACCESS_SUPPLIES:
            raise BenchError(f"the corner supply {vdd:g} V is not on the access curve's supplies")
        if vret not in RETENTION_SUPPLIES:
            raise BenchError(f"the retention supply {vret:g} V is not on the retention grid")
        print(f"model: corner {env['SIGNOFF_CORNER']}, {vdd:g} V, {env['SIGNOFF_TEMP']} C")

        # The macro read takes about as long as all the other runs together, so it runs beside
        # them as a second ngspice process.
        macro_job = runner.start("macro_read", macro_deck(), vdd, array=True)
        runner.leave_out_array()

        # read path at every supply of the grid
        curves = {"supply": [], "dv_mv": [], "i_read_ua": []}
        for volts in ACTIVE_SUPPLIES:
            tag = f"{volts * 1000:.0f}"
            dv = sense_swing_mv(runner, f"sense_{tag}", volts)
            current = read_current_ua(runner, f"read_current_{tag}", volts, dv)
            curves["supply"].append(volts)
            curves["dv_mv"].append(dv)
            curves["i_read_ua"].append(current)
            print(f"model: {volts:g} V: dV {dv:.1f} mV, I_read {current:.2f} uA")
        here = ACTIVE_SUPPLIES.index(vdd)
        dv_mv = curves["dv_mv"][here]
        i_read = curves["i_read_ua"][here]

        # bitline load of the drawn column
        c_rbl = bitline_capacitance_ff(runner, vdd, dv_mv)
        print(f"model: C_RBL {c_rbl:.2f} fF over a {dv_mv:.1f} mV step")

        # access terms from the periphery's block runs at each supply of the access curve
        terms = {"supply": [], "row_ns": [], "rise_ns": [], "bitline_ns": [], "out_ns": []}
        for volts in ACCESS_SUPPLIES:
            tag = f"{volts * 1000:.0f}"
            index = ACTIVE_SUPPLIES.index(volts)
            dv, current = curves["dv_mv"][index], curves["i_read_ua"][index]
            row, times, rwl = row_timing(runner, f"row_{tag}", volts)
            wordline_volts, wordline_ua = wordline_current(runner, f"wordline_current_{tag}", volts)
            rise = model.wordline_rise_ns(times, rwl, volts, wordline_volts, wordline_ua)
            bitline = model.bitline_delay_ns(c_rbl, dv, current)
            out = output_delay_ns(runner, f"sense_out_{tag}", volts, current / c_rbl, dv)
            for key, value in (("supply", volts), ("row_ns", row), ("rise_ns", rise),
                               ("bitline_ns", bitline), ("out_ns", out)):
                terms[key].append(value)
            print(f"model: {volts:g} V: clock to RWL {row:.3f} ns, wordline rise {rise:.3f} ns, "
                  f"bitline {bitline:.3f} ns, sense to DOUT {out:.3f} ns")
        here = ACCESS_SUPPLIES.index(vdd)
        row_ns, rise_ns, bitline_ns, out_ns = (terms[key][here] for key in
                                               ("row_ns", "rise_ns", "bitline_ns", "out_ns"))
        predicted = model.access_ns(row_ns, rise_ns, bitline_ns, out_ns)

        # nominal margins against supply
        read_nominal = {v: snm_mv(runner, f"read_snm_{v * 1000:.0f}", "read_snm", v) for v in ACTIVE_SUPPLIES}
        write_nominal = {v: write_margin_mv(runner, f"write_{v * 1000:.0f}", v) for v in ACTIVE_SUPPLIES}
        hold_nominal = {v: snm_mv(runner, f"hold_snm_{v * 1000:.0f}", "hold_snm", v) for v in RETENTION_SUPPLIES}
        print("model: nominal margins at " + ", ".join(f"{v:g}" for v in ACTIVE_SUPPLIES) + " V and "
              + ", ".join(f"{v:g}" for v in RETENTION_SUPPLIES) + " V")

        # mismatch samples, the kit's mismatch section loaded here with a seed a run
        read_samples = samples(runner, "read SNM", lambda seed: snm_mv(
            runner, f"read_snm_seed{seed}", "read_snm", vdd, seed, mismatch=True))
        hold_samples = samples(runner, "hold SNM", lambda seed: snm_mv(
            runner, f"hold_snm_seed{seed}", "hold_snm", vret, seed, mismatch=True))
        hold_low_samples = samples(runner, f"hold SNM at {RETENTION_LOW:g} V", lambda seed: snm_mv(
            runner, f"hold_snm_low_seed{seed}", "hold_snm", RETENTION_LOW, seed, mismatch=True))
        write_samples = samples(runner, "write margin", lambda seed: write_margin_mv(
            runner, f"write_seed{seed}", vdd, seed, mismatch=True))

        margins = [model.Margin("read_snm", {vdd: read_samples}, read_nominal),
                   model.Margin("hold_snm", {vret: hold_samples, RETENTION_LOW: hold_low_samples}, hold_nominal),
                   model.Margin("write", {vdd: write_samples}, write_nominal)]
        read_margin, hold_margin, write_margin = margins

        # transistor read of the whole macro
        print("model: waiting for the macro read")
        measured = transistor_access(runner, macro_job)
        print(f"model: macro read, access {measured['access_ns']:.3f} ns "
              f"(rise {measured['access_rise_ns']:.3f}, fall {measured['access_fall_ns']:.3f})")
    except (BenchError, model.ModelError, OSError) as error:
        if macro_job is not None:
            runner.stop(macro_job)
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # model figures at the corner
    supplies = {"read_snm": vdd, "hold_snm": vret, "write": vdd}
    bit_fail = model.bit_failure_log10(margins, supplies)
    ret_fail = hold_margin.log10_failure(vret)
    ret_supply = model.supply_for_failure(hold_margin, RETENTION_TARGET, RETENTION_SUPPLIES[0], vret)
    dominant = model.dominant_margin(margins, supplies)

    # curves for the datasheet
    record = {
        "corner": env["SIGNOFF_CORNER"], "vdd": vdd, "temp": float(env["SIGNOFF_TEMP"]), "vret": vret,
        "c_rbl_ff": c_rbl, "dv_mv": dv_mv, "i_read_ua": i_read, "access_ns": predicted,
        "transistor_access_ns": measured["access_ns"], "curves": curves, "access_terms": terms,
        "model_access_ns": [model.access_ns(*parts) for parts in
                            zip(terms["row_ns"], terms["rise_ns"], terms["bitline_ns"], terms["out_ns"])],
        "margins": {margin.name: {"samples_mv": {f"{volts:g}": values for volts, values in margin.samples.items()},
                                  "offsets_mv": margin.offsets, "sigmas_mv": margin.sigmas,
                                  "nominal_mv": margin.nominal} for margin in margins},
    }
    with open(os.path.join(env["SIGNOFF_DIR"], "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)

    print(f"model: {runner.count} ngspice runs, {runner.seconds:.0f} s of ngspice time")
    print(f"model: the largest failure term at the corner is {dominant.name}")
    if ret_supply is None:
        print(f"model: the retention failure passes {RETENTION_TARGET:g} a bit below {vret:g} V")
    print(f"access_ns = {predicted:.4f}")
    print(f"transistor_access_ns = {measured['access_ns']:.4f}")
    print(f"access_error_pct = {model.error_pct(predicted, measured['access_ns']):.2f}")
    print(f"row_ns = {row_ns:.4f}")
    print(f"rise_ns = {rise_ns:.4f}")
    print(f"bitline_ns = {bitline_ns:.4f}")
    print(f"out_ns = {out_ns:.4f}")
    print(f"i_read_ua = {i_read:.3f}")
    print(f"c_rbl_ff = {c_rbl:.3f}")
    print(f"dv_mv = {dv_mv:.2f}")
    for margin, volts in ((read_margin, vdd), (hold_margin, vret), (write_margin, vdd)):
        print(f"{margin.name}_mean_mv = {margin.mu(volts):.2f}")
        print(f"{margin.name}_sigma_mv = {margin.sigma(volts):.3f}")
    print(f"hold_snm_low_mean_mv = {hold_margin.mu(RETENTION_LOW):.2f}")
    print(f"hold_snm_low_sigma_mv = {hold_margin.sigma(RETENTION_LOW):.3f}")

    # the retention term far below a double's range is printed from its log10 as well
    print(f"ret_fail_per_bit = {model.format_probability(ret_fail)}")
    print(f"ret_fail_log10 = {ret_fail:.2f}")
    print(f"bit_fail_per_bit = {model.format_probability(bit_fail)}")
    if ret_supply is not None:
        print(f"ret_supply_mv = {1000.0 * ret_supply:.1f}")
    return 0


def read_current_main():
    """The model's read current at the corner's supply alone, for the read current row and its fault."""
    try:
        env = environment()
        runner = Runner(env)
        vdd = float(env["SIGNOFF_VDD"])
        print(f"model: read current at corner {env['SIGNOFF_CORNER']}, {vdd:g} V, {env['SIGNOFF_TEMP']} C")
        dv_mv = sense_swing_mv(runner, "sense", vdd)
        i_read = read_current_ua(runner, "read_current", vdd, dv_mv)
    except (BenchError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print(f"dv_mv = {dv_mv:.2f}")
    print(f"i_read_ua = {i_read:.3f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["read_current"]:
        sys.exit(read_current_main())
    if sys.argv[1:]:
        print(f"model: unknown arguments {' '.join(sys.argv[1:])}", file=sys.stderr)
        sys.exit(2)
    sys.exit(main())
