# March C- bench runner tests

import os
import re
import shutil
import subprocess
import sys

import pytest

from coorbit import bist_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULTS = os.path.join(ROOT, "tests", "faults")

# one-line slips of the controller that the bench must fail
SLIPS = ("bist_slip_last_read.patch", "bist_slip_down_order.patch", "bist_slip_backgrounds.patch")

# slips that the bench is known to pass, with the reason
LISTED_SLIP_MISSES = {}

GOOD_BENCH = """bist_tb: 3 cases from cases.txt, t_acc 1.70 ns, clock 20.0 ns
case 1 fault_free ok: controller pass, reference pass, 802 cycles
case 2 stuck0_w0_b0 failed: controller pass, reference fail at 0, 802 cycles
case 3 retention_w3_b2 miss: controller pass, reference pass, 802 cycles, listed miss (decays)
result cases 3
result failures 1
result misses 1
bist_tb.sv:471: $finish called at 1325410000 (1ps)
"""

GOOD_RESET = """bist_reset_tb: pass 1 of 4, 98 samples, 0 unknown bits so far
result samples 98
result unknowns 5
"""


def lines(text):
    return text.splitlines(keepends=True)


def run(*arguments, environment=None, folder=None):
    if environment is None:
        environment = dict(os.environ)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-m", "coorbit.bist_bench", *arguments],
                            capture_output=True, text=True, cwd=ROOT, env=environment, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return result, figures


def case_file(folder, *rows):
    path = folder / "cases.txt"
    path.write_text("# cases\n" + "".join(row + "\n" for row in rows))
    return str(path)


# Log parsing
def test_good_bench_log():
    cases = bist_bench.parse_bench(lines(GOOD_BENCH))
    assert [case.number for case in cases] == [1, 2, 3]
    assert [case.name for case in cases] == ["fault_free", "stuck0_w0_b0", "retention_w3_b2"]
    assert [case.verdict for case in cases] == ["ok", "failed", "miss"]


def test_good_reset_log():
    assert bist_bench.parse_reset(lines(GOOD_RESET)) == {"samples": 98, "unknowns": 5}


@pytest.mark.parametrize("name", ["cases", "failures", "misses"])
def test_bench_missing_result(name):
    text = GOOD_BENCH.replace(f"result {name} ", "")
    with pytest.raises(bist_bench.BenchError):
        bist_bench.parse_bench(lines(text))


@pytest.mark.parametrize("old, new", [
    ("result failures 1", "result failures one"),
    ("result failures 1", "result failures -1"),
    ("result failures 1", "result failures 1.0"),
    ("result failures 1", "result failure 1"),
    ("result failures 1", "result failures 1\nresult failures 1"),
    ("result failures 1", "result failures 0"),
    ("result misses 1", "result misses 0"),
    ("result cases 3", "result cases 4"),
    ("case 2 stuck0_w0_b0 failed:", "case 2 stuck0_w0_b0 unclear:"),
    ("case 2 stuck0_w0_b0 failed:", "case 3 stuck0_w0_b0 failed:"),
    ("case 3 retention_w3_b2 miss: controller", "case 3 retention_w3_b2 miss controller"),
    ("bist_tb: 3 cases", "FATAL: bist_tb.sv:166: bist_tb: cases.txt line 3 needs 10 fields"),
    ("bist_tb: 3 cases", "VVP ERROR: operand width mismatch"),
])
def test_garbled_bench_log(old, new):
    assert old in GOOD_BENCH
    with pytest.raises(bist_bench.BenchError):
        bist_bench.parse_bench(lines(GOOD_BENCH.replace(old, new)))


def test_bench_log_without_cases():
    text = "result cases 0\nresult failures 0\nresult misses 0\n"
    with pytest.raises(bist_bench.BenchError):
        bist_bench.parse_bench(lines(text))


@pytest.mark.parametrize("old, new", [
    ("result unknowns 5\n", ""),
    ("result samples 98\n", ""),
    ("result unknowns 5", "result unknowns x"),
    ("result samples 98", "result samples 0"),
])
def test_garbled_reset_log(old, new):
    with pytest.raises(bist_bench.BenchError):
        bist_bench.parse_reset(lines(GOOD_RESET.replace(old, new)))


