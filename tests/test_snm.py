"""Butterfly SNM tests."""

import os
import subprocess
import sys

import pytest

from coorbit.snm import CurveError, lobe_margins, read_curve

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "snm")
BAD_FILES = sorted(name for name in os.listdir(CASES) if name.endswith(".dat"))


def inverter(switch, gain, vdd):
    """Sample a clipped linear inverter with its midpoint at switch.

    The samples include both knees, so that linear interpolation gives back
    the exact curve.
    """
    half = vdd / (2 * gain)
    knees = [vin for vin in (switch - half, switch + half) if 0.0 < vin < vdd]
    inputs = sorted(set([vdd * i / 100 for i in range(101)] + knees))
    return [(vin, min(vdd, max(0.0, vdd / 2 - gain * (vin - switch)))) for vin in inputs]


def write_sweep(path, points, forced):
    """Write one sweep as ngspice wrdata does, with names and one scale."""
    with open(path, "w") as handle:
        handle.write(" v-sweep           q                 qb\n")
        for vin, vout in points:
            q, qb = (vin, vout) if forced == "q" else (vout, vin)
            handle.write(f" {vin: .10e} {q: .10e} {qb: .10e}\n")


def run_script(folder):
    """Run the script as signoff runs a post command."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "coorbit.snm"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
    )


def figures(output):
    """Collect the name = number lines of a run."""
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


# The largest square between two clipped linear inverters of gain g spans
# knee to knee. With midpoints a (right) and b (left) and a + b = vdd, the
# lobe of the stored 0 is a - vdd / (2 g) and that of the stored 1 is
# vdd - a - vdd / (2 g).


@pytest.mark.parametrize("gain, expected", [(4.0, 0.375), (2.0, 0.25), (1000.0, 0.4995)])
def test_equal_inverters(gain, expected):
    print(f"equal inverters, gain {gain}")
    curve = inverter(0.5, gain, 1.0)
    zero, one = lobe_margins(curve, curve)
    assert zero == pytest.approx(expected, abs=1e-9)
    assert one == pytest.approx(expected, abs=1e-9)


def test_scales_with_supply():
    print("equal inverters at 0.7 V")
    curve = inverter(0.35, 4.0, 0.7)
    zero, one = lobe_margins(curve, curve)
    assert zero == pytest.approx(0.2625, abs=1e-9)
    assert one == pytest.approx(0.2625, abs=1e-9)


@pytest.mark.parametrize(
    "right_switch, zero_lobe, one_lobe",
    [(0.6, 0.475, 0.275), (0.4, 0.275, 0.475), (0.8, 0.675, 0.075), (0.2, 0.075, 0.675)],
)
def test_unequal_lobes(right_switch, zero_lobe, one_lobe):
    print(f"right inverter switching at {right_switch} V")
    right = inverter(right_switch, 4.0, 1.0)
    left = inverter(1.0 - right_switch, 4.0, 1.0)
    zero, one = lobe_margins(right, left)
    assert zero == pytest.approx(zero_lobe, abs=1e-9)
    assert one == pytest.approx(one_lobe, abs=1e-9)


def test_one_crossing_has_no_lobes():
    print("inverters of gain 0.5 cross once")
    curve = inverter(0.5, 0.5, 1.0)
    assert lobe_margins(curve, curve) == (0.0, 0.0)


@pytest.mark.parametrize("right_switch", [0.9, 0.1])
def test_lost_state_has_no_lobes(right_switch):
    print(f"right inverter at {right_switch} V leaves one stable state")
    right = inverter(right_switch, 4.0, 1.0)
    left = inverter(1.0 - right_switch, 4.0, 1.0)
    assert lobe_margins(right, left) == (0.0, 0.0)


@pytest.mark.parametrize("right_switch", [0.6, 0.4])
def test_script_prints_smaller_lobe_in_millivolts(tmp_path, right_switch):
    print(f"script on unequal lobes, right inverter at {right_switch} V")
    write_sweep(tmp_path / "force_q.dat", inverter(right_switch, 4.0, 1.0), "q")
    write_sweep(tmp_path / "force_qb.dat", inverter(1.0 - right_switch, 4.0, 1.0), "qb")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    small, large = 275.0, 475.0
    assert printed["snm_mv"] == pytest.approx(small, abs=0.01)
    if right_switch > 0.5:
        assert (printed["snm_q0_mv"], printed["snm_q1_mv"]) == pytest.approx((large, small), abs=0.01)
    else:
        assert (printed["snm_q0_mv"], printed["snm_q1_mv"]) == pytest.approx((small, large), abs=0.01)


def test_script_fails_on_missing_file(tmp_path):
    print("script with no left inverter file")
    write_sweep(tmp_path / "force_q.dat", inverter(0.5, 4.0, 1.0), "q")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


@pytest.mark.parametrize("name", BAD_FILES)
def test_script_fails_on_garbled_file(tmp_path, name):
    print(f"script on {name}")
    with open(os.path.join(CASES, name)) as handle:
        (tmp_path / "force_q.dat").write_text(handle.read())
    write_sweep(tmp_path / "force_qb.dat", inverter(0.5, 4.0, 1.0), "qb")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_reader_names_the_missing_column():
    with pytest.raises(CurveError, match="no column 'qb'"):
        read_curve(os.path.join(CASES, "missing_column.dat"), "q", "qb")


def test_curves_that_never_meet_fail():
    print("curves with no common diagonal range")
    right = [(0.01 * i, 5.0 - 0.001 * i) for i in range(20)]
    left = [(0.01 * i, -5.0 - 0.001 * i) for i in range(20)]
    with pytest.raises(CurveError, match="do not overlap"):
        lobe_margins(right, left)
