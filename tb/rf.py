"""RF bench figures"""

import os
import sys
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0
Z_REFERENCE = 50.0

F_CENTER = 2.44e9
BAND = (2.400e9, 2.4835e9)
STABILITY_RANGE = (0.1e9, 20e9)

# Frequencies are matched within this fraction, well inside the 0.5 MHz band step.
F_TOLERANCE = 1e-6

MODES = ("hg", "lg", "both")
NOISE_MODES = ("hg", "lg")
FIGURE_ORDER = (
    "hg_s21_db", "lg_s21_db", "step_db",
    "hg_s11_db", "lg_s11_db",
    "hg_nf_db", "lg_nf_db",
    "hg_k_min", "hg_mu_min", "lg_k_min", "lg_mu_min",
    "both_k_min", "both_mu_min",
)


class InputError(Exception):
    pass


def log(message):
    print(f"rf: {message}", file=sys.stderr, flush=True)


# read ngspice wrdata files

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path.name}: file is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path.name}: file is empty")

    # check the header
    header = lines[0]
    if header[0] != "frequency" or len(header) != columns:
        raise InputError(
            f"{path.name}: header should name frequency and {columns - 1} data columns,"
            f" found {' '.join(header)!r}")
    if len(lines) < 2:
        raise InputError(f"{path.name}: no data rows")

    # parse the rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != columns:
            raise InputError(
                f"{path.name}: line {number} has {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError(f"{path.name}: line {number} holds a non-number") from None
    table = np.array(rows)

    # check values and order
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path.name}: NaN or infinite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise InputError(f"{path.name}: frequencies are not in increasing order")
    return table


def read_sweep(path):
    """Frequency and S matrices (n, 2, 2) from S11 S21 S12 S22 columns."""
    table = read_table(path, 9)
    values = table[:, 1::2] + 1j * table[:, 2::2]
    s = np.empty((len(table), 2, 2), dtype=complex)
    s[:, 0, 0] = values[:, 0]
    s[:, 1, 0] = values[:, 1]
    s[:, 0, 1] = values[:, 2]
    s[:, 1, 1] = values[:, 3]
    return table[:, 0], s


def read_noise(path):
    table = read_table(path, 2)
    return table[:, 0], table[:, 1]


