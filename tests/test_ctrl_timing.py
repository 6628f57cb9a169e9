"""Control timing tests."""

import os
import stat
import subprocess
import sys

import numpy as np
import pytest

from coorbit import ctrl_timing
from coorbit.ctrl_timing import (
    HOLD_BRACKET, NODES, SEQUENCE, SETUP_BRACKET, STEPS, Judge, TimingError, Waves,
    address_search, bisect, check_log, cycles, data_search, enable_search, input_searches, pwl,
    read_waves, retention_search, sequence_figures, worst, worst_inputs,
)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "ctrl_timing")
BAD_WAVES = ["empty", "header_only", "missing_column", "text_value", "nan_value", "short_row",
             "backwards", "no_time"]
BAD_LOGS = ["singular", "timestep", "missing_vector"]
VDD = 1.08


def counted(threshold, passes_below):
    """A pass function with a known boundary, and the list of offsets it was asked."""
    asked = []

    def passes(offset):
        asked.append(offset)
        return offset <= threshold if passes_below else offset >= threshold

    return passes, asked


def synthetic(breakpoints, stop):
    """Waves on a 1 ps grid from {node: [(time_ns, volts), ...]}; nodes not given sit at 0 V."""
    grid = np.arange(0.0, stop, 0.001)
    columns = {}
    for node in NODES:
        points = breakpoints.get(node, [(0.0, 0.0)])
        times, volts = zip(*points)
        columns[node] = np.interp(grid, times, volts)
    return Waves(grid, columns)


def ramp(level_from, level_to, start, width=0.2):
    return [(start, level_from), (start + width, level_to)]


# bisection

def test_setup_boundary_found_within_resolution():
    print("setup boundary at 0.3137 ns before the edge")
    passes, asked = counted(-0.3137, passes_below=True)
    found = bisect(passes, *SETUP_BRACKET)
    resolution = abs(SETUP_BRACKET[0] - SETUP_BRACKET[1]) / 2 ** STEPS
    assert -0.3137 - resolution <= found <= -0.3137
    assert -found == pytest.approx(0.3137, abs=0.012)
    assert len(asked) == STEPS


def test_hold_boundary_found_within_resolution():
    print("hold boundary at 0.0871 ns after the edge")
    passes, asked = counted(0.0871, passes_below=False)
    found = bisect(passes, *HOLD_BRACKET)
    resolution = abs(HOLD_BRACKET[0] - HOLD_BRACKET[1]) / 2 ** STEPS
    assert 0.0871 <= found <= 0.0871 + resolution
    assert found == pytest.approx(0.0871, abs=0.014)


def test_negative_hold_keeps_its_sign():
    print("hold boundary at 0.25 ns before the edge")
    passes, _ = counted(-0.25, passes_below=False)
    assert bisect(passes, *HOLD_BRACKET) == pytest.approx(-0.25, abs=0.014)


def test_swapped_direction_fails():
    print("setup bracket with a pass function that passes late")
    passes, _ = counted(-0.3, passes_below=False)
    with pytest.raises(TimingError, match="bracket"):
        bisect(passes, *SETUP_BRACKET)


def test_boundary_outside_the_bracket_fails():
    print("boundaries beyond both ends of the setup bracket")
    passes, asked = counted(-5.0, passes_below=True)
    with pytest.raises(TimingError, match="passing end"):
        bisect(passes, *SETUP_BRACKET)
    assert asked[-1] == SETUP_BRACKET[0]
    passes, asked = counted(5.0, passes_below=True)
    with pytest.raises(TimingError, match="failing end"):
        bisect(passes, *SETUP_BRACKET)
    assert asked[-1] == SETUP_BRACKET[1]


# worst pick

def test_worst_takes_the_largest_in_both_orders():
    print("worst of unequal setups, both orders")
    assert worst({"setup_a_rise_read": 0.10, "setup_a_fall_read": 0.23}) == ("setup_a_fall_read", 0.23)
    assert worst({"setup_a_fall_read": 0.23, "setup_a_rise_read": 0.10}) == ("setup_a_fall_read", 0.23)
    assert worst({"hold_din_rise": -0.05, "hold_din_fall": -0.20}) == ("hold_din_rise", -0.05)
    assert worst({"hold_din_fall": -0.20, "hold_din_rise": -0.05}) == ("hold_din_rise", -0.05)


