"""Tests of the model fit"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402

FREQUENCY = np.linspace(2.24e9, 2.64e9, 21)
OMEGA = 2 * math.pi * FREQUENCY

# a parameter set near the tt fit
KNOWN = {
    "esd_capacitance": 280e-15,
    "esd_conductance": 0.37e-3,
    "input_resistance": 41.8,
    "input_inductance": 9.8e-9,
    "input_capacitance": 465e-15,
    "stage1_transconductance": 28.8e-3,
    "tank_resistance_hg": 593.0,
    "tank_inductance_hg": 3.36e-9,
    "tank_coil_resistance_hg": 12.7,
    "tank_capacitance_hg": 1.25e-12,
    "tank_resistance_lg": 91.5,
    "tank_inductance_lg": 4.36e-9,
    "tank_coil_resistance_lg": 8.5,
    "tank_capacitance_lg": 1.49e-12,
    "stage2_transconductance": 23.2e-3,
    "output_resistance_hg": 108.0,
    "output_capacitance_hg": 285e-15,
    "bypass_gain": 0.438,
    "output_resistance_lg": 59.4,
    "output_capacitance_lg": 900e-15,
}
BIAS = (2.47e-3, 2.02e-3)


def wrdata_header(names):
    """Header of ngspice wrdata, a complex vector named twice."""
    return " " + " ".join(f"{name:<17}" for name in names)


def write_wrdata(path, columns):
    """Write named columns as ngspice wrdata does; complex columns take two fields."""
    names, fields = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values)
    rows = np.column_stack(fields)
    lines = [wrdata_header(names)]
    lines += [" " + " ".join(f"{value:.10e}" for value in row) + " " for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def tank(mode, values=KNOWN):
    return fit.tank_admittance(
        FREQUENCY, 1 / values[f"tank_resistance_{mode}"], values[f"tank_inductance_{mode}"],
        values[f"tank_coil_resistance_{mode}"], values[f"tank_capacitance_{mode}"])


def output_admittance(mode, values=KNOWN):
    return fit.shunt_rc_admittance(
        FREQUENCY, 1 / values[f"output_resistance_{mode}"], values[f"output_capacitance_{mode}"])


def write_block_benches(folder, values=KNOWN):
    """Block bench files that the model with these values would give."""
    load = 1 / fit.LOAD_RESISTANCE
    pad_voltage = 0.44 - 0.13j + 0.01 * (FREQUENCY / fit.F_CENTER - 1)
    coil_current = pad_voltage / fit.series_rlc_impedance(
        FREQUENCY, values["input_resistance"], values["input_inductance"],
        values["input_capacitance"])
    core_current = coil_current + pad_voltage * fit.shunt_rc_admittance(
        FREQUENCY, values["esd_conductance"], values["esd_capacitance"])
    control = coil_current / (1j * OMEGA * values["input_capacitance"])
    stage1_current = values["stage1_transconductance"] * control
    write_wrdata(folder / "block_forward.txt", {
        "frequency": FREQUENCY,
        "v(tank_hg)": -stage1_current / tank("hg", values),
        "v(xstage1_hg.rfin_core)": pad_voltage,
        "i(v.xstage1_hg.vsense_lb)": coil_current,
        "i(v.xstage1_hg.vsense_core)": core_current,
        "v(tank_lg)": -stage1_current / tank("lg", values),
        "v(out_stage2)": -values["stage2_transconductance"] / (output_admittance("hg", values) + load),
        "v(out_bypass)": values["bypass_gain"] * output_admittance("lg", values)
        / (output_admittance("lg", values) + load),
    })
    write_wrdata(folder / "block_impedance.txt", {
        "frequency": FREQUENCY,
        "v(tank_hg)": 1 / tank("hg", values),
        "v(tank_lg)": 1 / tank("lg", values),
        "v(out_stage2)": 1 / (output_admittance("hg", values) + load),
        "v(out_bypass)": 1 / (output_admittance("lg", values) + load),
    })
    write_wrdata(folder / "block_bias.txt", {
        "vdd": np.array([2.5]),
        "i(v.xstage1_hg.vsense_le)": np.array([BIAS[0]]),
        "i(v.xstage2.vsense_vdd)": np.array([-BIAS[1]]),
    })


# networks

def test_series_rlc_recovers_known_values():
    print("series RLC from its impedance over 2.24 to 2.64 GHz")
    impedance = fit.series_rlc_impedance(FREQUENCY, 41.8, 9.8e-9, 465e-15)
    resistance, inductance, capacitance = fit.fit_series_rlc(FREQUENCY, impedance)
    assert resistance == pytest.approx(41.8, rel=1e-9)
    assert inductance == pytest.approx(9.8e-9, rel=1e-9)
    assert capacitance == pytest.approx(465e-15, rel=1e-9)


def test_series_rlc_rejects_flipped_reactance():
    print("series RLC with the sign of its reactance flipped")
    impedance = fit.series_rlc_impedance(FREQUENCY, 41.8, 9.8e-9, 465e-15)
    with pytest.raises(fit.FitError, match="not physical"):
        fit.fit_series_rlc(FREQUENCY, np.conj(impedance))


def test_series_rlc_rejects_a_shape_it_cannot_follow():
    print("series RLC against a resonance that is parallel")
    impedance = 1 / fit.tank_admittance(FREQUENCY, 1 / 600, 3.4e-9, 0.1, 1.25e-12)
    with pytest.raises(fit.FitError):
        fit.fit_series_rlc(FREQUENCY, impedance)


def test_tank_recovers_known_values():
    print("tank with coil loss from its admittance")
    for mode in ("hg", "lg"):
        conductance, inductance, coil_resistance, capacitance = fit.fit_tank(FREQUENCY, tank(mode))
        assert 1 / conductance == pytest.approx(KNOWN[f"tank_resistance_{mode}"], rel=1e-5)
        assert inductance == pytest.approx(KNOWN[f"tank_inductance_{mode}"], rel=1e-5)
        assert coil_resistance == pytest.approx(KNOWN[f"tank_coil_resistance_{mode}"], rel=1e-4)
        assert capacitance == pytest.approx(KNOWN[f"tank_capacitance_{mode}"], rel=1e-5)


def test_tank_rejects_flipped_susceptance():
    print("tank with the sign of its susceptance flipped")
    with pytest.raises(fit.FitError, match="not physical"):
        fit.fit_tank(FREQUENCY, np.conj(tank("hg")))


def test_shunt_rc_recovers_and_rejects_negative_capacitance():
    print("shunt RC, then one with negative capacitance")
    admittance = fit.shunt_rc_admittance(FREQUENCY, 1 / 108.0, 285e-15)
    conductance, capacitance = fit.fit_shunt_rc(FREQUENCY, admittance)
    assert 1 / conductance == pytest.approx(108.0, rel=1e-9)
    assert capacitance == pytest.approx(285e-15, rel=1e-9)
    with pytest.raises(fit.FitError, match="not physical"):
        fit.fit_shunt_rc(FREQUENCY, np.conj(admittance))


# stage gains

def test_stage_gains_recover_known_values():
    print("stage-1 and stage-2 transconductance and the attenuator's open-circuit gain")
    omega = fit.OMEGA_CENTER
    tank_impedance = 150 - 20j
    transimpedance = 28.8e-3 * tank_impedance / (1j * omega * 465e-15)
    assert fit.stage1_transconductance(transimpedance, 465e-15, tank_impedance) == pytest.approx(
        28.8e-3, rel=1e-12)

    admittance = 1 / 108 + 1j * omega * 285e-15
    gain = 23.2e-3 / (admittance + 1 / 50)
    assert fit.stage2_transconductance(gain, admittance) == pytest.approx(23.2e-3, rel=1e-12)

    admittance = 1 / 59.4 + 1j * omega * 900e-15
    gain = 0.438 * admittance / (admittance + 1 / 50)
    assert fit.open_circuit_gain(gain, admittance) == pytest.approx(0.438, rel=1e-12)


def test_open_circuit_gain_above_one_is_rejected():
    print("attenuator path with gain")
    admittance = 1 / 59.4
    with pytest.raises(fit.FitError):
        fit.open_circuit_gain(2.0 * admittance / (admittance + 1 / 50), admittance)


# the whole small-signal fit

def test_small_signal_fit_recovers_a_synthetic_amplifier(tmp_path):
    print("block bench files of a known model, then the fit")
    write_block_benches(tmp_path)
    parameters, bias = fit.fit_small_signal(tmp_path)
    assert set(parameters) == set(KNOWN)
    for name, value in KNOWN.items():
        print(f"  {name}: {parameters[name]:.6g} against {value:.6g}")
        assert parameters[name] == pytest.approx(value, rel=1e-4), name
    assert bias["stage1"] == pytest.approx(BIAS[0], rel=1e-9)
    assert bias["stage2"] == pytest.approx(BIAS[1], rel=1e-9)


def test_small_signal_fit_sees_a_doubled_stage(tmp_path):
    print("stage 2 with twice the gain gives twice the transconductance")
    doubled = dict(KNOWN, stage2_transconductance=2 * KNOWN["stage2_transconductance"])
    write_block_benches(tmp_path, doubled)
    parameters, _ = fit.fit_small_signal(tmp_path)
    assert parameters["stage2_transconductance"] == pytest.approx(
        2 * KNOWN["stage2_transconductance"], rel=1e-4)


def test_small_signal_fit_fails_on_a_missing_file(tmp_path):
    print("block benches without the impedance file")
    write_block_benches(tmp_path)
    (tmp_path / "block_impedance.txt").unlink()
    with pytest.raises(fit.FitError, match="missing"):
        fit.fit_small_signal(tmp_path)


def test_small_signal_fit_fails_on_garbled_files(tmp_path):
    print("block benches with a non-number, a short row, a lost column and an empty file")
    write_block_benches(tmp_path)
    path = tmp_path / "block_forward.txt"
    text = path.read_text()
    lines = text.splitlines()

    path.write_text("\n".join(lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:]) + "\n")
    with pytest.raises(fit.FitError, match="non-number"):
        fit.fit_small_signal(tmp_path)

    path.write_text("\n".join(lines[:3] + [" ".join(lines[3].split()[:-1])] + lines[4:]) + "\n")
    with pytest.raises(fit.FitError, match="columns"):
        fit.fit_small_signal(tmp_path)

    path.write_text(text.replace("v(tank_lg)", "v(tank_xx)"))
    with pytest.raises(fit.FitError, match="no column"):
        fit.fit_small_signal(tmp_path)

    path.write_text("")
    with pytest.raises(fit.FitError, match="empty"):
        fit.fit_small_signal(tmp_path)

    fields = lines[2].split()
    fields[1] = "nan"
    path.write_text("\n".join(lines[:2] + [" ".join(fields)] + lines[3:]) + "\n")
    with pytest.raises(fit.FitError, match="NaN"):
        fit.fit_small_signal(tmp_path)


def test_small_signal_fit_needs_the_centre_frequency(tmp_path):
    print("a sweep that misses 2.44 GHz")
    write_block_benches(tmp_path)
    for name in ("block_forward.txt", "block_impedance.txt"):
        path = tmp_path / name
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:11] + lines[12:]) + "\n")
    with pytest.raises(fit.FitError, match="2.44 GHz"):
        fit.fit_small_signal(tmp_path)


# compression

def test_tanh_fundamental_at_small_drive():
    print("fundamental of tanh(x cos) against x - x^3/4")
    for drive in (0.01, 0.05, 0.1):
        gain = 10 ** (fit.stage_gain_db(drive, 1.0, 0.0, 1.0)[0] / 20)
        assert gain == pytest.approx(1 - drive ** 2 / 4, abs=drive ** 4)


def test_cubic_term_expands_at_small_drive():
    print("fundamental of v + g3 v^3 against 1 + 3 g3 A^2 / 4")
    gain = 10 ** (fit.stage_gain_db(0.01, 1.0, 2.0, 1e6)[0] / 20)
    assert gain == pytest.approx(1 + 0.75 * 2.0 * 0.01 ** 2, rel=1e-9)


def test_cubic_term_levels_off_at_large_drive():
    print("g3 v^3 / sqrt(1 + (g3 v^2 / gm)^2) against gm v at large drive")
    for drive in (10.0, 100.0, 1e4):
        gain = 10 ** (fit.stage_gain_db(drive, 1.0, 2.0, 1e9)[0] / 20)
        assert 1.0 < gain < 2.0
    assert 10 ** (fit.stage_gain_db(1e4, 1.0, 2.0, 1e9)[0] / 20) == pytest.approx(2.0, rel=1e-6)


def test_stage_nonlinearity_recovers_known_values():
    print("limit and third-order term from a synthetic sweep")
    control = np.array([0.005, 0.05, 0.1, 0.15, 0.2, 0.3])
    gain = fit.stage_gain_db(control, 28.8e-3, 0.3, 7.9e-3) + 4.0
    limit, cubic, rms = fit.fit_stage_nonlinearity(control, gain, 28.8e-3)
    assert limit == pytest.approx(7.9e-3, rel=1e-3)
    assert cubic == pytest.approx(0.3, rel=1e-2)
    assert rms < 1e-3

    print("and from a sweep that only compresses")
    gain = fit.stage_gain_db(control, 23.2e-3, 0.0, 4.7e-3)
    limit, cubic, rms = fit.fit_stage_nonlinearity(control, gain, 23.2e-3)
    assert limit == pytest.approx(4.7e-3, rel=1e-3)
    assert cubic < 1e-3 * 23.2e-3 / 0.3 ** 2


def test_stage_nonlinearity_needs_compression():
    print("a sweep that stays linear")
    control = np.array([0.005, 0.01, 0.02, 0.04])
    gain = fit.stage_gain_db(control, 23.2e-3, 0.0, 4.7e-3)
    with pytest.raises(fit.FitError, match="too little compression"):
        fit.fit_stage_nonlinearity(control, gain, 23.2e-3)


def test_stage_nonlinearity_rejects_a_sweep_it_cannot_follow():
    print("a sweep that expands at the top")
    control = np.array([0.005, 0.05, 0.1, 0.15, 0.2, 0.3])
    gain = np.array([0.0, -3.0, 2.0, -3.0, 2.0, -3.0])
    with pytest.raises(fit.FitError):
        fit.fit_stage_nonlinearity(control, gain, 23.2e-3)


def test_fit_on_a_staircase_that_barely_compresses_stays_bounded():
    print("stage-2 staircase ending 1.0 dB into compression")
    control = np.array([0.01, 0.05, 0.1, 0.15, 0.2])
    gain = np.array([0.0, -0.05, -0.23, -0.55, -1.00])
    transconductance = 23.2e-3
    limit, cubic, rms = fit.fit_stage_nonlinearity(control, gain, transconductance)
    assert rms < 0.05

    print("current monotonic and within its limit out to 100 V")
    drive = np.linspace(-100.0, 100.0, 200001)
    current = fit.stage_current(drive, transconductance, cubic, limit)
    assert np.all(np.diff(current) >= 0)
    assert np.max(np.abs(current)) <= limit

    print("large-signal gain never above twice gm, falling at the top")
    amplitude = np.geomspace(0.2, 100.0, 60)
    change = fit.stage_gain_db(amplitude, transconductance, cubic, limit)
    assert np.all(change < 20 * math.log10(2.0))
    assert np.all(np.diff(change[amplitude > 1.0]) < 0)


def test_limit_must_suit_the_bias():
    print("limits against the bias current")
    fit.check_limit("stage", 7.9e-3, 2.5e-3)
    with pytest.raises(fit.FitError, match="not physical"):
        fit.check_limit("stage", 0.1e-3, 2.5e-3)
    with pytest.raises(fit.FitError, match="not physical"):
        fit.check_limit("stage", 80e-3, 2.5e-3)


# tones

def uneven_time(stop, step, seed=7):
    """Time points with uneven steps, as a transient writes them."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.0, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop * 1.01]


