"""Coorbit cell stability table and butterfly plot."""

import argparse
import csv
import glob
import math
import os
import subprocess
import sys

from coorbit import snm

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = {"tt": 27, "ss": 0, "ff": 70, "sf": 0, "fs": 70}

# bench, row in values.csv, printed name, supply, sense of the worst sample
BENCHES = [
    ("read_snm", "read_snm", "Read SNM", 1.08, "min"),
    ("hold_snm", "hold_snm_retention", "Hold SNM in retention", 0.7, "min"),
    ("write_margin", "write_margin", "Write margin", 1.08, "min"),
    ("write_ability", "write_ability", "Write-ability", 1.08, "max"),
]
SAMPLES = 100


class StabilityError(ValueError):
    """A stability run whose values cannot be used."""


def folder(out, bench, corner):
    return os.path.join(out, f"{bench}_{corner}")


def run(out, bench, corner, supply):
    command = ["signoff", "sim", "signoff/coorbit.toml", bench, "--corner", corner,
               "--at", f"vdd={supply:g}", "--at", f"temp={TEMPERATURES[corner]}", "--samples", str(SAMPLES), "--out", folder(out, bench, corner)]
    print("stability: " + " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise StabilityError(f"{bench} at {corner} failed: {result.stdout[-400:]}{result.stderr[-400:]}")


def read_values(path, row):
    """Sample values of one row from signoff's values.csv."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise StabilityError(f"cannot read {path}: {error.strerror}") from error
    values = []
    for record in records:
        if record.get("row") != row or "sample" not in (record.get("where") or ""):
            continue
        try:
            values.append(float(record["value"]))
        except (TypeError, ValueError) as error:
            raise StabilityError(f"{path}: value {record.get('value')!r} of {row} is not a number") from error
    return values


def summary(values, sense):
    """Mean, sample sigma and worst sample."""
    if len(values) < 2:
        raise StabilityError(f"{len(values)} samples, at least 2 needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = min(values) if sense == "min" else max(values)
    return mean, sigma, worst


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}, {TEMPERATURES[corner]} C" for corner in CORNERS]
    for bench, _, name, supply, sense in BENCHES:
        lines.append(f"   * - {name} at {supply:g} V (mean, sigma, worst)")
        for corner in CORNERS:
            mean, sigma, worst = results[(bench, corner)]
            lines.append(f"     - {mean:.1f}, {sigma:.1f}, {worst:.1f} mV")
    return "\n".join(lines)


def butterfly(out, output):
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(7.2, 3.6), dpi=90)
    panels = (("read_snm", "Read SNM", 1.08), ("hold_snm", "Hold SNM in retention", 0.7))
    for axis, (bench, title, supply) in zip(axes, panels):
        runs = sorted(glob.glob(os.path.join(folder(out, bench, "tt"), "spec", bench, "*sample*")))
        if not runs:
            raise StabilityError(f"no {bench} samples at tt under {out}")
        for run_folder in runs:
            right = snm.read_curve(os.path.join(run_folder, "force_q.dat"), "q", "qb")
            left = snm.read_curve(os.path.join(run_folder, "force_qb.dat"), "qb", "q")
            axis.plot([q for q, _ in right], [qb for _, qb in right], color="tab:blue", linewidth=0.3, alpha=0.4)
            axis.plot([q for _, q in left], [qb for qb, _ in left], color="tab:red", linewidth=0.3, alpha=0.4)
        axis.set_title(f"{title}, tt, {supply:g} V, {len(runs)} samples, extracted cell", fontsize=8)
        axis.set_xlabel("Q (V)", fontsize=8)
        axis.set_ylabel("QB (V)", fontsize=8)
        axis.set_aspect("equal")
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"stability: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/stability")
    parser.add_argument("--run", action="store_true", help="run every bench at every corner first")
    parser.add_argument("--plot", default="doc/butterfly.png")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")

    try:
        results = {}
        for bench, row, _, supply, sense in BENCHES:
            for corner in CORNERS:
                if args.run:
                    run(args.out, bench, corner, supply)
                values = read_values(os.path.join(folder(args.out, bench, corner), "spec", "values.csv"), row)
                if len(values) != SAMPLES:
                    raise StabilityError(f"{bench} at {corner}: {len(values)} samples, not {SAMPLES}")
                results[(bench, corner)] = summary(values, sense)
                mean, sigma, worst = results[(bench, corner)]
                print(f"stability: {bench} {corner}: mean {mean:.1f}, sigma {sigma:.2f}, worst {worst:.1f} mV")
        print(table(results))
        butterfly(args.out, args.plot)
    except (StabilityError, snm.CurveError) as error:
        print(f"stability: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