def test_worst_inputs_pick_each_pin():
    print("worst of each input over both directions")
    found = {}
    for kind in ("setup", "hold"):
        for index, pin in enumerate(("a", "din", "we", "ret")):
            found[f"{kind}_{pin}_rise"] = 0.1 * index
            found[f"{kind}_{pin}_fall"] = 0.1 * index + (0.05 if kind == "setup" else -0.05)
    figures = worst_inputs(found)
    assert figures["setup_a_ns"] == pytest.approx(0.05)
    assert figures["setup_ret_ns"] == pytest.approx(0.35)
    assert figures["hold_a_ns"] == pytest.approx(0.0)
    assert figures["hold_we_ns"] == pytest.approx(0.2)
    del found["hold_din_rise"], found["hold_din_fall"]
    with pytest.raises(TimingError, match="nothing"):
        worst_inputs(found)


def test_worst_refuses_missing_values():
    print("worst of a missing and an empty set")
    with pytest.raises(TimingError, match="no value"):
        worst({"setup_we_rise": 0.1, "setup_we_fall": None})
    with pytest.raises(TimingError, match="no value"):
        worst({"setup_we_rise": float("nan")})
    with pytest.raises(TimingError, match="nothing"):
        worst({})


# searches

def test_setup_moves_the_edge_before_the_clock():
    print("plans of the A0 setup and hold searches")
    setup = address_search("setup", True)
    plan = setup.plan(-0.5)
    rise, fall = plan.clock[0]
    assert plan.start["A0"] == 0
    assert plan.changes["A0"] == [(rise - 0.5, 1)]
    assert setup.sign * -0.5 == 0.5
    hold = address_search("hold", False)
    plan = hold.plan(0.2)
    assert plan.start["A0"] == 1
    assert plan.changes["A0"] == [(rise + 0.2, 0)]
    assert hold.sign * 0.2 == 0.2


def test_searches_cover_every_input_and_direction():
    print("names of the input searches")
    names = {search.name for search in input_searches()}
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            assert f"{kind}_a_{edge}" in names
            assert f"{kind}_din_{edge}" in names
            assert f"{kind}_we_{edge}" in names
            assert f"{kind}_ret_{edge}" in names
    assert len(names) == 16


def test_initial_states_follow_the_case():
    print("cells and latches of the DIN and WE searches")
    assert data_search("setup", True).plan(-1.0).cells == {1: 0}
    assert data_search("hold", True).plan(1.0).cells == {1: 1}
    assert enable_search("setup", True).plan(-1.0).latches == {"dq0": 0}
    assert enable_search("setup", False).plan(-1.0).latches == {}
    assert retention_search("hold", True).bracket[0] > 5.0


# stimulus

def test_pwl_centres_edges():
    print("PWL of one rise and one fall")
    assert pwl(0, [(3.0, 1), (13.0, 0)]) == (
        "pwl(0 0 2.9000n 0 3.1000n {vdd} 12.9000n {vdd} 13.1000n 0)"
    )
    assert pwl(1, []) == "pwl(0 {vdd})"


def test_pwl_refuses_overlapping_edges():
    print("PWL with two edges 0.1 ns apart")
    with pytest.raises(TimingError, match="overlaps"):
        pwl(0, [(3.0, 1), (3.1, 0)])


# waveforms

def test_reads_a_good_file():
    print("wrdata file with two vectors")
    waves = read_waves(os.path.join(CASES, "good.dat"), ["clk", "dout"])
    assert list(waves.time) == pytest.approx([0.0, 1.0, 2.0])
    assert waves.crossing("clk", 0.27, True, 0.0) == pytest.approx(0.5)
    assert waves.crossing("dout", 0.54, False, 0.0) == pytest.approx(1.5)
    assert waves.crossing("dout", 0.54, False, 1.6) is None
    assert waves.at("clk", 1.5) == pytest.approx(0.81)


@pytest.mark.parametrize("name", BAD_WAVES)
def test_bad_waveform_files_fail(name):
    print(f"wrdata case {name}")
    with pytest.raises(TimingError):
        read_waves(os.path.join(CASES, f"{name}.dat"), ["clk", "dout"])


