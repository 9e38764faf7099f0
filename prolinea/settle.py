"""Enable settling and power-down current from transient records"""
import argparse

import numpy as np

from .spectrum import BASE_HZ, POINTS_PER_WINDOW, resampler, tone
from .waveform import RecordError, column, read_wrdata, run_folder

RF_HZ = 24e9

# The enable bench stops its run at 0.08 dB, inside this band
TAIL_WINDOWS = 24
TAIL_DB = 0.1


def envelope(time, signal, start, stop, frequency=RF_HZ):
    """Amplitude of `frequency` in each whole 416.67 ps window from start to stop.

    Returns the window end times and the amplitudes.
    """
    period = 1.0 / BASE_HZ
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise RecordError("the record is shorter than one window")
    if start < time[0] - 1e-15 or start + count * period > time[-1] + 1e-15:
        raise RecordError("the windows lie outside the record")
    harmonic = int(round(frequency / BASE_HZ))
    curve = resampler(time, signal)
    ends, amplitudes = [], []
    for index in range(count):
        grid = start + (index + np.arange(POINTS_PER_WINDOW) / POINTS_PER_WINDOW) * period
        amplitudes.append(tone(curve(grid), harmonic))
        ends.append(start + (index + 1) * period)
    return np.array(ends), np.array(amplitudes)


def settle_time(ends, amplitudes, final, edge, band_db=1.0):
    """Time from the edge to the end of the last window outside +-band_db of final."""
    if final <= 0:
        raise RecordError("the final amplitude is zero")
    with np.errstate(divide="ignore"):
        error = np.abs(20.0 * np.log10(np.maximum(amplitudes, 1e-30) / final))
    outside = np.nonzero(error > band_db)[0]
    if outside.size and outside[-1] == len(error) - 1:
        raise RecordError(f"still {error[-1]:.2f} dB from final at the end of the record")
    if outside.size == 0:
        return ends[0] - edge
    return ends[outside[-1]] - edge


def settled_tail(amplitudes, final, windows=TAIL_WINDOWS, band_db=TAIL_DB):
    """Largest deviation in dB of the last windows from final, failing outside +-band_db.

    The enable run stops once its envelope has held near the final level, so a
    record whose last windows stray from it ended before the envelope settled.
    """
    if final <= 0:
        raise RecordError("the final amplitude is zero")
    if len(amplitudes) < windows:
        raise RecordError(f"the record holds {len(amplitudes)} windows after the edge, "
                          f"fewer than the {windows} of the settled tail")
    with np.errstate(divide="ignore"):
        error = np.abs(20.0 * np.log10(np.maximum(amplitudes[-windows:], 1e-30) / final))
    worst = float(np.max(error))
    if not worst <= band_db:
        raise RecordError(f"the last {windows} windows stray {worst:.3f} dB from final, more than "
                          f"{band_db:g} dB: the record ends before the envelope settled")
    return worst


def steady(amplitudes, windows=8, drift_db=0.1):
    """Mean of the last windows of a reference run, failing when it still drifts."""
    if len(amplitudes) < 2 * windows:
        raise RecordError("the reference run is too short to show a steady level")
    tail = amplitudes[-windows:]
    before = amplitudes[-2 * windows:-windows]
    drift = abs(20.0 * np.log10(np.mean(tail) / np.mean(before)))
    if drift > drift_db:
        raise RecordError(f"the reference still drifts by {drift:.3f} dB")
    return float(np.mean(tail))


def settled_mean(time, current, start, parts=4, tolerance=0.05):
    """Mean of the last part of the record after start, once it has stopped falling.

    The span after start is cut into equal parts. The last part's mean is the
    figure, and the part before it must not lie more than `tolerance` above it.
    """
    stop = time[-1]
    if start >= stop:
        raise RecordError("nothing recorded after the start")
    bounds = np.linspace(start, stop, parts + 1)
    grid_means = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        grid = np.linspace(low, high, 200)
        grid_means.append(float(np.mean(np.interp(grid, time, current))))
    last, previous = grid_means[-1], grid_means[-2]
    if previous > last + tolerance * abs(last) + 1e-9:
        raise RecordError(f"the current is still falling ({previous:.3e} then {last:.3e} A)")
    return last


def enable_main(argv=None):
    parser = argparse.ArgumentParser(description="Enable edge to RF within 1 dB of final")
    parser.add_argument("--edge", type=float, required=True, help="en edge time in seconds")
    args = run_folder(parser, argv)
    reference = read_wrdata(f"{args.folder}/enable_ref.txt")
    test = read_wrdata(f"{args.folder}/enable.txt")
    time = column(reference, "time")
    _, ref_env = envelope(time, column(reference, "vout"), time[0], time[-1])
    final = steady(ref_env)
    time = column(test, "time")
    ends, env = envelope(time, column(test, "vout"), args.edge, time[-1])
    settle = settle_time(ends, env, final, args.edge)
    worst = settled_tail(env, final)
    print(f"final {final * 1e3:.2f} mV, settled {settle * 1e9:.2f} ns after the edge")
    print(f"record ends {(ends[-1] - args.edge) * 1e9:.2f} ns after the edge, "
          f"its last {TAIL_WINDOWS} windows within {worst:.3f} dB of final")
    print(f"settle_ns = {settle * 1e9:.4f}")


def powerdown_main(argv=None):
    parser = argparse.ArgumentParser(description="Power-down supply current, the largest case")
    parser.add_argument("--edge", type=float, required=True, help="en falling edge time in seconds")
    parser.add_argument("--cases", required=True, help="comma-separated case names")
    args = run_folder(parser, argv)
    worst = -np.inf
    for case in args.cases.split(","):
        record = read_wrdata(f"{args.folder}/pd_{case}.txt")
        time = column(record, "time")
        current = settled_mean(time, column(record, "idd"), args.edge + 20e-9)
        print(f"case {case}: {current * 1e6:.3f} uA")
        worst = max(worst, current)
    print(f"idd_ua = {worst * 1e6:.4f}")
