"""Known-answer tests of the behavioural model"""
import math
from pathlib import Path

import numpy as np
import pytest
import skrf as rf

from prolinea import model, model_bench
from prolinea.waveform import RecordError

CASES = Path(__file__).parent / "cases"


def shunt_network(ohms):
    """A resistor across both ports: z11 = z12 = z21 = z22 = R."""
    frequency = rf.Frequency(1, 60, 600, unit="GHz")
    z = np.full((len(frequency), 2, 2), ohms, dtype=complex)
    return rf.Network.from_z(z, frequency=frequency, z0=100)


def flat_parameters(**changes):
    """A linear mixer through a 100 ohm shunt into the 100 ohm load."""
    values = dict(
        g1=0.02, g3=0.02 / 0.75, conversion=0.01,
        gm_drive=np.array([1e-3, 1e-2, 1e-1, 1.0]),
        gm_current=np.array([2e-5, 2e-4, 2e-3, 2e-2]),
        out_drive=np.array([1e-4, 1e-3, 1e-2]),
        out_voltage=np.array([5e-3, 5e-2, 5e-1]),
        network=shunt_network(100.0), lo_current=1e-3, drain_noise=1e-22)
    values.update(changes)
    return model.Parameters(**values)


def test_transimpedance_of_a_shunt_into_the_load():
    # 100 ohm across the ports in parallel with the 100 ohm load
    print("checking the loaded transimpedance of a 100 ohm shunt")
    zt = model.transimpedance(shunt_network(100.0), 24e9)
    assert abs(zt - 50.0) < 1e-3


def test_gain_by_hand():
    # 10 mS into 50 ohm gives Vout = E/2, so 4 Rs/RL |1/2|^2 = 1, or 0 dB
    print("checking the conversion gain of a hand-computed case")
    assert abs(model.gain_db(flat_parameters())) < 1e-6
    assert abs(model.gain_db(flat_parameters(conversion=0.02)) - 20 * math.log10(2)) < 1e-6


def test_oip3_by_hand():
    # |Zt conversion|^2 (4/3)|g1/g3| / (2 RL) = 0.25 x 1 / 200 W = 1.25 mW
    print("checking the OIP3 of a hand-computed case")
    assert abs(model.oip3_dbm(flat_parameters()) - 10 * math.log10(1.25)) < 1e-3


def test_lo_feedthrough_by_hand():
    # 1 mA into 50 ohm is 50 mV peak, 12.5 uW in 100 ohm
    print("checking the LO feedthrough of a hand-computed case")
    assert abs(model.lo_feedthrough_dbm(flat_parameters()) - 10 * math.log10(12.5e-3)) < 1e-3


def test_linear_blocks_do_not_compress():
    print("checking that linear sweeps leave the gain flat")
    p = flat_parameters()
    assert abs(model.output_dbm(p, -20.0) + 20.0) < 1e-6
    with pytest.raises(RecordError):
        model.op1db_dbm(p)


def test_compressing_output_gives_a_one_db_point():
    # The followers lose 1 dB once the collector current passes 4 mA
    print("checking the 1 dB point of a compressing output sweep")
    drive = np.array([1e-4, 1e-3, 4e-3, 8e-3, 1.6e-2])
    gain = 50.0 * np.array([1.0, 1.0, 1.0, 10 ** (-2 / 20), 10 ** (-6 / 20)])
    p = flat_parameters(out_drive=drive, out_voltage=drive * gain,
                        gm_drive=np.array([1e-3, 1e-2, 1.0, 3.0]),
                        gm_current=np.array([2e-5, 2e-4, 2e-2, 6e-2]))
    op1db = model.op1db_dbm(p)

    # the gain is linear in log(drive) between 4 and 8 mA, so 1 dB down falls at
    # 4 mA x 2^share with share = (1 - 10^-0.05) / (1 - 10^-0.1)
    share = (1 - 10 ** -0.05) / (1 - 10 ** -0.1)
    collector = 4e-3 * 2 ** share
    expected = model.dbm(50.0 * 10 ** -0.05 * collector, 100.0)
    assert abs(op1db - expected) < 0.05