# March C- operations
def test_march_known_answer():
    print("March C- operations at the element and background boundaries")
    operations = bist_bench.march_operations()
    assert len(operations) == 800
    assert sum(operation.write for operation in operations) == 400

    # (index, write, address, word), counted by hand from up(w0); up(r0,w1); up(r1,w0);
    # down(r0,w1); down(r1,w0); up(r0)
    known = [
        (0, True, 0, 0x0000), (15, True, 15, 0x0000),
        (16, False, 0, 0x0000), (17, True, 0, 0xFFFF), (47, True, 15, 0xFFFF),
        (48, False, 0, 0xFFFF), (49, True, 0, 0x0000),
        (80, False, 15, 0x0000), (81, True, 15, 0xFFFF), (111, True, 0, 0xFFFF),
        (112, False, 15, 0xFFFF), (113, True, 15, 0x0000), (143, True, 0, 0x0000),
        (144, False, 0, 0x0000), (159, False, 15, 0x0000),
        (160, True, 0, 0x5555), (176, False, 0, 0x5555), (177, True, 0, 0xAAAA),
        (320, True, 0, 0x3333), (480, True, 0, 0x0F0F), (657, True, 0, 0xFF00),
        (799, False, 15, 0x00FF),
    ]
    for index, write, address, word in known:
        assert operations[index] == (write, address, word), index


def test_injection_known_answer():
    print("read injections of the first read, the element boundaries and the last read")
    chosen = {injection.read: injection for injection in bist_bench.injections()}
    assert len(chosen) == 400

    # (read, edge of the run, bit, address), the edge one past the operation's index
    known = [(0, 17, 0, 0), (15, 47, 15, 15), (16, 49, 0, 0), (32, 81, 0, 15), (47, 111, 15, 0),
             (48, 113, 0, 15), (63, 143, 15, 0), (64, 145, 0, 0), (79, 160, 15, 15),
             (80, 177, 0, 0), (399, 800, 15, 15)]
    for read, offset, bit, address in known:
        assert chosen[read] == (read, offset, bit, address), read


@pytest.mark.parametrize("reads", [[-1], [400]])
def test_injection_outside_the_run(reads):
    with pytest.raises(bist_bench.BenchError, match="not one of the run's 400 reads"):
        bist_bench.injections(reads)


# Access log
def access_line(edge, kind, address, word):
    if kind == "write":
        return f"access {edge} {address:x} 1 {word:04x} -\n"
    return f"access {edge} {address:x} 0 0000 {word:04x}\n"


def run_log(reads="fault_free", flip=None, idle=3, case=1, start=1):
    """Return a log of idle reads from edge start, one run as the March has it, and idle reads."""
    log = [access_line(edge, "read", 0, 0) for edge in range(start, start + idle)]
    first = start + idle
    expected = bist_bench.expected_accesses(reads, flip)
    for index, (kind, address, word) in enumerate(expected):
        # words the bench does not compare are given one the March never reads
        log.append(access_line(first + index, kind, 0 if address is None else address,
                               0xBEEF if word is None else word))
    last = first + len(expected) - 1
    log += [access_line(edge, "read", 0, 0) for edge in range(last + 1, last + idle + 1)]
    marker = f"flip {flip[0]} {flip[1]}" if flip else reads
    log.append(f"run {case} {first} {last} {marker}\n")
    return log, first


def cases_of(*numbers):
    return [bist_bench.Case(number, f"case_{number}", "ok", "") for number in numbers]


def edit(log, edge, line):
    """Replace the line of one rising edge."""
    index = next(number for number, text in enumerate(log) if text.startswith(f"access {edge} "))
    log[index] = line


@pytest.mark.parametrize("reads, flip", [("fault_free", None), ("faulty", None),
                                         ("flip", (64, 0)), ("flip", (399, 15))])
def test_good_access_log(reads, flip):
    print(f"access log of one {reads} run as the March has it")
    log, _ = run_log(reads, flip)
    assert bist_bench.check_access_log(log, cases_of(1)) == ({}, 1)


