"""Conversion gain, sidebands, LO leakage and power from one upconv record"""
import argparse
import sys

import numpy as np

from .spectrum import available_dbm, dbm, tone_at
from .waveform import RecordError, column, read_wrdata, run_folder

IF_HZ = 2.4e9
LO_HZ = 21.6e9
RF_HZ = IF_HZ + LO_HZ
LSB_HZ = LO_HZ - IF_HZ
LOAD_OHMS = 100.0
SOURCE_OHMS = 100.0


def measure(record, periods=4):
    """Figures of one record with vectors time, emf_if, vout, idd, vsupply."""
    time = column(record, "time")
    stop = time[-1]
    emf = tone_at(time, column(record, "emf_if"), IF_HZ, stop, periods)
    if emf <= 0:
        raise RecordError("the IF source is silent")
    vout = column(record, "vout")
    figures = {
        "pin_dbm": available_dbm(emf, SOURCE_OHMS),
        "pout_dbm": dbm(tone_at(time, vout, RF_HZ, stop, periods), LOAD_OHMS),
        "lsb_dbm": dbm(tone_at(time, vout, LSB_HZ, stop, periods), LOAD_OHMS),
        "lo_leak_dbm": dbm(tone_at(time, vout, LO_HZ, stop, periods), LOAD_OHMS),
    }
    figures["gain_db"] = figures["pout_dbm"] - figures["pin_dbm"]
    figures["power_mw"] = 1e3 * supply_power(record, stop, periods)
    return figures


def supply_power(record, stop, periods):
    """Mean supply power over the window, in watts."""
    time = column(record, "time")
    power = column(record, "idd") * column(record, "vsupply")
    start = stop - periods / IF_HZ
    grid = np.linspace(start, stop, periods * 400, endpoint=False)
    return float(np.mean(np.interp(grid, time, power)))


def plot_spectrum(record, path, periods=4):
    """Write the output spectrum over the window as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from .spectrum import window

    time = column(record, "time")
    _, samples = window(time, column(record, "vout"), time[-1], periods)
    amplitude = 2.0 * np.abs(np.fft.rfft(samples)) / len(samples)
    frequency = np.arange(len(amplitude)) * IF_HZ / periods
    with np.errstate(divide="ignore"):
        level = 10.0 * np.log10(amplitude ** 2 / (2.0 * LOAD_OHMS) / 1e-3)
    keep = frequency <= 60e9
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(frequency[keep] / 1e9, -120, level[keep], linewidth=1.2)
    axes.set_ylim(-100, 10)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Output power (dBm)")
    axes.set_title("Output spectrum into 100 ohm differential")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the output spectrum to this PNG")
    args = run_folder(parser, argv)
    record = read_wrdata(f"{args.folder}/upconv.txt")
    figures = measure(record)
    for name in ("gain_db", "power_mw", "lsb_dbm", "lo_leak_dbm", "pout_dbm"):
        print(f"{name} = {figures[name]:.4f}")
    if args.plot:
        plot_spectrum(record, args.plot)
        print(f"spectrum written to {args.plot}", file=sys.stderr)


if __name__ == "__main__":
    main()
