#!/usr/bin/env python3
"""Plot output compression in both ranges"""
import argparse
import glob
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# measurement code from the project root
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from prolinea import upconv
from prolinea.compression import one_db_point, tank_compression, tank_gain_db
from prolinea.waveform import RecordError, read_wrdata

RANGES = {"1": "high-linearity", "0": "low-power"}
STYLES = {"1": "-", "0": "--"}
COLOURS = {"typical": "tab:green", "slow_hot": "tab:red", "slow_cold": "tab:blue",
           "fast_hot": "tab:orange", "fast_cold": "tab:purple"}


def read_sweep(folder):
    """Available IF power, output power and tank gain of each step record, by input power."""
    paths = glob.glob(f"{folder}/step_*.txt")
    if len(paths) < 3:
        raise RecordError(f"{folder}: {len(paths)} sweep records, need at least three")
    pin, pout, tank = [], [], []
    for path in paths:
        record = read_wrdata(path)
        figures = upconv.measure(record)
        pin.append(figures["pin_dbm"])
        pout.append(figures["pout_dbm"])
        tank.append(tank_gain_db(record))
    order = np.argsort(pin)
    return np.array(pin)[order], np.array(pout)[order], np.array(tank)[order]


def core_source(folder):
    """Say whether the run simulated the extracted core or its schematic."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        return "unknown core"
    return "extracted core" if "mixer_core, extracted" in cells.read_text() else "schematic core"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER,HL=FOLDER of a compression run")
    parser.add_argument("--out", default="doc/img/compression.png")
    args = parser.parse_args()

    # read every run and find its 1 dB point
    runs = []
    sources = set()
    for item in args.runs:
        name, _, folder = item.partition("=")
        corner, _, hl = name.partition(",")
        if not folder or hl not in RANGES:
            parser.error(f"{item}: expected CORNER,HL=FOLDER with HL 0 or 1")
        print(f"reading {corner}, hl={hl} from {folder}")
        pin, pout, tank = read_sweep(folder)
        source = core_source(folder)
        pin_1db, pout_1db, _ = one_db_point(pin, pout)
        gain = pout - pin
        print(f"  {source}, {len(pin)} steps, {pin[0]:.1f} to {pin[-1]:.1f} dBm in, "
              f"small-signal gain {gain[0]:.2f} dB, IP1dB {pin_1db:.2f} dBm, "
              f"OP1dB {pout_1db:.2f} dBm, tank down "
              f"{tank_compression(pin, tank, pin_1db):.2f} dB there")
        runs.append((corner, hl, pin, pout, gain, tank, pin_1db, pout_1db))
        sources.add(source)

    # draw output power and gain against available IF power
    figure, (power_axis, gain_axis) = plt.subplots(1, 2, figsize=(10, 5), dpi=90)
    for corner, hl, pin, pout, gain, tank, pin_1db, pout_1db in runs:
        colour = COLOURS.get(corner, "k")
        label = f"{corner}, {RANGES[hl]}, OP1dB {pout_1db:+.1f} dBm"
        power_axis.plot(pin, pout, STYLES[hl], color=colour, marker=".", linewidth=1.2,
                        label=label)
        power_axis.plot(pin_1db, pout_1db, "o", color=colour, markerfacecolor="none",
                        markersize=9)

        # port and tank, each against its own small-signal gain
        gain_axis.plot(pin, gain - gain[0], STYLES[hl], color=colour, marker=".", linewidth=1.2)
        gain_axis.plot(pin, tank - tank[0], STYLES[hl], color=colour, marker="x", linewidth=0.8,
                       alpha=0.6)
        gain_axis.plot(pin_1db, -1.0, "o", color=colour, markerfacecolor="none", markersize=9)
    power_axis.set_ylabel("Output power at 24 GHz (dBm)")
    power_axis.set_title("Output power, circles at the 1 dB point", fontsize=10)
    gain_axis.set_ylabel("Gain against the small-signal gain (dB)")
    gain_axis.set_title("Compression at the port (dots) and at the tank (crosses)", fontsize=10)
    for axis in (power_axis, gain_axis):
        axis.set_xlabel("Available IF power at 2.4 GHz (dBm)")
        axis.grid(alpha=0.3)
    power_axis.legend(fontsize=8, loc="lower right")
    figure.suptitle(f"Compression bench, {' and '.join(sorted(sources))}", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
