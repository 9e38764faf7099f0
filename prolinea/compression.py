"""Output 1 dB compression from a stepped-power sweep"""
import argparse
import glob
import re

import numpy as np

from . import upconv
from .spectrum import tone_at
from .waveform import RecordError, column, read_wrdata, run_folder


def one_db_point(pin_dbm, pout_dbm):
    """Input and output power where the gain has fallen 1 dB below its small-signal value.

    The small-signal gain is the gain at the lowest input step. The sweep must
    reach past the 1 dB point, and the point must lie above the step after the
    reference, otherwise there is no figure.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.shape != pout.shape or pin.size < 3:
        raise RecordError("a sweep needs at least three steps of input and output power")
    order = np.argsort(pin)
    pin, pout = pin[order], pout[order]
    if np.any(np.diff(pin) <= 0):
        raise RecordError("two steps share one input power")
    gain = pout - pin
    target = gain[0] - 1.0
    below = np.nonzero(gain < target)[0]
    if below.size == 0:
        raise RecordError(
            f"no 1 dB crossing: gain fell only {gain[0] - gain.min():.2f} dB "
            f"up to {pin[-1]:.1f} dBm in")
    upper = below[0]
    lower = upper - 1
    if lower < 1:
        raise RecordError(
            f"the gain fell 1 dB by the step at {pin[upper]:.1f} dBm in, next to the "
            "reference step, so the sweep did not resolve the 1 dB point")
    share = (gain[lower] - target) / (gain[lower] - gain[upper])
    pin_1db = pin[lower] + share * (pin[upper] - pin[lower])
    return pin_1db, pin_1db + target, (order[lower], order[upper])


def vce_at_point(vce_steps, bracket):
    """Worst quad collector-emitter voltage of the two steps around the 1 dB point."""
    return max(vce_steps[bracket[0]], vce_steps[bracket[1]])


def quad_vce(record, stop, periods):
    """Largest collector-emitter voltage over the window of every quad device in the record.

    The record names them vce1, vce2 and on, four for each quad.
    """
    names = [name for name in record if re.fullmatch(r"vce\d+", name)]
    if not names or len(names) % 4:
        raise RecordError(f"the record holds {len(names)} quad Vce vectors, not four a quad")
    time = column(record, "time")
    start = stop - periods / upconv.IF_HZ
    keep = time >= start - 1e-15
    return max(float(np.max(column(record, name)[keep])) for name in names)


def tank_peak(record, periods=4):
    """Peak differential tank voltage at the RF tone, read across the common-emitter quad."""
    time = column(record, "time")
    tank = column(record, "vce1") - column(record, "vce2")
    return tone_at(time, tank, upconv.RF_HZ, time[-1], periods)


def tank_gain_db(record, periods=4):
    """Tank voltage at the RF tone against the IF source's EMF, in dB."""
    time = column(record, "time")
    tank = tank_peak(record, periods)
    if tank <= 0:
        raise RecordError("no tank voltage at the RF tone")
    emf = tone_at(time, column(record, "emf_if"), upconv.IF_HZ, time[-1], periods)
    return 20.0 * np.log10(tank / emf)


def tank_compression(pin_dbm, tank_gain_db, pin_1db):
    """How far the tank's gain has fallen from the reference step at the port's 1 dB point."""
    order = np.argsort(pin_dbm)
    pin = np.asarray(pin_dbm, dtype=float)[order]
    gain = np.asarray(tank_gain_db, dtype=float)[order]
    if not pin[0] <= pin_1db <= pin[-1]:
        raise RecordError(f"the 1 dB point at {pin_1db:.2f} dBm lies outside the sweep")
    return gain[0] - float(np.interp(pin_1db, pin, gain))


def load_ohms(record, periods=4):
    """Differential load seen at the output tone, from the load's voltage and current.

    A record without the load current comes from the bench's 100 ohm load.
    """
    if "iout" not in record:
        return upconv.LOAD_OHMS
    time = column(record, "time")
    stop = time[-1]
    current = tone_at(time, column(record, "iout"), upconv.RF_HZ, stop, periods)
    if current <= 0:
        raise RecordError("no output current at the RF tone")
    return tone_at(time, column(record, "vout"), upconv.RF_HZ, stop, periods) / current


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    args = run_folder(parser, argv)
    paths = sorted(glob.glob(f"{args.folder}/step_*.txt"))
    if len(paths) < 3:
        raise RecordError(f"{args.folder}: {len(paths)} sweep records, need at least three")
    pin, pout, vce, tank_gain, follower = [], [], [], [], []
    for path in paths:
        record = read_wrdata(path)
        figures = upconv.measure(record)
        load = load_ohms(record)
        pin.append(figures["pin_dbm"])
        pout.append(figures["pout_dbm"] + 10.0 * np.log10(upconv.LOAD_OHMS / load))
        vce.append(quad_vce(record, record["time"][-1], 4))

        # tank against the IF, and the followers from tank to port
        time = record["time"]
        tank = tank_peak(record)
        tank_gain.append(tank_gain_db(record))
        follower.append(tone_at(time, column(record, "vout"), upconv.RF_HZ, time[-1], 4) / tank)
        print(f"step {path.rsplit('/', 1)[-1]}: pin {pin[-1]:.2f} dBm, "
              f"pout {pout[-1]:.2f} dBm into {load:.1f} ohm, vce {vce[-1]:.3f} V, "
              f"tank {tank:.4f} V, follower {follower[-1]:.3f} V/V")
    pin_1db, pout_1db, bracket = one_db_point(pin, pout)
    print(f"ip1db_dbm = {pin_1db:.4f}")
    print(f"op1db_dbm = {pout_1db:.4f}")
    print(f"vce_max_v = {vce_at_point(vce, bracket):.4f}")
    print(f"tank_compression_db = {tank_compression(pin, tank_gain, pin_1db):.4f}")
    print(f"follower_vv = {follower[int(np.argmin(pin))]:.4f}")


if __name__ == "__main__":
    main()
