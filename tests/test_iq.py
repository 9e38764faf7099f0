"""Known-answer tests of the quadrature top's measurements"""
import numpy as np
import pytest

from prolinea import iq_balance, iq_upconv
from prolinea.waveform import RecordError

LOAD = 100.0


def peak(dbm):
    return np.sqrt(2 * LOAD * 1e-3 * 10 ** (dbm / 10))


def grid(seed=7):
    """A record's time points from 1.2 to 3 ns on an uneven grid, as the benches write."""
    generator = np.random.default_rng(seed)
    step = 1e-12 * (0.6 + 0.8 * generator.random(2600))
    time = 1.2e-9 + np.concatenate(([0.0], np.cumsum(step)))
    time = time[time <= 3e-9]
    time[-1] = 3e-9
    return time


def upconv_record(upper_dbm=-6.0, lower_dbm=-46.0, lo_dbm=-45.0, lo_q_share=0.9, lo_q_phase=92.0):
    time = grid()
    omega_lo = 2 * np.pi * 21.6e9
    return {
        "time": time,
        "emf_if": 0.08944272 * np.sin(2 * np.pi * 2.4e9 * time),
        "vout": (peak(upper_dbm) * np.sin(2 * np.pi * 24e9 * time + 0.4)
                 + peak(lower_dbm) * np.sin(2 * np.pi * 19.2e9 * time + 1.3)
                 + peak(lo_dbm) * np.sin(omega_lo * time + 2.2)),
        "idd": np.full_like(time, 0.02),
        "vsupply": np.full_like(time, 1.5),
        "lo_i": 0.5 * np.cos(omega_lo * time + 0.7),
        "lo_q": 0.5 * lo_q_share * np.cos(omega_lo * time + 0.7 + np.radians(lo_q_phase)),
    }


# Upconversion in quadrature

def test_iq_upconv_known_answer():
    figures = iq_upconv.measure(upconv_record())
    assert figures["gain_db"] == pytest.approx(14.0, abs=0.03)
    assert figures["image_rejection_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["lo_leak_dbm"] == pytest.approx(-45.0, abs=0.1)
    assert figures["power_mw"] == pytest.approx(30.0, rel=1e-6)
    assert figures["lo_i_v"] == pytest.approx(0.5, rel=2e-3)
    assert figures["lo_q_v"] == pytest.approx(0.45, rel=2e-3)
    assert figures["lo_imbalance_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)
    assert figures["lo_phase_error_deg"] == pytest.approx(2.0, abs=0.05)


def test_iq_upconv_lagging_q_reads_negative():
    figures = iq_upconv.measure(upconv_record(lo_q_phase=88.5))
    assert figures["lo_phase_error_deg"] == pytest.approx(-1.5, abs=0.05)


def test_iq_upconv_without_lo_at_the_bases_fails():
    record = upconv_record(lo_q_share=0.0)
    with pytest.raises(RecordError, match="carry no LO"):
        iq_upconv.measure(record)


# Balance of the two cores

def balance_record(source, gain_db, upper_phase, lower_phase):
    time = grid(3 if source == "emf_i" else 4)
    silent = "emf_q" if source == "emf_i" else "emf_i"
    emf = 0.08944272
    upper = emf / 2 * 10 ** (gain_db / 20)
    return {
        "time": time,
        source: emf * np.sin(2 * np.pi * 2.4e9 * time),
        silent: np.zeros_like(time),
        "vout": (upper * np.sin(2 * np.pi * 24e9 * time + np.radians(upper_phase))
                 + 0.1 * upper * np.sin(2 * np.pi * 19.2e9 * time + np.radians(lower_phase))),
    }


def test_balance_known_answer():
    record_i = balance_record("emf_i", 8.0, 10.0, 40.0)
    record_q = balance_record("emf_q", 7.7, 11.5, 40.0 + 180.0 - 2.0)
    figures = iq_balance.measure(record_i, record_q)
    assert figures["gain_i_db"] == pytest.approx(8.0, abs=0.02)
    assert figures["gain_q_db"] == pytest.approx(7.7, abs=0.02)
    assert figures["gain_difference_db"] == pytest.approx(0.3, abs=0.01)
    assert figures["upper_phase_deg"] == pytest.approx(1.5, abs=0.05)
    assert figures["lower_phase_deg"] == pytest.approx(-2.0, abs=0.05)


def test_balance_with_silent_core_fails():
    record_i = balance_record("emf_i", 8.0, 10.0, 40.0)
    record_q = balance_record("emf_q", 7.7, 11.5, 220.0)
    record_q["emf_q"] = np.zeros_like(record_q["time"])
    with pytest.raises(RecordError, match="silent"):
        iq_balance.measure(record_i, record_q)
