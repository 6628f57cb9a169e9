# Whole-macro bench measurements on a stand-in macro

import os
import re
import shutil
import subprocess

import pytest

import gen_benches as benches

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAND_IN = os.path.join(ROOT, "tests", "cases", "benches", "stand_in_macro.sp")
VDD = 1.2



def dout_sources(bench, rise_ns, fall_ns, flips=()):
    """PWL sources that play the expected read data with the given delays."""
    levels = [[] for _ in range(benches.BITS)]
    flips = set(flips)
    for index, address, data, _ in bench.expected_reads():
        for bit in range(benches.BITS):
            value = (data >> bit) & 1
            if (index, bit) in flips:
                value ^= 1
            levels[bit].append((bench.edge_ns(index), value))

    lines = []
    for bit in range(benches.BITS):
        points = ["0", "0"]
        level = 0
        for edge, value in levels[bit]:
            if value == level:
                continue
            start = edge + (rise_ns if value else fall_ns)
            points += [f"{start:g}n", f"{VDD * level:g}", f"{start + 0.1:g}n", f"{VDD * value:g}"]
            level = value
        lines.append(f"VDOUT{bit} DOUT{bit} VSS pwl({' '.join(points)})")
    return lines


def rbl_loads(drooping=()):
    """Read bitlines held at VDD, and at half of it for the drooping ones."""
    lines = [f"RRBL{bit} VDD RBL{bit} 1k" for bit in range(benches.BITS)]
    lines += [f"RDROOP{bit} RBL{bit} VSS 1k" for bit in drooping]
    return lines


def run(bench, tmp_path, rise_ns=2.0, fall_ns=2.0, flips=(), supply_ohms="12k", array_ohms="1G",
        drooping=()):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with open(STAND_IN) as handle:
        stand_in = handle.read()
    stand_in = stand_in.replace("* DOUT sources", "\n".join(dout_sources(bench, rise_ns, fall_ns, flips)))
    stand_in = stand_in.replace("* read bitlines", "\n".join(rbl_loads(drooping)))
    stand_in = stand_in.replace("{supply_ohms}", supply_ohms).replace("{array_ohms}", array_ohms)
    (tmp_path / "stand_in.sp").write_text(stand_in)

    deck = bench.deck()
    for block in ("ctrl", "decoder", "array"):
        deck = deck.replace(f".include $ROOT/cells/coorbit_{block}.sp\n", "")
    deck = deck.replace(".include $ROOT/cells/coorbit_macro.sp",
                        f".param vdd={VDD} vret=0.7\n.include {tmp_path / 'stand_in.sp'}")
    (tmp_path / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE):
        figures[name] = float(value)
    return result.returncode, figures, output


def test_function_counts_no_error_on_right_data(tmp_path):
    bench = benches.function_bench()
    code, figures, output = run(bench, tmp_path)
    assert code == 0, output
    assert figures["errors"] == 0
    assert figures["reads"] == len(bench.expected_reads()) == 23


def test_function_counts_each_wrong_word_once(tmp_path):
    bench = benches.function_bench()
    first_read = bench.expected_reads()[0][0]
    flips = [(first_read, 3), (first_read, 4), (first_read + 5, 0)]
    code, figures, output = run(bench, tmp_path, flips=flips)
    assert code == 0, output
    assert figures["errors"] == 2
    assert figures["bit_errors"] == 3


def test_function_counts_data_lost_before_the_next_read(tmp_path):
    # a DOUT that settles only after the next read's edge was never valid through the cycle
    code, figures, output = run(benches.function_bench(), tmp_path, rise_ns=20.5, fall_ns=2.0)
    assert code == 0, output
    assert figures["errors"] > 0


def test_function_counts_reads_after_an_aborted_run(tmp_path):
    # a transient that stops early leaves the later samples untaken, and they must count as wrong
    bench = benches.function_bench()
    bench.stop_ns = benches.edge_ns(24)
    code, figures, output = run(bench, tmp_path)
    assert figures["errors"] >= 15


