"""LO leakage at the RF port"""
import argparse

from .spectrum import dbm, tone_at
from .upconv import LO_HZ, LOAD_OHMS
from .waveform import column, read_wrdata, run_folder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    args = run_folder(parser, argv)
    record = read_wrdata(f"{args.folder}/leakage.txt")
    time = column(record, "time")
    level = dbm(tone_at(time, column(record, "vout"), LO_HZ, time[-1], 4), LOAD_OHMS)
    print(f"lo_leak_dbm = {level:.4f}")


if __name__ == "__main__":
    main()
