"""Coorbit datasheet waveform plot."""

import argparse
import sys

import numpy

# wrdata writes a time column before every vector
COLUMNS = ("CLK", "RWL0", "RBL0", "LAT", "DOUT0")


def read_waves(path):
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot: cannot read {path}: {error}")
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS) or len(data) < 2:
        raise SystemExit(f"plot: {path} does not hold the {len(COLUMNS)} expected waveforms")
    time = data[:, 0] * 1e9
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def plot(path, output, start_ns, stop_ns):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time, waves = read_waves(path)
    window = (time >= start_ns) & (time <= stop_ns)
    if not window.any():
        raise SystemExit(f"plot: no samples between {start_ns} and {stop_ns} ns")

    figure, axes = pyplot.subplots(len(COLUMNS), 1, sharex=True, figsize=(6.4, 5.2), dpi=90)
    for axis, name in zip(axes, COLUMNS):
        axis.plot(time[window], waves[name][window], linewidth=1.0)
        axis.set_ylabel(name + " (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    figure.suptitle("Read of word 0 after the one-hot writes, tt, 1.2 V, 27 C, extracted array and schematic periphery", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("output")
    parser.add_argument("--start-ns", type=float, default=330.0)
    parser.add_argument("--stop-ns", type=float, default=365.0)
    args = parser.parse_args(argv)
    plot(args.waves, args.output, args.start_ns, args.stop_ns)


if __name__ == "__main__":
    sys.exit(main())
