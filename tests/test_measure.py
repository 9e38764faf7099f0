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
    assert float(figures["tank_compression_db"]) == pytest.approx(0.25, abs=0.01)
    assert float(figures["follower_vv"]) == pytest.approx(39.53, rel=5e-3)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_tank_compression_known_answer_either_order(order):
    pins = np.array([-25.0, -15.0, -10.0, -5.0])
    tank = np.array([-20.0, -20.2, -20.8, -22.0])
    assert compression.tank_compression(pins[order], tank[order], -12.5) == pytest.approx(0.5)


def test_tank_compression_outside_the_sweep_fails():
    with pytest.raises(RecordError, match="outside"):
        compression.tank_compression([-25.0, -15.0, -10.0], [-20.0, -20.1, -20.5], -8.0)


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


def test_settled_tail_known_answer():
    # 84 windows (35 ns) after the edge, so the tail starts 25 ns after it, 0.056 dB below
    # final; with tau twice as long it starts 0.77 dB below
    time, vout = rising_record(tau=5e-9, stop=37.001e-9)
    _, amplitudes = settle.envelope(time, vout, 2e-9, time[-1])
    assert len(amplitudes) == 84
    assert settle.settled_tail(amplitudes, 0.2) == pytest.approx(0.0555, abs=0.004)
    time, vout = rising_record(tau=10e-9, stop=37.001e-9)
    _, amplitudes = settle.envelope(time, vout, 2e-9, time[-1])
    with pytest.raises(RecordError, match="more than 0.1 dB"):
        settle.settled_tail(amplitudes, 0.2)


def test_settled_tail_off_the_reference_fails():
    # settled 0.17 dB above the reference level, inside 1 dB but outside the tail's band
    time, vout = rising_record(tau=2e-9, stop=60e-9)
    ends, amplitudes = settle.envelope(time, 1.02 * vout, 2e-9, time[-1])
    assert settle.settle_time(ends, amplitudes, 0.2, 2e-9) < 6e-9
    with pytest.raises(RecordError, match="more than 0.1 dB"):
        settle.settled_tail(amplitudes, 0.2)


def test_settled_tail_longer_than_record_fails():
    time, vout = rising_record(tau=1e-9, stop=10e-9)
    _, amplitudes = settle.envelope(time, vout, 2e-9, time[-1])
    with pytest.raises(RecordError, match="fewer than the 24"):
        settle.settled_tail(amplitudes, 0.2)


def test_stopped_record_keeps_the_settle_time():
    # stop as the bench does, at the first multiple of 6 windows whose last 24 lie within 0.08 dB
    time, vout = rising_record(tau=5e-9, stop=130e-9)
    ends, amplitudes = settle.envelope(time, vout, 2e-9, time[-1])
    error = np.abs(20.0 * np.log10(amplitudes / 0.2))
    check = next(count for count in range(24, len(error) + 1, 6) if np.max(error[count - 24:count]) <= 0.08)
    assert check < len(error) // 2
    full = settle.settle_time(ends, amplitudes, 0.2, 2e-9)
    assert settle.settle_time(ends[:check], amplitudes[:check], 0.2, 2e-9) == full
    assert settle.settled_tail(amplitudes[:check], 0.2) <= 0.08


def write_record(path, time, vout):
    lines = ["time vout"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, vout)]
    path.write_text("\n".join(lines) + "\n")


def enable_records(folder, tau, stop, edge=2e-9):
    time = np.arange(0.0, 8e-9, 1e-12)
    write_record(folder / "enable_ref.txt", time, 0.2 * np.sin(2 * np.pi * 24e9 * time))
    time = np.arange(0.0, stop, 1e-12)
    grow = np.where(time > edge, 1.0 - np.exp(-(time - edge) / tau), 0.0)
    write_record(folder / "enable.txt", time, 0.2 * grow * np.sin(2 * np.pi * 24e9 * time))


def run_enable(folder):
    print(f"running prolinea.enable on {folder}")
    return subprocess.run([sys.executable, "-m", "prolinea.enable", "--edge", "2e-9", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def test_enable_command_known_answer(tmp_path):
    # within 1 dB at 2.219 tau after the edge, and the record ends 35 ns after it, settled
    enable_records(tmp_path, tau=5e-9, stop=37.001e-9)
    result = run_enable(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures(result)["settle_ns"]) == pytest.approx(11.09, abs=0.45)


def test_enable_command_measures_from_the_edge(tmp_path):
    # the same envelope starting 4 ns later reads 4 ns later from an edge given at 2 ns
    enable_records(tmp_path, tau=5e-9, stop=41.001e-9, edge=6e-9)
    result = run_enable(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures(result)["settle_ns"]) == pytest.approx(15.09, abs=0.45)


@pytest.mark.parametrize("tau, stop, message", [
    # inside 1 dB at the end of the record, but its last 24 windows are not within 0.1 dB
    (5e-9, 27.001e-9, "the record ends before the envelope settled"),
    # still outside 1 dB at the end of the record
    (30e-9, 40e-9, "still"),
])
def test_enable_command_fails_on_an_unsettled_record(tmp_path, tau, stop, message):
    enable_records(tmp_path, tau=tau, stop=stop)
    result = run_enable(tmp_path)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout
    assert message in result.stderr


def test_enable_command_fails_on_missing_or_garbled_records(tmp_path):
    enable_records(tmp_path, tau=5e-9, stop=37.001e-9)
    (tmp_path / "enable.txt").unlink()
    result = run_enable(tmp_path)
    assert result.returncode != 0 and "no such record" in result.stderr
    enable_records(tmp_path, tau=5e-9, stop=37.001e-9)
    with open(tmp_path / "enable.txt", "a") as record:
        record.write("3.7002e-08 nan\n")
    result = run_enable(tmp_path)
    assert result.returncode != 0 and "not finite" in result.stderr
    (tmp_path / "enable.txt").write_text("3.7002e-08 0.1\n")
    result = run_enable(tmp_path)
    assert result.returncode != 0 and "settle_ns" not in result.stdout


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


def test_one_db_point_next_to_the_reference_fails():
    # the bench jumps from its reference step to -16 dBm; a 1 dB point before that is unresolved
    with pytest.raises(RecordError, match="next to the reference step"):
        compression.one_db_point([-24.0, -16.0, -14.0], [-14.0, -7.5, -6.0])