def test_tone_phasors_recover_amplitude_and_phase():
    print("two tones and a third, with a DC level, on uneven time points")
    time = uneven_time(120e-9, 8e-12)
    signal = (0.5 + 0.3 * np.cos(2 * math.pi * 2.44e9 * time + 0.4)
              - 0.02 * np.sin(2 * math.pi * 2.45e9 * time)
              + 1e-4 * np.cos(2 * math.pi * 2.43e9 * time))
    phasors = fit.tone_phasors(time, signal, (2.44e9, 2.45e9, 2.43e9, 2.46e9), 10e-9, 110e-9)
    assert phasors[0] == pytest.approx(0.3 * np.exp(0.4j), abs=1e-6)
    assert phasors[1] == pytest.approx(0.02j, abs=1e-6)
    assert phasors[2] == pytest.approx(1e-4, abs=1e-7)
    assert abs(phasors[3]) < 1e-7


def test_tone_phasors_need_whole_cycles_inside_the_record():
    print("a window of part cycles and one past the record")
    time = uneven_time(120e-9, 8e-12)
    signal = np.cos(2 * math.pi * 2.44e9 * time)
    with pytest.raises(fit.FitError, match="cycles"):
        fit.tone_phasors(time, signal, (2.44e9, 2.45e9), 10e-9, 60e-9)
    with pytest.raises(fit.FitError, match="outside"):
        fit.tone_phasors(time, signal, (2.44e9,), 100e-9, 200e-9)


