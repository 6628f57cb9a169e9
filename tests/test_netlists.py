# Generated netlists and benches against their generators

import os
import re
import shutil
import subprocess

import pytest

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


# periphery wire

WIRED_NETS = (["LAT", "RDEN", "PRE_B", "WREN"] + [f"DQ{bit}" for bit in range(16)]
              + [f"AQ{bit}" for bit in range(4)] + [f"P0_{line}" for line in range(4)]
              + [f"P1_{line}" for line in range(4)] + ["CK", "CKB", "DEN", "DENB"])
CELL_FILES = {"ctrl": "coorbit_ctrl.sp", "decoder": "coorbit_decoder.sp"}
NUMBER = r"[0-9]+(?:\.[0-9]+)?"


def spice_statements(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    statements = []
    for line in text.splitlines():
        line = line.split(" $ ")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return statements


def instance_parameters(statement):
    return dict(re.findall(r"(\w+)=(\S+)", statement))


def expected_parameters(block):
    return {gen_netlists.wire_parameter(net): f"{gen_netlists.wire_ff(segments):.2f}f"
            for net, owner, _, _, segments in gen_netlists.WIRES if owner == block}


def test_wire_table_covers_every_crossing_net_once():
    nets = [net for net, *_ in gen_netlists.WIRES]
    assert sorted(nets) == sorted(WIRED_NETS)


def test_wire_known_answers():
    # RDEN runs from 4 um below the array to the middle of row 15 on Metal2
    wires = {net: segments for net, _, _, _, segments in gen_netlists.WIRES}
    assert gen_netlists.wire_ff(wires["RDEN"]) == pytest.approx((4 + 15.5 * 4.435) * 14.78 / 70.96)
    assert gen_netlists.wire_ff(wires["PRE_B"]) == pytest.approx(64.0 * 19.99 / 64.0)
    assert gen_netlists.wire_ff(wires["P1_0"]) == pytest.approx((4 + 3.5 * 4.435) * 14.78 / 70.96)
    # each DIN latch sits in its own column slice, and DEN crosses the slices as PRE_B does
    assert gen_netlists.wire_ff(wires["DQ15"]) == pytest.approx(6.0 * 14.78 / 70.96)
    assert gen_netlists.wire_ff(wires["DQ0"]) == pytest.approx(gen_netlists.wire_ff(wires["DQ15"]))
    assert gen_netlists.wire_ff(wires["DEN"]) == pytest.approx(gen_netlists.wire_ff(wires["PRE_B"]))


def test_macro_nets_carry_their_wire():
    statements = spice_statements(gen_netlists.macro_netlist())
    notes = gen_netlists.macro_netlist().splitlines()
    for net, owner, _, _, segments in gen_netlists.WIRES:
        if owner != "macro":
            continue
        found = [s for s in statements if s.split()[1:3] == [net, "VSS"] and s.startswith("C")]
        assert len(found) == 1, net
        value = float(found[0].split()[3].rstrip("f"))
        assert value == pytest.approx(gen_netlists.wire_ff(segments), abs=0.006), net

        # the lengths beside the value give the value back
        note = next(line for line in notes if line.startswith(found[0].split()[0] + " "))
        lengths = re.findall(rf"({NUMBER}) um (Metal\d)", note.split(" $ ")[1])
        assert lengths, net
        total = sum(float(length) * gen_netlists.FF_PER_UM[layer] for length, layer in lengths)
        assert value == pytest.approx(total, abs=0.006), net


def test_inner_nets_carry_their_wire_through_parameters():
    for block, name in CELL_FILES.items():
        statements = spice_statements(committed("cells", name))
        header = instance_parameters(statements[0])
        expected = expected_parameters(block)
        assert set(header) == set(expected), name

        # no default value: an instance that leaves a load out must stop ngspice
        assert all(not re.fullmatch(NUMBER + r"[a-z]*", value) for value in header.values()), name

        for net, owner, _, _, _ in gen_netlists.WIRES:
            if owner == block:
                capacitor = f"CW{net} {net} VSS {{{gen_netlists.wire_parameter(net)}}}"
                assert capacitor in statements, capacitor


def test_every_deck_gives_the_inner_wire():
    decks = [os.path.join("cells", "coorbit_macro.sp")]
    for folder, _, files in os.walk(os.path.join(ROOT, "benches")):
        decks += [os.path.relpath(os.path.join(folder, name), ROOT) for name in files if name.endswith(".sp")]
    seen = 0
    for deck in decks:
        for statement in spice_statements(committed(deck)):
            words = statement.split()
            if not words[0].upper().startswith("X"):
                continue
            cell = next((word for word in reversed(words) if "=" not in word), "")
            for block in CELL_FILES:
                if cell.lower() == f"coorbit_{block}":
                    seen += 1
                    assert instance_parameters(statement) == expected_parameters(block), f"{deck}: {words[0]}"
    assert seen >= 6


def test_missing_wire_parameter_stops_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    stand_ins = [".subckt sg13_lv_nmos d g s b params: w=1u l=1u", "R1 d s 1meg", ".ends",
                 ".subckt sg13_lv_pmos d g s b params: w=1u l=1u", "R1 d s 1meg", ".ends"]
    rows = " ".join(f"rwl{row}" for row in range(16)) + " " + " ".join(f"wwl{row}" for row in range(16))
    for given, works in ((expected_parameters("decoder"), True), ({}, False)):
        parameters = " ".join(f"{name}={value}" for name, value in given.items())
        deck = ["decoder wire parameters", *stand_ins,
                f".include {os.path.join(ROOT, 'cells', 'coorbit_wordline.sp')}",
                f".include {os.path.join(ROOT, 'cells', 'coorbit_decoder.sp')}",
                "vdd vdd 0 1.2", "va a 0 0",
                f"xdec a a a a a a {rows} vdd 0 coorbit_decoder {parameters}",
                ".op", ".end"]
        (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                                text=True, timeout=60)
        output = result.stdout + result.stderr
        print(f"decoder with {len(given)} wire parameters: exit {result.returncode}")
        if works:
            assert result.returncode == 0 and "error" not in output.lower(), output
        else:
            assert result.returncode != 0 and "wire_not_given" in output, output