def test_faulty_reads_are_not_compared():
    print("faulty run whose reads return other words")
    log, first = run_log("faulty")
    edit(log, first + 17, access_line(first + 17, "read", 0, 0x0010))
    assert bist_bench.check_access_log(log, cases_of(1)) == ({}, 1)


def test_flipped_bit_is_read():
    print("flip run: the read must return the inverted bit, at its own edge and no other")
    log, first = run_log("flip", (0, 0))
    assert log[first - 1 + 17] == f"access {first + 17} 0 0 0000 0001\n"
    edit(log, first + 17, access_line(first + 17, "read", 0, 0x0000))
    problems, _ = bist_bench.check_access_log(log, cases_of(1))
    assert problems[1] == "1 accesses differ, first edge 17 of the run is r 0 0000, not r 0 0001"


def swap_lines(log, first, one, other):
    """Swap the words of two edges of the run, keeping their edge numbers."""
    a = log[first - 1 + one].split(" ", 2)
    b = log[first - 1 + other].split(" ", 2)
    log[first - 1 + one] = " ".join(a[:2] + b[2:])
    log[first - 1 + other] = " ".join(b[:2] + a[2:])


def late_reads(log, first):
    """Let every read of the run return the word of the read before it, one access late."""
    previous = "xxxx"
    for index in range(first - 1 + 1, first - 1 + 801):
        fields = log[index].split()
        if fields[3] == "0":
            fields[5], previous = previous, fields[5]
            log[index] = " ".join(fields) + "\n"


def ascending_down_element(log, first):
    """Run the first down(r1, w0) upward."""
    for address in range(16):
        for step in range(2):
            index = first - 1 + 113 + 2 * address + step
            fields = log[index].split()
            fields[2] = f"{address:x}"
            log[index] = " ".join(fields) + "\n"


def inverted_write(log, first):
    """Write the inverse of the background in up(w0)."""
    edit(log, first + 5, access_line(first + 5, "write", 4, 0xFFFF))


def stray_write(log, first):
    """Write while idle before the run."""
    edit(log, 2, access_line(2, "write", 3, 0x0000))


def short_run(log, first):
    """Mark the run as ending one edge early."""
    log[-1] = log[-1].replace(f" {first + 801} ", f" {first + 800} ")


def retained_edge(log, first):
    edit(log, first + 400, f"retain {first + 400}\n")


def long_run(log, first):
    """Mark the run as ending one edge late."""
    log[-1] = log[-1].replace(f" {first + 801} ", f" {first + 802} ")


def unknown_address(log, first):
    edit(log, first + 1, f"access {first + 1} x 1 0000 -\n")


def unknown_write_enable(log, first):
    edit(log, first + 16, f"unknown {first + 16} f x 0000\n")


@pytest.mark.parametrize("change, problem", [
    (lambda log, first: swap_lines(log, first, 17, 18),
     "2 accesses differ, first edge 17 of the run is w 0 ffff, not r 0 0000"),
    (late_reads, "accesses differ, first edge 17 of the run is r 0 ?, not r 0 0000"),
    (ascending_down_element, "accesses differ, first edge 113 of the run is r 0 ffff, not r 15 ffff"),
    (inverted_write, "1 accesses differ, first edge 5 of the run is w 4 ffff, not w 4 0000"),
    (stray_write, "1 accesses other than reads outside a run, first at edge 2"),
    (short_run, "801 accesses, not 802"),
    (long_run, "803 accesses, not 802"),
    (retained_edge, "1 accesses differ, first edge 400 of the run is retain, not"),
    (unknown_address, "1 accesses differ, first edge 1 of the run is w ? 0000, not w 0 0000"),
    (unknown_write_enable, "1 accesses differ, first edge 16 of the run is unknown, not w 15 0000"),
])
def test_access_log_that_differs(change, problem):
    print(f"access log changed by {getattr(change, '__name__', 'a swap')}")
    log, first = run_log()
    change(log, first)
    problems, runs = bist_bench.check_access_log(log, cases_of(1))
    assert runs == 1
    assert problem in problems[1]


