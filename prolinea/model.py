"""Behavioural model of the mixer"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf as rf

from .compression import one_db_point
from .spectrum import dbm, resampler
from .waveform import RecordError, column, read_wrdata

IF_HZ = 2.4e9
LO_HZ = 21.6e9
RF_HZ = LO_HZ + IF_HZ
TONE_HZ = (2.39e9, 2.40e9)
SOURCE_OHMS = 100.0
LOAD_OHMS = 100.0
BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0

# The core drives port 1 as a current source, which is a port of very high
# reference impedance.
OPEN_OHMS = 1e9


@dataclass
class Parameters:
    """Fitted block figures at one corner and range.

    Amplitudes are peaks. The IF drive is the differential EMF of a 100 ohm
    source. Drain currents are the difference of the two sides, and collector
    currents are port currents, half that difference, as the tank's port 1 takes them.
    """
    g1: float                 # drain current per IF EMF at the IF (S)
    g3: float                 # third-order coefficient of the drain current (A/V^3)
    conversion: float         # collector current at RF per IF EMF (S)
    gm_drive: np.ndarray      # IF EMF of the one-tone steps (V)
    gm_current: np.ndarray    # drain current at the IF of each step (A)
    out_drive: np.ndarray     # sideband current of the output steps (A)
    out_voltage: np.ndarray   # output voltage at RF of each step, LO on (V)
    network: rf.Network       # collectors (port 1) to RF pins (port 2), both open
    lo_current: float         # collector current at the LO (A)
    drain_noise: float        # drain noise current density at the IF (A^2/Hz)


# Network parts

def transimpedance(network, frequency):
    """Output voltage per collector current with port 2 loaded by the load."""
    loaded = network.copy()
    loaded.renormalize([OPEN_OHMS, LOAD_OHMS])
    s21 = loaded.s[:, 1, 0]
    points = loaded.f
    if frequency < points[0] or frequency > points[-1]:
        raise RecordError(f"{frequency / 1e9:g} GHz lies outside the network's sweep")
    value = np.interp(frequency, points, s21.real) + 1j * np.interp(frequency, points, s21.imag)
    return value * np.sqrt(OPEN_OHMS * LOAD_OHMS) / 2.0


def emf_of(pin_dbm):
    """Differential IF EMF of the source for an available power."""
    return np.sqrt(8.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (np.asarray(pin_dbm) / 10.0))


# Conversion gain and compression

def follower_factor(p, current=0.0):
    """Output-stage gain at a collector current over the two-port's, at RF.

    The output steps run with the LO on, so the followers carry the quad's
    common-mode current at twice the LO, which the two-port's AC sweep leaves out.
    Below the first step the first holds.
    """
    gain = np.asarray(p.out_voltage) / np.asarray(p.out_drive)
    level = np.interp(np.log(np.maximum(current, p.out_drive[0])), np.log(p.out_drive), gain,
                      right=np.nan)
    if np.any(np.isnan(level)):
        raise RecordError("the collector current lies beyond the end of the output sweep")
    return level / abs(transimpedance(p.network, RF_HZ))


def describing(drive, response, amplitude):
    """Gain at `amplitude` over the small-signal gain, from a stepped sweep."""
    gain = np.asarray(response) / np.asarray(drive)
    level = np.interp(np.log(amplitude), np.log(drive), gain, left=gain[0], right=np.nan)
    if np.any(np.isnan(level)):
        raise RecordError("the drive lies beyond the end of the sweep")
    return level / gain[0]


def output_dbm(p, pin_dbm):
    """RF output power for an IF tone, compressed in the pairs and in the followers."""
    emf = emf_of(pin_dbm)
    collector = p.conversion * emf * describing(p.gm_drive, p.gm_current, emf)
    vout = abs(transimpedance(p.network, RF_HZ)) * follower_factor(p, collector) * collector
    return dbm(vout, LOAD_OHMS)


def gain_db(p, pin_dbm=-20.0):
    """Conversion gain for one IF tone, available IF power to RF power in the load."""
    return output_dbm(p, pin_dbm) - pin_dbm


def op1db_dbm(p):
    """Output power at the 1 dB compression point."""
    top = 10.0 * np.log10(p.gm_drive[-1] ** 2 / (8.0 * SOURCE_OHMS) / 1e-3)
    pin = np.arange(-30.0, top, 0.25)
    pout = []
    for level in pin:
        try:
            pout.append(output_dbm(p, level))
        except RecordError:
            break
    return one_db_point(pin[:len(pout)], pout)[1]


# Third-order products

def output_cubic(p):
    """Cubic term k of the output stage, from the current at which its gain is 1 dB down.

    For y = c1 x + c3 x^3 the one-tone gain is c1 (1 - k I^2) with k = (3/4)|c3/c1|,
    which is also the two-tone IM3 per tone over the fundamental, over I^2. Taking k
    at the 1 dB point is the usual OIP3 = OP1dB + 9.6 dB of a cubic stage. A fit to
    the first tenths of a dB moved by a quarter with the choice of steps.
    """
    drive = np.asarray(p.out_drive)
    loss = 20.0 * np.log10(p.out_voltage[0] / drive[0] * drive / np.asarray(p.out_voltage))
    beyond = np.nonzero(loss > 1.0)[0]
    if beyond.size == 0:
        return 0.0
    upper = beyond[0]

    # interpolate the 1 dB current on a log scale
    current = np.exp(np.interp(1.0, loss[upper - 1:upper + 1], np.log(drive[upper - 1:upper + 1])))
    return (1.0 - 10.0 ** (-1.0 / 20.0)) / current ** 2


def oip3_dbm(p, tone_dbm=-20.0):
    """Output IP3 for two IF tones 10 MHz apart.

    The drain current's cubic term comes from the two-tone run, the output stage's from
    its compression. Their products are added in phase, the worst case.
    """
    emf = emf_of(tone_dbm)
    quad = p.conversion / p.g1
    collector = p.conversion * emf
    follower = follower_factor(p)
    low, high = TONE_HZ
    fundamental = abs(transimpedance(p.network, LO_HZ + low)) * follower * collector
    products = []
    for frequency in (2 * low - high, 2 * high - low):
        drain = quad * 0.75 * abs(p.g3) * emf ** 3
        output = output_cubic(p) * collector ** 3
        products.append(abs(transimpedance(p.network, LO_HZ + frequency)) * follower
                        * (drain + output))
    tone_out, product_out = dbm(fundamental, LOAD_OHMS), dbm(max(products), LOAD_OHMS)
    return tone_out + (tone_out - product_out) / 2.0


# LO feedthrough and noise

def lo_feedthrough_dbm(p):
    """LO power in the load from the collector current at the LO."""
    return dbm(abs(transimpedance(p.network, LO_HZ)) * follower_factor(p) * p.lo_current,
               LOAD_OHMS)


def noise_dbm_hz(p):
    """Output noise density at RF from the transconductance stage alone (an estimate).

    The drain noise at the IF reaches the upper sideband as the signal does. The
    quad, tank and followers add their own noise, which is left out.
    """
    quad = p.conversion / p.g1
    output = abs(quad * transimpedance(p.network, RF_HZ) * follower_factor(p))
    density = p.drain_noise * output ** 2 / LOAD_OHMS
    return 10.0 * np.log10(density / 1e-3)


def noise_figure_db(p):
    """Noise figure from the estimated output noise, against kT0 at the IF port."""
    return noise_dbm_hz(p) - gain_db(p) - 10.0 * np.log10(BOLTZMANN * T0_KELVIN / 1e-3)


# Fits from block records

def amplitude(time, signal, frequency, start, stop, step=2e-12):
    """Complex peak amplitude of one tone over a window of whole periods."""
    cycles = frequency * (stop - start)
    if abs(cycles - round(cycles)) > 1e-6:
        raise RecordError(f"{frequency / 1e9:g} GHz is not coherent with the window")
    # allow a picosecond, because a record's first point sits on its start time only roughly
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise RecordError("the window lies outside the record")
    count = int(round((stop - start) / step))
    grid = start + np.arange(count) * (stop - start) / count
    samples = resampler(time, signal)(grid)
    return 2.0 * np.dot(samples, np.exp(-2j * np.pi * frequency * (grid - start))) / count


def fit_two_tone(record, window=100e-9):
    """g1 and g3 from the two-tone record of the transconductance stage."""
    time = column(record, "time")
    stop = time[-1]
    start = stop - window
    low, high = TONE_HZ
    emf = [abs(amplitude(time, column(record, "emf"), f, start, stop, 5e-12)) for f in TONE_HZ]
    drain = column(record, "idrain")
    current = [abs(amplitude(time, drain, f, start, stop, 5e-12)) for f in TONE_HZ]
    product = max(abs(amplitude(time, drain, f, start, stop, 5e-12))
                  for f in (2 * low - high, 2 * high - low))
    if min(emf) <= 0 or min(current) <= 0:
        raise RecordError("the two-tone record has a silent tone")
    tone = float(np.mean(emf))
    g1 = float(np.mean(np.array(current) / np.array(emf)))
    return g1, 4.0 * product / (3.0 * tone ** 3)


def fit_sweep(records, drive_name, response_name, frequency, periods, drive_is_tone=True):
    """Drive and response amplitudes at one frequency over stepped records.

    A drive that is no tone is a constant vector of the record holding its peak.
    """
    if len(records) < 3:
        raise RecordError(f"a sweep needs at least three steps, has {len(records)}")
    drive, response = [], []
    for record in records:
        time = column(record, "time")
        stop = time[-1]
        start = stop - periods / IF_HZ
        if drive_is_tone:
            drive.append(abs(amplitude(time, column(record, drive_name), IF_HZ, start, stop)))
        else:
            drive.append(float(column(record, drive_name)[-1]))
        response.append(abs(amplitude(time, column(record, response_name), frequency,
                                      start, stop, 1e-12)))
    drive, response = np.array(drive), np.array(response)
    order = np.argsort(drive)
    if np.any(drive <= 0) or np.any(response <= 0) or np.any(np.diff(drive[order]) <= 0):
        raise RecordError("a sweep step is silent or repeats a drive level")
    return drive[order], response[order]


def fit_conversion(record, periods=4):
    """Collector current at RF per IF EMF, and the collector current at the LO."""
    time = column(record, "time")
    stop = time[-1]
    start = stop - periods / IF_HZ
    emf = abs(amplitude(time, column(record, "emf"), IF_HZ, start, stop))
    if emf <= 0:
        raise RecordError("the IF source is silent")
    collector = column(record, "icollector")
    upper = abs(amplitude(time, collector, RF_HZ, start, stop, 1e-12))
    lo = abs(amplitude(time, collector, LO_HZ, start, stop, 1e-12))
    return upper / emf, lo


def read_network(port1, port2):
    """Two-port of the output side from the two open-port AC records."""
    columns = []
    for record in (port1, port2):
        columns.append((column(record, "v1re") + 1j * column(record, "v1im"),
                        column(record, "v2re") + 1j * column(record, "v2im")))
    frequency = column(port1, "frequency")
    if not np.array_equal(frequency, column(port2, "frequency")):
        raise RecordError("the two port records have different frequencies")
    z = np.empty((len(frequency), 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 1, 0] = columns[0]
    z[:, 0, 1], z[:, 1, 1] = columns[1]
    return rf.Network.from_z(z, frequency=rf.Frequency.from_f(frequency, unit="hz"),
                             z0=LOAD_OHMS, name="output")


def coil_impedance(top, name, frequency):
    """Impedance of a degeneration coil of the top at a frequency, from its instance line."""
    for line in Path(top).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            values = dict(field.split("=") for field in fields[1:] if "=" in field)
            inductance = float(values["l"].rstrip("n")) * 1e-9
            loss = 2 * np.pi * float(values["freq"]) * inductance / float(values["q"])
            return loss + 2j * np.pi * frequency * inductance
    raise RecordError(f"{top}: no coil instance {name}")


def fit_noise(record, coil):
    """Drain noise current density at the IF from the coil-voltage noise."""
    frequency = column(record, "frequency")
    spectrum = column(record, "onoise_spectrum")
    density = float(np.interp(IF_HZ, frequency, spectrum)) ** 2
    if density <= 0:
        raise RecordError("the noise record is silent")
    return density / abs(coil) ** 2


def fit(folder, top):
    """Parameters from the block records of one run folder."""
    folder = Path(folder)
    g1, g3 = fit_two_tone(read_wrdata(folder / "gm_two_tone.txt"))
    gm_steps = sorted(folder.glob("gm_step_*.txt"), key=lambda path: int(path.stem.split("_")[-1]))
    gm_drive, gm_current = fit_sweep([read_wrdata(path) for path in gm_steps],
                                     "emf", "idrain", IF_HZ, 3)
    out_steps = sorted(folder.glob("output_step_*.txt"),
                       key=lambda path: int(path.stem.split("_")[-1]))
    out_drive, out_voltage = fit_sweep([read_wrdata(path) for path in out_steps],
                                       "isideband", "vout", RF_HZ, 2, drive_is_tone=False)
    conversion, lo_current = fit_conversion(read_wrdata(folder / "conversion.txt"))
    network = read_network(read_wrdata(folder / "network_port1.txt"),
                           read_wrdata(folder / "network_port2.txt"))
    network.write_touchstone("output", dir=str(folder))
    network = rf.Network(str(folder / "output.s2p"))
    primary = coil_impedance(top, "xls1p", IF_HZ)
    if primary != coil_impedance(top, "xls2p", IF_HZ):
        raise RecordError("the noise fit needs equal primary and secondary coils")
    noise = fit_noise(read_wrdata(folder / "noise.txt"), primary)
    return Parameters(g1=g1, g3=g3, conversion=conversion, gm_drive=gm_drive,
                      gm_current=gm_current, out_drive=out_drive, out_voltage=out_voltage,
                      network=network, lo_current=lo_current, drain_noise=noise)
