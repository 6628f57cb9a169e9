"""Sizing sweep tests."""

import math
import os
import subprocess
import sys

import pytest

from coorbit.sweeps import (
    Record, Results, Run, Spread, SweepError, Variant, baseline, deck_text, distance, execute,
    hold_margins, load_inputs, parse_results, pick_balanced, pick_smallest, read_sizes, resize, run_all,
    spread, worst_of, write_power_uw,
)
from test_snm import inverter, write_sweep

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "sweeps")
SUPPLIES = (0.7, 0.8, 0.9, 1.0, 1.08, 1.2, 1.32)

with open(os.path.join(ROOT, "cells", "coorbit_cell.sp")) as handle:
    CELL = handle.read()
with open(os.path.join(CASES, "write.log")) as handle:
    WRITE_LOG = handle.read()

DRAWN = Variant((0.30, 0.13), (0.15, 0.30), (0.15, 0.13), (0.30, 0.13), (0.50, 0.13))


# cell variants

def test_reads_the_drawn_cell():
    print("sizes of the drawn cell")
    sizes = read_sizes(CELL)
    assert len(sizes) == 11
    assert sizes["MPL"] == (0.15, 0.30)
    assert sizes["MTR"] == (0.30, 0.13)
    assert baseline(CELL) == DRAWN


def test_resize_changes_only_the_named_devices():
    print("pull-downs resized to 0.45 um")
    text = resize(CELL, {"MNL": (0.45, 0.13), "MNR": (0.45, 0.13)})
    sizes = read_sizes(text)
    assert sizes["MNL"] == sizes["MNR"] == (0.45, 0.13)
    assert {name: size for name, size in sizes.items() if not name.startswith("MN")} == {
        name: size for name, size in read_sizes(CELL).items() if not name.startswith("MN")
    }
    assert "leaks least at ff, 70 C" in text
    assert len(text.splitlines()) == len(CELL.splitlines())


def test_resize_sets_length_too():
    print("pull-ups resized to 0.15/0.40 um")
    sizes = read_sizes(resize(CELL, {"MPL": (0.15, 0.40), "MPR": (0.15, 0.40)}))
    assert sizes["MPL"] == sizes["MPR"] == (0.15, 0.40)


def test_resize_refuses_an_unknown_device():
    print("resize of a device the cell lacks")
    with pytest.raises(SweepError, match="no device MXX"):
        resize(CELL, {"MXX": (0.2, 0.13)})


def test_duplicate_device_fails():
    print("cell with MNL twice")
    line = next(line for line in CELL.splitlines() if line.startswith("XMNL"))
    with pytest.raises(SweepError, match="MNL appears twice"):
        read_sizes(CELL + line + "\n")


def test_unequal_pair_fails():
    print("cell with MTL and MTR unequal")
    with pytest.raises(SweepError, match="differ in size"):
        baseline(resize(CELL, {"MTL": (0.15, 0.13)}))


def test_ratios():
    print("cell and pull-up ratios of the drawn cell")
    assert DRAWN.ratio("pull_down") == pytest.approx(2.0)
    assert DRAWN.ratio("pull_up") == pytest.approx(0.13 / 0.30)


def test_variant_names_differ():
    print("variant folder names")
    assert DRAWN.name == "down0.30-up0.15x0.30-access0.15-tail0.30-read0.50"
    assert DRAWN._replace(tail=(0.15, 0.13)).name != DRAWN.name


# decks and logs

def test_deck_text_selects_the_mismatch_section():
    print("deck placeholders, nominal and seeded")
    template = "t\n.lib @MODELS@\n.option seed=@SEED@\n.temp @TEMP@\nforeach level @SUPPLIES@\n"
    nominal = deck_text(Run("hold", DRAWN, "fs", 70, 0, (0.7, 1.0), "x"), template, "m.lib")
    assert ".lib m.lib mos_fs\n" in nominal
    assert "foreach level 0.7 1\n" in nominal
    assert ".temp 70\n" in nominal
    seeded = deck_text(Run("hold", DRAWN, "sf", 0, 7, (0.7,), "x"), template, "m.lib")
    assert ".lib m.lib mos_sf_mismatch\n" in seeded
    assert "seed=7\n" in seeded