def test_stray_write_counts_against_the_next_run():
    print("two runs, a write in the idle reads between them")
    one, _ = run_log(case=1)
    two, _ = run_log(case=2, start=808 + 1)
    log = one + two
    assert log[809] == "access 809 0 0 0000 0000\n"
    edit(log, 807, access_line(807, "write", 0, 0))
    problems, runs = bist_bench.check_access_log(log, cases_of(1, 2))
    assert runs == 2
    assert problems == {2: "1 accesses other than reads outside a run, first at edge 807"}


@pytest.mark.parametrize("change, message", [
    (lambda log: log.insert(5, "access 5 0 0 0000 0000 extra\n"), "unreadable access log line"),
    (lambda log: log.insert(5, "garbage\n"), "unreadable access log line"),
    (lambda log: log.__delitem__(100), "gives edge 102 after edge 100"),
    (lambda log: log.insert(100, log[100]), "gives edge 101 after edge 101"),
    (lambda log: log.__delitem__(slice(500, -1)), "before the run of case 1 ends"),
    (lambda log: log.pop(), "marks no run"),
    (lambda log: log.__setitem__(-1, log[-1].replace("run 1 ", "run 7 ")), "case 7"),
    (lambda log: log.append(log[-1]), "overlaps or precedes"),
    (lambda log: log.__setitem__(3, "access 4 0 1 0000 0000\n"), "wrong DOUT for its WE"),
    (lambda log: log.__setitem__(20, "access 21 0 0 0000 -\n"), "wrong DOUT for its WE"),
    (lambda log: log.__setitem__(-1, log[-1].replace("fault_free", "flip 400 0")), "out of range"),
    (lambda log: log.__setitem__(-1, log[-1].replace("fault_free", "clean")), "unreadable"),
])
def test_garbled_access_log(change, message):
    print(f"garbled access log, expecting: {message}")
    log, _ = run_log()
    change(log)
    with pytest.raises(bist_bench.BenchError, match=message):
        bist_bench.check_access_log(log, cases_of(1))


def test_case_without_a_run():
    print("two cases, one run")
    log, _ = run_log()
    with pytest.raises(bist_bench.BenchError, match="marks no run of case 2"):
        bist_bench.check_access_log(log, cases_of(1, 2))


def test_empty_access_log():
    with pytest.raises(bist_bench.BenchError, match="marks no run"):
        bist_bench.check_access_log([], cases_of(1))


# Verdicts
def test_log_problem_fails_a_listed_miss():
    print("a listed miss whose operation log differs")
    cases = [bist_bench.Case(1, "fault_free", "ok", ""), bist_bench.Case(2, "retention", "miss", ""),
             bist_bench.Case(3, "read_5", "ok", "")]
    verdicts, fault_cases, injected = bist_bench.judge(cases, {2: "differs"},
                                                       bist_bench.injections([5]))
    assert verdicts == {1: "ok", 2: "failed", 3: "ok"}
    assert [case.number for case in fault_cases] == [1, 2]
    assert [case.number for case in injected] == [3]
    assert bist_bench.count(verdicts, fault_cases) == {"cases": 2, "passes": 1, "failures": 1,
                                                       "misses": 0}


@pytest.mark.parametrize("names, reads, message", [
    (["fault_free", "read_6"], [5], "case 2 is read_6, not read_5"),
    (["read_5"], [5], "1 cases for 1 read injections"),
    (["fault_free", "read_5"], [5, 6], "2 cases for 2 read injections"),
])
def test_injection_cases_out_of_step(names, reads, message):
    print(f"cases {names} for the injections of reads {reads}")
    cases = [bist_bench.Case(number, name, "ok", "") for number, name in enumerate(names, 1)]
    with pytest.raises(bist_bench.BenchError, match=message):
        bist_bench.judge(cases, {}, bist_bench.injections(reads))


