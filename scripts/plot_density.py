import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ["current_a", "ones", "decisions", "density", "ideal_density",
           "vout_low_v", "vout_high_v", "we_error_mv", "clamped"]


def read_density(path):
    currents, densities, ideals = [], [], []
    with open(path) as handle:
        if handle.readline().split() != COLUMNS:
            raise SystemExit(f"plot_density: {path} has no density header")
        for line in handle:
            fields = line.split()
            if len(fields) != len(COLUMNS):
                raise SystemExit(f"plot_density: {path}: line '{line.strip()}' is incomplete")
            currents.append(float(fields[0]) * 1e9)
            densities.append(float(fields[3]))
            ideals.append(float(fields[4]))
            decisions = int(fields[2])
    if not currents:
        raise SystemExit(f"plot_density: {path} holds no runs")
    return currents, densities, ideals, decisions


# The bench's current follows from its ideal density, 0.5 + I / 20 nA
def read_bench(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    for name in ("density", "ideal_density"):
        if name not in figures:
            raise SystemExit(f"plot_density: {path} has no {name}")
    return 20.0 * figures["ideal_density"] - 10.0, figures["density"], figures["ideal_density"]


def main(arguments):
    if len(arguments) != 4:
        raise SystemExit("usage: plot_density.py DENSITY_TABLE MODES_POST_LOG NETLIST PNG")
    table, post, netlist, output = arguments
    currents, densities, ideals, decisions = read_density(table)
    bench_current, bench_density, bench_ideal = read_bench(post)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(currents, ideals, color="grey", linewidth=0.8, label="ideal")
    upper.plot(currents, densities, ".", markersize=2, label="model, tt")
    upper.plot([bench_current], [bench_density], "s", color="tab:red", markersize=6,
               label=f"modes bench, {netlist}, tt")
    upper.set_ylabel("ones density")
    upper.set_ylim(-0.05, 1.05)
    upper.legend(fontsize=8, loc="upper left")
    upper.grid(linewidth=0.3)
    upper.set_title(f"Free-running pulse density over {decisions} decisions", fontsize=9)

    # Density error in counts of the window
    lower.plot(currents, [(d - i) * decisions for d, i in zip(densities, ideals)], ".", markersize=2)
    lower.plot([bench_current], [(bench_density - bench_ideal) * decisions], "s", color="tab:red",
               markersize=6)
    lower.axvspan(-9, 9, color="grey", alpha=0.08, linewidth=0)
    lower.set_xlabel("input current (nA)")
    lower.set_ylabel(f"error (counts of {decisions})")
    lower.set_ylim(-3, 3)
    lower.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1:])
