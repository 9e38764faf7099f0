"""Known-answer tests of the measurement code"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from prolinea import compression, settle, spectrum, upconv
from prolinea.waveform import RecordError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


# Tone amplitude and power

def test_tone_amplitudes_on_an_uneven_grid():
    record = read_wrdata(CASES / "upconv_known.txt")
    time = record["time"]
    assert spectrum.tone_at(time, record["vout"], 24e9, time[-1], 4) == pytest.approx(0.100, rel=2e-3)
    assert spectrum.tone_at(time, record["vout"], 19.2e9, time[-1], 4) == pytest.approx(0.030, rel=5e-3)
    assert spectrum.tone_at(time, record["vout"], 21.6e9, time[-1], 4) == pytest.approx(0.010, rel=1e-2)


def test_incoherent_tone_is_refused():
    record = read_wrdata(CASES / "upconv_known.txt")
    with pytest.raises(RecordError):
        spectrum.tone_at(record["time"], record["vout"], 25e9, record["time"][-1], 4)


def test_dbm_and_available_power():
    assert spectrum.dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert spectrum.available_dbm(0.08944272, 100.0) == pytest.approx(-20.0, abs=1e-4)


# Conversion gain

def test_upconv_known_answer():
    figures = upconv.measure(read_wrdata(CASES / "upconv_known.txt"))
    print(f"gain {figures['gain_db']:.3f} dB, power {figures['power_mw']:.3f} mW")
    assert figures["pin_dbm"] == pytest.approx(-20.0, abs=0.02)
    assert figures["gain_db"] == pytest.approx(6.990, abs=0.03)
    assert figures["lsb_dbm"] == pytest.approx(-23.468, abs=0.05)
    assert figures["lo_leak_dbm"] == pytest.approx(-33.010, abs=0.1)
    assert figures["power_mw"] == pytest.approx(27.0, rel=2e-3)


def test_upconv_command_fails_without_record():
    result = subprocess.run([sys.executable, "-m", "prolinea.upconv", str(CASES / "absent")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0, "a missing run folder must fail"


# Compression

PINS = [-25.0, -15.0, -10.0, -5.0]
GAINS = [10.0, 9.5, 8.5, 7.0]


def test_one_db_point_known_answer():
    pouts = [pin + gain for pin, gain in zip(PINS, GAINS)]
    pin_1db, pout_1db, bracket = compression.one_db_point(PINS, pouts)
    assert pin_1db == pytest.approx(-12.5, abs=1e-9)
    assert pout_1db == pytest.approx(-3.5, abs=1e-9)
    assert bracket == (1, 2)


def test_one_db_point_in_reverse_order():
    pouts = [pin + gain for pin, gain in zip(PINS, GAINS)]
    pin_1db, pout_1db, bracket = compression.one_db_point(PINS[::-1], pouts[::-1])
    assert pout_1db == pytest.approx(-3.5, abs=1e-9)
    assert sorted(bracket) == [1, 2]


def test_sweep_without_crossing_fails():
    pouts = [pin + gain for pin, gain in zip(PINS, [10.0, 9.8, 9.6, 9.4])]
    with pytest.raises(RecordError, match="no 1 dB crossing"):
        compression.one_db_point(PINS, pouts)


def test_vce_takes_the_worse_bracketing_step_either_way():
    assert compression.vce_at_point([1.1, 1.3, 1.5, 1.6], (1, 2)) == 1.5
    assert compression.vce_at_point([1.1, 1.5, 1.3, 1.6], (1, 2)) == 1.5


def test_compression_command_on_records():
    result = subprocess.run([sys.executable, "-m", "prolinea.compression", str(CASES / "compression")],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    print(result.stdout)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["op1db_dbm"]) == pytest.approx(-3.5, abs=0.05)
    assert float(figures["vce_max_v"]) == pytest.approx(1.44, abs=0.01)


# Records

def test_missing_record_fails():
    with pytest.raises(RecordError, match="no such record"):
        read_wrdata(CASES / "absent.txt")


def test_garbled_record_fails():
    with pytest.raises(RecordError, match="not a number"):
        read_wrdata(CASES / "garbled.txt")


def test_missing_vector_fails():
    record = read_wrdata(CASES / "upconv_known.txt")
    del record["vout"]
    with pytest.raises(RecordError, match="vout"):
        upconv.measure(record)


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES.parent / "make_cases.py"), "--out", str(tmp_path)],
                   check=True, capture_output=True)
    for made in sorted(tmp_path.rglob("*.txt")):
        committed = CASES / made.relative_to(tmp_path)
        assert made.read_text() == committed.read_text(), committed.name


# Enable settling

def rising_record(tau, stop=40e-9, edge=2e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    grow = np.where(time > edge, 1.0 - np.exp(-(time - edge) / tau), 0.0)
    return time, 0.2 * grow * np.sin(2 * np.pi * 24e9 * time)


def test_settle_time_known_answer():
    # within 1 dB once 1 - exp(-t/tau) >= 10**(-1/20), at t = 2.219 tau
    time, vout = rising_record(tau=5e-9)
    ends, amplitudes = settle.envelope(time, vout, 2e-9, time[-1])
    result = settle.settle_time(ends, amplitudes, 0.2, 2e-9)
    assert result == pytest.approx(11.09e-9, abs=0.45e-9)


def test_settle_fails_when_never_within_band():
    time, vout = rising_record(tau=30e-9)
    ends, amplitudes = settle.envelope(time, vout, 2e-9, time[-1])
    with pytest.raises(RecordError, match="still"):
        settle.settle_time(ends, amplitudes, 0.2, 2e-9)


def test_drifting_reference_fails():
    time, vout = rising_record(tau=20e-9)
    _, amplitudes = settle.envelope(time, vout, 2e-9, time[-1])
    with pytest.raises(RecordError, match="drifts"):
        settle.steady(amplitudes)


# Power-down current

def test_settled_mean_known_answer():
    time = np.linspace(0, 400e-9, 4001)
    current = 3e-6 + 2e-3 * np.exp(-time / 5e-9)
    assert settle.settled_mean(time, current, 100e-9) == pytest.approx(3e-6, rel=1e-3)


def test_still_falling_current_fails():
    time = np.linspace(0, 400e-9, 4001)
    current = 3e-6 + 1e-4 * np.exp(-time / 100e-9)
    with pytest.raises(RecordError, match="still falling"):
        settle.settled_mean(time, current, 100e-9)


def test_powerdown_takes_the_largest_case_either_way():
    for cases in ("low,high", "high,low"):
        result = subprocess.run([sys.executable, "-m", "prolinea.powerdown", str(CASES / "powerdown"),
                                 "--edge", "5e-9", "--cases", cases],
                                cwd=ROOT, capture_output=True, text=True, check=True)
        print(result.stdout)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        assert float(figures["idd_ua"]) == pytest.approx(5.0, abs=0.01)
