#!/usr/bin/env python3
"""Plot conversion gain against temperature"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

# run-folder helpers from the project root
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from prolinea.runs import RunError, finite, last_match, rst_table

RANGES = {1: "high-linearity", 0: "low-power"}
STYLES = {1: "-", 0: "--"}


def read_run(run):
    """Return temperature, range, gain, power and core of one upconv run."""
    deck = (run / "run.sp").read_text()
    temperature = finite(last_match(r"^\.temp\s+(\S+)", deck, run / "run.sp"), run)
    hl = int(finite(last_match(r"^\.param hl=(\S+)", deck, run / "run.sp"), run))

    # check that ngspice ran at the deck's temperature
    log = (run / "run.log").read_text(errors="replace")
    simulated = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not simulated or any(abs(value - temperature) > 0.01 for value in simulated):
        raise RunError(f"{run}: run.log shows analyses at {simulated}, not {temperature:g} C")

    # take the extractor's figures
    post = (run / "post.log").read_text(errors="replace")
    gain = finite(last_match(r"^gain_db\s*=\s*(\S+)\s*$", post, run / "post.log"), run)
    power = finite(last_match(r"^power_mw\s*=\s*(\S+)\s*$", post, run / "post.log"), run)
    extracted = "mixer_core, extracted" in (run / "cells.spice").read_text()
    return temperature, hl, gain, power, "extracted core" if extracted else "schematic core"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="--out folder of signoff sim ... upconv")
    parser.add_argument("--temps", required=True, help="temperatures expected, with commas")
    parser.add_argument("--out", default="doc/img/gain_temp.png")
    args = parser.parse_args()
    expected = {(float(temp), hl) for temp in args.temps.split(",") for hl in RANGES}

    # read every run
    figures = {}
    sources = set()
    failures = 0
    for run in sorted(path for path in Path(args.folder).glob("spec/upconv/*") if path.is_dir()):
        try:
            temperature, hl, gain, power, source = read_run(run)
        except (RunError, OSError, ValueError) as error:
            print(f"failed: {error}")
            failures += 1
            continue
        print(f"read {run.name}: {temperature:g} C, hl={hl}, {gain:+.2f} dB, {power:.2f} mW, {source}")
        if (temperature, hl) in figures:
            print(f"failed: {run.name} repeats {temperature:g} C, hl={hl}")
            failures += 1
        figures[(temperature, hl)] = gain, power
        sources.add(source)

    # check the grid
    for temperature, hl in sorted(expected - set(figures)):
        print(f"failed: no run at {temperature:g} C, hl={hl} in {args.folder}")
        failures += 1
    for temperature, hl in sorted(set(figures) - expected):
        print(f"failed: unexpected run at {temperature:g} C, hl={hl}")
        failures += 1
    if failures:
        print(f"{failures} failures, no plot written")
        return 1

    # print the table
    temperatures = sorted({temperature for temperature, _ in expected})
    headings = ["Temperature", "Gain, hl=1", "Gain, hl=0", "Power, hl=1", "Power, hl=0"]
    rows = [[f"{temperature:g} C",
             f"{figures[(temperature, 1)][0]:+.2f} dB", f"{figures[(temperature, 0)][0]:+.2f} dB",
             f"{figures[(temperature, 1)][1]:.2f} mW", f"{figures[(temperature, 0)][1]:.2f} mW"]
            for temperature in temperatures]
    print()
    print(rst_table(headings, rows))
    print()

    # draw both ranges
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for hl, label in RANGES.items():
        gains = [figures[(temperature, hl)][0] for temperature in temperatures]
        axis.plot(temperatures, gains, STYLES[hl], color="tab:green", marker="o", linewidth=1.2,
                  label=label)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Conversion gain (dB)")
    axis.set_xticks(temperatures)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Upconv bench, typical process at 1.5 V, {' and '.join(sorted(sources))}",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
