"""Gain and phase of each core alone from one iq_balance run"""
import argparse

import numpy as np

from .spectrum import available_dbm, dbm, phasor_at, tone_at
from .upconv import IF_HZ, LOAD_OHMS, LSB_HZ, RF_HZ, SOURCE_OHMS
from .waveform import RecordError, column, read_wrdata, run_folder


def sidebands(record, source, periods=4):
    """Gain in dB and complex output of both sidebands, over the available power of `source`."""
    time = column(record, "time")
    stop = time[-1]
    emf = tone_at(time, column(record, source), IF_HZ, stop, periods)
    if emf <= 0:
        raise RecordError(f"the IF source {source} is silent")
    pin = available_dbm(emf, SOURCE_OHMS)
    vout = column(record, "vout")
    upper = phasor_at(time, vout, RF_HZ, stop, periods)
    lower = phasor_at(time, vout, LSB_HZ, stop, periods)
    return dbm(abs(upper), LOAD_OHMS) - pin, upper, lower


def wrapped(degrees):
    """An angle in degrees folded into -180 to 180."""
    return float((degrees + 180.0) % 360.0 - 180.0)


def measure(record_i, record_q, periods=4):
    """Figures of the I core's run and the Q core's run.

    The upper sidebands of the two cores add and the lower ones cancel, so the
    upper sideband's phase difference should be zero and the lower one's 180 degrees.
    """
    gain_i, upper_i, lower_i = sidebands(record_i, "emf_i", periods)
    gain_q, upper_q, lower_q = sidebands(record_q, "emf_q", periods)
    upper_phase = wrapped(np.degrees(np.angle(upper_q / upper_i)))
    lower_phase = wrapped(np.degrees(np.angle(lower_q / lower_i)) - 180.0)
    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "gain_difference_db": abs(gain_i - gain_q),
        "upper_phase_deg": upper_phase,
        "lower_phase_deg": lower_phase,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    args = run_folder(parser, argv)
    figures = measure(read_wrdata(f"{args.folder}/balance_1.txt"),
                      read_wrdata(f"{args.folder}/balance_2.txt"))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
