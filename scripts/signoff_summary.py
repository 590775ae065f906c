#!/usr/bin/python3
# ----------------------------------------------------------------------------
# signoff_summary.py
# Kit medians and worst arcs errors from sign-off reports
# ----------------------------------------------------------------------------
# Reads build/signoff/NAME/report.json of each configuration named and prints Markdown. It judges nothing.
import argparse
import json
import sys


def arcs_rows(report, name):
    worst = {}
    for item in report["checks"]["arcs"]["items"]:
        if "table_ps" not in item:
            continue
        cell, corner, kind, arc, edge, *where = item["name"].split("/")
        simulated = item["ngspice_ps"]
        error = max(abs(item["table_ps"] / value - 1) for value in simulated) * 100
        place = f"{cell.split('__')[-1]} {arc} {edge} {kind}" + (", between points" if where else ", at a grid point")
        if corner not in worst or error > worst[corner][0]:
            worst[corner] = (error, place)
    if not worst:
        sys.exit(f"{name}: the arcs check has no compared item")
    return worst


def main():
    parser = argparse.ArgumentParser(description="Summarise sign-off reports as Markdown.")
    parser.add_argument("names", nargs="+", help="configuration names, such as sample_hd")
    arguments = parser.parse_args()

    print("The kit median errors and the worst arcs errors of each sign-off configuration are given in the")
    print("following table, as the largest |table / ngspice - 1| over the arcs items of each corner.\n")
    print("| Configuration | Verdict | Kit median | Corner | Worst arcs error | Where |")
    print("|---|---|---|---|---|---|")
    for name in arguments.names:
        with open(f"build/signoff/{name}/report.json") as stream:
            report = json.load(stream)
        medians = [f"{value:.2f}%" for key, value in report["figures"].items() if key.startswith("kit_median_error")]
        for corner, (error, place) in arcs_rows(report, name).items():
            print(f"| {name} | {report['verdict']} | {', '.join(medians) or 'none'} | {corner} | {error:.2f}% | {place} |")


if __name__ == "__main__":
    main()
