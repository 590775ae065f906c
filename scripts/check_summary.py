#!/usr/bin/python3
# ----------------------------------------------------------------------------
# check_summary.py
# Markdown tables of the project's checks of one run
# ----------------------------------------------------------------------------
# Reads build/RUN/checks/paths.csv, mapping.csv, margins.csv and levels.csv as the checks wrote them. It
# judges nothing.
import argparse
import csv
import sys


def read_rows(path, columns):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"{path}: no rows")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        sys.exit(f"{path}: no column {', '.join(missing)}")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Summarise the mapping and paths checks of one run.")
    parser.add_argument("run", help="the run's name, such as sample")
    arguments = parser.parse_args()
    folder = f"build/{arguments.run}/checks"

    # Paths
    rows = read_rows(f"{folder}/paths.csv", ["library", "corner", "edge", "stages", "input_slew", "output_load",
                                              "sta_delay", "spice_delay", "error_pct"])
    print("The paths check timed the path with OpenSTA and ngspice at each library, corner and input edge, as given")
    print("in the following table. The error is |STA / ngspice - 1|.\n")
    print("| Library | Corner | Edge | Stages | Input slew (s) | Load (F) | STA (s) | ngspice (s) | Error |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['library']} | {row['corner']} | {row['edge']} | {row['stages']} | "
              f"{float(row['input_slew']):.4g} | {float(row['output_load']):.4g} | {float(row['sta_delay']):.4g} | "
              f"{float(row['spice_delay']):.4g} | {float(row['error_pct']):.2f}% |")
    worst = max(rows, key=lambda row: float(row["error_pct"]))
    print(f"\nThe worst error is {float(worst['error_pct']):.2f}%, at {worst['library']} {worst['corner']} "
          f"with a {worst['edge']} input, against the specification's 10%.\n")

    # Mapping
    rows = read_rows(f"{folder}/mapping.csv", ["library", "corner", "cell", "count", "area", "verdict"])
    print("The mapping check mapped designs/mapping_sample.v onto each written Liberty file, as given in the")
    print("following table.\n")
    print("| Library | Corner | Cells | Area (um2) | Verdict |")
    print("|---|---|---|---|---|")
    for row in rows:
        if row["cell"] != "total":
            continue
        counts = [f"{other['count']} {other['cell'].split('__')[-1]}" for other in rows
                  if other["library"] == row["library"] and other["corner"] == row["corner"]
                  and other["cell"] != "total" and other["count"] != "0"]
        print(f"| {row['library']} | {row['corner']} | {row['count']} ({', '.join(counts)}) | {row['area']} | "
              f"{row['verdict']} |")

    # Margins
    rows = read_rows(f"{folder}/margins.csv", ["supply_v", "level", "solver_v", "closed_form_v", "ratio", "verdict"])
    print("\nThe margins check compared the ideal inverter's levels with the closed-form subthreshold inverter, as")
    print("given in the following table. The ratio is that of the two distances to the level's own rail, within")
    print("1/1.25 to 1.25.\n")
    print("| Supply (V) | Level | Solver (V) | Closed form (V) | Ratio | Verdict |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {float(row['supply_v']):.3f} | {row['level']} | {float(row['solver_v']):.5f} | "
              f"{float(row['closed_form_v']):.5f} | {float(row['ratio']):.3f} | {row['verdict']} |")

    # Levels
    rows = read_rows(f"{folder}/levels.csv", ["library", "cell", "corner", "pin", "error_v", "verdict"])
    worst = max(rows, key=lambda row: abs(float(row["error_v"])))
    failed = sum(1 for row in rows if row["verdict"] != "pass")
    print(f"\nThe levels check compared {len(rows)} input pin levels of the failure benches with VOH and VOL; "
          f"{failed} lay more than 1 mV away. The largest difference was {1000 * float(worst['error_v']):.3f} mV, "
          f"at {worst['library']} {worst['cell']} pin {worst['pin']}, {worst['corner']}.")


if __name__ == "__main__":
    main()
