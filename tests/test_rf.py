"""Tests of the rf bench figures"""

import math

import numpy as np
import pytest
import skrf

K_BOLTZMANN = 1.380649e-23
S_NAMES = ["frequency"] + ["S_1_1"] * 2 + ["S_2_1"] * 2 + ["S_1_2"] * 2 + ["S_2_2"] * 2


def matrix(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def sp_rows(freq, matrices):
    rows = []
    for f, s in zip(freq, matrices):
        row = [f]
        for value in (s[0, 0], s[1, 0], s[0, 1], s[1, 1]):
            row += [value.real, value.imag]
        rows.append(row)
    return rows


# hand-worked two-ports
ATTENUATOR = matrix(0, 0.5, 0.5, 0)              # K 2.125, mu 4
UNILATERAL = matrix(0.5, 3, 0, 0.25)             # K infinite, mu 1/|S22| = 4
COMPLEX = matrix(0.5j, 2, 0.1, 0.3)              # K 1.80625, mu 1.680780
UNSTABLE = matrix(0.8, 2, 0.2, 0.8)              # K -0.278, mu 0.357143
K_COMPLEX, MU_COMPLEX = 0.7225 / 0.4, 0.75 / (math.sqrt(0.060625) + 0.2)
K_UNSTABLE, MU_UNSTABLE = -0.2224 / 0.8, 0.36 / 1.008


def swap_ports(s):
    return s[::-1, ::-1].copy()


def test_k_mu_attenuator(rf):
    print("K and mu of a matched 6 dB attenuator")
    assert rf.rollett_k(ATTENUATOR) == pytest.approx(2.125, rel=1e-9)
    assert rf.mu_load(ATTENUATOR) == pytest.approx(4.0, rel=1e-9)


def test_k_mu_unilateral(rf):
    print("K and mu of a unilateral amplifier")
    assert rf.rollett_k(UNILATERAL) > 1e6
    assert rf.mu_load(UNILATERAL) == pytest.approx(4.0, rel=1e-9)

    # mu from the wrong port would be 1/|S11| = 2
    assert rf.mu_load(swap_ports(UNILATERAL)) == pytest.approx(2.0, rel=1e-9)


def test_k_mu_complex(rf):
    print("K and mu of a two-port with complex S11")
    assert rf.rollett_k(COMPLEX) == pytest.approx(K_COMPLEX, rel=1e-9)
    assert rf.mu_load(COMPLEX) == pytest.approx(MU_COMPLEX, rel=1e-9)

    # K is symmetric in the ports, mu is not (source side would read 1.381)
    assert rf.rollett_k(swap_ports(COMPLEX)) == pytest.approx(K_COMPLEX, rel=1e-9)
    assert rf.mu_load(swap_ports(COMPLEX)) == pytest.approx(0.91 / (math.sqrt(0.210625) + 0.2))
    assert abs(rf.mu_load(swap_ports(COMPLEX)) - MU_COMPLEX) > 0.2

    # a missing conjugate on S11 would read 1.275
    assert abs(rf.mu_load(COMPLEX) - 0.75 / (math.sqrt(0.150625) + 0.2)) > 0.2


def test_k_mu_unstable(rf):
    print("K and mu of a potentially unstable two-port")
    assert rf.rollett_k(UNSTABLE) == pytest.approx(K_UNSTABLE, rel=1e-9)
    assert rf.mu_load(UNSTABLE) == pytest.approx(MU_UNSTABLE, rel=1e-9)


def test_stability_min_takes_least_in_range(rf):
    print("least K and mu over 0.1 to 20 GHz")
    freq = np.array([0.1e9, 1e9, 5e9, 20e9, 25e9])
    s = np.array([ATTENUATOR, COMPLEX, ATTENUATOR, ATTENUATOR, UNSTABLE])
    k_min, mu_min = rf.stability_min(freq, s)
    assert k_min == pytest.approx(K_COMPLEX)
    assert mu_min == pytest.approx(MU_COMPLEX)

    # a sweep short of 20 GHz fails
    with pytest.raises(rf.InputError, match="covers"):
        rf.stability_min(freq[:3], s[:3])


def test_stability_range_reaches_20_ghz(rf):
    print("sweep ending at 20 GHz, and one ending a decade step short")
    s = np.array([ATTENUATOR] * 3)
    rf.stability_min(np.array([0.1e9, 1e9, 20e9]), s)
    with pytest.raises(rf.InputError, match="covers"):
        rf.stability_min(np.array([0.1e9, 1e9, 10 ** 10.3]), s)

    # a point below 0.1 GHz is not judged
    low = matrix(0.9, 5, 0.5, 0.9)
    k_min, mu_min = rf.stability_min(np.array([0.09e9, 1e9, 20e9]), np.array([low, ATTENUATOR, ATTENUATOR]))
    assert k_min > 1 and mu_min > 1


def test_s21_db_at_center(rf):
    print("S21 at 2.44 GHz")
    freq = np.array([2.4395e9, 2.44e9, 2.4405e9])
    s = np.array([matrix(0, 3, 0, 0), matrix(0.1, 10j, 0.5, 0.2), matrix(0, 3, 0, 0)])
    assert rf.s21_db(freq, s) == pytest.approx(20.0, abs=1e-9)

    # S12 in place of S21 reads -6 dB
    assert rf.s21_db(freq, s.transpose(0, 2, 1)) == pytest.approx(-6.0206, abs=1e-4)

    with pytest.raises(rf.InputError, match="no point at 2.44 GHz"):
        rf.s21_db(freq[[0, 2]], s[[0, 2]])


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_s11_in_band(rf, order):
    print(f"worst S11 in band, {order}")
    band = np.array([2.400e9, 2.420e9, 2.440e9, 2.460e9, 2.4835e9])
    magnitudes = np.array([0.3, 0.1, 0.2, 0.15, 0.12])
    if order == "worst last":
        magnitudes = magnitudes[::-1]

    # add worse points just outside the band
    freq = np.concatenate([[2.399e9], band, [2.4845e9]])
    magnitudes = np.concatenate([[0.9], magnitudes, [0.8]])
    s = np.array([matrix(m * 1j, 1, 0, 0) for m in magnitudes])
    assert rf.worst_s11_db(freq, s) == pytest.approx(20 * math.log10(0.3), abs=1e-9)


def test_worst_s11_needs_whole_band(rf):
    freq = np.array([2.400e9, 2.440e9, 2.480e9])
    s = np.array([matrix(0.1, 1, 0, 0)] * 3)
    with pytest.raises(rf.InputError, match="covers"):
        rf.worst_s11_db(freq, s)


def test_read_sweep_column_order(rf, write_wrdata, tmp_path):
    print("read_sweep maps columns to S11 S21 S12 S22")
    path = tmp_path / "sp.txt"
    write_wrdata(path, S_NAMES, [[1e9, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]])
    freq, s = rf.read_sweep(path)
    assert freq[0] == 1e9
    assert s[0, 0, 0] == pytest.approx(0.1 + 0.2j)
    assert s[0, 1, 0] == pytest.approx(0.3 + 0.4j)
    assert s[0, 0, 1] == pytest.approx(0.5 + 0.6j)
    assert s[0, 1, 1] == pytest.approx(0.7 + 0.8j)


def test_merge_sweeps(rf):
    wide = (np.array([1e9, 2.44e9, 5e9]), np.array([ATTENUATOR, ATTENUATOR, ATTENUATOR]))
    band = (np.array([2.4e9, 2.44e9]), np.array([COMPLEX, COMPLEX]))
    freq, s = rf.merge_sweeps(wide, band)
    assert list(freq) == [1e9, 2.4e9, 2.44e9, 5e9]
    assert s[2, 0, 0] == COMPLEX[0, 0]


def test_noise_figure_known_answers(rf):
    print("NF from output noise and gain")
    source = 4 * K_BOLTZMANN * 290 * 50
    assert rf.noise_figure_db(0.0, 0.5) == 0.0
    assert rf.noise_figure_db(math.sqrt(source * 25), 3 + 4j) == pytest.approx(3.0103, abs=1e-4)
    assert rf.noise_figure_db(math.sqrt(source * 9 * 4), 2) == pytest.approx(10.0, abs=1e-9)


# build a synthetic run folder
WIDE = [0.1e9, 1e9, 2.3e9, 2.6e9, 5e9, 20e9]
BAND = [2.400e9, 2.420e9, 2.440e9, 2.460e9, 2.4835e9]
EXPECTED = {
    "hg_s21_db": 20.0,
    "lg_s21_db": 20 * math.log10(0.25),
    "step_db": 20.0 - 20 * math.log10(0.25),
    "hg_s11_db": 20 * math.log10(0.2),
    "lg_s11_db": 20 * math.log10(0.15),
    "hg_nf_db": 10 * math.log10(2),
    "lg_nf_db": 10.0,
    "hg_k_min": K_COMPLEX,
    "hg_mu_min": MU_COMPLEX,
    "lg_k_min": 2.125,
    "lg_mu_min": 4.0,
    "both_k_min": K_UNSTABLE,
    "both_mu_min": MU_UNSTABLE,
}


def synthetic_sweeps(mode):
    """Wide and band S matrices for one mode, built so that one point decides each figure."""
    if mode == "lg":
        base = matrix(0.1, 0.2, 0.01, 0.2)
        wide = [ATTENUATOR, base, matrix(0.5, 0.25, 0.01, 0.2), matrix(0.5, 0.25, 0.01, 0.2),
                base, base]
        band = [base, base, matrix(0.1, -0.25, 0.01, 0.2), base, matrix(0.15j, 0.2, 0.01, 0.2)]
        return wide, band

    base = matrix(0.1, 8j, 0.01, 0.2)
    wide = [matrix(0.3, 1, 0.001, 0.3), matrix(0.1, 3, 0.01, 0.2),
            matrix(0.5, 5j, 0.001, 0.2), matrix(0.5, 5j, 0.001, 0.2),
            COMPLEX if mode == "hg" else base, matrix(0.5, 0.1, 0.05, 0.5)]
    band = [base, base, matrix(0.1, 10j, 0.01, 0.2), matrix(-0.2j, 8j, 0.01, 0.2), base]
    if mode == "both":
        band[1] = UNSTABLE
    return wide, band


def noise_rows(nf_db, gain):
    """Output noise density that gives nf_db with this gain, referred to 290 K and 50 ohm."""
    density = math.sqrt((10 ** (nf_db / 10) - 1) * 4 * K_BOLTZMANN * 290 * 50 * abs(gain) ** 2)
    return [[2.44e9, density]], [[2.44e9, gain.real, gain.imag]]


@pytest.fixture
def run_folder(tmp_path, write_wrdata):
    for mode in ("hg", "lg", "both"):
        wide, band = synthetic_sweeps(mode)
        write_wrdata(tmp_path / f"sp_{mode}_wide.txt", S_NAMES, sp_rows(WIDE, wide))
        write_wrdata(tmp_path / f"sp_{mode}_band.txt", S_NAMES, sp_rows(BAND, band))
    for mode, nf_db, gain in (("hg", 10 * math.log10(2), 3 + 4j), ("lg", 10.0, -0.6 + 0.8j)):
        noise, gain_rows = noise_rows(nf_db, gain)
        write_wrdata(tmp_path / f"noise_{mode}.txt", ["frequency", "onoise_spectrum"], noise)
        write_wrdata(tmp_path / f"gain_{mode}.txt", ["frequency", "v(out)", "v(out)"], gain_rows)
    return tmp_path


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stray line on stdout: {line!r}"
        figures[name] = float(value)
    return figures


def test_full_run(run_folder, run_rf):
    result = run_rf(run_folder)
    print(result.stderr, end="")
    assert result.returncode == 0
    assert result.stderr.strip(), "no progress on stderr"

    # compare every figure
    figures = parse_figures(result.stdout)
    assert list(figures) == list(EXPECTED)
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-5), name

    # read back the Touchstone files
    for mode in ("hg", "lg", "both"):
        network = skrf.Network(str(run_folder / f"lna_{mode}.s2p"))
        assert np.all(network.z0 == 50)
        wide, band = synthetic_sweeps(mode)
        order = np.argsort(WIDE + BAND)
        assert network.f == pytest.approx(np.array(WIDE + BAND)[order], rel=1e-8)
        assert network.s == pytest.approx(np.array(wide + band)[order], abs=1e-7)


