"""Plot a conversion trace written by the conversion benches (wrdata, vector names)."""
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


def main(trace, output, title):
    data = read_trace(trace)
    time_us = [t * 1e6 for t in data["time"]]
    high = max(data["v(clk)"]) / 2

    # running count of ones, read a quarter period after each falling clock edge
    count_time, count, ones, previous = [], [], 0, data["v(clk)"][0]
    edges = []
    for t, clock in zip(time_us, data["v(clk)"]):
        if previous >= high > clock:
            edges.append(t)
        previous = clock
    for edge in edges:
        index = min(range(len(time_us)), key=lambda i: abs(time_us[i] - (edge + 2.5)))
        if data["v(rst)"][index] < high:
            ones += data["v(snk)"][index] > high
            count_time.append(edge)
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
    if len(sys.argv) != 4:
        sys.exit("usage: plot_conversion.py TRACE OUTPUT.png TITLE")
    main(*sys.argv[1:])
