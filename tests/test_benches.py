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
        drooping=(), extra=()):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with open(STAND_IN) as handle:
        stand_in = handle.read()
    stand_in = stand_in.replace("* DOUT sources", "\n".join(dout_sources(bench, rise_ns, fall_ns, flips)))
    stand_in = stand_in.replace("* read bitlines", "\n".join(rbl_loads(drooping) + list(extra)))
    stand_in = stand_in.replace("{supply_ohms}", supply_ohms).replace("{array_ohms}", array_ohms)
    (tmp_path / "stand_in.sp").write_text(stand_in)

    # the stand-in has no cells to pull
    deck = "\n".join(line for line in bench.deck().splitlines()
                     if not line.startswith(benches.PRESET_PREFIX))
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


def preset_levels(deck):
    """The level that each cell's pull sets, by node."""
    levels = {}
    for line in deck.splitlines():
        if line.startswith(benches.PRESET_PREFIX):
            node = line.split()[1]
            found = re.search(r"\(v\(" + re.escape(node) + r"\) - (\S+)\)", line)
            assert found, line
            levels[node] = found.group(1)
    return levels


PRESET_LATCH = """* symmetric latch of two behavioural inverters, metastable at 0.6 V unless pulled
.param vdd=1.2
bq q 0 I = 1m * (v(q) - 0.6 + 0.6 * tanh(8 * (v(qb) - 0.6)))
bqb qb 0 I = 1m * (v(qb) - 0.6 + 0.6 * tanh(8 * (v(q) - 0.6)))
cq q 0 10f
cqb qb 0 10f
{pull}
.tran 1p 2n
.control
run
let q_start = v(q)[0]
let qb_start = v(qb)[0]
meas tran q_end find v(q) at=2n
meas tran pull_end find i(vsense) at=1n
print q_start qb_start
.endc
.end
"""


