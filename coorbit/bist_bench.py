"""March C- controller benches in Icarus."""

import argparse
import collections
import functools
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "coorbit_bist.sv")
MODEL = os.path.join(ROOT, "benches", "bist", "coorbit_macro_model.sv")
BENCH = os.path.join(ROOT, "benches", "bist", "bist_tb.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "bist", "bist_reset_tb.sv")
CASES = os.path.join(ROOT, "tests", "cases", "bist", "march_faults.txt")
RUNS = os.path.join(ROOT, "build", "bist")

# the slowest measured access and the macro's limit
ACCESS_TIMES_NS = (1.7, 6.0)

# March C-: the address order and the operations of each element, 0 the background and 1 its inverse
MARCH_C_MINUS = (
    ("up", ("w0",)),
    ("up", ("r0", "w1")),
    ("up", ("r1", "w0")),
    ("down", ("r0", "w1")),
    ("down", ("r1", "w0")),
    ("up", ("r0",)),
)
BACKGROUNDS = (0x0000, 0x5555, 0x3333, 0x0F0F, 0x00FF)
WORDS = 16
WORD_MASK = 0xFFFF

# A run's rising edges are the read that the start edge launches, the March, and the read that the
# done edge launches. The controller compares neither of those two reads.
LEADING_READS = 1
TRAILING_READS = 1

CASE_LINE = re.compile(r"case (\d+) (\S+) (ok|miss|failed): (\S.*)")
RESULT_LINE = re.compile(r"result ([a-z_]+) (\d+)")
BENCH_RESULTS = ("cases", "failures", "misses")
RESET_RESULTS = ("samples", "unknowns")

# bench figures: cases whose result or operation log is wrong, cases run, cases right and misses
FIGURES = ("failures", "cases", "passes", "misses")

# access log lines: rising edge, A, WE, DIN and the DOUT a read returns (- for a write), an edge
# in retention, or an edge with an unknown input
ACCESS_LINE = re.compile(r"access (\d+) ([0-9a-fxz]) ([01]) ([0-9a-fxz]{4}) ([0-9a-fxz]{4}|-)",
                         re.IGNORECASE)
RETAIN_LINE = re.compile(r"retain (\d+)")
UNKNOWN_LINE = re.compile(r"unknown (\d+) ([0-9a-fxz]) ([01xz]) ([0-9a-fxz]{4})", re.IGNORECASE)
ACCESS_KINDS = {"1": "write", "0": "read"}
UNKNOWN_DIGIT = re.compile(r"[xz]", re.IGNORECASE)
RUN_LINE = re.compile(r"run (\d+) (\d+) (\d+) (fault_free|faulty|flip (\d+) (\d+))")

Operation = collections.namedtuple("Operation", "write address word")
Access = collections.namedtuple("Access", "edge kind address din dout")
Run = collections.namedtuple("Run", "case first last reads flip")
Case = collections.namedtuple("Case", "number name verdict details")
Injection = collections.namedtuple("Injection", "read offset bit address")


class BenchError(RuntimeError):
    """A simulation that failed, could not run or printed no readable result."""


@functools.lru_cache(maxsize=None)
def march_operations():
    """Return every operation of a run in order, over all backgrounds."""
    operations = []
    for background in BACKGROUNDS:
        for order, element in MARCH_C_MINUS:
            addresses = range(WORDS) if order == "up" else range(WORDS - 1, -1, -1)
            for address in addresses:
                for operation in element:
                    word = background if operation[1] == "0" else background ^ WORD_MASK
                    operations.append(Operation(operation[0] == "w", address, word))
    return tuple(operations)


def injections(reads=None):
    """Return the read injections of the given read numbers (every read when None).

    Read number n is the n-th read of the run; its bit n mod 16 is inverted, and its address is
    the one the controller must report.
    """
    operations = march_operations()
    positions = [index for index, operation in enumerate(operations) if not operation.write]
    if reads is None:
        reads = range(len(positions))
    chosen = []
    for read in reads:
        if not 0 <= read < len(positions):
            raise BenchError(f"read {read} is not one of the run's {len(positions)} reads")
        position = positions[read]
        chosen.append(Injection(read, LEADING_READS + position, read % WORDS,
                                operations[position].address))
    return chosen


def write_injections(path, chosen):
    with open(path, "w") as handle:
        handle.write("# read, read number, edge in the run, bit, address\n")
        for injection in chosen:
            handle.write(f"read {injection.read} {injection.offset} {injection.bit} "
                         f"{injection.address}\n")


@functools.lru_cache(maxsize=None)
def expected_run(faulty):
    """Return what each rising edge of a run must show, as (kind, address, word).

    An address or word of None is not compared, nor are the words of reads from a faulty macro.
    """
    expected = [("read", None, None)] * LEADING_READS
    for operation in march_operations():
        if operation.write:
            expected.append(("write", operation.address, operation.word))
        else:
            expected.append(("read", operation.address, None if faulty else operation.word))
    expected += [("read", None, None)] * TRAILING_READS
    return tuple(expected)


def expected_accesses(reads, flip=None):
    """Return the run's expected accesses, with one bit of one read inverted for a flip.

    reads is fault_free, faulty or flip, and flip is (read number, bit).
    """
    expected = list(expected_run(reads == "faulty"))
    if flip is not None:
        position = injections([flip[0]])[0].offset
        kind, address, word = expected[position]
        expected[position] = (kind, address, word ^ (1 << flip[1]))
    return expected


@functools.lru_cache(maxsize=4096)
def parse_word(text):
    """Return a hex word, or None when Icarus printed unknown bits in it."""
    if UNKNOWN_DIGIT.search(text):
        return None
    return int(text, 16)


def parse_access_log(lines):
    """Return the accesses, one for each rising edge from the first, and the marked runs."""
    accesses = []
    runs = []
    read_count = len(injections())
    for line in lines:
        text = line.rstrip("\n")
        access = ACCESS_LINE.fullmatch(text) if text.startswith("access") else None
        retain = RETAIN_LINE.fullmatch(text) if text.startswith("retain") else None
        unknown = UNKNOWN_LINE.fullmatch(text) if text.startswith("unknown") else None
        run = RUN_LINE.fullmatch(text) if text.startswith("run") else None
        if access:
            edge = int(access[1])
            kind = ACCESS_KINDS[access[3]]
            if (kind == "write") != (access[5] == "-"):
                raise BenchError(f"access line with the wrong DOUT for its WE: {text!r}")
            entry = Access(edge, kind, parse_word(access[2]), parse_word(access[4]),
                           parse_word(access[5]) if kind == "read" else None)
        elif retain:
            edge = int(retain[1])
            entry = Access(edge, "retain", None, None, None)
        elif unknown:
            edge = int(unknown[1])
            entry = Access(edge, "unknown", None, None, None)
        elif run:
            flip = (int(run[5]), int(run[6])) if run[5] else None
            reads = "flip" if flip else run[4]
            if flip and not (0 <= flip[0] < read_count and 0 <= flip[1] < WORDS):
                raise BenchError(f"run line with a read or bit out of range: {text!r}")
            runs.append(Run(int(run[1]), int(run[2]), int(run[3]), reads, flip))
            continue
        else:
            raise BenchError(f"unreadable access log line: {text!r}")

        # one line for each rising edge, in order
        if edge != len(accesses) + 1:
            raise BenchError(f"access log gives edge {edge} after edge {len(accesses)}")
        accesses.append(entry)
    if not runs:
        raise BenchError("the access log marks no run")
    return accesses, runs


def describe(write, address, word):
    """Name an access as w or r, its address and its word."""
    operation = "w" if write else "r"
    where = "?" if address is None else str(address)
    data = "?" if word is None else f"{word:04x}"
    return f"{operation} {where} {data}"


def compare_run(accesses, run):
    """Return the differences of one run's accesses from the March, an empty string when none."""
    expected = expected_accesses(run.reads, run.flip)
    seen = accesses[run.first - 1:run.last]
    differences = []
    for index, (access, (kind, address, word)) in enumerate(zip(seen, expected)):
        shown = access.dout if access.kind == "read" else access.din
        same = (access.kind == kind and (address is None or access.address == address)
                and (word is None or shown == word))
        if not same:
            if access.kind in ("read", "write"):
                got = describe(access.kind == "write", access.address, shown)
            else:
                got = access.kind
            differences.append(f"edge {index} of the run is {got}, not "
                               f"{describe(kind == 'write', address, word)}")
    problems = []
    if len(seen) != len(expected):
        problems.append(f"{len(seen)} accesses, not {len(expected)}")
    if differences:
        problems.append(f"{len(differences)} accesses differ, first {differences[0]}")
    return ", ".join(problems)


def check_access_log(lines, cases):
    """Return the operation-log problems of each case number, and the number of runs compared.

    Every case must have a run. An access outside every run must be a read, and one that is not
    counts against the case of the next run.
    """
    accesses, runs = parse_access_log(lines)
    numbers = {case.number for case in cases}
    problems = collections.defaultdict(list)
    previous_last = 0
    for run in runs:
        if run.case not in numbers:
            raise BenchError(f"the access log marks a run of case {run.case}, which the bench "
                             f"did not report")
        if not previous_last < run.first <= run.last:
            raise BenchError(f"run of case {run.case} at edges {run.first} to {run.last} "
                             f"overlaps or precedes the run before it")
        if run.last > len(accesses):
            raise BenchError(f"the access log ends at edge {len(accesses)}, before the run of "
                             f"case {run.case} ends at edge {run.last}")
        between = accesses[previous_last:run.first - 1]
        strays = [access.edge for access in between if access.kind != "read"]
        if strays:
            problems[run.case].append(f"{len(strays)} accesses other than reads outside a run, "
                                      f"first at edge {strays[0]}")
        difference = compare_run(accesses, run)
        if difference:
            problems[run.case].append(difference)
        previous_last = run.last
    strays = [access.edge for access in accesses[previous_last:] if access.kind != "read"]
    if strays:
        problems[runs[-1].case].append(f"{len(strays)} accesses other than reads after the last "
                                       f"run, first at edge {strays[0]}")
    unmarked = sorted(numbers - {run.case for run in runs})
    if unmarked:
        raise BenchError(f"the access log marks no run of case {unmarked[0]}")
    return {number: "; ".join(texts) for number, texts in problems.items()}, len(runs)


def check_messages(lines):
    """Refuse a log in which Icarus or the bench reports an error."""
    for line in lines:
        if "FATAL" in line or "ERROR" in line or re.search(r"\berror\b", line):
            raise BenchError(f"the simulation reports: {line.strip()}")


def parse_results(lines, names):
    """Return the result counts of a log, each printed exactly once as 'result NAME COUNT'."""
    results = {}
    for line in lines:
        if not line.startswith("result"):
            continue
        match = RESULT_LINE.fullmatch(line.rstrip("\n"))
        if not match or match[1] not in names:
            raise BenchError(f"unreadable result line: {line.strip()!r}")
        if match[1] in results:
            raise BenchError(f"result {match[1]} printed twice")
        results[match[1]] = int(match[2])
    missing = [name for name in names if name not in results]
    if missing:
        raise BenchError(f"no result line for {', '.join(missing)}")
    return results


def parse_bench(lines):
    """Return the cases of a bist_tb log, checked against its result lines."""
    check_messages(lines)
    cases = []
    for line in lines:
        if not line.startswith("case"):
            continue
        match = CASE_LINE.fullmatch(line.rstrip("\n"))
        if not match:
            raise BenchError(f"unreadable case line: {line.strip()!r}")
        if int(match[1]) != len(cases) + 1:
            raise BenchError(f"case {match[1]} out of order after case {len(cases)}")
        cases.append(Case(int(match[1]), match[2], match[3], match[4]))
    verdicts = [case.verdict for case in cases]

    results = parse_results(lines, BENCH_RESULTS)
    if results["cases"] == 0:
        raise BenchError("the bench ran no case")
    counted = {"cases": len(verdicts), "failures": verdicts.count("failed"),
               "misses": verdicts.count("miss")}
    for name in BENCH_RESULTS:
        if results[name] != counted[name]:
            raise BenchError(f"result {name} {results[name]} disagrees with "
                             f"{counted[name]} in the case lines")
    return cases


def judge(cases, log_problems, chosen):
    """Return the final verdict of every case, and the cases of each group.

    The last cases are the read injections, in the order they were asked for. A case whose
    operation log differs fails, a listed miss too.
    """
    if len(cases) < len(chosen) + 1:
        raise BenchError(f"{len(cases)} cases for {len(chosen)} read injections and the fault cases")
    first_injection = len(cases) - len(chosen)
    for case, injection in zip(cases[first_injection:], chosen):
        if case.name != f"read_{injection.read}":
            raise BenchError(f"case {case.number} is {case.name}, not read_{injection.read}")
    verdicts = {}
    for case in cases:
        verdicts[case.number] = "failed" if case.number in log_problems else case.verdict
    return verdicts, cases[:first_injection], cases[first_injection:]


def count(verdicts, group):
    """Count the cases of a group by their final verdict."""
    found = [verdicts[case.number] for case in group]
    return {"cases": len(found), "passes": found.count("ok"), "failures": found.count("failed"),
            "misses": found.count("miss")}


def parse_reset(lines):
    """Return samples and unknowns of a bist_reset_tb log."""
    check_messages(lines)
    results = parse_results(lines, RESET_RESULTS)
    if results["samples"] == 0:
        raise BenchError("the reset test took no sample")
    return results


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def compile_bench(folder, top, sources, parameters=()):
    """Compile one bench with Icarus and return the vvp file."""
    iverilog = tool("iverilog")
    output = os.path.join(folder, f"{top}.vvp")
    command = [iverilog, "-g2012", "-s", top, "-o", output]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    command += sources
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"missing source {source}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"iverilog failed on {top} (exit {result.returncode})")
    return output


def simulate(folder, compiled, arguments=()):
    """Run vvp, echo its lines as they come, and return them.

    The benches bound themselves with a watchdog on clock cycles, which ends vvp
    through $fatal.
    """
    vvp = tool("vvp")
    process = subprocess.Popen([vvp, "-n", compiled, *arguments], cwd=folder, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            print(f"sim: {line.rstrip()}", flush=True)
        process.wait()
    finally:
        with open(os.path.join(folder, os.path.basename(compiled) + ".log"), "w") as handle:
            handle.writelines(lines)
    if process.returncode != 0:
        fatal = [line.strip() for line in lines if line.startswith("FATAL")]
        raise BenchError(f"vvp exited with {process.returncode}" + (f": {fatal[0]}" if fatal else ""))
    return lines


def run_bench(folder, cases, access_times, reads=None):
    """Run the fault cases at every access time and the read injections at the slowest."""
    totals = dict.fromkeys(FIGURES, 0)
    for access in access_times:
        chosen = injections(reads) if access == max(access_times) else []
        started = time.monotonic()
        print(f"bist: March C- bench, t_acc {access:g} ns, cases from {cases}, "
              f"{len(chosen)} read injections", flush=True)
        if not os.path.isfile(cases):
            raise BenchError(f"missing case file {cases}")
        run_folder = os.path.join(folder, f"t_acc_{access:g}ns")
        os.makedirs(run_folder, exist_ok=True)

        # write the injections and remove the log of an earlier run
        injection_file = os.path.join(run_folder, "injections.txt")
        access_log = os.path.join(run_folder, "access.log")
        write_injections(injection_file, chosen)
        if os.path.exists(access_log):
            os.remove(access_log)

        compiled = compile_bench(run_folder, "bist_tb", [MODEL, RTL, BENCH], [("T_ACC", access)])
        found = parse_bench(simulate(run_folder, compiled, [
            f"+cases={os.path.abspath(cases)}", f"+injections={injection_file}",
            f"+access_log={access_log}"]))

        # compare every run's accesses with the March
        if not os.path.isfile(access_log):
            raise BenchError(f"the bench wrote no access log {access_log}")
        with open(access_log) as handle:
            log_problems, runs = check_access_log(handle, found)
        for case in found:
            if case.number in log_problems:
                print(f"bist: case {case.number} {case.name} failed: operation log, "
                      f"{log_problems[case.number]}", flush=True)
        verdicts, fault_cases, injected = judge(found, log_problems, chosen)

        # count each group apart
        fault_counts = count(verdicts, fault_cases)
        injection_counts = count(verdicts, injected)
        print(f"bist: t_acc {access:g} ns, fault cases: {fault_counts['cases']} run, "
              f"{fault_counts['passes']} passed, {fault_counts['failures']} failed, "
              f"{fault_counts['misses']} listed misses", flush=True)
        print(f"bist: t_acc {access:g} ns, read injections: {injection_counts['cases']} run, "
              f"{injection_counts['passes']} passed, {injection_counts['failures']} failed", flush=True)
        print(f"bist: t_acc {access:g} ns, operation logs of {runs} runs compared, "
              f"{len(log_problems)} cases differ, {time.monotonic() - started:.1f} s", flush=True)
        for name in FIGURES:
            totals[name] += fault_counts[name] + injection_counts[name]
    return totals


def run_reset(folder):
    print("bist: reset test", flush=True)
    compiled = compile_bench(folder, "bist_reset_tb", [RTL, RESET_BENCH])
    results = parse_reset(simulate(folder, compiled))
    print(f"bist: {results['samples']} samples after reset, {results['unknowns']} unknown bits",
          flush=True)
    return results


def read_numbers(text):
    """Return None for all, an empty list for none, or the listed read numbers."""
    if text == "all":
        return None
    if text == "none":
        return []
    try:
        return [int(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not all, none or a list of read numbers: {text!r}") from None


def access_times(text):
    try:
        values = [float(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None
    if not values or any(not 0 < value < 10 for value in values):
        raise argparse.ArgumentTypeError("access times must lie between 0 and 10 ns")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m coorbit.bist_bench",
        description="Run the March C- controller bench or its reset test in Icarus. The bench "
        "runs the fault cases, compares every run's access log with March C-, and at the slowest "
        "access time inverts one bit of each read in a run of its own. "
        "Build products go to $SIGNOFF_DIR when it is set, else to build/bist/.",
    )
    parser.add_argument("mode", choices=("bench", "reset"))
    parser.add_argument("--cases", default=CASES, help="fault case file of the bench")
    parser.add_argument("--access-times", type=access_times, default=list(ACCESS_TIMES_NS),
                        metavar="NS,NS", help="macro access times to run the bench at")
    parser.add_argument("--injected-reads", type=read_numbers, default=None, metavar="N,N",
                        help="reads of the run, numbered from 0, of which one bit is inverted "
                        "in a run of its own at the slowest access time: all (the default), "
                        "none or a list")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(RUNS, args.mode)
    os.makedirs(folder, exist_ok=True)

    try:
        version = subprocess.run([tool("iverilog"), "-V"], capture_output=True,
                                 text=True).stdout.splitlines()
        print(f"bist: {version[0] if version else 'iverilog gave no version'}", flush=True)
        if args.mode == "bench":
            figures = run_bench(folder, args.cases, args.access_times, args.injected_reads)
        else:
            figures = run_reset(folder)
    except (BenchError, OSError) as error:
        print(f"bist: error: {error}", file=sys.stderr)
        return 1

    names = FIGURES if args.mode == "bench" else ("unknowns", "samples")
    for name in names:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
