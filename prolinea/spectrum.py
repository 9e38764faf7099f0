"""Tone amplitudes over a coherent window"""
import numpy as np
from scipy.interpolate import CubicSpline

from .waveform import RecordError

# Every tone of the mixer is a multiple of 2.4 GHz, so 416.67 ps holds whole periods
BASE_HZ = 2.4e9
POINTS_PER_WINDOW = 400


def resampler(time, signal):
    """Cubic spline through a transient record, for resampling on a uniform grid."""
    step = np.diff(time)
    if np.any(step < 0):
        raise RecordError("time runs backwards")

    # Drop repeated time points, which a transient leaves at breakpoints
    keep = np.concatenate(([True], step > 0))
    return CubicSpline(time[keep], signal[keep])


def window(time, signal, stop, periods, base_hz=BASE_HZ):
    """Resample signal uniformly over the last `periods` periods of base_hz before `stop`."""
    start = stop - periods / base_hz
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise RecordError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    count = int(round(periods * POINTS_PER_WINDOW * BASE_HZ / base_hz))
    grid = start + np.arange(count) * (stop - start) / count
    return grid, resampler(time, signal)(grid)


def phasor(samples, harmonic):
    """Complex peak amplitude of the given harmonic of the window (a whole number of cycles)."""
    count = len(samples)
    phase = np.exp(-2j * np.pi * harmonic * np.arange(count) / count)
    return 2.0 * np.dot(samples, phase) / count


def tone(samples, harmonic):
    """Peak amplitude of the given harmonic of the window (a whole number of cycles)."""
    return float(abs(phasor(samples, harmonic)))


def phasor_at(time, signal, frequency, stop, periods, base_hz=BASE_HZ):
    """Complex peak amplitude of `frequency` over a coherent window ending at `stop`."""
    harmonic = frequency / base_hz * periods
    if abs(harmonic - round(harmonic)) > 1e-6:
        raise RecordError(f"{frequency / 1e9:g} GHz is not coherent with the window")
    _, samples = window(time, signal, stop, periods, base_hz)
    return phasor(samples, int(round(harmonic)))


def tone_at(time, signal, frequency, stop, periods, base_hz=BASE_HZ):
    """Peak amplitude of `frequency` over a coherent window ending at `stop`."""
    return float(abs(phasor_at(time, signal, frequency, stop, periods, base_hz)))


def dbm(peak_volts, load_ohms):
    """Power of a sine of the given peak voltage into a load, in dBm."""
    power = peak_volts ** 2 / (2.0 * load_ohms)
    if power <= 0:
        return float("-inf")
    return 10.0 * np.log10(power / 1e-3)


def available_dbm(emf_peak_volts, source_ohms):
    """Available power of a source of the given peak EMF and resistance, in dBm."""
    return dbm(emf_peak_volts, 4.0 * source_ohms)
