#!/usr/bin/python3
# ----------------------------------------------------------------------------
# error_histogram.py
# Error histogram of one check's CSV file
# ----------------------------------------------------------------------------
# Debian's python3 is named in the first line because python3-matplotlib installs there.
import argparse
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_errors(path, column):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"{path}: no rows")
    if column not in rows[0]:
        sys.exit(f"{path}: no column {column}")
    errors = []
    for number, row in enumerate(rows, start=2):
        try:
            value = float(row[column])
        except (TypeError, ValueError):
            sys.exit(f"{path}:{number}: {column} is not a number: {row[column]!r}")
        if not math.isfinite(value):
            sys.exit(f"{path}:{number}: {column} is not finite")
        errors.append(value)
    return errors


def main():
    parser = argparse.ArgumentParser(description="Draw an error histogram from a check's CSV file.")
    parser.add_argument("csv", help="build/RUN/checks/NAME.csv")
    parser.add_argument("--column", default="error_pct", help="column that holds the error in percent")
    parser.add_argument("--bound", type=float, help="the specification's bound, drawn as a line")
    parser.add_argument("--out", required=True, help="PNG file to write")
    arguments = parser.parse_args()

    errors = read_errors(arguments.csv, arguments.column)

    # Histogram
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.hist(errors, bins=max(10, min(60, len(errors) // 3)), color="tab:blue", edgecolor="black")
    if arguments.bound is not None:
        for bound in (arguments.bound, -arguments.bound):
            axes.axvline(bound, color="tab:red", linestyle="--")
    axes.set_xlabel(f"{arguments.column} (%)")
    axes.set_ylabel("points")
    axes.set_title(f"{arguments.csv.split('/')[-1]}: {len(errors)} points, worst {max(map(abs, errors)):.2f}%")
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=100)


if __name__ == "__main__":
    main()