def test_missing_block_result_fails(tmp_path):
    print("checking that a missing block record fails the fit")
    with pytest.raises(RecordError):
        model.fit(tmp_path, Path(__file__).parent.parent / "spice" / "prolinea.spice")


def test_garbled_block_result_fails(tmp_path):
    print("checking that a garbled block record fails the fit")
    (tmp_path / "gm_two_tone.txt").write_text((CASES / "garbled.txt").read_text())
    with pytest.raises(RecordError):
        model.fit(tmp_path, Path(__file__).parent.parent / "spice" / "prolinea.spice")


def test_silent_two_tone_fails():
    print("checking that a two-tone record with no drain current fails")
    time = np.arange(0, 102e-9, 5e-12)
    emf = np.sin(2 * np.pi * 2.39e9 * time) + np.sin(2 * np.pi * 2.40e9 * time)
    with pytest.raises(RecordError):
        model.fit_two_tone({"time": time, "emf": emf, "idrain": 0 * time})


def test_two_tone_fit_recovers_a_cubic():
    print("checking the two-tone fit on a known cubic")
    time = np.arange(0, 102e-9, 5e-12)
    emf = 0.1 * (np.sin(2 * np.pi * 2.39e9 * time) + np.sin(2 * np.pi * 2.40e9 * time))
    drain = 0.02 * emf - 0.05 * emf ** 3
    g1, g3 = model.fit_two_tone({"time": time, "emf": emf, "idrain": drain})
    # the cubic adds (9/4) g3 A^2 to each tone's gain
    assert abs(g1 - (0.02 - 2.25 * 0.05 * 0.01)) < 1e-5
    assert abs(g3 - 0.05) < 1e-4


def test_oip3_of_the_output_stage_by_hand():
    # gain 50 (1 - k I^2) with k = 1e4: I_ip3^2 = 1/k, so 2500/k/200 W = 1.25 mW
    print("checking the OIP3 of an output stage with a known cubic term")
    drive = 1e-4 * 1.1 ** np.arange(40)
    drive = drive[drive < 6e-3]
    p = flat_parameters(g3=0.0, out_drive=drive, out_voltage=50.0 * drive * (1 - 1e4 * drive ** 2))
    assert abs(model.output_cubic(p) / 1e4 - 1) < 0.01
    assert abs(model.oip3_dbm(p) - 10 * math.log10(1.25)) < 0.05


def test_linear_output_stage_has_no_cubic_term():
    print("checking that an output sweep that never compresses gives no cubic term")
    assert model.output_cubic(flat_parameters()) == 0.0


def test_follower_factor_scales_the_gain():
    # output steps at half the two-port's transimpedance take 6 dB off
    print("checking that the output steps set the followers' gain")
    drive = np.array([1e-4, 1e-3, 1e-2])
    p = flat_parameters(out_drive=drive, out_voltage=25.0 * drive)
    assert abs(model.follower_factor(p) - 0.5) < 1e-6
    assert abs(model.gain_db(p) - 20 * math.log10(0.5)) < 1e-6


def test_redefined_subcircuit_fails():
    # the warning as ngspice 45 prints it
    print("checking that a redefined subcircuit in a block log fails the bench")
    with pytest.raises(RecordError):
        model_bench.check_log("network", "Warning: redefinition of .subckt mixer_core, ignored\n")
    model_bench.check_log("network", "Circuit: network\nNo. of Data Rows : 600\n")


def test_ngspice_error_fails():
    print("checking that an ngspice error in a block log fails the bench")
    with pytest.raises(RecordError):
        model_bench.check_log("noise", "Error: no such vector onoise_spectrum\n")
