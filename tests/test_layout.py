# Drawn bitcell and array

import ast
import os
import re
import subprocess

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "coorbit_array.py")
CELL_PORTS = {"WWL", "RWL", "WBL", "WBLB", "RBL", "VDDA", "VSS"}
PIN_LAYERS = ((8, 2), (10, 2), (30, 2))


def script_sizes():
    with open(SCRIPT) as handle:
        tree = ast.parse(handle.read())
    for node in tree.body:
        if isinstance(node, ast.Assign) and node.targets[0].id == "SIZES":
            return ast.literal_eval(node.value)
    raise AssertionError("no SIZES table in the layout script")


def schematic_sizes():
    with open(os.path.join(ROOT, "cells", "coorbit_cell.sp")) as handle:
        text = handle.read()
    devices = re.findall(r"^X(M\w+) .* w=([\d.]+)u l=([\d.]+)u", text, re.MULTILINE)
    return {name: (float(width), float(length)) for name, width, length in devices}


def texts(layout, cell, layers):
    found = []
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append(shape.text_string)
    return found


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; the layout needs the ihp-sg13g2 kit's PCells")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout")
    if not os.path.isdir(path):
        pytest.fail(f"PDK_ROOT ({root}) holds no ihp-sg13g2 KLayout set-up")
    return path


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    environment = dict(os.environ, KLAYOUT_PATH=kit_path())
    print("test_layout: running the layout script")
    run = subprocess.run(["klayout", "-zz", "-r", SCRIPT, "-rd", f"out={folder}"], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    loaded = {}
    for name in ("coorbit_cell", "coorbit_array"):
        path = folder / f"{name}.gds"
        assert path.is_file(), f"{path} was not written"
        layout = db.Layout()
        layout.read(str(path))
        loaded[name] = layout
    return loaded


def test_sizes_are_the_schematic_ones():
    sizes = script_sizes()
    assert sizes == schematic_sizes()
    assert len(sizes) == 11
    assert sizes["MRA"] == (0.5, 0.13) and sizes["MPL"] == (0.15, 0.3)


def test_cell_holds_its_devices_taps_and_labels(layouts):
    layout = layouts["coorbit_cell"]
    top = layout.top_cell()
    assert top.name == "coorbit_cell"
    kinds = [layout.cell(instance.cell_index).name.split("$")[0] for instance in top.each_inst()]
    assert sorted(kinds) == sorted(["nmos"] * 9 + ["pmos"] * 2 + ["ptap1", "ntap1"])
    assert sorted(texts(layout, top, PIN_LAYERS)) == sorted(CELL_PORTS)
    assert sorted(texts(layout, top, [(8, 25)])) == ["Q", "QB"]


def placements(layout):
    found = []
    for instance in layout.top_cell().each_inst():
        assert layout.cell(instance.cell_index).name == "coorbit_cell"
        origin = instance.dcplx_trans.disp
        for step_a in range(instance.na):
            for step_b in range(instance.nb):
                place = origin + instance.da * step_a + instance.db * step_b
                found.append((round(place.x, 3), round(place.y, 3), instance.dcplx_trans.is_mirror()))
    return found


def test_array_steps_sixteen_by_sixteen_mirrored_rows(layouts):
    found = placements(layouts["coorbit_array"])
    assert len(set(found)) == len(found) == 256
    assert sorted({x for x, _, _ in found}) == [4.0 * column for column in range(16)]
    upright = sorted({y for _, y, mirror in found if not mirror})
    flipped = sorted({y for _, y, mirror in found if mirror})
    assert len(upright) == len(flipped) == 8
    height = upright[1] / 2
    assert 4.0 < height < 5.0
    assert upright == pytest.approx([2 * height * pair for pair in range(8)])
    assert flipped == pytest.approx([2 * height * (pair + 1) for pair in range(8)])


def test_array_labels_every_port_once(layouts):
    layout = layouts["coorbit_array"]
    labels = texts(layout, layout.top_cell(), PIN_LAYERS)
    expected = ["VDDA", "VSS"] + [f"{name}{index}" for name in ("WWL", "RWL", "WBL", "WBLB", "RBL")
                                  for index in range(16)]
    assert sorted(labels) == sorted(expected)


def test_cell_stays_near_its_pitch(layouts):
    found = placements(layouts["coorbit_array"])
    height = sorted({y for _, y, mirror in found if not mirror})[1] / 2
    cell = layouts["coorbit_cell"].top_cell().dbbox()
    array = layouts["coorbit_array"].top_cell().dbbox()
    assert 4.0 < cell.width() < 4.4
    assert height < cell.height() < height + 1.0
    assert array.height() == pytest.approx(16 * height, abs=0.5)


def test_storage_devices_mirror_about_the_centre_line(layouts):
    layout = layouts["coorbit_cell"]
    top = layout.top_cell()
    wwl = next(shape.text for shape in top.shapes(layout.find_layer(30, 2)).each()
               if shape.is_text() and shape.text_string == "WWL")
    active = db.Region(top.begin_shapes_rec(layout.find_layer(1, 0))).merged()
    upper = active & db.Region(db.DBox(-1, wwl.y * layout.dbu, 5, 10).to_itype(layout.dbu))
    lower = active - upper
    mirror = db.Trans(db.Trans.M90, int(round(4.0 / layout.dbu)), 0)
    assert upper.count() >= 2
    assert (upper ^ upper.transformed(mirror)).is_empty()
    assert not (lower ^ lower.transformed(mirror)).is_empty()


def make_layout(**variables):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    environment.update(variables)
    return subprocess.run(["make", "-s", "-C", ROOT, "layout"], env=environment, capture_output=True,
                          text=True, timeout=60)


def test_make_layout_without_pdk_root_fails():
    print("make layout with PDK_ROOT unset")
    result = make_layout()
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_make_layout_without_kit_fails(tmp_path):
    print("make layout with PDK_ROOT at an empty folder")
    result = make_layout(PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert f"PDK_ROOT ({tmp_path / 'nokit'}) holds no ihp-sg13g2 kit" in result.stderr