def run_latch(tmp_path, pull):
    """The latch deck with the given pull lines, run to its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "latch.sp").write_text(PRESET_LATCH.format(pull=pull))
    result = subprocess.run(["ngspice", "-b", "latch.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE))


@pytest.mark.parametrize("level, q_expected", [("{vdd}", 1.2), ("0", 0.0)])
def test_a_preset_pull_sets_a_metastable_latch_and_lets_go(tmp_path, level, q_expected):
    # the pull reaches the node through a zero-volt source, which reads its current
    figures = run_latch(tmp_path, benches.preset_pull("q", "pulled", level) + "\nvsense q pulled 0")
    assert float(figures["q_start"]) == pytest.approx(q_expected, abs=0.05)
    assert float(figures["qb_start"]) == pytest.approx(1.2 - q_expected, abs=0.05)
    # the latch keeps the level after the pull is gone, and the pull carries no current then
    assert float(figures["q_end"]) == pytest.approx(q_expected, abs=0.05)
    assert abs(float(figures["pull_end"])) < 1e-12


def test_without_a_pull_the_latch_sits_metastable(tmp_path):
    # the same latch with no pull stays at half the supply, so the test above shows the pull's work
    figures = run_latch(tmp_path, "vsense q pulled 0\nrpulled pulled 0 1e15")
    assert float(figures["q_start"]) == pytest.approx(0.6, abs=0.05)


def test_function_counts_no_error_on_right_data(tmp_path):
    bench = benches.function_bench()
    code, figures, output = run(bench, tmp_path)
    assert code == 0, output
    assert figures["errors"] == 0
    assert figures["reads"] == len(bench.expected_reads()) == 16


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
    bench.stop_ns = bench.edge_ns(24)
    code, figures, output = run(bench, tmp_path)
    assert figures["errors"] >= 8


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


def test_access_times_every_bit_both_ways():
    # all 16 outputs rise together, half fall, then 0xAAAA follows 0x5555
    bench = benches.access_bench()
    reads = [cycle for cycle in bench.cycles if cycle.kind == "R"]
    assert [cycle.address for cycle in reads] == [0, 15, 5, 10]
    text = "\n".join(bench.extra_control)
    rises = re.findall(r"v\(dout(\d+)\)=vhalf rise=last", text)
    falls = re.findall(r"v\(dout(\d+)\)=vhalf fall=last", text)
    assert len(rises) == benches.BITS + benches.BITS // 2
    assert len(falls) == benches.BITS
    assert {int(bit) for bit in rises} == {int(bit) for bit in falls} == set(range(benches.BITS))


# checkerboard run with retention, standby windows and power

def checkerboard():
    print("checkerboard bench: generating the sequence")
    return benches.checkerboard_bench()


def source_points(deck, name):
    """Times in ns and levels of a PWL source in a deck."""
    words = re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
    times = [float(word.rstrip("n")) if word != "0" else 0.0 for word in words[0::2]]
    return times, words[1::2]


def rising_clock_edges(deck):
    times, levels = source_points(deck, "VCLK")
    return [times[index] - benches.EDGE_NS / 2 for index in range(1, len(times))
            if levels[index] == "{vdd}" and levels[index - 1] == "0"]


def test_checkerboard_sequence():
    bench = checkerboard()
    pattern = [benches.checkerboard_word(address) for address in range(benches.WORDS)]
    kinds = "".join(cycle.kind for cycle in bench.cycles)
    assert kinds == "W" * 16 + "R" + "WRWR" + "RW" * 16 + "R" * 16
    assert [cycle.data for cycle in bench.cycles[:16]] == pattern
    assert [cycle.ret for cycle in bench.cycles] == [0] * 17 + [1] * 4 + [0] * 48

    # the word read before RET is odd, so the first read after it toggles every output
    assert bench.cycles[16].address == 15
    assert pattern[15] ^ pattern[0] == 0xFFFF

    reads = bench.expected_reads()
    assert len(reads) == 1 + 16 + 16
    assert [data for _, _, data, _ in reads[1:17]] == pattern
    assert [data for _, _, data, _ in reads[17:]] == [word ^ 0xFFFF for word in pattern]


def test_checkerboard_writes_in_retention_carry_other_data():
    bench = checkerboard()
    for cycle in bench.cycles[17:21]:
        if cycle.kind == "W":
            assert cycle.data == benches.checkerboard_word(cycle.address) ^ 0xFFFF
        else:
            assert benches.checkerboard_word(cycle.address) != benches.checkerboard_word(15)


def test_checkerboard_retention_timing():
    bench = checkerboard()
    deck = bench.deck()
    retention = bench.excursions[0]
    ret_times, ret_levels = source_points(deck, "VRET")
    vdda_times, vdda_levels = source_points(deck, "VVDDA")
    print(f"checkerboard bench: RET {ret_times}, VDDA {vdda_times}")

    # RET rises at the falling edge before cycle 17, and VDDA starts down a cycle later
    ret_rise = ret_times[ret_levels.index("{vdd}") - 1]
    assert ret_rise == pytest.approx(bench.edge_ns(17) - benches.PERIOD_NS / 2)
    assert vdda_times[1] - ret_rise >= benches.PERIOD_NS
    assert vdda_levels[2] == "{vret}"

    # two cycles run at the lowered VDDA before the clock stops
    assert vdda_times[2] < bench.edge_ns(19)

    # the windows open at least 50 us after RET, 10 us apart, and VDDA is back 100 ns before RET falls
    (first, _), (second, second_stop) = retention.windows
    assert first - ret_rise == pytest.approx(benches.LEAKAGE_SETTLE_NS)
    assert benches.LEAKAGE_SETTLE_NS >= 50000.0
    assert second - first == pytest.approx(10000.0)
    back = vdda_times[4]
    assert back - benches.VDDA_RAMP_NS == pytest.approx(second_stop)
    ret_fall = ret_times[-1] - benches.EDGE_NS / 2
    assert ret_fall - back == pytest.approx(benches.RET_AFTER_VDDA_NS)

    # RET falls, at its 50% point, the stated setup before the first read's edge
    assert bench.edge_ns(21) - ret_fall == pytest.approx(benches.RET_SETUP_NS)

    # the clock stays low from the last edge in retention to the first read
    edges = rising_clock_edges(deck)
    assert edges[20] == pytest.approx(bench.edge_ns(20))
    assert edges[21] == pytest.approx(bench.edge_ns(21))
    assert len(edges) == len(bench.cycles)


def test_checkerboard_power_window_follows_the_pause():
    # a window from the edges without the pause would land in the stopped clock
    bench = checkerboard()
    start, stop = bench.power_window_ns
    edges = rising_clock_edges(bench.deck())
    inside = [edge for edge in edges if start <= edge + 0.01 < stop]
    print(f"checkerboard bench: power window {start:g} to {stop:g} ns, {len(inside)} edges")
    assert len(inside) == 32
    assert start == pytest.approx(bench.edge_ns(21))
    assert start > benches.FIRST_EDGE_NS + 21 * benches.PERIOD_NS + 50000.0


def test_a_pause_before_a_window_moves_it():
    cycles = [benches.write(0, 0x1234), benches.read(0), benches.write(1, 0x4321), benches.read(1)]
    bench = benches.Bench("paused", "paused", cycles)
    benches.power_checks(bench, 2, 4)
    plain = bench.power_window_ns
    cycles[1].pause_ns = 700.0
    benches.power_checks(bench, 2, 4)
    moved = bench.power_window_ns
    print(f"paused bench: window {plain} without the pause, {moved} with it")
    assert moved[0] - plain[0] == pytest.approx(700.0)
    assert moved[1] - plain[1] == pytest.approx(700.0)


def test_checkerboard_energy_windows_follow_the_cycle_kind():
    bench = checkerboard()
    text = "\n".join(bench.extra_control)
    for kind, letter in (("write", "W"), ("read", "R")):
        indices = [int(index) for index in re.findall(rf"let charge_{kind} = charge_{kind} \+ q(\d+)vvdd\b", text)]
        assert len(indices) == benches.WORDS
        assert all(bench.cycles[index].kind == letter for index in indices)
        assert all(21 <= index < 53 for index in indices)


def test_checkerboard_right_data_and_known_loads(tmp_path):
    # 12 kOhm across 1.2 V is 120 uW, and 2.4 pJ in each 20 ns cycle
    code, figures, output = run(checkerboard(), tmp_path, supply_ohms="12k")
    assert code == 0, output
    assert figures["errors"] == 0
    assert figures["ret_errors"] == 0
    assert figures["window_errors"] == 0
    assert figures["power_window_errors"] == 0
    assert figures["power_edges"] == pytest.approx(32)
    assert figures["reads"] == 33
    assert figures["power_uw"] == pytest.approx(120.0, rel=0.01)
    assert figures["energy_write_pj"] == pytest.approx(2.4, rel=0.01)
    assert figures["energy_read_pj"] == pytest.approx(2.4, rel=0.01)


def test_checkerboard_leakage_of_known_loads(tmp_path):
    # 2.734 MOhm across 0.7 V is 256 nA, 1 nA a bit; 2.344 MOhm across 1.2 V is 2 nA a bit
    code, figures, output = run(checkerboard(), tmp_path, array_ohms="2.734meg",
                                supply_ohms="2.34375meg")
    assert code == 0, output
    for window in ("w1", "w2", ""):
        suffix = f"_{window}" if window else ""
        assert figures[f"leak_na_per_bit{suffix}"] == pytest.approx(1.0, rel=0.01)
        assert figures[f"periphery_na_per_bit{suffix}"] == pytest.approx(2.0, rel=0.01)
    assert figures["retention_nw"] == pytest.approx(0.7 * 256 + 1.2 * 512, rel=0.01)
    assert figures["vdda_ret"] == pytest.approx(0.7, abs=0.001)
    assert figures["errors"] == 0


def test_checkerboard_leakage_keeps_the_supplies_apart(tmp_path):
    code, figures, output = run(checkerboard(), tmp_path, array_ohms="1.367meg",
                                supply_ohms="9.375meg")
    assert code == 0, output
    assert figures["leak_na_per_bit"] == pytest.approx(2.0, rel=0.01)
    assert figures["periphery_na_per_bit"] == pytest.approx(0.5, rel=0.01)


def settling(bench, supply, extra_na):
    """A current source that adds extra_na to one supply from the second window on."""
    start = bench.excursions[0].windows[1][0]
    return [f"ISETTLE {supply} VSS pwl(0 0 {start - 10:g}n 0 {start - 9:g}n {extra_na}n)"]


@pytest.mark.parametrize("supply", ["VDDA", "VDD"])
def test_checkerboard_fails_windows_that_disagree(tmp_path, supply):
    # 26 nA more on 256 nA of array or 512 nA of periphery is over the 5% allowed
    bench = checkerboard()
    code, figures, output = run(bench, tmp_path, array_ohms="2.734meg", supply_ohms="2.34375meg",
                                extra=settling(bench, supply, 26 if supply == "VDDA" else 52))
    assert code == 0, output
    assert figures["window_errors"] == 1
    assert figures["errors"] == 1
    assert figures["ret_errors"] == 0


def test_checkerboard_passes_windows_within_five_percent(tmp_path):
    bench = checkerboard()
    code, figures, output = run(bench, tmp_path, array_ohms="2.734meg", supply_ohms="2.34375meg",
                                extra=settling(bench, "VDDA", 8))
    assert code == 0, output
    assert figures["leak_na_per_bit_w2"] == pytest.approx(1.03, rel=0.01)
    assert figures["leak_na_per_bit"] == pytest.approx(1.03, rel=0.01)
    assert figures["window_errors"] == 0


def test_checkerboard_counts_dout_changed_in_retention(tmp_path):
    # the read before RET returns a wrong bit, and DOUT holds it through the stay
    bench = checkerboard()
    code, figures, output = run(bench, tmp_path, flips=[(16, 4)])
    assert code == 0, output
    assert figures["held_errors"] == 3 + 2 + 1
    assert figures["ret_errors"] == 6
    assert figures["errors"] == 1 + 6


def test_checkerboard_counts_a_word_lost_in_retention(tmp_path):
    bench = checkerboard()
    code, figures, output = run(bench, tmp_path, flips=[(23, 0), (23, 9)])
    assert code == 0, output
    assert figures["ret_errors"] == 1
    assert figures["errors"] == 1
    assert figures["bit_errors"] == 2


def test_checkerboard_counts_a_wrong_inverse_apart_from_retention(tmp_path):
    bench = checkerboard()
    code, figures, output = run(bench, tmp_path, flips=[(60, 15)])
    assert code == 0, output
    assert figures["ret_errors"] == 0
    assert figures["errors"] == 1


def test_checkerboard_aborted_run_fails(tmp_path):
    # a run that stops in the stay measures no second window and no power
    bench = checkerboard()
    bench.stop_ns = bench.excursions[0].windows[0][1] + 100.0
    code, figures, output = run(bench, tmp_path)
    assert "power_uw" not in figures or figures.get("errors", 0) > 0
    assert figures.get("errors", 1) > 0


def test_every_cell_starts_as_the_inverse_of_its_first_write():
    bench = checkerboard()
    state = bench.initial_state()
    assert state == {address: benches.checkerboard_word(address) ^ 0xFFFF
                     for address in range(benches.WORDS)}
    levels = preset_levels(bench.deck())
    assert len(levels) == 256
    # word 0 gets 0x5555, so its bit 0 starts at 0 and its bit 1 at 1
    assert levels["xdut.xarray.xc0_0_q"] == "0"
    assert levels["xdut.xarray.xc0_1_q"] == "{vdd}"


def test_preset_words_are_read_as_set():
    # the access bench writes words 0 and 15 and reads them and two preset words
    bench = benches.access_bench()
    assert [(cycle.kind, cycle.address) for cycle in bench.cycles] == \
        [("W", 0), ("W", 15), ("R", 0), ("R", 15), ("R", 5), ("R", 10)]
    assert [(address, data) for _, address, data, _ in bench.expected_reads()] == \
        [(0, 0x0000), (15, 0xFFFF), (5, 0x5555), (10, 0xAAAA)]
    levels = preset_levels(bench.deck())
    assert len(levels) == 256
    # the written words start as the inverse of their writes, the preset ones at their data
    assert levels["xdut.xarray.xc15_3_q"] == "0"
    assert levels["xdut.xarray.xc0_3_q"] == "{vdd}"
    assert levels["xdut.xarray.xc5_0_q"] == "{vdd}"
    assert levels["xdut.xarray.xc10_0_q"] == "0"


def test_a_write_after_a_preset_reads_back_its_own_data():
    bench = benches.Bench("preset", "preset", [benches.read(2), benches.write(2, 0x1234), benches.read(2)])
    bench.preset = {2: 0xF0F0}
    assert bench.initial_state()[2] == 0xF0F0
    assert [data for _, _, data, _ in bench.expected_reads()] == [0xF0F0, 0x1234]


def test_model_read_times_every_bit_both_ways():
    bench = benches.model_read_bench()
    assert [(cycle.kind, cycle.address) for cycle in bench.cycles] == [("R", 0), ("R", 1), ("R", 0)]
    text = "\n".join(bench.extra_control)
    assert len(re.findall(r"vhalf rise=last", text)) == benches.BITS
    assert len(re.findall(r"vhalf fall=last", text)) == benches.BITS


def test_split_puts_each_block_group_on_a_grounded_source():
    deck = benches.split_bench().deck()
    assert ".probe" not in deck
    for block, names in benches.SPLIT_BLOCKS.items():
        assert re.search(rf"^VVDD_{block.upper()} vdd_{block} 0 {{vdd}}$", deck, re.MULTILINE), block
        for name in names:
            line = re.search(rf"^{name} .*$", deck, re.MULTILINE).group(0)
            nodes = line.split()[1:]
            assert f"vdd_{block}" in nodes and "vdd" not in nodes, name

    # no zero-volt source floats between two nodes
    assert not re.search(r"^V\S+ (?!0 )\S+ (?!0 )\S+ 0$", deck, re.MULTILINE)
    assert "xarray.xc0_0_q" in preset_levels(deck)


# a grounded resistor in each stand-in block draws a known current from its group's supply
SPLIT_LOADS = {"decoder": ("XDEC", "1.2meg"), "control": ("XCTRL", "600k"),
               "sense": ("XSENSE", "4meg"), "write_drivers": ("XWDRV", "2.4meg"),
               "precharge": ("XPRE", "12meg")}
SPLIT_MICROAMPS = {"decoder": 1.0, "control": 2.0, "sense": 4.8, "write_drivers": 8.0, "precharge": 1.6}


def split_stand_in(deck):
    """Stand-in subcircuits for every block of the split deck, each a resistor across its supply."""
    lines = []
    seen = set()
    for line in deck.splitlines():
        if not line.startswith("X"):
            continue
        words = [word for word in line.split() if "=" not in word]
        name, nodes, cell = words[0], words[1:-1], words[-1]
        if cell in seen:
            continue
        seen.add(cell)
        ports = [f"p{index}" for index in range(len(nodes))]
        params = " params: " + " ".join(word.split("=")[0] + "=0" for word in line.split() if "=" in word)
        lines.append(f".subckt {cell} {' '.join(ports)}{params if '=' in line else ''}")
        supply = next((index for index, node in enumerate(nodes) if node.startswith("vdd")), None)
        load = next((value for prefix, value in SPLIT_LOADS.values() if name.startswith(prefix)), "1G")
        lines.append(f"RLOAD p{supply} 0 {load}")
        lines.append(f".ends {cell}")
    return "\n".join(lines)


def test_split_of_known_loads(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    print("split bench: stand-in blocks with known supply currents")
    deck = benches.split_bench().deck()
    deck = "\n".join(line for line in deck.splitlines()
                     if not line.startswith(benches.PRESET_PREFIX) and not line.startswith(".include "))
    deck = deck.replace(".csparam vhalf", f".param vdd={VDD} vret=0.7\n{split_stand_in(deck)}\n.csparam vhalf", 1)
    (tmp_path / "split.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "split.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    figures = {name: float(value) for name, value
               in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)}
    for block, microamps in SPLIT_MICROAMPS.items():
        assert figures[f"{block}_na_per_bit"] == pytest.approx(microamps * 1000 / 256, rel=0.01), block
        assert figures[f"{block}_uw"] == pytest.approx(microamps * VDD, rel=0.01), block

    # the blocks' sum is the periphery figure of the same run
    total = sum(SPLIT_MICROAMPS.values())
    assert figures["periphery_na_per_bit"] == pytest.approx(total * 1000 / 256, rel=0.01)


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
