#!/usr/bin/python3
# ----------------------------------------------------------------------------
# energy_supply.py
# Energy per operation against supply, per cell and library
# ----------------------------------------------------------------------------
# Debian's python3 is named in the first line because python3-matplotlib installs there.
import argparse
import csv
import glob
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ("cell", "supply_v", "energy_j", "standard_error_j")


def number(path, line, row, column):
    try:
        value = float(row[column])
    except (TypeError, ValueError):
        sys.exit(f"{path}:{line}: {column} is not a number: {row[column]!r}")
    if not math.isfinite(value):
        sys.exit(f"{path}:{line}: {column} is not finite")
    return value


def read_energies(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"{path}: no rows")
    for column in COLUMNS:
        if column not in rows[0]:
            sys.exit(f"{path}: no column {column}")

    # Points per cell, in supply order
    curves = {}
    for line, row in enumerate(rows, start=2):
        point = tuple(number(path, line, row, column) for column in COLUMNS[1:])
        curves.setdefault(row["cell"], []).append(point)
    for points in curves.values():
        points.sort()
    return curves


def main():
    parser = argparse.ArgumentParser(description="Draw the mean energy per operation against supply.")
    parser.add_argument("run", help="build/RUN, whose tables/energy_*.csv are read")
    parser.add_argument("--out", required=True, help="PNG file to write")
    arguments = parser.parse_args()

    paths = sorted(glob.glob(os.path.join(arguments.run, "tables", "energy_*.csv")))
    if not paths:
        sys.exit(f"{arguments.run}: no tables/energy_*.csv")

    # One line per cell and library
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for path in paths:
        library = os.path.basename(path)[len("energy_"):-len(".csv")]
        for cell, points in read_energies(path).items():
            supplies = [point[0] for point in points]
            energies = [1e15 * point[1] for point in points]
            errors = [1e15 * point[2] for point in points]
            axes.errorbar(supplies, energies, yerr=errors, marker="o", capsize=3, label=f"{library} {cell}")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("energy per operation (fJ)")
    axes.set_title(f"{os.path.basename(os.path.normpath(arguments.run))}: mean energy per operation")
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=100)


if __name__ == "__main__":
    main()
