"""Butterfly static noise margin."""

import argparse
import math
import os
import sys

MIN_POINTS = 11
ROOT2 = math.sqrt(2.0)


class CurveError(ValueError):
    """A transfer curve that cannot be read or used."""


def read_curve(path, input_name, output_name):
    """Return the (input, output) points of one swept inverter.

    The file is what ngspice's wrdata writes with wr_vecnames and
    wr_singlescale set: a header of vector names, then one row of numbers
    for each sweep point.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise CurveError(f"{path} is empty")

    # find the two columns by name
    header = lines[0]
    for name in (input_name, output_name):
        if name not in header:
            raise CurveError(f"{path} has no column {name!r} (header {' '.join(header)!r})")
    inputs = header.index(input_name)
    outputs = header.index(output_name)

    # convert every row, refusing short rows, text and non-finite values
    points = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise CurveError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
        try:
            point = (float(row[inputs]), float(row[outputs]))
        except ValueError as error:
            raise CurveError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in point):
            raise CurveError(f"{path} line {number} holds a non-finite value")
        points.append(point)
    if len(points) < MIN_POINTS:
        raise CurveError(f"{path} holds {len(points)} points, fewer than {MIN_POINTS}")
    return points


def rotate(points):
    """Map (Q, QB) points to (across, along) coordinates of the diagonal Q = QB.

    A square with sides parallel to the axes has its lower-left and upper-right
    corners on one line of slope 1, so both corners share the across value,
    and their along values differ by the side times sqrt(2).
    """
    return [((qb - q) / ROOT2, (q + qb) / ROOT2) for q, qb in points]


def along_at(curve, across):
    """Interpolate a rotated curve, sorted by across, at one across value."""
    low, high = 0, len(curve) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if curve[middle][0] <= across:
            low = middle
        else:
            high = middle
    (across0, along0), (across1, along1) = curve[low], curve[high]
    return along0 + (along1 - along0) * (across - across0) / (across1 - across0)


def check_falling(points, name):
    """Refuse a curve that is no inverter transfer curve.

    The input must rise from point to point, and the output must fall overall
    and never rise as fast as the input, so that the curve crosses every
    line of slope 1 once.
    """
    for (input0, output0), (input1, output1) in zip(points, points[1:]):
        if input1 <= input0:
            raise CurveError(f"the {name} inverter's input does not rise at {input1:g} V")
        if output1 - output0 >= input1 - input0:
            raise CurveError(f"the {name} inverter's output rises too fast at {input1:g} V")
    if points[-1][1] >= points[0][1]:
        raise CurveError(f"the {name} inverter's output does not fall")


def lobe_margins(right, left):
    """Side of the largest square in the lobe of each stored state, in volts.

    right holds (Q, QB) points of the inverter driven by Q, and left holds
    (QB, Q) points of the inverter driven by QB. The two curves are drawn in
    the (Q, QB) plane, where the lobe of the stored 0 lies above the
    metastable crossing and the lobe of the stored 1 below it.

    Returns (margin of the stored 0, margin of the stored 1). A cell with a
    single stable state has no metastable crossing, and both margins are 0.
    """
    check_falling(right, "right")
    check_falling(left, "left")
    right_curve = sorted(rotate(right))
    left_curve = sorted(rotate([(q, qb) for qb, q in left]))

    # sample both curves on every breakpoint of their common across range
    low = max(right_curve[0][0], left_curve[0][0])
    high = min(right_curve[-1][0], left_curve[-1][0])
    if low >= high:
        raise CurveError("the two transfer curves do not overlap")
    grid = sorted({across for across, _ in right_curve + left_curve if low <= across <= high})

    # gap is positive where the right curve lies further out along the diagonal
    gaps = [along_at(right_curve, across) - along_at(left_curve, across) for across in grid]

    # locate the metastable crossings, where the gap turns from negative to positive
    signed = [(across, gap) for across, gap in zip(grid, gaps) if gap != 0.0]
    rises = [
        (signed[i - 1][0], signed[i][0])
        for i in range(1, len(signed))
        if signed[i - 1][1] < 0.0 < signed[i][1]
    ]
    if not rises:
        return 0.0, 0.0

    # take each lobe beside the stable state it belongs to
    zero_from = rises[-1][0]
    one_to = rises[0][1]
    zero = max(gap for across, gap in zip(grid, gaps) if across >= zero_from)
    one = max(-gap for across, gap in zip(grid, gaps) if across <= one_to)
    return zero / ROOT2, one / ROOT2


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m coorbit.snm",
        description="Print the butterfly SNM of a bitcell from its two swept inverters. "
        "Relative paths are taken in $SIGNOFF_DIR when it is set.",
    )
    parser.add_argument("--force-q", default="force_q.dat", help="Q swept, QB recorded")
    parser.add_argument("--force-qb", default="force_qb.dat", help="QB swept, Q recorded")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", "")

    try:
        # read the right inverter (Q to QB) and the left one (QB to Q)
        path = os.path.join(folder, args.force_q)
        right = read_curve(path, "q", "qb")
        print(f"snm: right inverter, {len(right)} points from {path}")
        path = os.path.join(folder, args.force_qb)
        left = read_curve(path, "qb", "q")
        print(f"snm: left inverter, {len(left)} points from {path}")

        zero, one = lobe_margins(right, left)
    except CurveError as error:
        print(f"snm: error: {error}", file=sys.stderr)
        return 1

    if zero == 0.0 and one == 0.0:
        print("snm: the curves have no metastable crossing, so the cell holds one state only")
    print(f"snm_q0_mv = {zero * 1e3:.2f}")
    print(f"snm_q1_mv = {one * 1e3:.2f}")
    print(f"snm_mv = {min(zero, one) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