def test_no_folder_fails(run_rf, tmp_path):
    result = run_rf(tmp_path / "absent")
    assert result.returncode != 0
    assert "no such folder" in result.stderr
    assert result.stdout == ""


def drop_line(index):
    def edit(lines):
        del lines[index]
    return edit


def replace_field(row, column, text):
    def edit(lines):
        fields = lines[row].split()
        fields[column] = text
        lines[row] = " ".join(fields)
    return edit


def swap_lines(first, second):
    def edit(lines):
        lines[first], lines[second] = lines[second], lines[first]
    return edit


def drop_field(row):
    def edit(lines):
        lines[row] = " ".join(lines[row].split()[:-1])
    return edit


def clear(lines):
    lines.clear()


GARBLES = {
    "missing band sweep": ("sp_lg_band.txt", None, "missing"),
    "missing noise": ("noise_hg.txt", None, "missing"),
    "empty gain": ("gain_lg.txt", clear, "empty"),
    "header only": ("noise_lg.txt", drop_line(1), "no data rows"),
    "no header": ("sp_both_wide.txt", drop_line(0), "header"),
    "short row": ("sp_hg_wide.txt", drop_field(3), "columns"),
    "non-number": ("sp_both_band.txt", replace_field(2, 4, "abc"), "non-number"),
    "NaN noise": ("noise_lg.txt", replace_field(1, 1, "nan"), "NaN"),
    "no 2.44 GHz in band": ("sp_hg_band.txt", drop_line(3), "no point at 2.44 GHz"),
    "no 2.44 GHz in noise": ("noise_hg.txt", replace_field(1, 0, "2.45e9"), "no point at 2.44"),
    "band too short": ("sp_lg_band.txt", drop_line(5), "covers"),
    "band starts late": ("sp_both_band.txt", drop_line(1), "covers"),
    "wide too short": ("sp_both_wide.txt", drop_line(6), "covers"),
    "wide a step short of 20 GHz": ("sp_lg_wide.txt", replace_field(6, 0, "1.995262e+10"), "covers"),
    "out of order": ("sp_hg_wide.txt", swap_lines(2, 3), "order"),
}


