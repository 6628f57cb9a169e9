# Generated netlists and benches against their generators

import os
import re

import gen_benches
import gen_netlists

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def committed(*parts):
    with open(os.path.join(ROOT, *parts)) as handle:
        return handle.read()


def test_committed_netlists_are_the_generated_ones():
    for name, build in gen_netlists.NETLISTS.items():
        assert committed("cells", name) == build(), f"cells/{name} differs from its generator"


def test_committed_benches_are_the_generated_ones():
    for build in gen_benches.BENCHES:
        bench = build()
        assert committed("benches", f"{bench.name}.sp") == bench.deck(), f"benches/{bench.name}.sp differs"


def test_array_places_every_cell_once():
    text = gen_netlists.array_netlist()
    cells = re.findall(r"^XC(\d+)_(\d+) WWL(\d+) RWL(\d+) WBL(\d+) WBLB(\d+) RBL(\d+) VDDA VSS coorbit_cell$",
                       text, re.MULTILINE)
    assert len(cells) == 256
    assert {(int(row), int(column)) for row, column, *_ in cells} == {
        (row, column) for row in range(16) for column in range(16)}
    for row, column, wwl, rwl, wbl, wblb, rbl in cells:
        assert row == wwl == rwl
        assert column == wbl == wblb == rbl


def test_no_subcircuit_multiplier():
    for name, build in gen_netlists.NETLISTS.items():
        assert not re.search(r"\bm\s*=", build(), re.IGNORECASE), name


def test_macro_repeats_each_column_block_sixteen_times():
    text = gen_netlists.macro_netlist()
    for block in ("coorbit_wdrv", "coorbit_precharge", "coorbit_sense"):
        assert len(re.findall(rf" {block}$", text, re.MULTILINE)) == 16, block
    for column in range(16):
        assert f"XSENSE{column} RBL{column} LAT DOUT{column} VDD VSS coorbit_sense" in text
