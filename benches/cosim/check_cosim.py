"""Result of the co-simulated self-test."""

import math
import re
import sys

# figure, expected value; None only needs the figure
EXPECTED = {
    "bist_pass": 1,
    "bist_done": 1,
    "bist_busy": 0,
    "fail_addr": 0,
    "status_unknown": 0,
    "bist_cycles": 161,
    "dout_marginal": 0,
    "dout_samples": None,
    "pin_launch_ns": None,
    "pin_setup_ns": None,
    "dout_access_ns": None,
    "dout_margin_ns": None,
}

# The bridges must launch the pins within this much of the falling edge, so the macro keeps
# nearly all of its half period of setup.
LAUNCH_LIMIT_NS = 0.5

FIGURE = re.compile(r"([a-z_]+) = (\S+)")


def read_figures(path):
    """Return each expected figure of an ngspice log, printed exactly once as 'name = number'."""
    found = {}
    with open(path, errors="replace") as log:
        for line in log:
            match = FIGURE.fullmatch(line.strip())
            if not match or match[1] not in EXPECTED:
                continue
            if match[1] in found:
                raise ValueError(f"{match[1]} printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise ValueError(f"unreadable figure: {line.strip()!r}") from None
    return found


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: check_cosim.py RUN_LOG")
    print(f"check_cosim: reading {sys.argv[1]}")
    try:
        figures = read_figures(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"check_cosim: FAIL, {error}")

    # compare every figure with its expected value
    problems = []
    for name, expected in EXPECTED.items():
        value = figures.get(name)
        if value is None or math.isnan(value):
            problems.append(f"{name} missing")
            continue
        print(f"check_cosim: {name} = {value:g}")
        # The cycle count comes from two interpolated edges, so it is compared to a twentieth.
        if expected is not None and abs(value - expected) > 0.05:
            problems.append(f"{name} is {value:g}, not {expected}")
    if figures.get("dout_samples", 0) <= 0:
        problems.append("no DOUT sample was checked")
    if figures.get("pin_launch_ns", math.inf) > LAUNCH_LIMIT_NS:
        problems.append(f"the pins change more than {LAUNCH_LIMIT_NS} ns after the falling edge")

    if problems:
        sys.exit("check_cosim: FAIL, " + "; ".join(problems))
    print("check_cosim: PASS")


if __name__ == "__main__":
    main()
