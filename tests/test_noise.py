"""Noise figure and resistor noise through ngspice"""

import math

import numpy as np
import pytest

K_BOLTZMANN = 1.380649e-23
T_105C = 378.15


def test_through_line_reads_zero(rf, ngspice, tmp_path):
    ngspice("nf_through.sp", tmp_path)
    nf = rf.mode_nf_db(tmp_path, "hg")
    print(f"through line NF = {nf:.4f} dB")
    assert f"{nf:.2f}" == "0.00"
    assert abs(nf) < 1e-6


def test_matched_3db_pad_reads_3_62(rf, ngspice, tmp_path):
    ngspice("nf_pad.sp", tmp_path)

    # check the pad is matched with a loss of 2
    _, gain = rf.read_gain(tmp_path / "gain_hg.txt")
    assert abs(gain[0]) == pytest.approx(0.5 / math.sqrt(2), rel=1e-4)

    nf = rf.mode_nf_db(tmp_path, "hg")
    expected = 10 * math.log10(1 + (2 - 1) * T_105C / 290)
    print(f"3 dB pad NF = {nf:.4f} dB, expected {expected:.4f} dB")
    assert nf == pytest.approx(expected, abs=0.002)
    assert f"{nf:.2f}" == "3.62"


@pytest.mark.parametrize("resistor, low, high", [("rppd", 1e3, 2e4), ("rsil", 50, 1e3)])
def test_poly_resistor_makes_thermal_noise(rf, ngspice, tmp_path, resistor, low, high):
    ngspice(f"noise_{resistor}.sp", tmp_path, kit=True)
    freq_z, impedance = rf.read_gain(tmp_path / "impedance.txt")
    freq_n, density = rf.read_noise(tmp_path / "noise.txt")
    assert np.array_equal(freq_z, freq_n)
    assert freq_z[0] == pytest.approx(1e6) and freq_z[-1] == pytest.approx(2.44e9)

    # compare with sqrt(4kTR), R the real part of the impedance at each point
    resistance = impedance.real
    assert np.all((resistance > low) & (resistance < high)), resistance
    expected = np.sqrt(4 * K_BOLTZMANN * T_105C * resistance)
    ratio = density / expected
    print(f"{resistor}: R = {resistance[0]:.1f} ohm, noise / sqrt(4kTR) = {np.round(ratio, 4)}")
    assert np.all(np.abs(ratio - 1) < 0.02), f"{resistor} noise is off: {ratio}"
