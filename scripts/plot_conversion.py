"""Plot a conversion trace and the decisions that conv_post.tcl -decisions read from it."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_trace(path):
    with open(path) as handle:
        names = handle.readline().split()
        columns = {name: [] for name in names}
        for line in handle:
            for name, value in zip(names, line.split()):
                columns[name].append(float(value))
    return columns


def read_decisions(path):
    with open(path) as handle:
        if handle.readline().split() != ["time_s", "frame", "snk"]:
            sys.exit(f"plot_conversion.py: {path} is no decisions file")
        return [(float(time), int(frame), int(snk)) for time, frame, snk in (line.split() for line in handle)]


def main(trace, decisions, output, title):
    data = read_trace(trace)
    time_us = [t * 1e6 for t in data["time"]]

    # running count of ones within each frame
    count_time, count, ones, current = [], [], 0, None
    for time, frame, snk in read_decisions(decisions):
        if frame != current:
            ones, current = 0, frame
        ones += snk
        count_time.append(time * 1e6)
        count.append(ones)

    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    axes[0].plot(time_us, data["v(vout)"], linewidth=0.6)
    axes[0].axhline(0.6, color="grey", linewidth=0.5)
    axes[0].set_ylabel("VOUT (V)")
    axes[1].plot(time_us, [1e3 * (v - 0.6) for v in data["v(we)"]], linewidth=0.6)
    axes[1].set_ylabel("WE - VREF (mV)")
    axes[2].step(count_time, count, where="post", linewidth=0.8)
    axes[2].set_ylabel("ones counted")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(title)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: plot_conversion.py TRACE DECISIONS OUTPUT.png TITLE")
    main(*sys.argv[1:])
