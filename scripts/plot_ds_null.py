#!/usr/bin/env python3
"""Plot the derivative-superposition null"""
import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.signal import savgol_filter

TEMPERATURES = {"slow_cold": "-40 C, ss", "typical": "27 C, tt", "fast_hot": "105 C, ff"}


def read_sweep(path):
    """Return gate step and the primary, secondary and total source currents."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 6 or data.shape[0] < 41:
        raise ValueError(f"{path}: expected six wrdata columns and a dense sweep")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def taylor(step, current, order):
    """Taylor coefficient of the given order along the sweep (1/n! of the nth derivative)."""
    spacing = step[1] - step[0]
    window = int(round(0.03 / spacing)) | 1
    derivative = savgol_filter(current, window, 5, deriv=order, delta=spacing)
    return derivative / np.prod(range(1, order + 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweeps", nargs="+", help="CORNER=PATH of ds_null_sweep.dat")
    parser.add_argument("--out", default="doc/img/ds_null.png")
    args = parser.parse_args()

    # read every corner
    runs = []
    for item in args.sweeps:
        corner, _, path = item.partition("=")
        if not path:
            corner, path = "typical", item
        print(f"reading {corner} from {path}")
        runs.append((corner, *read_sweep(path)))

    # plot gm1, gm2 and gm3 against the gate step
    figure, axes = plt.subplots(1, 3, figsize=(9, 3), dpi=90, sharex=True)
    styles = {"primary": ":", "secondary": "--", "total": "-"}
    colours = {"slow_cold": "tab:blue", "typical": "tab:green", "fast_hot": "tab:red"}
    for corner, step, primary, secondary, total in runs:
        for name, current in (("primary", primary), ("secondary", secondary), ("total", total)):
            for order, axis in enumerate(axes, start=1):
                label = f"{name}, {TEMPERATURES.get(corner, corner)}" if order == 3 else None
                axis.plot(step * 1e3, taylor(step, current, order) * 1e3, styles[name],
                          color=colours.get(corner, "k"), linewidth=1, label=label)
    for order, axis in enumerate(axes, start=1):
        axis.set_title(f"gm{order} (mA/V$^{order}$)", fontsize=9)
        axis.axvline(0, color="grey", linewidth=0.5)
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_xlabel("gate step from bias (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[2].set_ylim(-60, 60)
    axes[2].legend(fontsize=5, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