def test_deck_without_placeholder_fails():
    print("deck without its supply list")
    with pytest.raises(SweepError, match="@SUPPLIES@"):
        deck_text(Run("hold", DRAWN, "tt", 27, 0, (0.7,), "x"), ".lib @MODELS@ @SEED@ @TEMP@", "m.lib")


def test_parses_a_real_log():
    print("write log of the drawn cell at tt")
    found = parse_results(WRITE_LOG, "write", SUPPLIES)
    assert found[0.7]["wbl_mv"] == pytest.approx(582.08)
    assert found[1.0]["wm_mv"] == pytest.approx(695.068)
    assert found[1.32]["wbl_state"] == 0.0


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("result vdd=1.08 wm_mv=719.824 wm_state=0\n", ""), "no wm_mv, wm_state at 1.08 V"),
        (lambda text: text.replace("wbl_mv=748.242", "wbl_mv=7x8"), "unreadable value"),
        (lambda text: text.replace("wbl_mv=748.242", "wbl_mv=nan"), "non-finite"),
        (lambda text: text + "result vdd=1.2 wbl_mv=1 wbl_state=0\n", "printed twice"),
        (lambda text: text + "result vdd=0.75 wbl_mv=1 wbl_state=0\n", "unknown supply"),
        (lambda text: text + "result vdd=0.7 snm_mv=1\n", "unknown figure"),
        (lambda text: text + "doAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
        (lambda text: text + "Error: no such vector wbl_mv\n", "ngspice reported"),
        (lambda text: text.split("result vdd=1.2")[0], "at 1.2 V"),
        (lambda text: "", "at 0.7 V"),
    ],
)
def test_garbled_log_fails(change, message):
    print(f"garbled write log: {message}")
    with pytest.raises(SweepError, match=message):
        parse_results(change(WRITE_LOG), "write", SUPPLIES)


@pytest.mark.parametrize("right_switch, zero, one", [(0.6, 475.0, 275.0), (0.4, 275.0, 475.0)])
def test_hold_margins_in_millivolts(tmp_path, right_switch, zero, one):
    print(f"hold curves with the right inverter at {right_switch} V")
    write_sweep(tmp_path / "force_q_1.dat", inverter(right_switch, 4.0, 1.0), "q")
    write_sweep(tmp_path / "force_qb_1.dat", inverter(1.0 - right_switch, 4.0, 1.0), "qb")
    snm, lobe_zero, lobe_one = hold_margins(str(tmp_path), 1.0)
    assert snm == pytest.approx(275.0, abs=0.01)
    assert (lobe_zero, lobe_one) == pytest.approx((zero, one), abs=0.01)


def test_hold_margins_without_a_curve_fail(tmp_path):
    print("hold curves with the left inverter missing")
    write_sweep(tmp_path / "force_q_0.7.dat", inverter(0.35, 4.0, 0.7), "q")
    with pytest.raises(SweepError, match="cannot read"):
        hold_margins(str(tmp_path), 0.7)


# statistics and picks

@pytest.mark.parametrize("values", [[10.0, 20.0, 30.0, 40.0], [40.0, 30.0, 20.0, 10.0]])
def test_spread_known_answer(values):
    print(f"spread of {values}")
    low = spread(values, "min")
    high = spread(values, "max")
    assert low.mean == pytest.approx(25.0)
    assert low.sigma == pytest.approx(math.sqrt(500.0 / 3.0))
    assert low.worst == 10.0
    assert high.worst == 40.0
    assert (low.count, low.failed) == (4, 0)


def test_spread_with_a_failed_sample():
    print("one sample of four failed")
    result = spread([800.0, None, 810.0, 790.0], "max")
    assert result.worst is None
    assert result.failed == 1
    assert result.mean == pytest.approx(800.0)
    assert distance(result, 930.0, "max") == -math.inf


