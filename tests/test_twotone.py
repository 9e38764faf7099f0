"""Known-answer tests of the two-tone intercept"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from prolinea import twotone
from prolinea.waveform import RecordError

ROOT = Path(__file__).resolve().parent.parent
LOAD = 100.0


def peak(dbm):
    return np.sqrt(2 * LOAD * 1e-3 * 10 ** (dbm / 10))


def record(low_im3_dbm, high_im3_dbm, tone_dbm=-10.0, emf_peak=0.08944272, silent=False):
    """A 10 ns record on an uneven grid, ending after a 1.3 ns start as the bench's does."""
    generator = np.random.default_rng(5)
    step = 1e-12 * (0.6 + 0.8 * generator.random(12000))
    time = 1.3e-9 + np.concatenate(([0.0], np.cumsum(step)))
    time = time[time <= 11.3e-9]
    time[-1] = 11.3e-9
    emf = emf_peak * (np.sin(2 * np.pi * 2.4e9 * time) + (0 if silent else 1) * np.sin(2 * np.pi * 2.5e9 * time))
    vout = (peak(tone_dbm) * np.sin(2 * np.pi * 24.0e9 * time)
            + peak(tone_dbm) * np.sin(2 * np.pi * 24.1e9 * time + 0.3)
            + peak(low_im3_dbm) * np.sin(2 * np.pi * 23.9e9 * time + 1.1)
            + peak(high_im3_dbm) * np.sin(2 * np.pi * 24.2e9 * time + 2.0)
            + 0.2 * np.sin(2 * np.pi * 19.2e9 * time))
    return {"time": time, "emf_if": emf, "vout": vout}


def test_intercept_known_answer():
    figures = twotone.measure(record(-50.0, -50.0))
    print(f"oip3 {figures['oip3_dbm']:.3f} dBm, im3 {figures['im3_dbc']:.3f} dBc")
    assert figures["oip3_dbm"] == pytest.approx(10.0, abs=0.05)
    assert figures["im3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["pin_dbm"] == pytest.approx(-20.0, abs=0.02)
    assert figures["gain_db"] == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("low, high", [(-46.0, -50.0), (-50.0, -46.0)])
def test_worse_product_sets_the_intercept_either_way(low, high):
    figures = twotone.measure(record(low, high))
    assert figures["oip3_dbm"] == pytest.approx(8.0, abs=0.05)
    assert figures["im3_dbc"] == pytest.approx(-36.0, abs=0.05)


def test_silent_tone_fails():
    with pytest.raises(RecordError):
        twotone.measure(record(-50.0, -50.0, silent=True))


def test_short_record_fails():
    short = record(-50.0, -50.0)
    keep = short["time"] >= 5e-9
    with pytest.raises(RecordError):
        twotone.measure({name: values[keep] for name, values in short.items()})


def test_command_fails_without_record(tmp_path):
    result = subprocess.run([sys.executable, "-m", "prolinea.twotone", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0, "a run folder without a record must fail"


def test_command_fails_on_garbled_record(tmp_path):
    (tmp_path / "twotone.txt").write_text("time emf_if vout\n1e-9 0.1\n2e-9 x 0.2\n")
    result = subprocess.run([sys.executable, "-m", "prolinea.twotone", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0, "a garbled record must fail"
