"""Timer chain NQS check tests."""

import json
import os
import re

import numpy as np
import pytest

from coorbit import nqs_check
from coorbit.ctrl_timing import Waves
from coorbit.nqs_check import (
    CHAIN_LENGTH_UM, MEASURED_CYCLE, NqsError, check_deck, chain_variant, difference_pct, load_record,
    load_waves, measure, printed, pulse_widths, rail_excess, reference_cards, summary, verdicts,
    worst_difference,
)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.08

KIT_CARDS = """* kit cards
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0
+ toxo          =  '2.2e-09*sg13g2_lv_nmos_toxo'
+ cfrw          =  '2e-16 / ng'

.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ level         =  103.60                      swnqs         =  'rfmode * 5.0'
"""

KIT_DEVICES = """.param SWSOA = 0
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 rfmode=0 pre_layout=1

.include sg13g2_moslv_parm.lib

.if (rfmode == 0)
    .if (ng == 1)
        Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
          + w=w l=l
    .else
        Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
          + w=w l=l nf='ng'
    .endif
.else
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp_rf
      + w=w l=l
.endif
.ends

.subckt sg13_lv_pmos d g s b
.ends
"""


def fake_kit(folder, cards=KIT_CARDS, devices=KIT_DEVICES):
    models = folder / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "sg13g2_moslv_parm.lib").write_text(cards)
    (models / "sg13g2_moslv_mod.lib").write_text(devices)
    return str(folder)


def control_text():
    with open(os.path.join(ROOT, "cells", "coorbit_ctrl.sp")) as handle:
        return handle.read()