def test_spread_with_every_sample_failed():
    print("every sample failed")
    result = spread([None, None, None], "max")
    assert result.mean is None and result.sigma is None and result.worst is None
    assert distance(result, 930.0, "max") == -math.inf


def test_spread_without_variation_fails():
    print("samples all equal")
    with pytest.raises(SweepError, match="do not vary"):
        spread([300.0, 300.0, 300.0], "min")


def test_spread_refuses_a_bad_sense():
    with pytest.raises(ValueError):
        spread([1.0, 2.0], "low")


def test_distance_signs():
    print("sigma distances on both sides of a limit")
    margin = Spread(mean=110.0, sigma=20.0, worst=80.0, count=30, failed=0)
    assert distance(margin, 50.0, "min") == pytest.approx(3.0)
    assert distance(margin, 150.0, "min") == pytest.approx(-2.0)
    level = Spread(mean=850.0, sigma=25.0, worst=900.0, count=30, failed=0)
    assert distance(level, 930.0, "max") == pytest.approx(3.2)
    assert distance(level, 800.0, "max") == pytest.approx(-2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_both_orders(order):
    print(f"worst corner, order {order}")
    values = dict(list({"ss": 875.0, "sf": 912.0, "tt": 700.0}.items())[::order])
    assert worst_of(values, "max") == "sf"
    assert worst_of(values, "min") == "tt"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_counts_a_failure_worst(order):
    print(f"worst corner with a failed corner, order {order}")
    values = dict(list({"ss": 875.0, "sf": None}.items())[::order])
    assert worst_of(values, "max") == "sf"
    assert worst_of(values, "min") == "sf"


def test_worst_of_nothing_fails():
    with pytest.raises(SweepError):
        worst_of({}, "min")


@pytest.mark.parametrize("order", [1, -1])
def test_pick_balanced_takes_the_larger_smaller_distance(order):
    print(f"balanced pick, order {order}")
    candidates = dict(list({"a": (True, [9.0, 4.0]), "b": (True, [6.0, 5.0]), "c": (True, [3.0, 12.0])}.items())[::order])
    assert pick_balanced(candidates) == "b"


def test_pick_balanced_skips_sizes_that_miss_a_limit():
    print("balanced pick with the best score missing a limit")
    candidates = {"a": (False, [9.0, 9.0]), "b": (True, [4.0, 5.0])}
    assert pick_balanced(candidates) == "b"
    assert pick_balanced({"a": (False, [9.0, 9.0])}) is None


def test_pick_balanced_keeps_the_drawn_size_within_tolerance():
    print("balanced pick near the drawn size")
    candidates = {"drawn": (True, [8.0, 5.0]), "other": (True, [6.0, 5.5])}
    assert pick_balanced(candidates, drawn="drawn") == "drawn"
    candidates = {"drawn": (True, [8.0, 3.0]), "other": (True, [6.0, 5.5])}
    assert pick_balanced(candidates, drawn="drawn") == "other"


@pytest.mark.parametrize("order", [1, -1])
def test_pick_smallest(order):
    print(f"smallest size reaching the target, order {order}")
    candidates = dict(list({0.15: (True, 2.5), 0.20: (True, 3.4), 0.30: (True, 6.0), 0.10: (False, 9.0)}.items())[::order])
    assert pick_smallest(candidates) == 0.20
    assert pick_smallest({0.15: (True, 3.1), 0.3: (False, 5.0)}) is None


def test_write_power_matches_the_budget_rate():
    print("20 fF on one bitline of every pair, each write")
    assert write_power_uw(20.0) == pytest.approx(11.52, abs=0.01)
    assert write_power_uw(10.0) == pytest.approx(5.76, abs=0.01)


def test_results_drop_a_failed_search():
    print("write search states")
    run = Run("write", DRAWN, "sf", 0, 0, (1.08,), "x")
    results = Results([
        Record(run, 1.08, "wbl_mv", 1080.0), Record(run, 1.08, "wbl_state", 3.0),
        Record(run, 1.08, "wm_mv", 790.0), Record(run, 1.08, "wm_state", 0.0),
    ])
    assert results.write_level(DRAWN, ("sf", 0), 1.08) is None
    assert results.write_level(DRAWN, ("sf", 0), 1.08, "wm_mv") == 790.0
    with pytest.raises(SweepError, match="no wbl_state"):
        results.write_level(DRAWN, ("ss", 0), 1.08)


# simulations

@pytest.fixture(scope="module")
def inputs():
    return load_inputs()


def simulate(inputs, tmp_path, deck, corner, seed, supplies, templates=None):
    cell_text, found, models, init_text = inputs
    run = Run(deck, DRAWN, *corner, seed, supplies, str(tmp_path))
    records, _ = execute(run, cell_text, templates or found, models, init_text, reuse=False)
    return {(record.supply, record.figure): record.value for record in records}


def test_hold_run_matches_the_hold_bench(inputs, tmp_path):
    print("hold SNM of the drawn cell at tt, 0.7 V and 1.08 V")
    values = simulate(inputs, tmp_path, "hold", ("tt", 27), 0, (0.7, 1.08))
    assert values[(0.7, "snm_mv")] == pytest.approx(305.27, abs=0.5)
    assert values[(1.08, "snm_mv")] == pytest.approx(441.63, abs=0.5)


def test_write_run_matches_the_write_benches(inputs, tmp_path):
    print("write-ability and write margin of the drawn cell at sf, 0 C, 1.08 V")
    values = simulate(inputs, tmp_path, "write", ("sf", 0), 0, (1.08,))
    assert values[(1.08, "wbl_mv")] == pytest.approx(782.84, abs=0.5)
    assert values[(1.08, "wm_mv")] == pytest.approx(793.12, abs=0.5)
    assert values[(1.08, "wbl_state")] == values[(1.08, "wm_state")] == 0.0


def test_mismatch_seeds_differ(inputs, tmp_path):
    print("hold SNM of two seeds at ff, 70 C, 0.7 V")
    first = simulate(inputs, tmp_path / "one", "hold", ("ff", 70), 1, (0.7,))
    second = simulate(inputs, tmp_path / "two", "hold", ("ff", 70), 2, (0.7,))
    again = simulate(inputs, tmp_path / "again", "hold", ("ff", 70), 1, (0.7,))
    assert abs(first[(0.7, "snm_mv")] - second[(0.7, "snm_mv")]) > 0.1
    assert first == again


def test_broken_deck_fails(inputs, tmp_path):
    print("hold deck sweeping a source that does not exist")
    templates = dict(inputs[1], hold=inputs[1]["hold"].replace("dc vforce_qb", "dc vnothing"))
    with pytest.raises(SweepError, match="ngspice"):
        simulate(inputs, tmp_path, "hold", ("tt", 27), 0, (0.7,), templates)


def test_script_fails_without_the_kit(tmp_path):
    print("sweep script with PDK_ROOT unset")
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run(
        [sys.executable, "-m", "coorbit.sweeps", "--quick"],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr


def test_script_fails_with_a_wrong_kit(tmp_path):
    print("sweep script with PDK_ROOT at an empty folder")
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run(
        [sys.executable, "-m", "coorbit.sweeps", "--quick"],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "is missing" in result.stderr


def test_failed_run_is_reported(inputs, tmp_path):
    print("pool of runs with one broken deck")
    cell_text, templates, models, init_text = inputs
    broken = dict(templates, hold=templates["hold"].replace("dc vforce_qb", "dc vnothing"))
    runs = [
        Run("hold", DRAWN, "tt", 27, 0, (0.7,), str(tmp_path / "broken")),
        Run("leakage", DRAWN, "ff", 70, 0, (0.7,), str(tmp_path / "good")),
    ]
    records, failures = run_all(runs, "test", (cell_text, broken, models, init_text), reuse=False)
    assert [run.deck for run, _ in failures] == ["hold"]
    assert {record.figure for record in records} == {"one_na", "zero_na", "q_one", "q_zero"}
