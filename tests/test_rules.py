# Rule script tests

import os
import random
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# Shapes that keep the other check decidable, far from the shapes under test
SPARE_METAL = [(METAL1, (-100, -100, -99, -99))]
SPARE_DEVICE = [(ACTIV, (-100, -90, -99, -89)), (ACTIV, (-98, -90, -97, -89)),
                (PSD, (-98.5, -90.5, -96.5, -88.5))]


def draw(folder, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, shape in boxes:
        if isinstance(shape, list):
            shape = db.DPolygon([db.DPoint(x, y) for x, y in shape])
        else:
            shape = db.DBox(*shape)
        cell.shapes(layout.layer(*layer)).insert(shape)
    path = str(folder / "case.gds")
    layout.write(path)
    return path


def run(*arguments, netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist:
        environment["SIGNOFF_NETLIST"] = netlist
    return subprocess.run([sys.executable, SCRIPT, *arguments],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def figures(folder, boxes):
    result = run(draw(folder, boxes))
    assert result.returncode == 0, result.stderr
    values = {}
    violations = 0
    for line in result.stdout.splitlines():
        if line.startswith("violation:"):
            assert " = " not in line
            violations += 1
            continue
        name, value = line.split(" = ")
        values[name] = float(value)
    assert values["wide_space_violations"] == violations
    return values


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)),
            (PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]


def distance(folder, boxes):
    return figures(folder, boxes + SPARE_METAL)["tie_distance_um"]


# Tie distance
@pytest.mark.parametrize("gap, answer", [(18.0, 19.0), (20.0, 21.0)])
@pytest.mark.parametrize("tie_first", [True, False])
def test_tie_beside_area(tmp_path, gap, answer, tie_first):
    area = [(ACTIV, (0, 0, 1, 1))]
    ties = tie(1 + gap, 0, 2 + gap, 1)
    measured = distance(tmp_path, ties + area if tie_first else area + ties)
    assert measured == pytest.approx(answer, abs=0.05)
    assert (measured < 20) == (answer < 20)


def mirrored(boxes):
    return [(layer, (-right, bottom, -left, top)) for layer, (left, bottom, right, top) in boxes]


@pytest.mark.parametrize("right_tie, answer", [(31, 16.0), (33, 17.0)])
@pytest.mark.parametrize("left_first", [True, False])
@pytest.mark.parametrize("mirror", [False, True])
def test_tie_middle_of_strip(tmp_path, right_tie, answer, left_first, mirror):
    left = tie(-2, 0, -1, 1)
    right = tie(right_tie, 0, right_tie + 1, 1)
    boxes = [(ACTIV, (0, 0, 30, 1))] + (left + right if left_first else right + left)
    if mirror:
        boxes = mirrored(boxes)
    assert distance(tmp_path, boxes) == pytest.approx(answer, abs=0.05)


@pytest.mark.parametrize("near_first", [True, False])
def test_tie_worst_area(tmp_path, near_first):
    near = [(ACTIV, (0, 0, 1, 1))] + tie(19, 0, 20, 1)
    far = [(ACTIV, (0, 100, 1, 101))] + tie(21, 100, 22, 101)
    boxes = near + far if near_first else far + near
    assert distance(tmp_path, boxes) == pytest.approx(21.0, abs=0.05)


def test_tie_diagonal(tmp_path):
    measured = distance(tmp_path, [(ACTIV, (0, 0, 10, 10))] + tie(20, 20, 21, 21))
    assert measured == pytest.approx(20 * 2 ** 0.5, abs=0.05)


def test_tie_not_a_box(tmp_path):
    diamond = [(20, 0.5), (21, 1.5), (22, 0.5), (21, -0.5)]
    boxes = [(ACTIV, (0, 0, 1, 1)), (ACTIV, diamond), (PSD, (19.5, -1, 22.5, 2))]
    assert distance(tmp_path, boxes) == pytest.approx((20 ** 2 + 0.5 ** 2) ** 0.5, abs=0.05)


def test_tie_ignores_well(tmp_path):
    # N+ in the N-well is a well tap, and P+ in the N-well is no substrate tie
    boxes = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (50, 0, 51, 1)), (ACTIV, (3, 0, 4, 1)),
             (PSD, (2.9, -0.1, 4.1, 1.1)), (NWELL, (2, -1, 52, 2))]
    assert distance(tmp_path, boxes + tie(-11, 0, -10, 1)) == pytest.approx(11.0, abs=0.05)


def test_no_tie_fails(tmp_path):
    result = run(draw(tmp_path, [(ACTIV, (0, 0, 1, 1))] + SPARE_METAL))
    assert result.returncode != 0
    assert "tie_distance_um" not in result.stdout
    assert "no substrate tie" in result.stderr


def test_no_area_fails(tmp_path):
    result = run(draw(tmp_path, tie(0, 0, 1, 1) + SPARE_METAL))
    assert result.returncode != 0
    assert "no N+ area" in result.stderr