@pytest.mark.parametrize("case", list(GARBLES))
def test_bad_input_fails(run_folder, run_rf, case):
    name, edit, message = GARBLES[case]
    mode = name.split("_")[1].split(".")[0]
    path = run_folder / name
    if edit is None:
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        edit(lines)
        path.write_text("\n".join(lines) + "\n" if lines else "")

    print(f"{case}: {name}")
    result = run_rf(run_folder)
    assert result.returncode != 0
    failures = [line for line in result.stderr.splitlines() if f"{mode}: FAILED" in line]
    assert len(failures) == 1, result.stderr
    assert name in failures[0] and message in failures[0], failures[0]

    # check the other modes still report
    figures = parse_figures(result.stdout)
    assert not any(key.startswith(f"{mode}_") for key in figures)
    assert not (run_folder / f"lna_{mode}.s2p").exists()
    for other in {"hg", "lg", "both"} - {mode}:
        assert f"{other}_k_min" in figures
    assert ("step_db" in figures) == (mode == "both")


def test_ngspice_files(ngspice, run_rf, tmp_path):
    """Series 50 ohm (hg), series 150 ohm (lg) and shunt 25 ohm (both) at 27 C."""
    ngspice("rf_passive.sp", tmp_path)
    result = run_rf(tmp_path)
    print(result.stderr, end="")
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert list(figures) == list(EXPECTED)

    # compare with hand values
    t_ratio = 300.15 / 290
    expected = {
        "hg_s21_db": 20 * math.log10(2 / 3),
        "lg_s21_db": 20 * math.log10(0.4),
        "step_db": 20 * math.log10(2 / 3 / 0.4),
        "hg_s11_db": 20 * math.log10(1 / 3),
        "lg_s11_db": 20 * math.log10(0.6),
        "hg_nf_db": 10 * math.log10(1 + t_ratio),
        "lg_nf_db": 10 * math.log10(1 + 3 * t_ratio),
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=2e-4), name

    # a single resistor sits exactly on the stability boundary
    for name in ("hg_k_min", "hg_mu_min", "lg_k_min", "lg_mu_min", "both_k_min", "both_mu_min"):
        assert figures[name] == pytest.approx(1.0, abs=1e-3), name

    network = skrf.Network(str(tmp_path / "lna_lg.s2p"))
    assert len(network.f) == 94 + 168
    assert network.f[0] == pytest.approx(94.6302518e6) and network.f[-1] == pytest.approx(20e9)