def subcircuit(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    end = lines.index(f".ends {name}", start)
    return lines[start:end + 1]


# reference cards

def test_reference_card_changes_only_type_name_and_switch(tmp_path):
    print("reference card typed out from a small stand-in kit")
    text = reference_cards(fake_kit(tmp_path))
    body = subcircuit(text, "coorbit_nqs_nmos")
    model = body.index(next(line for line in body if line.startswith(".model")))
    assert body[model] == ".model coorbit_nqs_nmos_psp pspnqs103va type          =  +1"
    assert body[model + 1:model + 4] == KIT_CARDS.splitlines()[2:5]
    assert re.fullmatch(r"\+ swnqs\s+=\s+5", body[model + 4])
    control = subcircuit(text, "coorbit_qs_nmos")
    assert any(re.fullmatch(r"\+ swnqs\s+=\s+0", line) for line in control)


def test_reference_device_keeps_only_the_rfmode_zero_branch(tmp_path):
    print("reference device without the kit's RF branch")
    body = subcircuit(reference_cards(fake_kit(tmp_path)), "coorbit_nqs_nmos")
    assert body[1] == "+ w=0.35u l=0.34u ng=1 m=1 rfmode=0 pre_layout=1"
    devices = [line.strip() for line in body if line.strip().startswith("Nsg13")]
    assert devices == ["Nsg13_lv_nmos d g s b coorbit_nqs_nmos_psp"] * 2
    assert not any("_rf" in line or "rfmode ==" in line or ".include" in line for line in body)
    assert [line.strip() for line in body if line.strip().startswith(".")][1:] == [
        ".model coorbit_nqs_nmos_psp pspnqs103va type          =  +1", ".if (ng == 1)", ".else", ".endif",
        ".ends coorbit_nqs_nmos"]


def test_reference_card_from_the_installed_kit():
    pdk_root = os.environ.get("PDK_ROOT", "")
    cards = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_parm.lib")
    if not os.path.isfile(cards):
        pytest.skip("no IHP kit under PDK_ROOT")
    print("reference card against the installed kit's lv NMOS card")
    with open(cards) as handle:
        kit = nqs_check.kit_card(handle.read().splitlines())
    body = subcircuit(reference_cards(pdk_root), "coorbit_nqs_nmos")
    model = body.index(next(line for line in body if line.startswith(".model")))
    assert body[model + 1:model + len(kit)] == kit[1:]
    assert re.fullmatch(r"\+ swnqs\s+=\s+5", body[model + len(kit)])


def test_missing_kit_fails(tmp_path):
    print("reference card from the made-up kit folder nokit")
    with pytest.raises(NqsError, match="sg13g2_moslv_parm.lib"):
        reference_cards(str(tmp_path / "nokit"))


def test_kit_card_with_a_switch_already_fails(tmp_path):
    print("kit card that already sets swnqs")
    cards = KIT_CARDS.replace("+ cfrw", "+ swnqs = 1\n+ cfrw")
    with pytest.raises(NqsError, match="already sets swnqs"):
        reference_cards(fake_kit(tmp_path, cards=cards))


def test_kit_without_the_lv_card_fails(tmp_path):
    print("kit whose cards lack the lv NMOS")
    cards = KIT_CARDS.replace(".model sg13g2_lv_nmos_psp psp103va", ".model other psp103va")
    with pytest.raises(NqsError, match="no .model sg13g2_lv_nmos_psp"):
        reference_cards(fake_kit(tmp_path, cards=cards))


# chain variants

def test_kit_variant_is_the_drawn_netlist():
    print("seven segments on the kit's device leave the netlist as it is")
    assert chain_variant(control_text(), "sg13_lv_nmos", 7) == control_text()


def test_reference_variant_changes_only_the_chain_devices():
    print("seven segments on the reference device")
    before = control_text().splitlines()
    after = chain_variant(control_text(), "coorbit_nqs_nmos", 7).splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert [old.split()[0] for old, _ in changed] == [f"XMTC{number}" for number in range(1, 8)]
    for old, new in changed:
        assert new == old.replace(" sg13_lv_nmos ", " coorbit_nqs_nmos ")


@pytest.mark.parametrize("segments", [14, 28])
def test_split_keeps_the_total_length(segments):
    print(f"chain split into {segments} segments")
    lines = chain_variant(control_text(), "coorbit_nqs_nmos", segments).splitlines()
    chain = [line.split() for line in lines if line.startswith("XMTC")]
    assert len(chain) == segments
    assert [words[1] for words in chain] == ["TX"] + [f"TC{number}" for number in range(1, segments)]
    assert [words[3] for words in chain] == [f"TC{number}" for number in range(1, segments)] + ["TM"]
    lengths = [float(words[7][2:-1]) for words in chain]
    assert sum(lengths) == pytest.approx(CHAIN_LENGTH_UM, abs=1e-6)
    assert all(words[2] == "VDD" and words[4] == "VSS" and words[5] == "coorbit_nqs_nmos" for words in chain)


def test_missing_chain_device_fails():
    print("control netlist without XMTC4")
    text = "\n".join(line for line in control_text().splitlines() if not line.startswith("XMTC4 "))
    with pytest.raises(NqsError, match="6 chain devices"):
        chain_variant(text, "coorbit_nqs_nmos", 7)


def test_broken_chain_fails():
    print("control netlist whose XMTC3 starts on another node")
    text = control_text().replace("XMTC3 TC2 VDD TC3", "XMTC3 TC9 VDD TC3")
    with pytest.raises(NqsError, match="XMTC3 is not in series"):
        chain_variant(text, "coorbit_nqs_nmos", 7)


def test_check_deck_retargets_the_include_and_writes_waves():
    print("check deck from the ctrl_block deck")
    with open(os.path.join(ROOT, "benches", "blocks", "ctrl.sp")) as handle:
        block = handle.read()
    lines = check_deck(block, "header.spice", "cells.spice", "cards.spice", "control.sp").splitlines()
    assert lines[:5] == [block.splitlines()[0], ".include header.spice", nqs_check.SOLVER,
                         ".include cells.spice", ".include cards.spice"]
    assert ".include control.sp" in lines
    assert not any("$ROOT" in line for line in lines)
    run = lines.index("run")
    assert lines[run + 3] == "wrdata waves.dat v(clk) v(xdut.acc) v(xdut.tx) v(xdut.tm)"


def test_check_deck_without_the_control_include_fails():
    print("block deck that does not include the control netlist")
    with pytest.raises(NqsError, match="does not hold"):
        check_deck("title\n.control\nrun\n.endc\n", "h", "c", "r", "n")


# measures

def synthetic(widths, tx_peak, tm_low, stop=330.0):
    """Waves on a 1 ps grid with one ACC pulse of the given width in each cycle."""
    grid = np.arange(0.0, stop + 0.0005, 0.001)
    acc = [(0.0, 0.0)]
    for cycle, width in enumerate(widths):
        rise = 20.0 + 20.0 * cycle + 0.2
        acc += [(rise - 0.05, 0.0), (rise + 0.05, VDD), (rise + width - 0.05, VDD), (rise + width + 0.05, 0.0)]
    times, volts = zip(*acc)
    tx = np.full_like(grid, VDD)
    tx[np.argmin(abs(grid - 100.0))] = tx_peak
    tm = np.full_like(grid, 0.0)
    tm[np.argmin(abs(grid - 150.0))] = tm_low
    columns = {"clk": np.zeros_like(grid), "xdut.acc": np.interp(grid, times, volts), "xdut.tx": tx, "xdut.tm": tm}
    return Waves(grid, columns)


WIDTHS = [5.0 + 0.01 * cycle for cycle in range(16)]


def test_pulse_widths_known_answer():
    print("ACC pulses of 5.00 to 5.15 ns, in ns")
    widths = pulse_widths(synthetic(WIDTHS, VDD + 0.03, -0.02), VDD)
    assert widths == pytest.approx(WIDTHS, abs=1e-6)
    assert widths[MEASURED_CYCLE] == pytest.approx(5.01, abs=1e-6)


def test_rail_excess_known_answer():
    print("TX 30 mV over VDD and TM 20 mV under ground")
    tx_over, tm_under = rail_excess(synthetic(WIDTHS, VDD + 0.03, -0.02), VDD)
    assert tx_over == pytest.approx(30.0, abs=1e-6)
    assert tm_under == pytest.approx(20.0, abs=1e-6)
    waves = synthetic(WIDTHS, VDD + 0.03, -0.02)
    waves.columns["xdut.tx"] = waves.columns["xdut.tx"] - 0.04
    tx_over, _ = rail_excess(waves, VDD)
    assert tx_over == pytest.approx(-10.0, abs=1e-6)


def test_missing_pulse_fails():
    print("ACC with no pulse in the last cycle")
    with pytest.raises(NqsError, match="cycle 15"):
        pulse_widths(synthetic(WIDTHS[:15], VDD, 0.0), VDD)


def test_difference_known_answer_and_sign():
    print("5.1 ns against 5.0 ns is +2%, and the other way round about -1.96%")
    assert difference_pct(5.1, 5.0) == pytest.approx(2.0)
    assert difference_pct(5.0, 5.1) == pytest.approx(-1.9608, abs=1e-4)
    with pytest.raises(NqsError):
        difference_pct(5.0, 0.0)
    with pytest.raises(NqsError):
        difference_pct(float("nan"), 5.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_difference_in_both_orders(order):
    print("worst of +1% and -2.5%, in both orders")
    values, references = [5.05, 4.875], [5.0, 5.0]
    if order:
        values, references = values[::-1], references[::-1]
    index, worst = worst_difference(values, references)
    assert worst == pytest.approx(-2.5)
    assert index == (1 if not order else 0)


def test_worst_difference_of_unequal_lists_fails():
    print("worst over lists of unequal length")
    with pytest.raises(NqsError, match="2 values against 3"):
        worst_difference([1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(NqsError):
        worst_difference([], [])


def figures(worst_nqs=-0.5, worst_qs=0.0, tx_kit=26.0, tx_nqs=25.0):
    return {"acc_width_kit_ns": 5.0, "acc_width_nqs_ns": 4.98, "acc_diff_nqs_pct": -0.4,
            "acc_worst_nqs_pct": worst_nqs, "acc_worst_qs_pct": worst_qs,
            "tx_over_kit_mv": tx_kit, "tx_over_nqs_mv": tx_nqs}


def test_verdicts_at_and_past_the_bounds():
    print("bounds of 3% on the pulse and 50 mV on TX")
    assert all(ok for _, ok in verdicts(figures(worst_nqs=-3.0, tx_kit=50.0, tx_nqs=50.0)))
    assert [ok for _, ok in verdicts(figures(worst_nqs=3.01))] == [False, True, True, True]
    assert [ok for _, ok in verdicts(figures(worst_nqs=-3.01))] == [False, True, True, True]
    assert [ok for _, ok in verdicts(figures(tx_kit=50.1))] == [True, False, True, True]
    assert [ok for _, ok in verdicts(figures(tx_nqs=50.1))] == [True, True, False, True]
    assert [ok for _, ok in verdicts(figures(worst_qs=0.3))] == [True, True, True, False]


def test_printed_figures():
    print("figures echoed by the deck, an empty one left out")
    log = "acc_width_ns = 5.02697\ntx_over_mv = \nhold miss: DQ1 at check 2\nhold_errors = 0\n"
    assert printed(log) == {"acc_width_ns": 5.02697, "hold_errors": 0.0}


# inputs that the check refuses

def write_waves(path, waves, nodes=nqs_check.NODES, stop=None):
    # every tenth point, 10 ps apart
    keep = np.nonzero(waves.time <= (stop if stop is not None else waves.time[-1]))[0][::10]
    header = "time " + " ".join(f"v({node})" for node in nodes)
    rows = [" ".join([f"{waves.time[i] * 1e-9:.9e}"] + [f"{waves.columns[node][i]:.6e}" for node in nodes])
            for i in keep]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_measure_checks_the_deck_figures(tmp_path):
    print("waveform measures against the deck's own figures")
    write_waves(tmp_path / "waves.dat", synthetic(WIDTHS, VDD + 0.03, -0.02))
    result = measure(str(tmp_path), "acc_width_ns = 5.01\ntx_over_mv = 30.0\n", VDD)
    assert result["acc_width_ns"] == pytest.approx(5.01, abs=1e-4)
    assert result["tx_over_mv"] == pytest.approx(30.0, abs=1e-3)
    with pytest.raises(NqsError, match="from the deck"):
        measure(str(tmp_path), "acc_width_ns = 10.02\ntx_over_mv = 30.0\n", VDD)
    with pytest.raises(NqsError, match="from the deck"):
        measure(str(tmp_path), "acc_width_ns = 5.01\ntx_over_mv = -30.0\n", VDD)
    with pytest.raises(NqsError, match="printed no tx_over_mv"):
        measure(str(tmp_path), "acc_width_ns = 5.01\n", VDD)


@pytest.mark.parametrize("case", ["empty", "missing_column", "text_value", "short_run"])
def test_garbled_waves_fail(tmp_path, case):
    print(f"waveform file: {case}")
    path = tmp_path / "waves.dat"
    waves = synthetic(WIDTHS, VDD, 0.0)
    if case == "empty":
        path.write_text("")
    elif case == "missing_column":
        write_waves(path, waves, nodes=["clk", "xdut.acc", "xdut.tx"])
    elif case == "text_value":
        write_waves(path, waves)
        lines = path.read_text().splitlines()
        lines[5] = lines[5].rsplit(" ", 1)[0] + " x"
        path.write_text("\n".join(lines) + "\n")
    else:
        write_waves(path, waves, stop=200.0)
    with pytest.raises(NqsError):
        load_waves(str(path))


def test_record_without_a_figure_fails(tmp_path):
    print("corner record with a missing and a garbled figure")
    record = {"corner": "ss", "vdd": 1.08, "temp": 70.0, "segments": 7, "figures": figures()}
    del record["figures"]["tx_over_nqs_mv"]
    (tmp_path / "nqs.json").write_text(json.dumps(record))
    with pytest.raises(NqsError, match="tx_over_nqs_mv"):
        load_record(str(tmp_path / "nqs.json"))
    record["figures"] = dict(figures(), acc_worst_nqs_pct="n/a")
    (tmp_path / "nqs.json").write_text(json.dumps(record))
    with pytest.raises(NqsError, match="acc_worst_nqs_pct"):
        load_record(str(tmp_path / "nqs.json"))
    (tmp_path / "nqs.json").write_text("{")
    with pytest.raises(NqsError, match="cannot read"):
        load_record(str(tmp_path / "nqs.json"))


def test_summary_counts(tmp_path):
    print("two corners, one past the pulse bound")
    found = [{"corner": "ss", "vdd": 1.08, "temp": 70.0, "segments": 7, "figures": figures()},
             {"corner": "ff", "vdd": 1.32, "temp": 0.0, "segments": 7, "figures": figures(worst_nqs=4.0)}]
    lines, passed, failed = summary(found)
    assert (passed, failed) == (7, 1)
    assert sum(line.startswith("  FAIL ff 1.32 V 0 C") for line in lines) == 1


def test_bench_without_signoff_fails(monkeypatch, capsys):
    print("bench mode with SIGNOFF_HEADER unset")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert nqs_check.main(["bench"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_summary_of_an_empty_folder_fails(tmp_path, capsys):
    print("summary of a folder with no corner record")
    assert nqs_check.main(["summary", "--out", str(tmp_path)]) == 1
    assert "no nqs.json" in capsys.readouterr().err
