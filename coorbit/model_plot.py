"""Coorbit model curves for the datasheet."""

import argparse
import json
import os
import subprocess
import sys

from coorbit import model

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
FLOOR = -40.0


def run_corners(out, corners):
    """Run the model bench at every corner, one ngspice thread each, all at once."""
    jobs = []
    for corner in corners:
        folder = os.path.join(out, corner)
        command = ["signoff", "sim", "signoff/coorbit.toml", "model", "--corner", corner, "--out", folder]
        print("model_plot: " + " ".join(command))
        log = open(os.path.join(out, f"{corner}.log"), "w")
        jobs.append((corner, subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), log))
    failed = []
    for corner, job, log in jobs:
        if job.wait() != 0:
            failed.append(corner)
        log.close()
    if failed:
        raise SystemExit(f"model_plot: the model bench failed at {', '.join(failed)}")


def load(out, corner):
    path = os.path.join(out, corner, "spec", "model", corner, "model.json")
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise SystemExit(f"model_plot: cannot read {path}: {error}")
    for key in ("vdd", "access_terms", "model_access_ns", "transistor_access_ns", "margins", "vret"):
        if key not in record:
            raise SystemExit(f"model_plot: {path} has no {key!r}")
    return record


def margin_of(record, name):
    entry = record["margins"][name]
    samples = {float(volts): values for volts, values in entry["samples_mv"].items()}
    return model.Margin(name, samples, {volts: mv for volts, mv in entry["nominal_mv"]})


def plot_access(records, output):
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(5.6, 3.8), dpi=90)
    for corner, record in records.items():
        colour = COLOURS[corner]
        axis.plot(record["access_terms"]["supply"], record["model_access_ns"], color=colour, linewidth=1.2,
                  label=f"{corner}, {record['temp']:g} C, model")
        axis.plot([record["vdd"]], [record["transistor_access_ns"]], "o", color=colour, markersize=5)
    axis.plot([], [], "o", color="grey", label="transistors, extracted array")
    axis.set_xlabel("VDD = VDDA (V), block runs at 1.08, 1.2 and 1.32 V", fontsize=8)
    axis.set_ylabel("read access (ns)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Model access from block runs against supply, transistor reads at each corner's supply",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"model_plot: wrote {output}")


def plot_failure(records, output):
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 3, figsize=(8.4, 3.4), dpi=90, sharey=True)
    panels = [("read_snm", "read SNM, VDD (V)"), ("write", "write-ability, VDD (V)"),
              ("hold_snm", "hold SNM in retention, VDDA (V)")]
    for axis, (name, label) in zip(axes, panels):
        for corner, record in records.items():
            margin = margin_of(record, name)
            low, high = margin.nominal[0][0], margin.nominal[-1][0]
            supplies = [low + (high - low) * step / 200 for step in range(201)]
            values = [max(FLOOR, margin.log10_failure(volts)) for volts in supplies]
            axis.plot(supplies, values, color=COLOURS[corner], linewidth=1.2, label=corner)
            if name == "hold_snm":
                crossing = model.supply_for_failure(margin, 1e-6, supplies[0], supplies[-1])
                if crossing is not None and crossing > supplies[0]:
                    axis.plot([crossing], [-6.0], "o", color=COLOURS[corner], markersize=4)
        axis.axhline(-6.0, color="grey", linestyle="--", linewidth=0.8)
        axis.set_xlabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel(f"log10 failure probability per bit (floor {FLOOR:g})", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.suptitle("Bit-failure probability of each margin, model from 30 mismatch samples a margin", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"model_plot: wrote {output}")


def retention_table(records):
    print("model_plot: corner, hold SNM at VDDA (mean, sigma), 1e-6 retention supply")
    for corner, record in records.items():
        margin = margin_of(record, "hold_snm")
        supplies = [volts for volts, _ in margin.nominal]
        crossing = model.supply_for_failure(margin, 1e-6, supplies[0], supplies[-1])
        text = "above the grid" if crossing is None else f"{1000 * crossing:.0f} mV"
        vret = record["vret"]
        print(f"model_plot: {corner}: {margin.mu(vret):.1f} mV, {margin.sigma(vret):.2f} mV at {vret:g} V, "
              f"1e-6 at {text}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/model")
    parser.add_argument("--run", action="store_true", help="run the model bench at every corner first")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")

    os.makedirs(args.out, exist_ok=True)
    if args.run:
        run_corners(args.out, CORNERS)
    records = {corner: load(args.out, corner) for corner in CORNERS}
    for corner, record in records.items():
        terms = record["access_terms"]
        for index, volts in enumerate(terms["supply"]):
            parts = ", ".join(f"{key} {terms[key][index]:.3f}" for key in ("row_ns", "rise_ns", "bitline_ns", "out_ns"))
            print(f"model_plot: {corner}: {volts:g} V: {parts}, access {record['model_access_ns'][index]:.3f} ns")
        error = model.error_pct(record["access_ns"], record["transistor_access_ns"])
        print(f"model_plot: {corner}: model {record['access_ns']:.3f} ns, transistors "
              f"{record['transistor_access_ns']:.3f} ns, {error:.1f}%")
    retention_table(records)
    plot_access(records, os.path.join(args.doc, "model_access.png"))
    plot_failure(records, os.path.join(args.doc, "model_failure.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