# Tools and inputs
def test_missing_iverilog(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result, figures = run("bench", environment=environment, folder=tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "iverilog is not on PATH" in result.stderr


def test_missing_case_file(tmp_path):
    result, figures = run("bench", "--cases", str(tmp_path / "none.txt"), "--access-times", "1.7",
                          folder=tmp_path)
    assert result.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("row", [
    "find bad_class stuck_somewhere 0 0 0 0 0 0 0",
    "find short stuck_at 0 0 0",
    "find bad_word stuck_at 16 0 0 0 0 0 0",
    "find stray_reason stuck_at 0 0 0 0 0 1 0 because",
    "miss no_reason retention 3 2 0 0 0 0 1000",
    "pass faulty stuck_at 0 0 0 0 0 1 0",
])
def test_garbled_case_file(tmp_path, row):
    result, figures = run("bench", "--cases", case_file(tmp_path, row), "--access-times", "1.7",
                          folder=tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "line 2" in result.stderr + result.stdout


@pytest.mark.parametrize("reads", ["400", "1,x", ""])
def test_garbled_injected_reads(tmp_path, reads):
    result, figures = run("bench", "--injected-reads", reads, "--access-times", "1.7",
                          folder=tmp_path)
    assert result.returncode != 0
    assert figures == {}


def test_garbled_access_time(tmp_path):
    result, figures = run("bench", "--access-times", "1.7,fast", folder=tmp_path)
    assert result.returncode != 0
    assert figures == {}


def bench_arguments(folder, injection_text="", log=True):
    injection_file = folder / "injections.txt"
    injection_file.write_text(injection_text)
    arguments = [f"+cases={bist_bench.CASES}", f"+injections={injection_file}"]
    if log:
        arguments.append(f"+access_log={folder / 'access.log'}")
    return arguments


def compiled_bench(folder, parameters=()):
    return bist_bench.compile_bench(
        str(folder), "bist_tb", [bist_bench.MODEL, bist_bench.RTL, bist_bench.BENCH], parameters)


def test_bench_watchdog(tmp_path):
    print("bench with a watchdog of 500 cycles, shorter than one March C- run")
    compiled = compiled_bench(tmp_path, [("WATCHDOG_CYCLES", 500)])
    with pytest.raises(bist_bench.BenchError, match="watchdog stopped the bench after 500 clock cycles"):
        bist_bench.simulate(str(tmp_path), compiled, bench_arguments(tmp_path))


def test_bench_without_access_log(tmp_path):
    print("bench without +access_log")
    compiled = compiled_bench(tmp_path)
    with pytest.raises(bist_bench.BenchError, match="no [+]access_log=FILE given"):
        bist_bench.simulate(str(tmp_path), compiled, bench_arguments(tmp_path, log=False))


def test_bench_without_injection_file(tmp_path):
    print("bench without +injections")
    compiled = compiled_bench(tmp_path)
    with pytest.raises(bist_bench.BenchError, match="no [+]injections=FILE given"):
        bist_bench.simulate(str(tmp_path), compiled, [f"+cases={bist_bench.CASES}"])


@pytest.mark.parametrize("row", [
    "read 0 17 0",
    "read 0 17 0 0 0",
    "flip 0 17 0 0",
    "read 0 0 0 0",
    "read 0 801 0 0",
    "read 0 17 16 0",
    "read 0 17 0 16",
])
def test_garbled_injection_file(tmp_path, row):
    print(f"injection file with the row {row!r}")
    compiled = compiled_bench(tmp_path)
    with pytest.raises(bist_bench.BenchError, match="injections.txt line 2"):
        bist_bench.simulate(str(tmp_path), compiled,
                            bench_arguments(tmp_path, f"# injections\n{row}\n"))


def test_reset_watchdog(tmp_path):
    print("reset test with a watchdog of 20 cycles, shorter than one pass")
    compiled = bist_bench.compile_bench(str(tmp_path), "bist_reset_tb",
                                        [bist_bench.RTL, bist_bench.RESET_BENCH],
                                        [("WATCHDOG_CYCLES", 20)])
    with pytest.raises(bist_bench.BenchError, match="watchdog stopped the test after 20 clock cycles"):
        bist_bench.simulate(str(tmp_path), compiled)


# Real runs
def test_one_fault_case(tmp_path):
    cases = case_file(tmp_path, "find stuck1_w7_b3 stuck_at 7 3 0 0 0 1 0")
    result, figures = run("bench", "--cases", cases, "--access-times", "1.7",
                          "--injected-reads", "none", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "cases": 2, "passes": 2, "misses": 0}
    assert "case 1 stuck1_w7_b3 ok: controller fail at 7, reference fail at 7" in result.stdout
    assert "operation logs of 3 runs compared, 0 cases differ" in result.stdout


def test_read_injections(tmp_path):
    print("fault-free macro with reads 0, 64 and 399 inverted, at 1.7 and 6 ns")
    cases = case_file(tmp_path, "pass fault_free none 0 0 0 0 0 0 0")
    result, figures = run("bench", "--cases", cases, "--access-times", "1.7,6",
                          "--injected-reads", "0,64,399", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "cases": 7, "passes": 7, "misses": 0}
    assert "t_acc 1.7 ns, read injections: 0 run" in result.stdout
    assert "t_acc 6 ns, read injections: 3 run, 3 passed, 0 failed" in result.stdout
    assert "case 3 read_0 ok: controller fail at 0, bit 0 inverted, expected fail at 0" in result.stdout
    assert "case 4 read_64 ok: controller fail at 0, bit 0 inverted" in result.stdout
    assert "case 5 read_399 ok: controller fail at 15, bit 15 inverted" in result.stdout

    # the last read of the run returns 0x00FF with bit 15 inverted, on the run's edge 800
    with open(tmp_path / "t_acc_6ns" / "access.log") as handle:
        log = handle.readlines()
    marker = next(line for line in log if line.endswith(" flip 399 15\n"))
    first = int(marker.split()[2])
    assert f"access {first + 800} f 0 00ff 80ff\n" in log
    assert f"access {first + 799} e 0 00ff 00ff\n" in log
    assert f"access {first + 801} f 0 00ff 00ff\n" in log


def test_wrong_listing_counts(tmp_path):
    # a retention fault listed as found fails, the same fault listed as a miss does not
    cases = case_file(tmp_path,
                      "find retention_found retention 3 2 0 0 0 0 1000",
                      "miss retention_missed retention 3 2 0 0 0 0 1000 decays after the run")
    result, figures = run("bench", "--cases", cases, "--access-times", "6",
                          "--injected-reads", "none", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 1, "cases": 3, "passes": 1, "misses": 1}
    assert "case 1 retention_found failed:" in result.stdout
    assert "case 2 retention_missed miss:" in result.stdout


def test_reset(tmp_path):
    result, figures = run("reset", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["unknowns"] == 0
    assert figures["samples"] > 0
    assert "bist_reset_tb: 194 clock cycles of the watchdog's 196" in result.stdout


# Macro model
MODEL_STIMULUS = """`timescale 1ns/1ps
module model_probe;
    import coorbit_fault_pkg::*;
    parameter real T_ACC = 1.7;
    logic clk = 0, we = 1;
    logic [3:0] a = 0;
    logic [15:0] din = 16'h8001;
    logic [15:0] dout;
    coorbit_macro_model #(.T_ACC(T_ACC)) macro (.CLK(clk), .A(a), .DIN(din), .WE(we), .RET(1'b0),
                                                .DOUT(dout));
    initial begin
        macro.power_up('0);
        #10 clk = 1;
        #10 clk = 0; we = 0;
        #10 clk = 1;
        #0.5 $display("probe first_early %b", dout);
        #1.0 $display("probe first_before %b", dout);
        #0.4 $display("probe first_after %b", dout);
        #8.1 clk = 0;
        #10 clk = 1;
        #0.5 $display("probe second_pulse %b", dout);
        #1.0 $display("probe second_before %b", dout);
        #0.4 $display("probe second_after %b", dout);
        #8.1 clk = 0;
        #{change_before} a = 1;
        #{rest} clk = 1;
        #{change_after} din = 16'h0;
        #5 $display("probe errors %0d", macro.errors);
        $finish;
    end
endmodule
"""


def probe(folder, change_before=9.0, change_after=5.0, access=1.7):
    # an input change change_before ns after the falling edge and change_after ns after the rise
    text = MODEL_STIMULUS.format(change_before=change_before, rest=10 - change_before,
                                 change_after=change_after)
    source = folder / "model_probe.sv"
    source.write_text(text)
    compiled = bist_bench.compile_bench(str(folder), "model_probe", [bist_bench.MODEL, str(source)],
                                        [("T_ACC", access)])
    output = bist_bench.simulate(str(folder), compiled)
    return dict(line.split()[1:] for line in output if line.startswith("probe"))


def test_model_read_timing(tmp_path):
    # word 0 holds 0x8001 and is read twice, the first time after an unknown DOUT
    values = probe(tmp_path)
    assert values["first_early"] == "x" * 16
    assert values["first_before"] == "x" * 16
    assert values["first_after"] == "1000000000000001"
    assert values["second_pulse"] == "0" + "x" * 14 + "0"
    assert values["second_before"] == "1" + "x" * 14 + "1"
    assert values["second_after"] == "1000000000000001"
    assert values["errors"] == "0"


def test_model_access_time_parameter(tmp_path):
    values = probe(tmp_path, access=3.4)
    assert values["first_after"] == "x" * 16
    assert values["second_after"] == "1" + "x" * 14 + "1"


@pytest.mark.parametrize("change_before, change_after, errors", [
    (9.5, 5.0, 1), (8.5, 5.0, 0), (9.0, 0.3, 1), (9.0, 0.7, 0), (9.5, 0.3, 2)])
def test_model_setup_and_hold(tmp_path, change_before, change_after, errors):
    assert probe(tmp_path, change_before, change_after)["errors"] == str(errors)


# Deliberate slips of the controller
def project_copy(folder, patch):
    """Copy what the bench needs and apply one patch to the copy."""
    parts = ("rtl", "coorbit", os.path.join("benches", "bist"), os.path.join("tests", "cases", "bist"))
    for part in parts:
        shutil.copytree(os.path.join(ROOT, part), folder / part,
                        ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i",
                              os.path.join(FAULTS, patch)],
                             cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return folder


@pytest.mark.parametrize("patch", SLIPS)
def test_slip_patch_says_it_is_a_test_bug(patch):
    with open(os.path.join(FAULTS, patch)) as handle:
        assert handle.readline().startswith("Deliberate test bug: ")


# reads injected on a slip's copy: the last 20 of each background, the 16 of up(r0) and the
# last 4 of down(r1,w0) before them
SLIP_READS = [read for read in range(400) if read % 80 >= 60]


@pytest.mark.parametrize("patch", SLIPS)
def test_slip_fails_the_bench(tmp_path, patch):
    # The slips do not depend on the macro's access time or on its faults, so the bench runs
    # the fault-free case at 6 ns. Only the unchecked reads need injections to be seen.
    reads = SLIP_READS if patch == "bist_slip_last_read.patch" else []
    print(f"bench on a copy with {patch}, at t_acc 6 ns, fault-free case and {len(reads)} read injections")
    copy = project_copy(tmp_path / "copy", patch)
    result = subprocess.run([sys.executable, "-m", "coorbit.bist_bench", "bench",
                             "--access-times", "6", "--cases",
                             os.path.join("tests", "cases", "bist", "slip_cases.txt"),
                             "--injected-reads", ",".join(map(str, reads)) or "none"],
                            capture_output=True, text=True, cwd=copy, timeout=600,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run")))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    failed = re.findall(r"^sim: case \d+ (\S+) failed:", result.stdout, re.MULTILINE)
    differ = re.findall(r"^bist: case \d+ (\S+) failed: operation log", result.stdout, re.MULTILINE)
    print(f"{patch}: {figures['failures']} failures of {figures['cases']} cases, "
          f"{len(failed)} by the result, {len(differ)} by the operation log")

    caught = int(figures["failures"]) > 0
    if patch in LISTED_SLIP_MISSES:
        print(f"{patch}: listed miss, {LISTED_SLIP_MISSES[patch]}")
        assert not caught, f"{patch} is listed as a miss but fails the bench"
        return
    assert caught
    if patch == "bist_slip_last_read.patch":
        # only the reads of up(r0) go unchecked, the last 16 of each background's 80
        assert sorted(failed) == sorted(f"read_{read}" for read in SLIP_READS if read % 80 >= 64)
        assert differ == []
    else:
        assert "held_and_cleared" in differ
        assert "fault_free" in differ
