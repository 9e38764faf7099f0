#!/usr/bin/env python3
"""Write the known-answer records that the tests read from tests/cases"""
import argparse
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"
TAU = 2 * np.pi


def write(path, names, columns, note):
    """Write columns in ngspice wrdata form, with the header that wr_vecnames gives."""
    lines = [" ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value: .7e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.name}: {note}")


def uneven_time(stop, mean_step, seed):
    """A rising time axis with uneven steps, as a transient solver leaves it."""
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.4, 1.6, int(stop / mean_step * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def upconv_case():
    # -20 dBm available (89.4 mV peak EMF into 100 ohm), 100 mV at 24 GHz (-13.01 dBm),
    # 30 mV at 19.2 GHz (-23.47 dBm), 10 mV at 21.6 GHz (-33.01 dBm), 18 mA at 1.5 V
    time = uneven_time(2.5e-9, 3e-12, seed=7)
    emf = 0.08944272 * np.sin(TAU * 2.4e9 * time)
    vout = (0.100 * np.sin(TAU * 24e9 * time + 0.3) + 0.030 * np.sin(TAU * 19.2e9 * time + 1.1)
            + 0.010 * np.sin(TAU * 21.6e9 * time - 0.7) + 0.4)
    idd = 0.018 + 0.002 * np.sin(TAU * 21.6e9 * time)
    vsupply = np.full_like(time, 1.5)
    write(CASES / "upconv_known.txt", ["time", "emf_if", "vout", "idd", "vsupply"],
          [time, emf, vout, idd, vsupply], "gain 6.99 dB, 27 mW")


def compression_cases():
    # Gains 10, 9.5, 8.5, 7 dB: the 1 dB point lies halfway from -15 to -10 dBm in
    pins = [-25, -15, -10, -5]
    gains = [10.0, 9.5, 8.5, 7.0]
    vce = [1.12, 1.31, 1.44, 1.58]

    # Tank voltage, 0.04 V/V of the IF EMF across vce1 - vce2, falling 0, 0.1, 0.4 and
    # 1.0 dB, so it has compressed 0.25 dB at the 1 dB point. Each collector's share
    # is taken off its offset, which keeps the largest Vce within 2 mV.
    tank_drops = [0.0, 0.1, 0.4, 1.0]
    time = uneven_time(1.9e-9, 4e-12, seed=11)
    for index, (pin, gain, peak, drop) in enumerate(zip(pins, gains, vce, tank_drops)):
        emf = np.sqrt(8 * 100 * 1e-3 * 10 ** (pin / 10))
        vout = np.sqrt(2 * 100 * 1e-3 * 10 ** ((pin + gain) / 10))
        tank = 0.02 * emf * 10 ** (-drop / 20)
        columns = [time, emf * np.sin(TAU * 2.4e9 * time), vout * np.sin(TAU * 24e9 * time),
                   np.full_like(time, 0.018), np.full_like(time, 1.5)]
        for number in range(4):
            swing = {0: tank, 1: -tank}.get(number, 0.0)
            columns.append(peak - 0.2 * number + 0.1 * np.sin(TAU * 21.6e9 * time) - 0.1
                           - abs(swing) + swing * np.sin(TAU * 24e9 * time))
        write(CASES / f"compression/step_{index:02d}.txt",
              ["time", "emf_if", "vout", "idd", "vsupply", "vce1", "vce2", "vce3", "vce4"],
              columns, f"{pin} dBm in, gain {gain} dB")


def powerdown_cases():
    # en falls at 5 ns; the supply current decays to 3 uA in one case and 5 uA in the other
    time = np.linspace(0.0, 160e-9, 321)
    for name, floor in (("low", 3e-6), ("high", 5e-6)):
        idd = np.where(time < 5e-9, 18e-3, floor + 18e-3 * np.exp(-(time - 5e-9) / 4e-9))
        en_pin = np.where(time < 5e-9, 1.5, 0.0)
        write(CASES / f"powerdown/pd_{name}.txt", ["time", "idd", "en_pin"], [time, idd, en_pin],
              f"settles at {floor * 1e6:.0f} uA")


def garbled_case():
    text = (CASES / "upconv_known.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 2)
    (CASES / "garbled.txt").write_text("\n".join(text[:80]) + "\n")
    print("wrote garbled.txt: line 41 is not a number")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=CASES)
    CASES = parser.parse_args().out
    (CASES / "compression").mkdir(parents=True, exist_ok=True)
    (CASES / "powerdown").mkdir(parents=True, exist_ok=True)
    upconv_case()
    powerdown_cases()
    compression_cases()
    garbled_case()