def test_access_takes_the_slower_edge(tmp_path):
    code, figures, output = run(benches.access_bench(), tmp_path, rise_ns=2.5, fall_ns=3.1)
    assert code == 0, output
    assert figures["access_ns"] == pytest.approx(3.15, abs=0.06)
    assert figures["access_rise_ns"] == pytest.approx(2.55, abs=0.06)
    assert figures["access_fall_ns"] == pytest.approx(3.15, abs=0.06)


def test_access_takes_the_slower_edge_other_order(tmp_path):
    code, figures, output = run(benches.access_bench(), tmp_path, rise_ns=3.4, fall_ns=1.2)
    assert code == 0, output
    assert figures["access_ns"] == pytest.approx(3.45, abs=0.06)
    assert figures["access_fall_ns"] == pytest.approx(1.25, abs=0.06)


def test_access_fails_on_an_output_that_never_moves(tmp_path):
    bench = benches.access_bench()
    flips = [(index, 7) for index, _, data, _ in bench.expected_reads() if (data >> 7) & 1]
    code, figures, output = run(bench, tmp_path, flips=flips)
    assert code != 0 or figures.get("access_ns", 0) > 1e6 or "access_ns" not in figures


def test_power_of_a_known_load(tmp_path):
    # 12 kOhm across 1.2 V is 120 uW
    code, figures, output = run(benches.power_bench(), tmp_path, supply_ohms="12k")
    assert code == 0, output
    assert figures["power_uw"] == pytest.approx(120.0, rel=0.01)


def test_energy_of_a_known_load(tmp_path):
    # 12 kOhm across 1.2 V for one 20 ns cycle is 2.4 pJ
    code, figures, output = run(benches.power_bench(), tmp_path, supply_ohms="12k")
    assert code == 0, output
    assert figures["energy_write_pj"] == pytest.approx(2.4, rel=0.01)
    assert figures["energy_read_pj"] == pytest.approx(2.4, rel=0.01)


def test_energy_windows_follow_the_cycle_kind():
    bench = benches.power_bench()
    text = "\n".join(bench.extra_control)
    for kind, letter in (("write", "W"), ("read", "R")):
        indices = [int(index) for index in re.findall(rf"let charge_{kind} = charge_{kind} \+ q(\d+)vvdd\b", text)]
        assert len(indices) == benches.WORDS
        assert all(bench.cycles[index].kind == letter for index in indices)


def test_leakage_of_known_loads(tmp_path):
    # 2.734 MOhm across 0.7 V is 256 nA, 1 nA a bit; 2.344 MOhm across 1.2 V is 2 nA a bit
    code, figures, output = run(benches.leakage_bench(), tmp_path, array_ohms="2.734meg",
                                supply_ohms="2.34375meg")
    assert code == 0, output
    assert figures["leak_na_per_bit"] == pytest.approx(1.0, rel=0.01)
    assert figures["periphery_na_per_bit"] == pytest.approx(2.0, rel=0.01)
    assert figures["retention_nw"] == pytest.approx(0.7 * 256 + 1.2 * 512, rel=0.01)
    assert figures["vdda_ret"] == pytest.approx(0.7, abs=0.001)


def test_leakage_keeps_the_supplies_apart(tmp_path):
    code, figures, output = run(benches.leakage_bench(), tmp_path, array_ohms="1.367meg",
                                supply_ohms="9.375meg")
    assert code == 0, output
    assert figures["leak_na_per_bit"] == pytest.approx(2.0, rel=0.01)
    assert figures["periphery_na_per_bit"] == pytest.approx(0.5, rel=0.01)


def test_leakage_writes_the_checkerboard_before_retention():
    print("leakage bench: checkerboard written, RET with the clock stopped, then read back")
    bench = benches.leakage_bench()
    writes = [cycle for cycle in bench.cycles if cycle.kind == "W"]
    assert {cycle.address: cycle.data for cycle in writes} == {
        address: benches.checkerboard_word(address) for address in range(benches.WORDS)}
    assert all(not cycle.ret for cycle in writes)
    assert bench.cycles[benches.WORDS].kind == "I" and bench.cycles[benches.WORDS].ret == 1
    reads = bench.expected_reads()
    assert [address for _, address, _, _ in reads] == list(range(benches.WORDS))
    assert all(data == benches.checkerboard_word(address) for _, address, data, _ in reads)
    assert ".ic" not in bench.deck()


