"""Output third-order intercept from one two-tone record"""
import argparse

from .spectrum import available_dbm, dbm, tone_at
from .upconv import LO_HZ, LOAD_OHMS, SOURCE_OHMS
from .waveform import RecordError, column, read_wrdata, run_folder

TONE_HZ = (2.4e9, 2.5e9)
SPACING_HZ = 100e6


def measure(record, periods=1):
    """Figures of one record with vectors time, emf_if and vout.

    The window is `periods` periods of the tone spacing, ending at the record's end.
    """
    time = column(record, "time")
    stop = time[-1]

    def level(signal, frequency):
        return tone_at(time, signal, frequency, stop, periods, SPACING_HZ)

    emf = column(record, "emf_if")
    vout = column(record, "vout")
    low, high = TONE_HZ
    inputs = [level(emf, frequency) for frequency in TONE_HZ]
    if min(inputs) < 0.9 * max(inputs):
        raise RecordError("the IF tones differ by more than 1 dB, or one is silent")

    # fundamentals and third-order products on the upper sideband
    upper = [dbm(level(vout, LO_HZ + frequency), LOAD_OHMS) for frequency in TONE_HZ]
    products = [dbm(level(vout, LO_HZ + 2 * low - high), LOAD_OHMS),
                dbm(level(vout, LO_HZ + 2 * high - low), LOAD_OHMS)]

    # each product beside its nearer tone, the worse side sets the intercept
    intercepts = [upper[side] + (upper[side] - products[side]) / 2 for side in (0, 1)]
    pin = [available_dbm(peak, SOURCE_OHMS) for peak in inputs]
    return {
        "pin_dbm": min(pin),
        "pout_dbm": min(upper),
        "im3_dbc": max(products[side] - upper[side] for side in (0, 1)),
        "oip3_dbm": min(intercepts),
        "gain_db": min(upper[side] - pin[side] for side in (0, 1)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    args = run_folder(parser, argv)
    figures = measure(read_wrdata(f"{args.folder}/twotone.txt"))
    for name in ("oip3_dbm", "im3_dbc", "pout_dbm", "gain_db", "pin_dbm"):
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    main()
