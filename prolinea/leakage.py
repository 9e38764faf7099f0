"""LO leakage at the RF port"""
import argparse
import os

from .spectrum import dbm, tone_at
from .upconv import LO_HZ, LOAD_OHMS
from .waveform import column, read_wrdata


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="run folder holding leakage.txt")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    record = read_wrdata(f"{args.folder}/leakage.txt")
    time = column(record, "time")
    level = dbm(tone_at(time, column(record, "vout"), LO_HZ, time[-1], 4), LOAD_OHMS)
    print(f"lo_leak_dbm = {level:.4f}")


if __name__ == "__main__":
    main()