def test_missing_waveform_file_fails():
    print("no wrdata file")
    with pytest.raises(TimingError, match="cannot read"):
        read_waves(os.path.join(CASES, "absent.dat"), ["clk"])


def test_resolved_operating_point_passes():
    print("log with a singular matrix that gmin stepping resolved")
    with open(os.path.join(CASES, "resolved.log")) as handle:
        check_log(handle.read())


@pytest.mark.parametrize("name", BAD_LOGS)
def test_bad_logs_fail(name):
    print(f"log case {name}")
    with open(os.path.join(CASES, f"{name}.log")) as handle:
        with pytest.raises(TimingError, match="ngspice reported"):
            check_log(handle.read())


# point limit

RC_DECK = """Point limit probe
vin in 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)
rin in out 1k
cout out 0 100f
.tran 0.01n 100n 0 0.01n
"""


def rc_deck():
    # at least 10,000 accepted points, from the 0.01 ns maximum step over 100 ns
    return RC_DECK + "\n".join(ctrl_timing.control("v(out)")) + "\n.end\n"


def test_deck_sets_the_point_limit():
    print("timing deck with its point limit ahead of the run")
    plan = ctrl_timing.single({}, {})
    lines = ctrl_timing.deck(plan, "header.spice", "cells.spice").splitlines()
    assert lines.index(f"stop after {ctrl_timing.POINT_LIMIT}") + 1 == lines.index("run")


def test_run_within_the_point_limit_passes(tmp_path):
    print(f"RC run in ngspice under the limit of {ctrl_timing.POINT_LIMIT} points")
    ctrl_timing.run_deck(str(tmp_path), rc_deck())
    waves = read_waves(str(tmp_path / "waves.dat"), ["out"])
    assert 10000 < len(waves.time) < ctrl_timing.POINT_LIMIT
    assert waves.time[-1] == pytest.approx(100.0)


def test_run_past_the_point_limit_fails(tmp_path, monkeypatch):
    print("RC run in ngspice past a limit of 500 points")
    monkeypatch.setattr(ctrl_timing, "POINT_LIMIT", 500)
    with pytest.raises(TimingError, match="at its limit of 500 time points"):
        ctrl_timing.run_deck(str(tmp_path), rc_deck())
    waves = read_waves(str(tmp_path / "waves.dat"), ["out"])
    assert len(waves.time) == 500


# criteria

def test_judge_bands():
    print("settled, quiet, pulse and level checks on a ramp")
    waves = synthetic({"aq0": [(0.0, 0.0), (1.0, 0.0), (1.2, VDD)], "rwl0": [(0.0, 0.0), (2.0, 0.12)]}, 3.0)
    judgement = Judge(waves, VDD)
    judgement.settled("aq0", 1, 1.2, 2.9)
    judgement.quiet("rwl0", start=0.0, end=1.0)
    judgement.pulses("aq0", 0.0, 2.9)
    assert judgement.edge("aq0", True, 0.0) == pytest.approx(1.1, abs=0.002)
    assert judgement.passed

    judgement = Judge(waves, VDD)
    judgement.settled("aq0", 1, 1.1, 2.9)
    judgement.quiet("rwl0", start=0.0, end=2.9)
    judgement.pulses("rwl0", 0.0, 2.9)
    judgement.level("aq0", 0, 2.0)
    assert judgement.edge("aq0", False, 0.0) is None
    assert len(judgement.reasons) == 5


# sequence

