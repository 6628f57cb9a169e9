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


def test_periphery_delay_scales_as_supply_over_current():
    at_tt = model.periphery_delay_ns(model.VDD_TT, model.I_READ_TT_UA)
    assert at_tt == pytest.approx(model.T_P_TT_NS)
    assert model.periphery_delay_ns(model.VDD_TT, model.I_READ_TT_UA / 2) == pytest.approx(2 * at_tt)
    assert model.periphery_delay_ns(model.VDD_TT / 2, model.I_READ_TT_UA) == pytest.approx(at_tt / 2)


def test_access_is_the_sum_of_both_delays():
    expected = model.T_P_TT_NS + 20.0 * 400.0 / model.I_READ_TT_UA / 1000.0
    assert model.access_ns(model.VDD_TT, 20.0, 400.0, model.I_READ_TT_UA) == pytest.approx(expected)


def test_fitted_periphery_undoes_the_equation():
    access = model.access_ns(model.VDD_TT, 23.0, 480.0, model.I_READ_TT_UA)
    assert model.fitted_periphery_ns(access, 23.0, 480.0, model.I_READ_TT_UA) == pytest.approx(model.T_P_TT_NS)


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
