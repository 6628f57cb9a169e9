# March C- bench runner tests

import os
import subprocess
import sys

import pytest

from coorbit import bist_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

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
    assert bist_bench.parse_bench(lines(GOOD_BENCH)) == {"cases": 3, "failures": 1, "misses": 1}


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


def test_garbled_access_time(tmp_path):
    result, figures = run("bench", "--access-times", "1.7,fast", folder=tmp_path)
    assert result.returncode != 0
    assert figures == {}


def test_bench_watchdog(tmp_path):
    print("bench with a watchdog of 500 cycles, shorter than one March C- run")
    compiled = bist_bench.compile_bench(
        str(tmp_path), "bist_tb", [bist_bench.MODEL, bist_bench.RTL, bist_bench.BENCH],
        [("WATCHDOG_CYCLES", 500)])
    with pytest.raises(bist_bench.BenchError, match="watchdog stopped the bench after 500 clock cycles"):
        bist_bench.simulate(str(tmp_path), compiled, [f"+cases={bist_bench.CASES}"])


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
    result, figures = run("bench", "--cases", cases, "--access-times", "1.7", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "cases": 2, "misses": 0}
    assert "case 1 stuck1_w7_b3 ok: controller fail at 7, reference fail at 7" in result.stdout


def test_wrong_listing_counts(tmp_path):
    # a retention fault listed as found fails, the same fault listed as a miss does not
    cases = case_file(tmp_path,
                      "find retention_found retention 3 2 0 0 0 0 1000",
                      "miss retention_missed retention 3 2 0 0 0 0 1000 decays after the run")
    result, figures = run("bench", "--cases", cases, "--access-times", "6", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 1, "cases": 3, "misses": 1}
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
