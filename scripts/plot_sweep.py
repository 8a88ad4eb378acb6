import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FULL_SCALE = 1024
REFERENCE = 10e-9


def read_sweep(path):
    currents, errors, clamped = [], [], []
    with open(path) as handle:
        header = handle.readline().split()
        if header[:2] != ["current_a", "code"] or "clamped" not in header:
            raise SystemExit(f"plot_sweep: {path} has no header")
        clamp_column = header.index("clamped")
        for line in handle:
            fields = line.split()
            current, code = float(fields[0]), int(fields[1])
            ideal = min(max(FULL_SCALE * (current + REFERENCE) / (2 * REFERENCE), 0), FULL_SCALE - 1)
            currents.append(current * 1e9)
            errors.append(code - ideal)
            clamped.append(fields[clamp_column] == "1")
    if not currents:
        raise SystemExit(f"plot_sweep: {path} holds no conversions")
    return currents, errors, clamped


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit("usage: plot_sweep.py DIR PNG CORNER ...")
    folder, output, corners = arguments[0], arguments[1], arguments[2:]
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner in corners:
        currents, errors, clamped = read_sweep(f"{folder}/codes_{corner}.txt")
        axes.plot(currents, errors, linewidth=0.5, label=corner)

        # VOUT at its limit, marked along the bottom
        limited = [current for current, flag in zip(currents, clamped) if flag]
        axes.plot(limited, [-3.6] * len(limited), "|", markersize=4, color=axes.lines[-1].get_color())
    axes.axvspan(-9, 9, color="grey", alpha=0.08, linewidth=0)
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("code - ideal code (LSB)")
    axes.set_ylim(-4, 4)
    axes.set_title("Model code error, 1,024 cycles; ticks: VOUT at its limit", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1:])