def test_powers_in_dbm():
    print("0 dBm from 50 ohm, both ways")
    assert fit.available_power_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-12)
    assert fit.load_power_dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-12)
    assert fit.emf_amplitude(-30.0) == pytest.approx(0.02, rel=1e-12)


def test_compression_point_of_a_known_curve():
    print("1 dB point of G0 - 10 log10(1 + P / P0)")
    power = np.arange(-60.0, 10.5, 0.5)
    gain = 18.0 - 10 * np.log10(1 + 10 ** ((power + 20.0) / 10))
    expected = -20.0 + 10 * math.log10(10 ** 0.1 * 10 ** (10 * math.log10(1 + 10 ** -4) / 10) - 1)
    assert fit.compression_point(power, gain) == pytest.approx(expected, abs=0.02)


def test_compression_point_needs_a_fall():
    print("a flat sweep and one that starts compressed")
    power = np.arange(-60.0, 0.0, 1.0)
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.compression_point(power, np.full(len(power), 18.0))
    with pytest.raises(fit.FitError, match="small-signal"):
        fit.compression_point(power[:3], np.array([18.0, 16.0, 15.0]))


def test_intercept_of_straight_lines():
    print("IIP3 of -10 dBm from slopes 1 and 3")
    power = np.array([-50.0, -45.0])
    fundamental = 20.0 + power
    intermod = 20.0 + 3 * power + 20.0
    intercept, slope_one, slope_three = fit.intercept_point(power, fundamental, intermod)
    assert intercept == pytest.approx(-10.0, abs=1e-9)
    assert (slope_one, slope_three) == pytest.approx((1.0, 3.0), abs=1e-9)

    print("and from measured slopes of 1.05 and 2.8")
    fundamental = 20.0 + 1.05 * (power + 50.0) - 50.0
    intermod = -80.0 + 2.8 * (power + 50.0)
    intercept, _, _ = fit.intercept_point(power, fundamental, intermod)
    assert intercept == pytest.approx(-50.0 + 50.0 / 1.75, abs=1e-9)


