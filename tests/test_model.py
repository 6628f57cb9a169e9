"""Access and bit-failure model tests."""

import math
import os

import pytest

from coorbit import model, model_bench
from coorbit.model import Margin, ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")


def margin(name="hold_snm", mean=100.0, spread=10.0, supply=0.7, nominal=None):
    """A margin whose 30 samples have the given mean and a sample sigma of spread."""
    # +-spread alternately, scaled so that the sample sigma (n - 1) is exactly spread
    scale = spread * math.sqrt(29.0 / 30.0)
    values = [mean + (scale if index % 2 else -scale) for index in range(30)]
    return Margin(name, {supply: values}, nominal or {0.3: mean - 100.0, 0.7: mean})


# access equation

def test_bitline_delay_known_answer():
    # 20 fF x 400 mV / 40 uA = 200 ps
    assert model.bitline_delay_ns(20.0, 400.0, 40.0) == pytest.approx(0.2, rel=1e-9)


def test_bitline_delay_follows_capacitance_and_swing():
    base = model.bitline_delay_ns(20.0, 400.0, 40.0)
    assert model.bitline_delay_ns(40.0, 400.0, 40.0) == pytest.approx(2 * base)
    assert model.bitline_delay_ns(20.0, 800.0, 40.0) == pytest.approx(2 * base)
    assert model.bitline_delay_ns(20.0, 400.0, 80.0) == pytest.approx(base / 2)


def test_access_is_the_sum_of_its_terms():
    assert model.access_ns(0.5, 0.1, 0.2, 0.3) == pytest.approx(1.1)
    assert model.access_ns(1.0, 0.2, 0.4, 0.6) == pytest.approx(2 * model.access_ns(0.5, 0.1, 0.2, 0.3))


def test_the_model_holds_no_figure_of_its_own():
    # every delay and current comes from the run, so the module keeps no float constant
    floats = {name: value for name, value in vars(model).items()
              if isinstance(value, float) and not name.startswith("_")}
    assert floats == {}
    for name in ("T_P_TT_NS", "I_READ_TT_UA", "VDD_TT", "periphery_delay_ns", "fitted_periphery_ns"):
        assert not hasattr(model, name)


# wordline rise term: a cell current that follows the wordline linearly above 0.6 V

LINEAR_VOLTS = [0.0, 0.6, 1.2]
LINEAR_UA = [0.0, 0.0, 60.0]


def ramp(start_ns, rise_ns, supply=1.2, stop_ns=5.0, points=2001):
    times = [stop_ns * index / (points - 1) for index in range(points)]
    volts = [supply * min(1.0, max(0.0, (time - start_ns) / rise_ns)) for time in times]
    return times, volts


def test_wordline_rise_of_a_ramp_known_answer():
    # RWL ramps over 1 ns from 1 ns, so t50 is 1.5 ns. The current ratio is 2t - 1 for t in
    # [0.5, 1] of the ramp, so the charge lost after t50 is the integral of 2 - 2t, 0.25 ns.
    times, volts = ramp(1.0, 1.0)
    assert model.wordline_rise_ns(times, volts, 1.2, LINEAR_VOLTS, LINEAR_UA) == pytest.approx(0.25, abs=1e-3)


def test_wordline_rise_scales_with_the_edge_and_vanishes_for_a_step():
    slow = model.wordline_rise_ns(*ramp(1.0, 2.0), 1.2, LINEAR_VOLTS, LINEAR_UA)
    fast = model.wordline_rise_ns(*ramp(1.0, 1.0), 1.2, LINEAR_VOLTS, LINEAR_UA)
    assert slow == pytest.approx(2 * fast, rel=1e-2)
    step = model.wordline_rise_ns(*ramp(1.0, 0.0025), 1.2, LINEAR_VOLTS, LINEAR_UA)
    assert abs(step) < 2e-3