def test_leakage_releases_ret_after_vdda_is_back():
    bench = benches.leakage_bench()
    deck = bench.deck()
    vdda = re.search(r"^VVDDA vdda 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
    back = float(vdda[-2].rstrip("n"))
    ret = re.search(r"^VRET ret_src 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
    released = float(ret[-4].rstrip("n"))
    first_read = bench.edge_ns(benches.WORDS + 1)
    print(f"leakage bench: VDDA back at {back:g} ns, RET falls at {released:g} ns, read at {first_read:g} ns")
    assert vdda[-1] == "{vdd}"
    assert released - back >= benches.RET_AFTER_VDDA_NS
    assert first_read - released == pytest.approx(benches.PERIOD_NS / 2)
    start, stop = bench.window_ns
    assert back - benches.VDDA_RAMP_NS >= stop

    # the clock stays low from the last write to the first read
    clock = re.search(r"^VCLK clk_src 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
    times = [float(word.rstrip("n")) for word in clock[0::2]]
    levels = clock[1::2]
    last_write = bench.edge_ns(benches.WORDS - 1)
    before = max(index for index, time in enumerate(times) if time <= last_write + 11)
    assert levels[before] == "0" and levels[before + 1] == "0"
    assert times[before + 1] >= first_read - 1


def test_leakage_counts_a_wrong_read_back(tmp_path):
    bench = benches.leakage_bench()
    code, figures, output = run(bench, tmp_path)
    assert code == 0, output
    assert figures["errors"] == 0
    assert figures["reads"] == benches.WORDS

    third_read = bench.expected_reads()[2][0]
    code, figures, output = run(bench, tmp_path, flips=[(third_read, 5), (third_read, 6)])
    assert code == 0, output
    assert figures["errors"] == 1
    assert figures["bit_errors"] == 2


def test_retention_counts_a_changed_output(tmp_path):
    bench = benches.retention_bench()
    code, figures, output = run(bench, tmp_path)
    assert code == 0, output
    assert figures["errors"] == 0
    assert figures["vdda_low"] == pytest.approx(0.7, abs=0.001)

    last_before = [index for index, *_ in bench.expected_reads()][0]
    code, figures, output = run(bench, tmp_path, flips=[(last_before, 2)])
    assert code == 0, output
    assert figures["held_errors"] > 0


def test_a_read_before_any_write_is_refused():
    bench = benches.Bench("broken", "broken", [benches.read(3)])
    with pytest.raises(ValueError):
        bench.expected_reads()


def test_checkerboard_words():
    assert benches.checkerboard_word(0) == 0x5555
    assert benches.checkerboard_word(1) == 0xAAAA
    assert benches.checkerboard_word(2, inverse=True) == 0xAAAA


def test_function_writes_every_word_with_its_own_bit():
    bench = benches.function_bench()
    written = {cycle.address: cycle.data for cycle in bench.cycles[:benches.WORDS]}
    assert written == {address: 1 << address for address in range(benches.WORDS)}


def test_clock_high_holds_dout_and_rbl(tmp_path):
    code, figures, output = run(benches.clock_high_bench(), tmp_path)
    assert code == 0, output
    assert figures["errors"] == 0
    assert figures["held_errors"] == 0
    assert figures["rbl_min_mv"] == pytest.approx(1000 * VDD, rel=0.01)


def test_clock_high_counts_a_drooping_bitline(tmp_path):
    code, figures, output = run(benches.clock_high_bench(), tmp_path, drooping=[3])
    assert code == 0, output
    assert figures["rbl_min_mv"] == pytest.approx(500 * VDD, rel=0.01)
    assert figures["errors"] == 1


def test_clock_high_counts_a_wrong_held_bit(tmp_path):
    bench = benches.clock_high_bench()
    last_read = bench.expected_reads()[-1][0]
    code, figures, output = run(bench, tmp_path, flips=[(last_read, 0)])
    assert code == 0, output
    assert figures["held_errors"] == 5
    assert figures["errors"] == 6