def test_single_level_intercept():
    print("3:1 intercept of one level, 50 dB between the tone and IM3 at -45 dBm")
    assert fit.single_level_intercept(-45.0, -25.0, -75.0) == pytest.approx(-20.0, abs=1e-12)
    intercept, _, _ = fit.intercept_point([-45.0, -40.0], [-25.0, -20.0], [-75.0, -60.0])
    assert intercept == pytest.approx(-20.0, abs=1e-9)


def test_intercept_rejects_swapped_or_falling_tones():
    print("fundamental and IM3 swapped, then IM3 falling")
    power = np.array([-50.0, -45.0])
    fundamental = 20.0 + power
    intermod = 40.0 + 3 * power
    with pytest.raises(fit.FitError):
        fit.intercept_point(power, intermod, fundamental)
    with pytest.raises(fit.FitError, match="not near 3"):
        fit.intercept_point(power, fundamental, -100.0 - 3 * power)


def test_two_tone_levels_of_a_cubic_amplifier():
    print("two tones through v + a3 v^3 with a known IIP3")
    tones = (2.44e9, 2.45e9)
    gain, iip3_dbm = 4.0, -12.0
    # a3 from the intercept: A_iip3^2 = 4 / 3 |a1 / a3|, with A the EMF amplitude per tone
    cubic = -4 / 3 * gain / fit.emf_amplitude(iip3_dbm) ** 2
    time = uneven_time(115e-9, 6e-12)
    points = []
    for power in (-45.0, -40.0):
        emf = fit.emf_amplitude(power) * (np.sin(2 * math.pi * tones[0] * time)
                                          + np.sin(2 * math.pi * tones[1] * time))
        output = 0.5 * (gain * emf + cubic * emf ** 3)
        points.append(fit.two_tone_levels(time, output, emf, tones, 10e-9, 110e-9))
    intercept, slope_one, slope_three = fit.intercept_point(*zip(*points))
    # the output is half the EMF gain, so the output intercept drops by 6 dB, the input one not
    assert points[0][0] == pytest.approx(-45.0, abs=1e-3)
    assert intercept == pytest.approx(iip3_dbm, abs=0.15)
    assert slope_three == pytest.approx(3.0, abs=0.02)


