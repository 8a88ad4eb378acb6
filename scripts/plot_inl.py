import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_profile(path):
    codes, values = [], []
    with open(path) as handle:
        if handle.readline().split() != ["code", "inl_lsb"]:
            raise SystemExit(f"plot_inl: {path} has no header")
        for line in handle:
            code, value = line.split()
            codes.append(int(code))
            values.append(float(value))
    if not codes:
        raise SystemExit(f"plot_inl: {path} holds no codes")
    return codes, values


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit("usage: plot_inl.py DIR PNG CORNER ...")
    folder, output, corners = arguments[0], arguments[1], arguments[2:]
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner in corners:
        codes, values = read_profile(f"{folder}/inl_{corner}.txt")
        axes.plot(codes, values, linewidth=0.6, label=corner)
    axes.axhline(2, color="grey", linewidth=0.5, linestyle="--")
    axes.axhline(-2, color="grey", linewidth=0.5, linestyle="--")
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.set_title("Model INL, 1,024 cycles, -9 nA to +9 nA", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1:])
