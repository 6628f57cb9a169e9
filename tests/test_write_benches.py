# Write margin and write-ability searches on a stand-in cell

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAND_IN = os.path.join(ROOT, "tests", "cases", "write", "stand_in_cell.sp")
VDD = 1.2
RESOLUTION_MV = 1000 * VDD / 1024
MISSED_MV = 1000 * (VDD + 1)
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)


def simulate(bench, tmp_path, flip_one=0.75, flip_zero=0.55, rest=0.0, lone=0.0, cell=None):
    """Run one write bench on the stand-in cell and return its exit code, figures and log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if cell is None:
        with open(STAND_IN) as handle:
            cell = handle.read()
    (tmp_path / "stand_in.sp").write_text(cell)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    parameters = f".param vdd={VDD} flip_one={flip_one} flip_zero={flip_zero} rest={rest} lone={lone}"
    deck = "\n".join([title, parameters, f".include {tmp_path / 'stand_in.sp'}", body])
    (tmp_path / "bench.sp").write_text(deck)

    print(f"{bench}: flip levels {flip_one} V and {flip_zero} V, rest {rest} V, lone {lone}")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+_mv)\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)}
    print(figures)
    return result.returncode, figures, output


def run(bench, tmp_path, **levels):
    """Run a write bench that must finish cleanly."""
    code, figures, output = simulate(bench, tmp_path, **levels)
    assert code == 0, output
    assert not ERROR.search(output), output
    return figures, output


def assert_level_above(figure, flip_v):
    # the search reports the failing end of its last bracket, printed to 1 uV
    assert flip_v * 1000 - 0.001 <= figure <= flip_v * 1000 + RESOLUTION_MV + 0.001


def assert_level_below(figure, flip_v):
    assert flip_v * 1000 - RESOLUTION_MV - 0.001 <= figure <= flip_v * 1000 + 0.001


def test_write_ability_keeps_a_harder_write_of_one(tmp_path):
    figures, _ = run("write_ability", tmp_path, flip_one=0.75, flip_zero=0.55)
    assert_level_above(figures["wbl1_mv"], 0.75)
    assert_level_above(figures["wbl0_mv"], 0.55)
    assert figures["wbl_mv"] == figures["wbl1_mv"]


def test_write_ability_keeps_a_harder_write_of_zero(tmp_path):
    figures, _ = run("write_ability", tmp_path, flip_one=0.55, flip_zero=0.75)
    assert_level_above(figures["wbl1_mv"], 0.55)
    assert_level_above(figures["wbl0_mv"], 0.75)
    assert figures["wbl_mv"] == figures["wbl0_mv"]


def test_write_margin_keeps_a_harder_write_of_one(tmp_path):
    # the low-side bitline must stay below the supply less the flip level
    figures, _ = run("write_margin", tmp_path, flip_one=0.75, flip_zero=0.55)
    assert_level_below(figures["wm1_mv"], VDD - 0.75)
    assert_level_below(figures["wm0_mv"], VDD - 0.55)
    assert figures["wm_mv"] == figures["wm1_mv"]


def test_write_margin_keeps_a_harder_write_of_zero(tmp_path):
    figures, _ = run("write_margin", tmp_path, flip_one=0.55, flip_zero=0.75)
    assert_level_below(figures["wm1_mv"], VDD - 0.55)
    assert_level_below(figures["wm0_mv"], VDD - 0.75)
    assert figures["wm_mv"] == figures["wm0_mv"]


@pytest.mark.parametrize("flip_one, flip_zero", [(100, 0.55), (0.55, 100), (100, 100)])
def test_write_ability_fails_a_write_that_never_flips(tmp_path, flip_one, flip_zero):
    figures, output = run("write_ability", tmp_path, flip_one=flip_one, flip_zero=flip_zero)
    assert figures["wbl_mv"] == pytest.approx(MISSED_MV)
    assert "at vdd does not write the cell" in output
    if flip_one < 1:
        assert_level_above(figures["wbl1_mv"], flip_one)
    if flip_zero < 1:
        assert_level_above(figures["wbl0_mv"], flip_zero)


@pytest.mark.parametrize("flip_one, flip_zero", [(100, 0.55), (0.55, 100)])
def test_write_margin_fails_a_write_that_never_flips(tmp_path, flip_one, flip_zero):
    figures, output = run("write_margin", tmp_path, flip_one=flip_one, flip_zero=flip_zero)
    assert figures["wm_mv"] == -1000
    assert "is not written even with" in output


def test_write_ability_fails_a_cell_written_by_the_wordline_alone(tmp_path):
    figures, output = run("write_ability", tmp_path, lone=2)
    assert figures["wbl1_mv"] == figures["wbl0_mv"] == figures["wbl_mv"] == pytest.approx(MISSED_MV)
    assert "the wordline alone writes the cell" in output


def test_write_margin_reports_the_supply_when_every_level_writes(tmp_path):
    figures, _ = run("write_margin", tmp_path, lone=2)
    assert figures["wm_mv"] == pytest.approx(1000 * VDD)


@pytest.mark.parametrize("bench, figure, failing", [("write_ability", "wbl_mv", MISSED_MV),
                                                    ("write_margin", "wm_mv", -1000)])
def test_a_cell_that_holds_no_state_fails(tmp_path, bench, figure, failing):
    # both nodes rest above half the supply, so no 0 is stored with the wordline off
    figures, output = run(bench, tmp_path, rest=0.9)
    assert figures[figure] == pytest.approx(failing)
    assert "has no stored 0 with the wordline off" in output


@pytest.mark.parametrize("bench, figure, failing", [("write_ability", "wbl_mv", MISSED_MV),
                                                    ("write_margin", "wm_mv", -1000)])
def test_a_cell_without_its_storage_node_names_fails(tmp_path, bench, figure, failing):
    # the sources then force nodes that nothing else reaches
    with open(STAND_IN) as handle:
        cell = handle.read()
    cell = re.sub(r"\bQB\b", "RIGHT", re.sub(r"\bQ\b", "LEFT", cell))
    figures, _ = run(bench, tmp_path, cell=cell)
    assert figures[figure] == pytest.approx(failing)


@pytest.mark.parametrize("bench", ["write_ability", "write_margin"])
def test_a_missing_cell_stops_the_run(tmp_path, bench):
    code, figures, output = simulate(bench, tmp_path, cell="* no cell here\n")
    assert code != 0 or ERROR.search(output)
