# Pin capacitance deck on a stand-in macro

import os
import re
import shutil
import subprocess

import pytest

import gen_netlists

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "pin_cap.sp")
STAND_IN = os.path.join(ROOT, "tests", "cases", "pin_cap", "stand_in_macro.sp")
VDD = 1.2
INPUTS = ["CLK", "A0", "A1", "A2", "A3", "WE", "RET"] + [f"DIN{bit}" for bit in range(16)]


def known_capacitors(text):
    return {pin: float(value) for pin, value in re.findall(r"^C(\w+) \1 VSS ([0-9.]+)f$", text, re.MULTILINE)}


def run(tmp_path, stand_in, stop_ns=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "stand_in.sp").write_text(stand_in)

    # take the real blocks out and the stand-in in
    with open(DECK) as handle:
        deck = handle.read()
    for block in ("ctrl", "decoder", "array"):
        line = f".include $ROOT/cells/coorbit_{block}.sp\n"
        assert deck.count(line) == 1, line
        deck = deck.replace(line, "")
    line = ".include $ROOT/cells/coorbit_macro.sp"
    assert deck.count(line) == 1
    deck = deck.replace(line, f".param vdd={VDD}\n.include {tmp_path / 'stand_in.sp'}")
    if stop_ns is not None:
        deck, count = re.subn(r"^\.tran 10p \S+", f".tran 10p {stop_ns}n", deck, flags=re.MULTILINE)
        assert count == 1

    (tmp_path / "pin_cap.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pin_cap.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {name: float(value)
               for name, value in re.findall(r"^(cin_\w+_ff) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)}
    print(f"pin_cap: exit {result.returncode}, {len(figures)} figures")
    return result.returncode, figures, output


def stand_in_text():
    with open(STAND_IN) as handle:
        return handle.read()


def test_stand_in_has_a_distinct_capacitor_on_every_input():
    known = known_capacitors(stand_in_text())
    assert sorted(known) == sorted(INPUTS)
    assert len(set(known.values())) == len(known)


def test_deck_drives_every_input_of_the_macro():
    with open(DECK) as handle:
        deck = handle.read()
    joined = re.sub(r"\n\+", " ", deck)
    instance = re.search(r"^XDUT (.*) coorbit_macro$", joined, re.MULTILINE)
    assert instance
    nodes = {"VSS": "0", "VDD": "vdd", "VDDA": "vdda"}
    assert instance.group(1).split() == [nodes.get(port, port.lower()) for port in gen_netlists.macro_ports()]
    for pin in INPUTS:
        assert re.search(rf"^V{pin} {pin.lower()} 0 pwl\(", deck, re.MULTILINE), pin
        assert f'echo "cin_{pin.lower()}_ff = ' in deck, pin


def test_each_pin_reads_its_own_capacitor(tmp_path):
    # the largest sits on CLK, the last pin measured; DIN3 leaks 1.2 uA once high
    known = known_capacitors(stand_in_text())
    code, figures, output = run(tmp_path, stand_in_text())
    assert code == 0, output
    for pin, farads in known.items():
        assert figures[f"cin_{pin.lower()}_ff"] == pytest.approx(farads, rel=0.02), pin
    assert figures["cin_max_ff"] == pytest.approx(40, rel=0.02)


def test_largest_on_the_first_pin(tmp_path):
    text = stand_in_text().replace("CA0 A0 VSS 5f", "CA0 A0 VSS 60f")
    assert "CA0 A0 VSS 60f" in text
    code, figures, output = run(tmp_path, text)
    assert code == 0, output
    assert figures["cin_a0_ff"] == pytest.approx(60, rel=0.02)
    assert figures["cin_clk_ff"] == pytest.approx(40, rel=0.02)
    assert figures["cin_max_ff"] == pytest.approx(60, rel=0.02)


def test_cut_run_prints_no_figure(tmp_path):
    # a transient that ends early would integrate its last windows short
    code, figures, output = run(tmp_path, stand_in_text(), stop_ns=60)
    assert code != 0
    assert figures == {}
    assert "before the last pin" in output
