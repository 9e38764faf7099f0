#!/usr/bin/env python3
"""Tabulate the DS null at the supply corners"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

# run-folder helpers from the project root
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from prolinea.runs import RunError, finite, last_match, rst_table

LIMIT = 0.3
RANGES = (1, 0)
HEADINGS = ["Corner", "MOS", "vdd", "Temperature", "res, cap, hbt", "Null, hl=1", "Null, hl=0"]


def read_values(folder):
    """Map (corner, hl) to the null ratio that signoff recorded and the run's folder."""
    values = {}
    with open(Path(folder) / "spec" / "values.csv", newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] != "ds_null_ratio":
                continue
            corner, *settings = entry["where"].split()
            hl = dict(setting.split("=", 1) for setting in settings).get("hl")
            if hl is None:
                raise RunError(f"{folder}: no hl in {entry['where']!r}")
            run = Path(folder) / "spec" / "ds_null" / re.sub(r"[ =]", "_", entry["where"])
            values[(corner, int(float(hl)))] = entry["value"], run
    return values


def check_conditions(run, corner, hl):
    """Check that the run's deck used the corner's models, supply, temperature and range."""
    deck = (run / "run.sp").read_text()
    used = {
        "process": last_match(r"^\.lib \S+cornerMOSlv\.lib mos_(\w+)", deck, run / "run.sp"),
        "res": last_match(r"^\.lib \S+cornerRES\.lib res_(\w+)", deck, run / "run.sp"),
        "cap": last_match(r"^\.lib \S+cornerCAP\.lib cap_(\w+)", deck, run / "run.sp"),
        "hbt": last_match(r"^\.lib \S+cornerHBT\.lib hbt_(\w+)", deck, run / "run.sp"),
        "vdd": float(last_match(r"^\.param vdd=(\S+)", deck, run / "run.sp")),
        "temp": float(last_match(r"^\.temp\s+(\S+)", deck, run / "run.sp")),
        "hl": float(last_match(r"^\.param hl=(\S+)", deck, run / "run.sp")),
    }
    wanted = {key: corner[key] for key in ("process", "res", "cap", "hbt", "vdd", "temp")}
    wanted["hl"] = hl
    for key, value in wanted.items():
        if used[key] != value if isinstance(value, str) else abs(used[key] - value) > 1e-6:
            raise RunError(f"{run}: ran with {key} {used[key]}, corner {corner['name']} has {value}")
    return "mixer_core, extracted" in (run / "cells.spice").read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="configuration whose own corners were run")
    parser.add_argument("folder", help="--out folder of signoff sim ... ds_null")
    parser.add_argument("--out", help="also write the table to this file")
    args = parser.parse_args()

    # read the corners and the recorded figures
    with open(args.config, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        print(f"failed: {args.config} has no corners")
        return 1
    try:
        values = read_values(args.folder)
    except (RunError, OSError, KeyError, ValueError) as error:
        print(f"failed: {args.folder}: {error}")
        return 1

    # check every run and take its null
    rows = []
    failures = 0
    misses = 0
    schematic = []
    for corner in corners:
        cells = []
        for hl in RANGES:
            try:
                if (corner["name"], hl) not in values:
                    raise RunError(f"{corner['name']} hl={hl} has no ds_null_ratio in {args.folder}")
                text, run = values[(corner["name"], hl)]
                ratio = finite(text, f"{run}: null ratio")
                extracted = check_conditions(run, corner, hl)
            except (RunError, OSError, ValueError) as error:
                print(f"failed: {error}")
                failures += 1
                continue
            missed = ratio > LIMIT
            misses += missed
            if not extracted:
                schematic.append(f"{corner['name']} hl={hl}")
            print(f"read {corner['name']} hl={hl}: null {ratio:.3f}{' over the limit' if missed else ''}")
            cells.append(f"{ratio:.3f}{' fail' if missed else ''}")
        if len(cells) == len(RANGES):
            rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C",
                         "/".join(sorted({corner["res"], corner["cap"], corner["hbt"]}))] + cells)
    if failures:
        print(f"{failures} of {len(RANGES) * len(corners)} runs gave no checked figure, no table written")
        return 1

    # print the table for doc/crossings.rst
    table = rst_table(HEADINGS, rows)
    print()
    print(table)
    print()
    print(f"{misses} of {len(RANGES) * len(corners)} null ratios above {LIMIT}")
    if schematic:
        print(f"note: the core was simulated from its schematic in {', '.join(schematic)}")
    if args.out:
        Path(args.out).write_text(table + "\n")
        print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