def test_current_below_half_supply_shortens_the_rise_term():
    # a cell that conducts from 0 V gains charge before t50, which counts against the term
    early = model.wordline_rise_ns(*ramp(1.0, 1.0), 1.2, [0.0, 0.6, 1.2], [0.0, 30.0, 60.0])
    assert early == pytest.approx(0.0, abs=1e-3)


def test_wordline_rise_refuses_an_unsettled_or_garbled_wordline():
    times, volts = ramp(1.0, 1.0, stop_ns=1.8)
    with pytest.raises(ModelError, match="settled"):
        model.wordline_rise_ns(times, volts, 1.2, LINEAR_VOLTS, LINEAR_UA)
    times, volts = ramp(1.0, 1.0)
    with pytest.raises(ModelError, match="never rises"):
        model.wordline_rise_ns(times, [0.1 * value for value in volts], 1.2, LINEAR_VOLTS, LINEAR_UA)
    with pytest.raises(ModelError, match="do not rise"):
        model.wordline_rise_ns(times[::-1], volts, 1.2, LINEAR_VOLTS, LINEAR_UA)
    with pytest.raises(ModelError, match="span"):
        model.wordline_rise_ns(times, volts, 1.2, [0.0, 0.6, 1.0], [0.0, 0.0, 50.0])
    with pytest.raises(ModelError, match="holds"):
        model.wordline_rise_ns(times, volts[:-1], 1.2, LINEAR_VOLTS, LINEAR_UA)


def test_crossing_is_on_the_rising_edge():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    volts = [1.2, 0.0, 0.0, 1.2, 1.2]
    assert model.crossing_ns(times, volts, 0.6) == pytest.approx(2.5)


@pytest.mark.parametrize("arguments", [(0.0, 400.0, 40.0), (20.0, -1.0, 40.0), (20.0, 400.0, 0.0)])
def test_bitline_delay_refuses_nonpositive_parameters(arguments):
    with pytest.raises(ModelError):
        model.bitline_delay_ns(*arguments)


def test_error_is_a_size_in_both_directions():
    assert model.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model.error_pct(1.0, 2.0) == pytest.approx(50.0)
    with pytest.raises(ModelError):
        model.error_pct(1.0, 0.0)


# normal tail

@pytest.mark.parametrize("x, expected", [(0.0, 0.5), (-1.0, 0.15865525), (-3.0, 1.3498980e-3),
                                         (-4.753424, 1.0e-6), (2.0, 0.97724987)])
def test_phi_known_values(x, expected):
    assert model.phi(x) == pytest.approx(expected, rel=1e-5)


def test_log10_phi_far_tail():
    # Phi(-40) = 3.655893e-350
    assert model.log10_phi(-40.0) == pytest.approx(math.log10(3.655893) - 350, abs=1e-4)


def test_log10_phi_is_continuous_where_the_series_takes_over():
    assert model.log10_phi(-30.0 - 1e-9) == pytest.approx(model.log10_phi(-30.0 + 1e-9), abs=1e-6)


def test_format_probability_below_a_double():
    assert model.format_probability(math.log10(3.655893) - 350) == "3.66e-350"
    assert model.format_probability(-6.0) == "1.00e-06"
    assert model.format_probability(math.log10(9.999e-7)) == "1.00e-06"


# margins

def test_margin_mean_and_sigma():
    hold = margin(mean=100.0, spread=10.0)
    assert hold.mu(0.7) == pytest.approx(100.0)
    assert hold.sigma(0.7) == pytest.approx(10.0)
    assert hold.sigma(0.3) == pytest.approx(10.0)


def test_margin_failure_sign():
    # 10 sigma of margin fails about 7.6e-24 of cells, a negative mean more than half
    assert margin(mean=100.0, spread=10.0).failure(0.7) == pytest.approx(7.6199e-24, rel=1e-3)
    assert margin(mean=-20.0, spread=10.0, nominal={0.3: -120.0, 0.7: -20.0}).failure(0.7) > 0.5


def test_thirty_equal_samples_fail():
    with pytest.raises(ModelError, match="sigma is 0"):
        Margin("hold_snm", {0.7: [250.0] * 30}, {0.3: 100.0, 0.7: 250.0})