def read_gain(path):
    table = read_table(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# match frequencies

def index_at(freq, target, name="sweep"):
    hits = np.flatnonzero(np.abs(freq - target) <= F_TOLERANCE * target)
    if len(hits) != 1:
        raise InputError(f"{name}: no point at {target / 1e9:g} GHz")
    return hits[0]


def in_range(freq, low, high, name="sweep", slack=1 + F_TOLERANCE):
    """Mask of the points in [low, high], after checking that the sweep spans it."""
    if freq[0] > low * slack or freq[-1] < high / slack:
        raise InputError(
            f"{name}: covers {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz,"
            f" not {low / 1e9:g} to {high / 1e9:g} GHz")
    return (freq >= low * (1 - F_TOLERANCE)) & (freq <= high * (1 + F_TOLERANCE))


def merge_sweeps(wide, band):
    """Both sweeps in one, sorted by frequency, each frequency once."""
    freq = np.concatenate([band[0], wide[0]])
    s = np.concatenate([band[1], wide[1]])
    order = np.argsort(freq, kind="stable")
    freq, s = freq[order], s[order]
    keep = np.ones(len(freq), dtype=bool)
    keep[1:] = np.diff(freq) > F_TOLERANCE * freq[1:]
    return freq[keep], s[keep]


# compute figures

def db20(x):
    return 20 * np.log10(np.abs(x))


def s21_db(freq, s, f0=F_CENTER, name="sweep"):
    return float(db20(s[index_at(freq, f0, name), 1, 0]))


def worst_s11_db(freq, s, band=BAND, name="sweep"):
    mask = in_range(freq, *band, name)
    return float(np.max(db20(s[mask, 0, 0])))


def rollett_k(s):
    s11, s21, s12, s22 = s[..., 0, 0], s[..., 1, 0], s[..., 0, 1], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    loop = 2 * abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(loop > 0, numerator / loop, np.inf)


def mu_load(s):
    """Edwards-Sinsky mu, the distance from the centre to the nearest unstable load."""
    s11, s21, s12, s22 = s[..., 0, 0], s[..., 1, 0], s[..., 0, 1], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = abs(s22 - delta * np.conj(s11)) + abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(denominator > 0, (1 - abs(s11) ** 2) / denominator, np.inf)


def stability_min(freq, s, span=STABILITY_RANGE, name="sweep"):
    mask = in_range(freq, *span, name)
    return float(np.min(rollett_k(s[mask]))), float(np.min(mu_load(s[mask])))


def noise_figure_db(noise_density, gain, rs=Z_REFERENCE, t0=T_REFERENCE):
    """NF from the output noise in V/sqrt(Hz) and the gain from the source EMF."""
    source = 4 * BOLTZMANN * t0 * rs * np.abs(gain) ** 2
    return float(10 * np.log10(1 + noise_density ** 2 / source))


# process one mode

def write_touchstone(folder, mode, freq, s):
    network = skrf.Network(
        frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=Z_REFERENCE,
        name=f"lna_{mode}")
    network.write_touchstone(filename=f"lna_{mode}", dir=str(folder), skrf_comment=False)
    log(f"wrote lna_{mode}.s2p ({len(freq)} points)")


def mode_nf_db(folder, mode):
    folder = Path(folder)
    noise_name, gain_name = f"noise_{mode}.txt", f"gain_{mode}.txt"
    noise_freq, density = read_noise(folder / noise_name)
    gain_freq, gain = read_gain(folder / gain_name)
    i = index_at(noise_freq, F_CENTER, noise_name)
    j = index_at(gain_freq, F_CENTER, gain_name)
    if density[i] < 0:
        raise InputError(f"{noise_name}: negative noise density")
    if gain[j] == 0:
        raise InputError(f"{gain_name}: zero gain at {F_CENTER / 1e9:g} GHz")
    return noise_figure_db(density[i], gain[j])


def mode_figures(folder, mode):
    """Figures of one mode. Its Touchstone file is written only when all of them are sound."""
    folder = Path(folder)
    wide_name, band_name = f"sp_{mode}_wide.txt", f"sp_{mode}_band.txt"
    log(f"{mode}: reading {wide_name} and {band_name}")
    wide = read_sweep(folder / wide_name)
    band = read_sweep(folder / band_name)
    freq, s = merge_sweeps(wide, band)

    # check the band sweep
    in_range(band[0], *BAND, band_name)
    index_at(band[0], F_CENTER, band_name)

    # find least K and mu
    in_range(wide[0], *STABILITY_RANGE, wide_name)
    k_min, mu_min = stability_min(freq, s)
    figures = {f"{mode}_k_min": k_min, f"{mode}_mu_min": mu_min}

    # add gain, match and noise
    if mode in NOISE_MODES:
        figures[f"{mode}_s21_db"] = s21_db(*band, name=band_name)
        figures[f"{mode}_s11_db"] = worst_s11_db(*band, name=band_name)
        log(f"{mode}: reading noise_{mode}.txt and gain_{mode}.txt")
        figures[f"{mode}_nf_db"] = mode_nf_db(folder, mode)

    for name, value in figures.items():
        if not np.isfinite(value):
            raise InputError(f"{mode}: {name} is {value}")
    write_touchstone(folder, mode, freq, s)
    return figures


def run(folder):
    folder = Path(folder)
    figures = {}
    failed = []
    for mode in MODES:
        try:
            figures.update(mode_figures(folder, mode))
        except InputError as error:
            log(f"{mode}: FAILED, {error}")
            failed.append(mode)

    if "hg_s21_db" in figures and "lg_s21_db" in figures:
        figures["step_db"] = figures["hg_s21_db"] - figures["lg_s21_db"]

    for name in FIGURE_ORDER:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    return failed


def main(argv):
    if len(argv) > 1:
        folder = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        log("no run folder: set SIGNOFF_DIR or give the folder as an argument")
        return 2
    if not Path(folder).is_dir():
        log(f"{folder}: no such folder")
        return 2

    log(f"reading {folder}")
    failed = run(folder)
    if failed:
        log(f"failed modes: {' '.join(failed)}")
        return 1
    log("done")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
