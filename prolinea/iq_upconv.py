"""Single-sideband gain, image rejection and LO quadrature from one iq_upconv record"""
import argparse
import sys

import numpy as np

from . import upconv
from .spectrum import phasor_at
from .waveform import RecordError, column, read_wrdata, run_folder


def measure(record, periods=4):
    """Figures of one record with vectors time, emf_if, vout, idd, vsupply, lo_i, lo_q.

    The gain is the upper sideband over the available power of the I port alone,
    and the LO phase is that of Q against I at the quad bases, less 90 degrees.
    """
    figures = upconv.measure(record, periods)
    figures["image_rejection_db"] = figures["pout_dbm"] - figures["lsb_dbm"]
    time = column(record, "time")
    stop = time[-1]
    lo_i = phasor_at(time, column(record, "lo_i"), upconv.LO_HZ, stop, periods)
    lo_q = phasor_at(time, column(record, "lo_q"), upconv.LO_HZ, stop, periods)
    if abs(lo_i) == 0 or abs(lo_q) == 0:
        raise RecordError("a quad's bases carry no LO")
    figures["lo_i_v"] = float(abs(lo_i))
    figures["lo_q_v"] = float(abs(lo_q))
    figures["lo_imbalance_db"] = float(20.0 * np.log10(abs(lo_q) / abs(lo_i)))
    figures["lo_phase_error_deg"] = float(np.degrees(np.angle(lo_q / lo_i)) - 90.0)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the output spectrum to this PNG")
    args = run_folder(parser, argv)
    record = read_wrdata(f"{args.folder}/iq_upconv.txt")
    figures = measure(record)
    for name in ("gain_db", "image_rejection_db", "power_mw", "lo_leak_dbm", "lsb_dbm",
                 "pout_dbm", "lo_i_v", "lo_q_v", "lo_imbalance_db", "lo_phase_error_deg"):
        print(f"{name} = {figures[name]:.4f}")
    if args.plot:
        upconv.plot_spectrum(record, args.plot)
        print(f"spectrum written to {args.plot}", file=sys.stderr)


if __name__ == "__main__":
    main()