def test_one_sample_fails():
    with pytest.raises(ModelError):
        Margin("hold_snm", {0.7: [250.0]}, {0.3: 100.0, 0.7: 250.0})


def test_margin_mean_moves_with_the_nominal_curve():
    hold = Margin("hold_snm", {0.7: [170.0, 190.0] * 15}, {0.5: 100.0, 0.7: 200.0})
    assert hold.mu(0.7) == pytest.approx(180.0)
    assert hold.mu(0.5) == pytest.approx(80.0)
    assert hold.mu(0.6) == pytest.approx(130.0)
    with pytest.raises(ModelError):
        hold.mu(0.8)


def test_samples_outside_the_curve_fail():
    with pytest.raises(ModelError):
        Margin("hold_snm", {0.8: [170.0, 190.0] * 15}, {0.5: 100.0, 0.7: 200.0})


def test_two_sampled_supplies_interpolate_offset_and_sigma():
    # nominal 100 and 200 mV; samples 10 mV low with sigma 4 at 0.3 V, 20 mV low with sigma 8 at 0.7 V
    low = [90.0 + (4.0 if index % 2 else -4.0) * math.sqrt(29.0 / 30.0) for index in range(30)]
    high = [180.0 + (8.0 if index % 2 else -8.0) * math.sqrt(29.0 / 30.0) for index in range(30)]
    hold = Margin("hold_snm", {0.7: high, 0.3: low}, {0.2: 50.0, 0.3: 100.0, 0.7: 200.0})
    assert hold.mu(0.3) == pytest.approx(90.0)
    assert hold.mu(0.5) == pytest.approx(150.0 - 15.0)
    assert hold.sigma(0.5) == pytest.approx(6.0)
    assert hold.mu(0.2) == pytest.approx(40.0)
    assert hold.sigma(0.2) == pytest.approx(4.0)


def test_dominant_margin_in_both_orders():
    weak = margin("write", mean=40.0, spread=10.0, supply=1.08, nominal={0.9: 0.0, 1.2: 40.0})
    strong = margin("read_snm", mean=400.0, spread=10.0, supply=1.08, nominal={0.9: 300.0, 1.2: 400.0})
    supplies = {"write": 1.08, "read_snm": 1.08}
    # nominal curves end at 1.2 V, so judge both at 1.08 V by moving the samples' supply
    assert model.dominant_margin([weak, strong], supplies).name == "write"
    assert model.dominant_margin([strong, weak], supplies).name == "write"


def test_bit_failure_is_the_sum_of_terms():
    first = margin("read_snm", mean=30.0, spread=10.0, supply=1.0, nominal={0.9: 20.0, 1.2: 50.0})
    second = margin("write", mean=20.0, spread=10.0, supply=1.0, nominal={0.9: 10.0, 1.2: 40.0})
    supplies = {"read_snm": 1.0, "write": 1.0}
    expected = model.phi(-3.0) + model.phi(-2.0)
    assert 10.0 ** model.bit_failure_log10([first, second], supplies) == pytest.approx(expected, rel=1e-6)
    assert 10.0 ** model.bit_failure_log10([second, first], supplies) == pytest.approx(expected, rel=1e-6)


def test_supply_for_failure_known_answer():
    # mean 1 mV per 10 mV of supply above 0.3 V, sigma 10 mV: 1e-6 at mu = 47.53 mV, 0.7753 V
    hold = margin(mean=40.0, spread=10.0, supply=0.7, nominal={0.3: 0.0, 0.7: 40.0, 1.0: 70.0})
    assert model.supply_for_failure(hold, 1e-6, 0.3, 1.0) == pytest.approx(0.77534, abs=1e-4)
    assert model.supply_for_failure(hold, 1e-6, 0.3, 0.7) is None


# bench parsing

def test_parse_figures_reads_each_name_once():
    log = "model: start\naccess_ns = 1.25e+00\nerrors = 0.0000000000e+00\n"
    assert model_bench.parse_figures(log, ["access_ns", "errors"]) == {"access_ns": 1.25, "errors": 0.0}


