"""Histogram of the Monte Carlo factor"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_bins(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["low", "high", "samples"]:
        raise SystemExit(f"mc_plot.py: {path} has no header 'low high samples'")
    bins = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            low, high, count = float(fields[0]), float(fields[1]), int(fields[2])
        except (ValueError, IndexError):
            raise SystemExit(f"mc_plot.py: {path} line {number} is not 'low high samples'")
        if len(fields) != 3 or high <= low or count < 0:
            raise SystemExit(f"mc_plot.py: {path} line {number} is not a bin")
        bins.append((low, high, count))
    if not bins:
        raise SystemExit(f"mc_plot.py: {path} holds no bin")
    return bins


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 benches/mc_plot.py HISTOGRAM PNG TITLE")
    bins = read_bins(argv[1])
    total = sum(count for _, _, count in bins)

    # Draw the bars edge to edge
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.bar([low for low, _, _ in bins], [count for _, _, count in bins],
             width=[high - low for low, high, _ in bins], align="edge",
             color="#4a7ab5", edgecolor="white")
    axes.set_xlabel("stretch factor")
    axes.set_ylabel("samples")
    axes.set_title(f"{argv[3]} ({total} samples)")
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