# bench helpers

def test_ip_values_come_from_the_ip_netlist(tmp_path):
    print("coils and wiring read from design/lna.spice, then from a copy without Le")
    values = bench.ip_values(ROOT / "design" / "lna.spice")
    assert set(values) == set(bench.IP_VALUES)
    text = (ROOT / "design" / "lna.spice").read_text()
    damaged = tmp_path / "lna.spice"
    damaged.write_text("\n".join(line for line in text.splitlines()
                                 if not line.lower().startswith("xle ")))
    with pytest.raises(bench.BenchError, match="coil_le"):
        bench.ip_values(damaged)


def test_block_benches_carry_every_ip_value():
    print("block benches use each value read from the IP level, Q1's emitter wiring included")
    text = (bench.DECKS / "blocks.spice").read_text()
    used = set(re.findall(r"\{(\w+)\}", text))
    assert used == set(bench.IP_VALUES)

    # find every coil and series wire of the IP level in the block benches
    instances = {line.split()[0].lower() for line in text.splitlines() if line.strip()}
    for line in bench.IP_NETLIST.read_text().splitlines():
        words = line.lower().split()
        if words and words[0].startswith("x") and {"rparasitic", "lna_coil"} & set(words):
            assert words[0] in instances, words[0]


def test_staircase_windows_hold_whole_cycles():
    print("staircase windows of 6 cycles after 2 ns each")
    envelope, windows, stop = bench.staircase((0.01, 0.02, 0.04), 2e-9, 6)
    assert envelope.startswith("pwl(time, ")
    values = [float(word) for word in envelope[len("pwl(time, "):-1].split(",")]
    assert values[-1] == values[-3] == 0.04
    assert len(windows) == 3
    for start, end in windows:
        assert (end - start) * fit.F_CENTER == pytest.approx(6.0, abs=1e-9)
    assert stop > windows[-1][1]


def test_every_transient_is_bounded_in_time_points(tmp_path):
    print("stop after 10 times the points of the maximum step")
    fields = dict(header="h", netlist="n", coil="c", values="v", blocks="b", envelope="0",
                  levels="10 mV", step="15e-12", stop="3.0e-09")
    bench.write_deck(tmp_path, "stage2_tran.sp", "stage2_tran.sp", **fields)
    lines = (tmp_path / "stage2_tran.sp").read_text().splitlines()
    bound = lines.index("stop after 2000")
    assert lines[bound + 1].startswith("tran ")