@pytest.mark.parametrize("log", ["access_ns = 1.25\naccess_ns = 1.30\n", "access_ns = nan\n",
                                 "access_ns = fast\n", "other = 1\n", ""])
def test_parse_figures_refuses_missing_garbled_or_repeated(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_figures(log, ["access_ns"])


def test_harmonic_current_constant_and_linear():
    volts = [0.8 + 0.01 * step for step in range(41)]
    assert model_bench.harmonic_current(volts, [5e-5] * 41, 1.2, 0.8) == pytest.approx(5e-5)

    # I = 100 uA x V: the charge time over [0.8, 1.2] V is C ln(1.5) / 100 uA
    current = [1e-4 * v for v in volts]
    expected = 0.4 * 1e-4 / math.log(1.5)
    assert model_bench.harmonic_current(volts, current, 1.2, 0.8) == pytest.approx(expected, rel=1e-3)


def test_harmonic_current_refuses_a_reversed_current():
    volts = [0.8 + 0.01 * step for step in range(41)]
    with pytest.raises(model_bench.BenchError):
        model_bench.harmonic_current(volts, [-5e-5] * 41, 1.2, 0.8)


def test_falling_crossing_known_answer():
    # the inverter output rises from 0 at 0.8 V to the supply at 0.7 V as the input is swept down
    inputs = [1.2 - 0.05 * step for step in range(25)]
    outputs = [min(1.2, max(0.0, (0.8 - v) / 0.1 * 1.2)) for v in inputs]
    assert model_bench.falling_crossing(inputs, outputs, 0.6) == pytest.approx(0.75, abs=1e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.falling_crossing(inputs, [1.2] * 25, 0.6)


def test_read_columns_refuses_garbled_files():
    good = os.path.join(CASES, "sweep_good.dat")
    data = model_bench.read_columns(good, ["v(rbl)", "current"])
    assert data["current"][0] == pytest.approx(6.5e-5)
    for name in ("sweep_short_row.dat", "sweep_text.dat", "sweep_no_column.dat"):
        with pytest.raises(model_bench.BenchError):
            model_bench.read_columns(os.path.join(CASES, name), ["v(rbl)", "current"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(os.path.join(CASES, "missing.dat"), ["v(rbl)", "current"])


HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.option seed=1 method=gear
.temp 27
.param vdd=1.2
.param vret=0.7
"""


def test_header_loads_mismatch_and_seed():
    text = model_bench.header(HEADER, 0.7, seed=17, mismatch=True)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerMOShv.lib mos_tt\n" in text
    assert "seed=17 " in text
    assert ".param vdd=0.7\n" in text
    assert model_bench.header(HEADER, 1.2).count("mismatch") == 0


def test_header_without_its_lines_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.header(HEADER.replace(".param vdd=1.2\n", ""), 0.7)
    with pytest.raises(model_bench.BenchError):
        model_bench.header(HEADER.replace("seed=1 ", ""), 0.7, seed=3)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    runner = model_bench.Runner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                                 "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")})
    with pytest.raises(model_bench.BenchError, match="not installed"):
        runner.run("probe", "* empty", 1.2)


def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)


def runner_in(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return model_bench.Runner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")})


def test_a_stopped_background_run_ends_at_once(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "sleep 60\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    runner = runner_in(tmp_path)
    job = runner.start("slow", "* empty", 1.2)
    runner.stop(job)
    assert job["process"].returncode is not None


@pytest.mark.parametrize("script, message", [("echo 'Error: unknown subckt'\n", "unknown subckt"),
                                             ("echo 'doAnalyses: TRAN:  Timestep too small'\n", "Timestep"),
                                             ("exit 3\n", "exited with 3")])
def test_an_ngspice_failure_fails_the_run(tmp_path, monkeypatch, script, message):
    fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(model_bench.BenchError, match=message):
        runner_in(tmp_path).run("probe", "* empty", 1.2)


def test_a_clean_run_returns_its_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo 'errors = 0.0000000000e+00'\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    assert "errors = 0" in runner_in(tmp_path).run("probe", "* empty", 1.2)


def test_a_singular_matrix_resolved_by_gmin_stepping_passes():
    print("operating point warning followed by completed gmin stepping")
    log = ("Warning: singular matrix:  check node xdut.xarray.xc7_15_q\n\n"
           "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "errors = 0.0000000000e+00\n")
    assert model_bench.ngspice_failure(log) is None


@pytest.mark.parametrize("log, found", [
    ("Warning: singular matrix:  check node q\nerrors = 0\n", "singular matrix"),
    ("Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node q\n", "singular matrix"),
    ("Warning: singular matrix:  check node q\nNote: Dynamic gmin stepping completed\n"
     "doAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
    ("Error: singular matrix\nNote: Dynamic gmin stepping completed\n", "Error: singular matrix"),
])
def test_an_unresolved_singular_matrix_fails(log, found):
    print(f"log ending in {log.splitlines()[-1]!r}")
    assert found in model_bench.ngspice_failure(log)


def test_a_singular_matrix_fails_a_run_without_stepping(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo 'Warning: singular matrix:  check node q'\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(model_bench.BenchError, match="singular matrix"):
        runner_in(tmp_path).run("probe", "* empty", 1.2)



NETLIST = """* cells
.subckt coorbit_cell A B
m1 A B 0 0 n
.ends coorbit_cell

.subckt coorbit_array A0 A1
x0 A0 A1 coorbit_cell
.ends coorbit_array

.subckt coorbit_sense A B
m2 A B 0 0 n
.ends coorbit_sense
"""


def test_without_subcircuit_drops_only_that_definition():
    text = model_bench.without_subcircuit(NETLIST, "coorbit_array")
    assert ".subckt coorbit_array" not in text and "x0 A0 A1" not in text
    assert ".subckt coorbit_cell A B" in text and ".ends coorbit_cell" in text
    assert ".subckt coorbit_sense A B" in text and ".ends coorbit_sense" in text


@pytest.mark.parametrize("netlist", ["* no cells\n", NETLIST + NETLIST])
def test_without_subcircuit_refuses_a_missing_or_repeated_definition(netlist):
    with pytest.raises(model_bench.BenchError, match="coorbit_array"):
        model_bench.without_subcircuit(netlist, "coorbit_array")


def test_only_the_decks_that_place_the_array_include_it(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "true\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    runner = runner_in(tmp_path)
    (tmp_path / "cells.spice").write_text(NETLIST)
    runner.leave_out_array()
    runner.run("small", "* empty", 1.2)
    runner.run("large", "* empty", 1.2, array=True)
    small = (tmp_path / "small.sp").read_text()
    large = (tmp_path / "large.sp").read_text()
    assert f".include {tmp_path / 'cells_without_array.spice'}" in small
    assert f".include {tmp_path / 'cells.spice'}" in large
    assert ".subckt coorbit_array" not in (tmp_path / "cells_without_array.spice").read_text()


# block runs of the access terms

def test_block_decks_take_their_parameters():
    deck = model_bench.block_deck("sense_out", rbl_slope=2.5e9, rbl_trip=0.7)
    assert ".param rbl_slope=2.5e+09" in deck and ".param rbl_trip=0.7" in deck
    assert "slope_not_given" not in deck and "trip_not_given" not in deck
    assert "$ROOT" not in model_bench.block_deck("row")


def test_a_block_deck_without_its_parameter_fails():
    with pytest.raises(model_bench.BenchError, match="wire parameter"):
        model_bench.block_deck("row", wire=1.0)


def test_the_output_deck_has_no_slope_of_its_own():
    # a run that forgot to set the slope must fail in ngspice, not take an old figure
    with open(os.path.join(ROOT, "benches", "model", "sense_out.sp")) as handle:
        text = handle.read()
    assert ".param rbl_slope=slope_not_given" in text
    assert ".param rbl_trip=trip_not_given" in text


def row_data(path, rise_start_ns=5.3, points=400):
    """A wrdata file of the row deck: the clock at 5 ns and RWL rising over 0.2 ns."""
    lines = [" time v(clk) v(rwl1)"]
    for index in range(points):
        time = 9e-9 * index / (points - 1)
        clock = 1.2 * min(1.0, max(0.0, (time - 4.9e-9) / 0.2e-9))
        rwl = 1.2 * min(1.0, max(0.0, (time - rise_start_ns * 1e-9) / 0.2e-9))
        if time > 8e-9:
            rwl = 0.0
        lines.append(f" {time:.6e} {clock:.6e} {rwl:.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_row_timing_keeps_the_wordline_from_the_edge_to_its_peak(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo 'row_ns = 0.4'\necho 'other_rwl_mv = 0.2'\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    row_data(tmp_path / "row_1200.dat")
    row, times, volts = model_bench.row_timing(runner_in(tmp_path), "row_1200", 1.2)
    assert row == pytest.approx(0.4)
    assert times[0] >= 5.0 and times[0] < 5.05
    assert volts[-1] == pytest.approx(1.2) and times[-1] < 8.0
    assert max(volts) == volts[-1]


@pytest.mark.parametrize("script, message", [
    ("echo 'row_ns = 0.4'\necho 'other_rwl_mv = 700'\n", "unselected"),
    ("echo 'row_ns = -0.1'\necho 'other_rwl_mv = 0.2'\n", "outside"),
    ("echo 'row_ns = 0.4'\n", "other_rwl_mv"),
])
def test_row_timing_refuses_a_wrong_row(tmp_path, monkeypatch, script, message):
    fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    row_data(tmp_path / "row_1200.dat")
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.row_timing(runner_in(tmp_path), "row_1200", 1.2)


def test_row_timing_without_its_waveform_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo 'row_ns = 0.4'\necho 'other_rwl_mv = 0.2'\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(model_bench.BenchError, match="cannot read"):
        model_bench.row_timing(runner_in(tmp_path), "row_1200", 1.2)


@pytest.mark.parametrize("script, message", [("echo 'out_ns = -1e-09'\n", "outside"),
                                             ("echo 'out_ns = slow'\n", "out_ns"), ("true\n", "out_ns")])
def test_output_delay_refuses_a_missing_or_wrong_figure(tmp_path, monkeypatch, script, message):
    fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.output_delay_ns(runner_in(tmp_path), "sense_out", 1.2, 2.8, 480.0)


def test_output_deck_gets_the_slope_and_trip_of_the_read(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo 'out_ns = 0.3'\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    # 66 uA into 23 fF is 2.87 V/ns, and the trip lies 480 mV below the 1.2 V supply
    assert model_bench.output_delay_ns(runner_in(tmp_path), "sense_out", 1.2, 66.0 / 23.0, 480.0) == 0.3
    deck = (tmp_path / "sense_out.sp").read_text()
    assert ".param rbl_slope=2.86957e+09" in deck
    assert ".param rbl_trip=0.72" in deck


def test_bitline_capacitance_is_the_step_charge_over_the_step(tmp_path, monkeypatch):
    # 11.2 fC over a 480 mV step is 23.33 fF
    fake_ngspice(tmp_path, "echo 'charge_fc = 1.12e+01'\necho 'settled = 0.72'\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    assert model_bench.bitline_capacitance_ff(runner_in(tmp_path), 1.2, 480.0) == pytest.approx(23.333, abs=1e-3)
    deck = (tmp_path / "bitline.sp").read_text()
    assert "fmeter 0 meter vstep 1" in deck and "cmeter meter 0 1p" in deck


def test_bitline_capacitance_refuses_a_step_that_did_not_settle(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo 'charge_fc = 1.12e+01'\necho 'settled = 0.9'\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(model_bench.BenchError, match="settled"):
        model_bench.bitline_capacitance_ff(runner_in(tmp_path), 1.2, 480.0)