def sequence_waves(dip_11, fall_10):
    """The 50 MHz sequence: reads of 1, 1, 0, 0, a write of 1 and its read."""
    clock = cycles(10.0, 10.0, len(SEQUENCE))
    rises = [rise for rise, _ in clock]
    acc, pre_b, clk = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for rise, fall in clock:
        clk += ramp(0.0, VDD, rise - 0.1) + ramp(VDD, 0.0, fall - 0.1)
    for index, rise in enumerate(rises):
        acc += ramp(0.0, VDD, rise + 0.2) + ramp(VDD, 0.0, rise + 4.0 + 0.1 * index)
        if SEQUENCE[index][0] == "R":
            pre_b += ramp(0.0, VDD, rise + 0.3) + ramp(VDD, 0.0, rise + 5.5 + 0.1 * index)
    dout = [(0.0, 0.0)]
    dout += ramp(0.0, VDD, rises[0] + 1.5)
    dout += ramp(VDD, 0.0, rises[1] + dip_11) + ramp(0.0, VDD, rises[1] + dip_11 + 0.7)
    dout += ramp(VDD, 0.0, rises[2] + fall_10)
    dout += ramp(0.0, 0.05, rises[3] + 0.6) + ramp(0.05, 0.0, rises[3] + 1.0)
    dout += ramp(0.0, VDD, rises[5] + 1.4)
    breakpoints = {
        "clk": clk,
        "xdut.acc": acc,
        "pre_b": pre_b,
        "wwl4": [(0.0, 0.0)] + ramp(0.0, VDD, rises[4] + 0.7) + ramp(VDD, 0.0, rises[4] + 5.0),
        "xdut.den": [(0.0, 0.0)] + ramp(0.0, VDD, clock[3][1] + 0.6) + ramp(VDD, 0.0, rises[4]),
        "dout": dout,
    }
    return synthetic(breakpoints, clock[-1][1] + 0.5), clock


def test_sequence_figures():
    print("access ends and output hold of a synthetic sequence")
    waves, clock = sequence_waves(dip_11=0.6, fall_10=0.8)
    figures, faults = sequence_figures(waves, clock, VDD)
    assert faults == []
    assert figures["acc_fall_ns"] == pytest.approx(4.6, abs=0.002)
    assert figures["preb_fall_ns"] == pytest.approx(6.1, abs=0.002)
    assert figures["wwl_fall_ns"] == pytest.approx(5.1, abs=0.002)
    assert figures["den_open_ns"] == pytest.approx(0.7, abs=0.002)
    assert figures["dout_hold_01_ns"] == pytest.approx(1.42, abs=0.002)
    assert figures["dout_hold_11_ns"] == pytest.approx(0.62, abs=0.002)
    assert figures["dout_hold_10_ns"] == pytest.approx(0.82, abs=0.002)
    assert "dout_hold_00_ns" not in figures
    assert figures["dout_hold_ns"] == pytest.approx(0.62, abs=0.002)


def test_output_hold_takes_the_least_in_both_orders():
    print("output hold with the 1-after-1 dip later than the fall to 0")
    waves, clock = sequence_waves(dip_11=1.0, fall_10=0.8)
    figures, _ = sequence_figures(waves, clock, VDD)
    assert figures["dout_hold_ns"] == pytest.approx(0.82, abs=0.002)


def test_wrong_data_is_a_fault():
    print("sequence whose read of 0 leaves DOUT at 1")
    waves, clock = sequence_waves(dip_11=0.6, fall_10=0.8)
    waves.columns["dout"] = np.where((waves.time > clock[2][0]) & (waves.time < clock[3][0]), VDD,
                                     waves.columns["dout"])
    _, faults = sequence_figures(waves, clock, VDD)
    assert any("not 0" in fault for fault in faults)


def test_output_hold_counts_from_the_clock_pin():
    print("output hold with the clock pin 0.05 ns behind its source")
    waves, clock = sequence_waves(dip_11=0.6, fall_10=0.8)
    waves.columns["clk"] = np.interp(waves.time - 0.05, waves.time, waves.columns["clk"])
    figures, _ = sequence_figures(waves, clock, VDD)
    assert figures["dout_hold_ns"] == pytest.approx(0.57, abs=0.002)


def test_missing_access_end_is_a_fault():
    print("sequence whose precharge never restarts")
    waves, clock = sequence_waves(dip_11=0.6, fall_10=0.8)
    waves.columns["pre_b"] = np.full_like(waves.time, VDD)
    _, faults = sequence_figures(waves, clock, VDD)
    assert any("pre_b does not fall" in fault for fault in faults)


# command

