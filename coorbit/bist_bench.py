"""March C- controller benches in Icarus."""

import argparse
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

CASE_LINE = re.compile(r"case (\d+) (\S+) (ok|miss|failed): (\S.*)")
RESULT_LINE = re.compile(r"result ([a-z_]+) (\d+)")
BENCH_RESULTS = ("cases", "failures", "misses")
RESET_RESULTS = ("samples", "unknowns")


class BenchError(RuntimeError):
    """A simulation that failed, could not run or printed no readable result."""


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
    """Return cases, failures and misses of a bist_tb log, checked against its case lines."""
    check_messages(lines)
    verdicts = []
    for line in lines:
        if not line.startswith("case"):
            continue
        match = CASE_LINE.fullmatch(line.rstrip("\n"))
        if not match:
            raise BenchError(f"unreadable case line: {line.strip()!r}")
        if int(match[1]) != len(verdicts) + 1:
            raise BenchError(f"case {match[1]} out of order after case {len(verdicts)}")
        verdicts.append(match[3])

    results = parse_results(lines, BENCH_RESULTS)
    if results["cases"] == 0:
        raise BenchError("the bench ran no case")
    counted = {"cases": len(verdicts), "failures": verdicts.count("failed"),
               "misses": verdicts.count("miss")}
    for name in BENCH_RESULTS:
        if results[name] != counted[name]:
            raise BenchError(f"result {name} {results[name]} disagrees with "
                             f"{counted[name]} in the case lines")
    return results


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


def run_bench(folder, cases, access_times):
    totals = dict.fromkeys(BENCH_RESULTS, 0)
    for access in access_times:
        started = time.monotonic()
        print(f"bist: March C- bench, t_acc {access:g} ns, cases from {cases}", flush=True)
        if not os.path.isfile(cases):
            raise BenchError(f"missing case file {cases}")
        run_folder = os.path.join(folder, f"t_acc_{access:g}ns")
        os.makedirs(run_folder, exist_ok=True)
        compiled = compile_bench(run_folder, "bist_tb", [MODEL, RTL, BENCH], [("T_ACC", access)])
        results = parse_bench(simulate(run_folder, compiled, [f"+cases={os.path.abspath(cases)}"]))
        print(f"bist: t_acc {access:g} ns, {results['cases']} cases, {results['failures']} failed, "
              f"{results['misses']} listed misses, {time.monotonic() - started:.1f} s", flush=True)
        for name in BENCH_RESULTS:
            totals[name] += results[name]
    return totals


def run_reset(folder):
    print("bist: reset test", flush=True)
    compiled = compile_bench(folder, "bist_reset_tb", [RTL, RESET_BENCH])
    results = parse_reset(simulate(folder, compiled))
    print(f"bist: {results['samples']} samples after reset, {results['unknowns']} unknown bits",
          flush=True)
    return results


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
        description="Run the March C- controller bench or its reset test in Icarus. "
        "Build products go to $SIGNOFF_DIR when it is set, else to build/bist/.",
    )
    parser.add_argument("mode", choices=("bench", "reset"))
    parser.add_argument("--cases", default=CASES, help="fault case file of the bench")
    parser.add_argument("--access-times", type=access_times, default=list(ACCESS_TIMES_NS),
                        metavar="NS,NS", help="macro access times to run the bench at")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(RUNS, args.mode)
    os.makedirs(folder, exist_ok=True)

    try:
        version = subprocess.run([tool("iverilog"), "-V"], capture_output=True,
                                 text=True).stdout.splitlines()
        print(f"bist: {version[0] if version else 'iverilog gave no version'}", flush=True)
        if args.mode == "bench":
            figures = run_bench(folder, args.cases, args.access_times)
        else:
            figures = run_reset(folder)
    except (BenchError, OSError) as error:
        print(f"bist: error: {error}", file=sys.stderr)
        return 1

    names = ("failures", "cases", "misses") if args.mode == "bench" else ("unknowns", "samples")
    for name in names:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
