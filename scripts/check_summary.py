#!/usr/bin/python3
# ----------------------------------------------------------------------------
# check_summary.py
# Markdown tables of the project's checks of one run
# ----------------------------------------------------------------------------
# Reads build/RUN/checks/paths.csv, mapping.csv, margins.csv, levels.csv, chain.csv, capacitance.csv, models.csv,
# step.csv, remcirc.csv, cycle.csv, replay.csv, energy.csv and power.csv as the checks wrote them. It judges nothing.
import argparse
import csv
import os
import sys


def read_rows(path, columns):
    if not os.path.isfile(path):
        sys.exit(f"{path}: no such file")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"{path}: no rows")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        sys.exit(f"{path}: no column {', '.join(missing)}")
    for index, row in enumerate(rows, start=1):
        if any(row[column] is None for column in columns):
            sys.exit(f"{path}: data row {index} has fewer fields than the header")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Summarise the paths, mapping, margins, levels, chain, "
                                                 "capacitance, models, step, remcirc, cycle, replay, energy and "
                                                 "power checks of one run.")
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

    # Chain
    rows = read_rows(f"{folder}/chain.csv", ["library", "corner", "edge", "input_slew_s", "sta_delay_s",
                                              "spice_delay_s", "delay_error_pct", "sta_slew_s", "spice_slew_s",
                                              "slew_error_pct", "bound_pct", "verdict"])
    print("\nThe chain check timed the nominal 50-stage FO4 chain of inv_1, whose side loads each drive four inv_1,")
    print("with OpenSTA on the written tables and with ngspice, its input the library's driver waveform at the")
    print("corner's FO4 slew, at each library, corner and input edge, as given in the following table. The errors")
    print("are |STA / ngspice - 1|.\n")
    print("| Library | Corner | Edge | Delay STA (s) | Delay ngspice (s) | Delay error | End slew STA (s) | "
          "End slew ngspice (s) | End slew error | Verdict |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['library']} | {row['corner']} | {row['edge']} | {float(row['sta_delay_s']):.4g} | "
              f"{float(row['spice_delay_s']):.4g} | {float(row['delay_error_pct']):.2f}% | "
              f"{float(row['sta_slew_s']):.4g} | {float(row['spice_slew_s']):.4g} | "
              f"{float(row['slew_error_pct']):.2f}% | {row['verdict']} |")
    delay = max(rows, key=lambda row: float(row["delay_error_pct"]))
    slew = max(rows, key=lambda row: float(row["slew_error_pct"]))
    failed = sum(1 for row in rows if row["verdict"] != "pass")
    print(f"\nThe worst delay error is {float(delay['delay_error_pct']):.2f}%, at {delay['library']} "
          f"{delay['corner']} with a {delay['edge']} input, and the worst end slew error is "
          f"{float(slew['slew_error_pct']):.2f}%, at {slew['library']} {slew['corner']} with a {slew['edge']} "
          f"input, against the check's {float(delay['bound_pct']):g}%.", end="")
    if failed:
        print(f" {failed} of {len(rows)} rows fail.")
    else:
        print(f" All {len(rows)} rows pass.")

    # Capacitance
    rows = read_rows(f"{folder}/capacitance.csv", ["library", "corner", "cell", "pin", "edge", "method", "liberty_f",
                                                    "reference_f", "error_pct", "bound_pct", "runs", "verdict"])
    print("\nThe capacitance check measured every written pin capacitance by a second method, as given in the")
    print("following table: the capacitor that gives the driving inv_1 the pin's own 50% delay (secant) at the")
    print("near-threshold corners, and the quasi-static charge over swing from AC analyses at the ramp corners.")
    print("The error is |Liberty / reference - 1|.\n")
    print("| Library | Corner | Pin | Edge | Method | Liberty (fF) | Reference (fF) | Error | Bound | Verdict |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['library']} | {row['corner']} | {row['cell']}.{row['pin']} | {row['edge']} | {row['method']} | "
              f"{1e15 * float(row['liberty_f']):.4f} | {1e15 * float(row['reference_f']):.4f} | "
              f"{float(row['error_pct']):.2f}% | {float(row['bound_pct']):g}% | {row['verdict']} |")
    for method in sorted({row["method"] for row in rows}):
        chosen = [row for row in rows if row["method"] == method]
        worst = max(chosen, key=lambda row: float(row["error_pct"]))
        print(f"\nThe worst {method} error is {float(worst['error_pct']):.2f}%, at {worst['library']} "
              f"{worst['corner']} {worst['cell']}.{worst['pin']} {worst['edge']}, against the check's "
              f"{float(worst['bound_pct']):g}%.", end="")
    print()

    # Models
    rows = read_rows(f"{folder}/models.csv", ["deck", "point", "field", "kit", "run", "verdict"])
    decks = sorted({row["deck"] for row in rows})
    differing = [row for row in rows if row["verdict"] != "same"]
    print(f"\nThe models check ran {len(decks)} decks on the kit's combined library and on the run's model library")
    print(f"and compared {len(rows)} echoed values as text; {len(differing)} differ. The decks are one NLDM point per")
    print("cell at 0.40 V and 1.80 V and the Monte Carlo chain's first sample per library.")

    # Step
    rows = read_rows(f"{folder}/step.csv", ["library", "corner", "quantity", "coarse_step_s", "fine_step_s",
                                             "coarse_s", "fine_s", "error_pct", "bound_pct", "verdict"])
    print("\nThe step check simulated one chain sample at the pass's step and at a fiftieth of the fastest")
    print("transition, as given in the following table. The error is |coarse / fine - 1|.\n")
    print("| Library | Corner | Quantity | Coarse step (ns) | Fine step (ns) | Coarse (us) | Fine (us) | Error | "
          "Verdict |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['library']} | {row['corner']} | {row['quantity']} | {1e9 * float(row['coarse_step_s']):.4g} | "
              f"{1e9 * float(row['fine_step_s']):.4g} | {1e6 * float(row['coarse_s']):.6g} | "
              f"{1e6 * float(row['fine_s']):.6g} | {float(row['error_pct']):.4f}% | {row['verdict']} |")
    worst = max(rows, key=lambda row: float(row["error_pct"]))
    print(f"\nThe worst error is {float(worst['error_pct']):.4f}%, at {worst['library']} {worst['corner']} "
          f"{worst['quantity']}, against the check's {float(worst['bound_pct']):g}%.")

    # Remcirc
    rows = read_rows(f"{folder}/remcirc.csv", ["library", "corner", "sample", "quantity", "with_remcirc_s",
                                                "without_remcirc_s", "verdict"])
    print("\nThe remcirc check simulated the same chain samples with and without remcirc, as given in the")
    print("following table. The delays are ngspice's echoed text.\n")
    print("| Library | Corner | Sample | Quantity | With remcirc (s) | Without remcirc (s) | Verdict |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['library']} | {row['corner']} | {row['sample']} | {row['quantity']} | "
              f"{row['with_remcirc_s']} | {row['without_remcirc_s']} | {row['verdict']} |")
    identical = sum(1 for row in rows if row["with_remcirc_s"] == row["without_remcirc_s"])
    print(f"\n{identical} of {len(rows)} delays are identical as text with and without remcirc.")

    # Cycle
    rows = read_rows(f"{folder}/cycle.csv", ["library", "corner", "samples", "written_cycle_s",
                                              "recomputed_cycle_s", "error_pct", "verdict"])
    print("\nThe cycle check recomputed mean plus three sigma from the per-sample delays of each cycle table and")
    print("compared it with the written cycle time, as given in the following table. The error is")
    print("written / recomputed - 1.\n")
    print("| Library | Corner | Samples | Written (us) | Recomputed (us) | Error | Verdict |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['library']} | {row['corner']} | {row['samples']} | {1e6 * float(row['written_cycle_s']):.6g} | "
              f"{1e6 * float(row['recomputed_cycle_s']):.6g} | {float(row['error_pct']):+.4f}% | {row['verdict']} |")
    worst = max(rows, key=lambda row: abs(float(row["error_pct"])))
    print(f"\nThe largest error is {float(worst['error_pct']):+.4f}%, at {worst['library']} {worst['corner']}, "
          f"against the check's 0.1%.")

    # Replay
    rows = read_rows(f"{folder}/replay.csv", ["library", "replayed_samples", "looped_samples", "verdicts",
                                               "differing", "phases", "worst_margin_difference_v", "misses",
                                               "verdict"])
    print("\nThe replay check ran each replayed sample of the failure pass in a deck and ngspice process of its own,")
    print("compared its verdicts with the looped run's, and recounted every replayed phase's margin from the")
    print("replay's raw level and tables/margins.csv, as given in the following table.\n")
    print("| Library | Replayed of looped samples | Verdicts | Differing | Phases recounted | "
          "Largest margin difference (mV) | Misses | Verdict |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['library']} | {row['replayed_samples']} of {row['looped_samples']} | {row['verdicts']} | "
              f"{row['differing']} | {row['phases']} | {1e3 * float(row['worst_margin_difference_v']):.4f} | "
              f"{row['misses']} | {row['verdict']} |")

    # Energy
    rows = read_rows(f"{folder}/energy.csv", ["library", "corner", "cell", "pin", "related_pin", "edge", "slew_s",
                                               "load_f", "liberty_j", "direct_j", "error_j", "error_pct", "bound_j",
                                               "verdict"])
    print("\nThe energy check compared the written internal power, interpolated, with direct runs at points off the")
    print("written grid. The worst point of each library and corner is given in the following table, as the")
    print("largest error against its bound, the larger of 3% and 0.02 fJ.\n")
    print("| Library | Corner | Points | Worst point | Liberty (fJ) | Direct (fJ) | Error (fJ) | Share of bound |")
    print("|---|---|---|---|---|---|---|---|")
    groups = {}
    for row in rows:
        groups.setdefault((row["library"], row["corner"]), []).append(row)
    for (library, corner), members in groups.items():
        worst = max(members, key=lambda row: abs(float(row["error_j"])) / float(row["bound_j"]))
        where = (f"{worst['cell'].split('__')[-1]} {worst['pin']}"
                 f"{' from ' + worst['related_pin'] if worst['related_pin'] else ''} {worst['edge']}")
        print(f"| {library} | {corner} | {len(members)} | {where} | {1e15 * float(worst['liberty_j']):.4f} | "
              f"{1e15 * float(worst['direct_j']):.4f} | {1e15 * float(worst['error_j']):+.4f} | "
              f"{100 * abs(float(worst['error_j'])) / float(worst['bound_j']):.0f}% |")
    missed = sum(1 for row in rows if row["verdict"] != "pass")
    print(f"\n{missed} of {len(rows)} points missed.")

    # Power
    rows = read_rows(f"{folder}/power.csv", ["part", "library", "corner", "item", "unit", "value", "second_value",
                                              "error_pct", "lower_bound_pct", "upper_bound_pct", "verdict"])
    print("\nThe power check's three second calculations are given in the following table. The error is")
    print("value / second value - 1.\n")
    print("| Part | Library | Corner | Item | Value | Second value | Error | Bounds | Verdict |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['part']} | {row['library']} | {row['corner']} | {row['item']} | {float(row['value']):.4e} "
              f"{row['unit']} | {float(row['second_value']):.4e} {row['unit']} | {float(row['error_pct']):+.2f}% | "
              f"{float(row['lower_bound_pct']):+g}% to {float(row['upper_bound_pct']):+g}% | {row['verdict']} |")


if __name__ == "__main__":
    main()