def fake_kit(folder, waves_text):
    """A stand-in ngspice on PATH that writes the given waves.dat, or none."""
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    lines = ["#!/bin/sh", "echo 'Circuit: coorbit control timing run'"]
    if waves_text is not None:
        (folder / "waves.txt").write_text(waves_text)
        lines.append(f"cp {folder / 'waves.txt'} waves.dat")
    script.write_text("\n".join(lines) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(tools)


def run_command(folder, tools=None, **overrides):
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    environment = dict(
        os.environ,
        SIGNOFF_DIR=str(folder / "run"), SIGNOFF_HEADER=str(folder / "header.spice"),
        SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD="1.08", SIGNOFF_CORNER="ss",
        SIGNOFF_TEMP="0",
    )
    if tools:
        environment["PATH"] = tools + os.pathsep + environment["PATH"]
    environment.update(overrides)
    return subprocess.run(
        [sys.executable, "-m", "coorbit.ctrl_timing"], cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=120,
    )


def test_command_without_signoff_fails(tmp_path):
    print("command with SIGNOFF_HEADER unset")
    result = run_command(tmp_path, SIGNOFF_HEADER="")
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert " = " not in result.stdout


def test_command_without_waveforms_fails(tmp_path):
    print("command whose ngspice writes no waveforms")
    result = run_command(tmp_path, fake_kit(tmp_path, None))
    assert result.returncode != 0
    assert "waves.dat" in result.stderr
    assert " = " not in result.stdout


def test_command_with_garbled_waveforms_fails(tmp_path):
    print("command whose ngspice writes a garbled file")
    result = run_command(tmp_path, fake_kit(tmp_path, " time v(clk)\n 0 0\n 1e-9 x\n 2e-9 1\n"))
    assert result.returncode != 0
    assert "lacks" in result.stderr or "fields" in result.stderr
    assert " = " not in result.stdout


# column netlist

EXTRACTED = """* coorbit_cell, extracted
.subckt coorbit_cell WWL RWL WBL WBLB RBL VDDA VSS
X0 VSS qb q VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 RBL WBLB 1e-15
Cw1 RBL VSS 0.5f
Cw2 q RWL 2e-16
Cw3 WWL VSS 3.0e-16
.ends
.subckt coorbit_latch D G GB Q VDD VSS
.ends coorbit_latch
"""


def test_cell_wire_counts_each_capacitor_on_both_nets(tmp_path):
    print("bitcell wire from a small extracted cell")
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    column = ctrl_timing.column_of(str(tmp_path / "cells.spice"))
    assert column.given == {"coorbit_cell", "coorbit_latch"}
    assert column.wire["RBL"] == pytest.approx(1.5e-15)
    assert column.wire["WBLB"] == pytest.approx(1.0e-15)
    assert column.wire["RWL"] == pytest.approx(0.2e-15)
    assert column.wire["WWL"] == pytest.approx(0.3e-15)
    assert column.wire["WBL"] == 0.0


def test_deck_takes_the_given_cell_and_its_wire(tmp_path):
    print("timing deck on an extracted cell")
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    column = ctrl_timing.column_of(str(tmp_path / "cells.spice"))
    lines = ctrl_timing.deck(ctrl_timing.single({}, {}), "header.spice", "cells.spice", column).splitlines()
    includes = [line for line in lines if line.startswith(".include") and "/cells/" in line]
    assert not any("coorbit_cell.sp" in line for line in includes)
    assert len(includes) == len(ctrl_timing.CELLS) - 1
    params = next(line for line in lines if line.startswith(".param cell_"))
    assert "cell_rbl=1.500000e-15" in params and "cell_wbl=0.000000e+00" in params


def test_schematic_cell_carries_no_wire():
    print("timing deck on the schematic cell")
    column = ctrl_timing.column_of()
    assert column.given == frozenset()
    assert set(column.wire.values()) == {0.0}
    lines = ctrl_timing.deck(ctrl_timing.single({}, {}), "header.spice", "cells.spice").splitlines()
    assert sum("/cells/" in line for line in lines if line.startswith(".include")) == len(ctrl_timing.CELLS)


def test_garbled_cell_capacitor_fails(tmp_path):
    print("extracted cell with a capacitor of no value")
    (tmp_path / "cells.spice").write_text(EXTRACTED.replace("0.5f", "half"))
    with pytest.raises(TimingError, match="half"):
        ctrl_timing.column_of(str(tmp_path / "cells.spice"))