# Wide-line spacing
def space(folder, wide, neighbour, neighbour_first):
    boxes = [neighbour, wide] if neighbour_first else [wide, neighbour]
    return figures(folder, boxes + SPARE_DEVICE)


def pair(layer, width, gap, side, length=5.0, neighbour_width=0.2):
    wide = (layer, (0, 0, width, length))
    if side == "right":
        neighbour = (layer, (width + gap, 0, width + gap + neighbour_width, length))
    else:
        neighbour = (layer, (-gap - neighbour_width, 0, -gap, length))
    return wide, neighbour


@pytest.mark.parametrize("layer, name, gap, count", [
    (METAL1, "metal1", 0.21, 1), (METAL1, "metal1", 0.23, 0),
    (METAL2, "metal2", 0.23, 1), (METAL2, "metal2", 0.25, 0)])
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("neighbour_first", [True, False])
def test_wide_line(tmp_path, layer, name, gap, count, side, neighbour_first):
    values = space(tmp_path, *pair(layer, 0.5, gap, side), neighbour_first)
    assert values[f"wide_space_{name}"] == count
    assert values["wide_space_violations"] == count


@pytest.mark.parametrize("layer, name, width, count", [
    (METAL1, "metal1", 0.3, 0), (METAL1, "metal1", 0.32, 1),
    (METAL2, "metal2", 0.39, 0), (METAL2, "metal2", 0.41, 1)])
def test_width_threshold(tmp_path, layer, name, width, count):
    gap = 0.21 if layer == METAL1 else 0.23
    values = space(tmp_path, *pair(layer, width, gap, "right"), False)
    assert values[f"wide_space_{name}"] == count


@pytest.mark.parametrize("run_length, count", [(1.0, 0), (1.01, 1)])
@pytest.mark.parametrize("offset", [False, True])
def test_parallel_run(tmp_path, run_length, count, offset):
    wide = (METAL1, (0, 0, 0.5, 5))
    if offset:
        neighbour = (METAL1, (0.71, 5 - run_length, 0.91, 10 - run_length))
    else:
        neighbour = (METAL1, (0.71, 2, 0.91, 2 + run_length))
    assert space(tmp_path, wide, neighbour, True)["wide_space_metal1"] == count


def test_two_wide_lines_count_once(tmp_path):
    values = space(tmp_path, *pair(METAL1, 0.5, 0.21, "right", neighbour_width=0.5), False)
    assert values["wide_space_metal1"] == 1


def test_notch(tmp_path):
    arms = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.71, 0, 1.21, 5)), (METAL1, (0, -0.5, 1.21, 0))]
    assert figures(tmp_path, arms + SPARE_DEVICE)["wide_space_metal1"] == 1


def test_hook(tmp_path):
    # A narrow finger of the wide line's own polygon runs beside it
    hook = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0, 5, 0.91, 5.2)), (METAL1, (0.71, 0, 0.91, 5.2))]
    assert figures(tmp_path, hook + SPARE_DEVICE)["wide_space_metal1"] == 1


@pytest.mark.parametrize("width, gap, count", [(11, 0.5, 1), (11, 0.61, 0), (10, 0.5, 0)])
def test_wide_tier(tmp_path, width, gap, count):
    values = space(tmp_path, *pair(METAL3, width, gap, "left", length=12), True)
    assert values["wide_space_metal3"] == count


@pytest.mark.parametrize("width, gap, length, count", [
    (6, 4.9, 60, 1), (6, 5.1, 60, 0), (5, 4.9, 60, 0), (6, 4.9, 50, 0)])
def test_topmetal2(tmp_path, width, gap, length, count):
    values = space(tmp_path, *pair(TOPMETAL2, width, gap, "right", length, 2.0), False)
    assert values["wide_space_topmetal2"] == count
    assert values["wide_space_violations"] == count


def test_no_metal_fails(tmp_path):
    result = run(draw(tmp_path, SPARE_DEVICE))
    assert result.returncode != 0
    assert "no metal" in result.stderr


# Bad input
def test_missing_file(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode != 0
    assert "no such file" in result.stderr


@pytest.mark.parametrize("content", [
    bytes(random.Random(1).getrandbits(8) for _ in range(4096)),
    b"This is a text file and no layout.\n" * 20,
    b"\x00\x06\x00\x02\x02\x58" + bytes(random.Random(2).getrandbits(8) for _ in range(512))])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run(str(path))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_top_cell(tmp_path):
    path = draw(tmp_path, SPARE_DEVICE + SPARE_METAL)
    result = run(path, "coorbit_absent")
    assert result.returncode != 0
    assert "no cell coorbit_absent" in result.stderr
    assert run(path, "top").returncode == 0


@pytest.mark.parametrize("subcircuit, passes", [("top", True), ("top_other", False)])
def test_netlist_cell(tmp_path, subcircuit, passes):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(f"* extracted\n.SUBCKT {subcircuit} vdd vss\n.ends\n")
    result = run(draw(tmp_path, SPARE_DEVICE + SPARE_METAL), netlist=str(netlist))
    assert (result.returncode == 0) == passes
