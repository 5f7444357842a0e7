"""Model fit of dit_twogain_lna"""

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

F_CENTER = 2.44e9
OMEGA_CENTER = 2 * math.pi * F_CENTER
SOURCE_RESISTANCE = 50.0
LOAD_RESISTANCE = 50.0

# A network fit must stay within this fraction of the largest value it fits over the band.
# The gains are then set at 2.44 GHz itself, where the fit holds far closer.
NETWORK_TOLERANCE = 0.1

# A stage's limit is fitted only where the sweep ends at least this far into compression,
# and its model must then follow the measured gain within the rms below.
MIN_COMPRESSION_DB = 0.3
MAX_COMPRESSION_RMS_DB = 0.5

# Stage 2 is fitted over the levels compressed by at most this much. Deeper in, the transistor
# compresses more slowly than a tanh, and fitting there would understate its third-order term.
STAGE2_FIT_COMPRESSION_DB = 2.0

# A stage's current limit must lie within these multiples of its bias current.
LIMIT_TO_BIAS = (0.2, 20.0)

# The first two levels of a compression sweep must agree this closely.
SMALL_SIGNAL_DB = 0.05

# Intercepts are taken only where the tones follow their small-signal slopes.
FUNDAMENTAL_SLOPE = (0.9, 1.1)
INTERMOD_SLOPE = (2.2, 3.8)

# Each frequency must land on a data row within this many hertz.
FREQUENCY_MATCH_HZ = 1.0


class FitError(Exception):
    pass


# read ngspice output

def read_wrdata(path, names):
    """Named columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector is written as two columns under the same name and comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name}: file is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path.name}: file is empty")

    # group the header into vectors
    header = lines[0]
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        columns[name] = (index, width)
        index += width
    missing = [name for name in names if name not in columns]
    if missing:
        raise FitError(f"{path.name}: no column {', '.join(missing)}")
    if len(lines) < 2:
        raise FitError(f"{path.name}: no data rows")

    # parse the rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise FitError(
                f"{path.name}: line {number} has {len(fields)} columns, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path.name}: line {number} holds a non-number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path.name}: NaN or infinite value")

    vectors = {}
    for name in names:
        start, width = columns[name]
        vectors[name] = table[:, start] if width == 1 else table[:, start] + 1j * table[:, start + 1]
    return vectors


def at_center(frequency, values):
    """Value at 2.44 GHz, which must be a row of the sweep."""
    matches = np.flatnonzero(np.abs(np.asarray(frequency) - F_CENTER) < FREQUENCY_MATCH_HZ)
    if len(matches) != 1:
        raise FitError("the sweep has no row at 2.44 GHz")
    return values[matches[0]]


# networks

def series_rlc_impedance(frequency, resistance, inductance, capacitance):
    omega = 2 * math.pi * np.asarray(frequency)
    return resistance + 1j * (omega * inductance - 1 / (omega * capacitance))


def tank_admittance(frequency, conductance, inductance, coil_resistance, capacitance):
    """Parallel conductance and capacitance across a coil with its series loss."""
    omega = 2 * math.pi * np.asarray(frequency)
    return conductance + 1j * omega * capacitance + 1 / (coil_resistance + 1j * omega * inductance)


def shunt_rc_admittance(frequency, conductance, capacitance):
    return conductance + 1j * 2 * math.pi * np.asarray(frequency) * capacitance


def check_fit(what, data, fitted):
    error = np.max(np.abs(fitted - data)) / np.max(np.abs(data))
    if not error <= NETWORK_TOLERANCE:
        raise FitError(f"{what} fit is off by {100 * error:.1f} % of the data")


def reactance_terms(frequency, reactance):
    """Least-squares a and b of X = a w/w0 - b w0/w, with w0 at 2.44 GHz."""
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 3 or np.ptp(frequency) <= 0:
        raise FitError("a network fit needs at least three frequencies")
    ratio = frequency / F_CENTER
    basis = np.column_stack([ratio, -1 / ratio])
    (upper, lower), *_ = np.linalg.lstsq(basis, reactance, rcond=None)
    return upper, lower


def fit_series_rlc(frequency, impedance):
    """Resistance, inductance and capacitance of a series RLC over the band."""
    impedance = np.asarray(impedance, dtype=complex)
    inductive, capacitive = reactance_terms(frequency, impedance.imag)
    resistance = float(np.mean(impedance.real))
    if resistance <= 0 or inductive <= 0 or capacitive <= 0:
        raise FitError(
            f"series RLC is not physical: R {resistance:.3g} ohm, X_L {inductive:.3g} ohm,"
            f" X_C {capacitive:.3g} ohm at 2.44 GHz")
    inductance = inductive / OMEGA_CENTER
    capacitance = 1 / (capacitive * OMEGA_CENTER)
    check_fit("series RLC", impedance,
              series_rlc_impedance(frequency, resistance, inductance, capacitance))
    return resistance, inductance, capacitance


def fit_tank(frequency, admittance):
    """Conductance, inductance, coil resistance and capacitance of a tank over the band."""
    admittance = np.asarray(admittance, dtype=complex)
    frequency = np.asarray(frequency, dtype=float)
    capacitive, inductive = reactance_terms(frequency, admittance.imag)

    # start from the high-Q form, where the coil loss adds r / (w L)^2 to the conductance
    basis = np.column_stack([np.ones_like(frequency), (F_CENTER / frequency) ** 2])
    (conductance, coil_term), *_ = np.linalg.lstsq(basis, admittance.real, rcond=None)
    if conductance <= 0 or coil_term <= 0 or inductive <= 0 or capacitive <= 0:
        raise FitError(
            f"tank is not physical: G {conductance:.3g} S, coil loss {coil_term:.3g} S,"
            f" B_C {capacitive:.3g} S, B_L {inductive:.3g} S at 2.44 GHz")
    inductance = 1 / (inductive * OMEGA_CENTER)
    start = np.array([conductance, inductance, coil_term / inductive ** 2, capacitive / OMEGA_CENTER])

    # refine all four together, each as a positive multiple of its start
    scale = np.max(np.abs(admittance))

    def residual(factors):
        error = (tank_admittance(frequency, *(factors * start)) - admittance) / scale
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.ones(4), bounds=(1e-3, 1e3))
    if not result.success:
        raise FitError(f"tank fit did not converge: {result.message}")
    if np.any(result.x < 2e-3) or np.any(result.x > 500):
        raise FitError("tank fit ran to a bound")
    fitted = result.x * start
    check_fit("tank", admittance, tank_admittance(frequency, *fitted))
    return tuple(float(value) for value in fitted)


def fit_shunt_rc(frequency, admittance):
    """Conductance and capacitance of a shunt RC over the band."""
    admittance = np.asarray(admittance, dtype=complex)
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    if len(omega) < 3:
        raise FitError("a network fit needs at least three frequencies")
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.dot(omega, admittance.imag) / np.dot(omega, omega))
    if conductance <= 0 or capacitance < 0:
        raise FitError(
            f"shunt RC is not physical: G {conductance:.3g} S, C {capacitance:.3g} F")
    check_fit("shunt RC", admittance, shunt_rc_admittance(frequency, conductance, capacitance))
    return conductance, capacitance


# stage gains at 2.44 GHz

def stage1_transconductance(transimpedance, input_capacitance, tank_impedance):
    """gm from the voltage on the input capacitance, given v_tank / i_in and the tank."""
    # v_tank / i_in = gm Z_tank / (j w C_in)
    gm = abs(transimpedance) * OMEGA_CENTER * input_capacitance / abs(tank_impedance)
    if not gm > 0:
        raise FitError("stage 1 has no gain")
    return gm


def stage2_transconductance(voltage_gain, output_admittance):
    """gm from v_out / v_tank into the 50 ohm load and the stage's own output admittance."""
    gm = abs(voltage_gain) * abs(output_admittance + 1 / LOAD_RESISTANCE)
    if not gm > 0:
        raise FitError("stage 2 has no gain")
    return gm


def open_circuit_gain(voltage_gain, output_admittance):
    """Open-circuit voltage ratio of a path from its gain into the 50 ohm load."""
    ratio = abs(voltage_gain) * abs(output_admittance + 1 / LOAD_RESISTANCE) / abs(output_admittance)
    if not 0 < ratio <= 1:
        raise FitError(f"the attenuator path has an open-circuit gain of {ratio:.3g}")
    return ratio


# compression

THETA = np.linspace(0, 2 * math.pi, 512, endpoint=False)


def stage_current(control, transconductance, cubic, limit):
    """Signal current of a stage, i = I tanh((gm v + g3 v^3 / sqrt(1 + (g3 v^2 / gm)^2)) / I).

    The third-order term levels off at gm v, so the current is monotonic and bounded and its
    drive stays below 2 gm v, however far a sweep runs past the fitted levels.
    """
    expansion = cubic * control ** 3 / np.sqrt(1 + (cubic * control ** 2 / transconductance) ** 2)
    return limit * np.tanh((transconductance * control + expansion) / limit)


def stage_gain_db(amplitude, transconductance, cubic, limit):
    """Fundamental of the stage current against gm times the tone amplitude, in dB."""
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    current = stage_current(amplitude[:, None] * np.cos(THETA), transconductance, cubic, limit)
    fundamental = 2 * np.mean(current * np.cos(THETA), axis=1)
    return 20 * np.log10(fundamental / (transconductance * amplitude))


def fit_stage_nonlinearity(control_amplitude, gain_db, transconductance):
    """Limit I and third-order term g3 of a stage from a one-tone sweep.

    gain_db is the measured gain at each control amplitude. Only its change from the first,
    smallest level is fitted. g3 is kept at or above zero, so the current stays monotonic,
    and a stage that only compresses is left to the tanh.
    """
    control = np.asarray(control_amplitude, dtype=float)
    measured = np.asarray(gain_db, dtype=float) - gain_db[0]
    if len(control) < 4 or len(measured) != len(control):
        raise FitError("a compression fit needs at least four levels")
    if np.any(control <= 0) or np.any(np.diff(control) <= 0):
        raise FitError("sweep levels must rise from a positive amplitude")
    if not np.all(np.isfinite(measured)):
        raise FitError("compression sweep holds a NaN")
    if measured[-1] > -MIN_COMPRESSION_DB:
        raise FitError(
            f"the sweep ends {measured[-1]:+.2f} dB from its small-signal gain,"
            " too little compression to fit a limit")

    # unknowns: log of the limit, and g3 as a share of gm over the top amplitude squared
    top = control[-1]
    start = math.log(transconductance * top)
    span = math.log(1000.0)

    def residual(unknowns):
        limit = math.exp(unknowns[0])
        cubic = unknowns[1] * transconductance / top ** 2
        model = stage_gain_db(control, transconductance, cubic, limit)
        return model - model[0] - measured

    result = least_squares(residual, [start, 0.05], bounds=([start - span, 0.0], [start + span, 10.0]))
    if not result.success:
        raise FitError(f"compression fit did not converge: {result.message}")
    if abs(result.x[0] - start) > 0.99 * span or result.x[1] > 9.9:
        raise FitError("compression fit ran to its bound")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if rms > MAX_COMPRESSION_RMS_DB:
        raise FitError(f"the stage model misses the measured compression by {rms:.2f} dB rms")
    return math.exp(result.x[0]), result.x[1] * transconductance / top ** 2, rms


def check_limit(name, limit, bias_current):
    low, high = LIMIT_TO_BIAS
    if not low * bias_current <= limit <= high * bias_current:
        raise FitError(
            f"{name} current limit {1e3 * limit:.3g} mA is not physical for a bias"
            f" of {1e3 * bias_current:.3g} mA")


# tones

def tone_phasors(time, signal, frequencies, start, stop, points_per_period=64):
    """Complex amplitude of each tone over [start, stop), which must hold whole cycles of each."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 4:
        raise FitError("transient record is too short")
    if not np.all(np.isfinite(signal)):
        raise FitError("transient record holds a NaN")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise FitError(f"window {start:.4g} to {stop:.4g} s is outside the record")

    # drop repeated time points, which ngspice writes at breakpoints
    keep = np.concatenate([[True], np.diff(time) > 0])
    time, signal = time[keep], signal[keep]
    if np.any(np.diff(time) <= 0):
        raise FitError("transient time does not increase")

    window = stop - start
    for frequency in frequencies:
        cycles = window * frequency
        if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
            raise FitError(f"window holds {cycles:.4f} cycles of {frequency:.6g} Hz")

    # resample uniformly and project on each tone
    inside = (time >= start - window * 0.01) & (time <= stop + window * 0.01)
    spline = CubicSpline(time[inside], signal[inside])
    count = int(math.ceil(window * max(frequencies) * points_per_period))
    grid = start + window * np.arange(count) / count
    samples = spline(grid)
    return np.array([2 * np.mean(samples * np.exp(-2j * math.pi * f * grid)) for f in frequencies])


def available_power_dbm(emf_amplitude):
    """Power available from a 50 ohm source of this EMF amplitude."""
    return 10 * np.log10(np.asarray(emf_amplitude) ** 2 / (8 * SOURCE_RESISTANCE) / 1e-3)


def emf_amplitude(power_dbm):
    return np.sqrt(8 * SOURCE_RESISTANCE * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


def load_power_dbm(amplitude):
    """Power of a voltage amplitude across the 50 ohm load."""
    return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * LOAD_RESISTANCE) / 1e-3)


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input power where the gain has fallen by drop_db from the first, smallest level."""
    power = np.asarray(input_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if len(power) < 2 or len(gain) != len(power):
        raise FitError("a compression sweep needs at least two levels")
    if np.any(np.diff(power) <= 0):
        raise FitError("sweep levels must rise")
    if not np.all(np.isfinite(gain)):
        raise FitError("compression sweep holds a NaN")
    if abs(gain[1] - gain[0]) > SMALL_SIGNAL_DB:
        raise FitError("the sweep does not start in the small-signal region")
    target = gain[0] - drop_db
    below = np.flatnonzero(gain < target)
    if len(below) == 0:
        raise FitError(f"gain does not fall by {drop_db} dB within the sweep")
    upper = below[0]
    fraction = (gain[upper - 1] - target) / (gain[upper - 1] - gain[upper])
    return float(power[upper - 1] + fraction * (power[upper] - power[upper - 1]))


def intercept_point(input_dbm, fundamental_dbm, intermod_dbm):
    """Input third-order intercept from straight lines through the measured tones.

    The lines keep their measured slopes, so the intercept is slope-corrected.
    """
    power = np.asarray(input_dbm, dtype=float)
    if len(power) < 2 or np.ptp(power) <= 0:
        raise FitError("an intercept needs two or more input levels")
    fundamental_slope, fundamental_offset = np.polyfit(power, fundamental_dbm, 1)
    intermod_slope, intermod_offset = np.polyfit(power, intermod_dbm, 1)
    if not FUNDAMENTAL_SLOPE[0] <= fundamental_slope <= FUNDAMENTAL_SLOPE[1]:
        raise FitError(f"fundamental slope {fundamental_slope:.2f} is not near 1")
    if not INTERMOD_SLOPE[0] <= intermod_slope <= INTERMOD_SLOPE[1]:
        raise FitError(f"intermodulation slope {intermod_slope:.2f} is not near 3")
    intercept = (fundamental_offset - intermod_offset) / (intermod_slope - fundamental_slope)
    return float(intercept), float(fundamental_slope), float(intermod_slope)


def single_level_intercept(input_dbm, fundamental_dbm, intermod_dbm):
    """Input third-order intercept of one level by the 3:1 rule."""
    return input_dbm + (fundamental_dbm - intermod_dbm) / 2


def two_tone_levels(time, output, emf, tones, start, stop):
    """Input power per tone, output power per tone and IM3 power, each the mean of both sides."""
    low, high = tones
    frequencies = (low, high, 2 * low - high, 2 * high - low)
    out = np.abs(tone_phasors(time, output, frequencies, start, stop))
    source = np.abs(tone_phasors(time, emf, (low, high), start, stop))
    input_dbm = float(np.mean(available_power_dbm(source)))
    fundamental_dbm = float(np.mean(load_power_dbm(out[:2])))
    intermod_dbm = float(np.mean(load_power_dbm(out[2:])))
    return input_dbm, fundamental_dbm, intermod_dbm


# block benches

BLOCK_FORWARD = (
    "frequency", "v(tank_hg)", "v(xstage1_hg.rfin_core)", "i(v.xstage1_hg.vsense_lb)",
    "i(v.xstage1_hg.vsense_core)", "v(tank_lg)", "v(out_stage2)", "v(out_bypass)")
BLOCK_IMPEDANCE = ("frequency", "v(tank_hg)", "v(tank_lg)", "v(out_stage2)", "v(out_bypass)")
BLOCK_BIAS = ("i(v.xstage1_hg.vsense_le)", "i(v.xstage2.vsense_vdd)")


def fit_small_signal(folder):
    """Linear parameters of the model from the block benches' .ac runs.

    The drives are 1 V at the inputs and 1 A into the tanks and outputs, so a node voltage
    is a transfer or an impedance as it stands.
    """
    folder = Path(folder)
    forward = read_wrdata(folder / "block_forward.txt", BLOCK_FORWARD)
    injected = read_wrdata(folder / "block_impedance.txt", BLOCK_IMPEDANCE)
    bias = read_wrdata(folder / "block_bias.txt", BLOCK_BIAS)
    frequency = forward["frequency"]
    if len(injected["frequency"]) != len(frequency) or np.any(
            np.abs(injected["frequency"] - frequency) > FREQUENCY_MATCH_HZ):
        raise FitError("the two .ac sweeps have different frequencies")

    # fit the pad node
    pad_voltage = forward["v(xstage1_hg.rfin_core)"]
    coil_current = forward["i(v.xstage1_hg.vsense_lb)"]
    esd_admittance = (forward["i(v.xstage1_hg.vsense_core)"] - coil_current) / pad_voltage
    esd_conductance, esd_capacitance = fit_shunt_rc(frequency, esd_admittance)

    # fit the series RLC into stage 1
    input_resistance, input_inductance, input_capacitance = fit_series_rlc(
        frequency, pad_voltage / coil_current)

    # fit the L1 tank in each mode
    tank_hg = fit_tank(frequency, 1 / injected["v(tank_hg)"])
    tank_lg = fit_tank(frequency, 1 / injected["v(tank_lg)"])

    # set stage 1 against the fitted tank
    transimpedance = at_center(frequency, forward["v(tank_hg)"] / coil_current)
    tank_impedance = 1 / tank_admittance(F_CENTER, *tank_hg)
    gm1 = stage1_transconductance(transimpedance, input_capacitance, tank_impedance)

    # fit the output admittance of each mode, the 50 ohm load taken off
    output_hg = fit_shunt_rc(frequency, 1 / injected["v(out_stage2)"] - 1 / LOAD_RESISTANCE)
    output_lg = fit_shunt_rc(frequency, 1 / injected["v(out_bypass)"] - 1 / LOAD_RESISTANCE)

    # set stage 2 and the attenuator path
    gm2 = stage2_transconductance(
        at_center(frequency, forward["v(out_stage2)"]), shunt_rc_admittance(F_CENTER, *output_hg))
    bypass = open_circuit_gain(
        at_center(frequency, forward["v(out_bypass)"]), shunt_rc_admittance(F_CENTER, *output_lg))

    parameters = {
        "esd_capacitance": esd_capacitance,
        "esd_conductance": esd_conductance,
        "input_resistance": input_resistance,
        "input_inductance": input_inductance,
        "input_capacitance": input_capacitance,
        "stage1_transconductance": gm1,
        "tank_resistance_hg": 1 / tank_hg[0],
        "tank_inductance_hg": tank_hg[1],
        "tank_coil_resistance_hg": tank_hg[2],
        "tank_capacitance_hg": tank_hg[3],
        "tank_resistance_lg": 1 / tank_lg[0],
        "tank_inductance_lg": tank_lg[1],
        "tank_coil_resistance_lg": tank_lg[2],
        "tank_capacitance_lg": tank_lg[3],
        "stage2_transconductance": gm2,
        "output_resistance_hg": 1 / output_hg[0],
        "output_capacitance_hg": output_hg[1],
        "bypass_gain": bypass,
        "output_resistance_lg": 1 / output_lg[0],
        "output_capacitance_lg": output_lg[1],
    }
    bias_currents = {
        "stage1": abs(float(bias["i(v.xstage1_hg.vsense_le)"][0])),
        "stage2": abs(float(bias["i(v.xstage2.vsense_vdd)"][0])),
    }
    return parameters, bias_currents


def sweep_phasors(time, signal, windows):
    """Phasor of the 2.44 GHz tone in each window of a one-tone staircase."""
    return np.array([tone_phasors(time, signal, (F_CENTER,), start, stop)[0]
                     for start, stop in windows])


def fit_stage1_nonlinearity(record, windows, parameters):
    """Stage-1 limit and third-order term from the one-tone staircase of the stage-1 bench.

    The model's input network is linear, so its control voltage follows the source
    with the small-signal ratio of the first level.
    """
    time = record["time"]
    source = sweep_phasors(time, record["v(source)"], windows)
    tank = sweep_phasors(time, record["v(tank)"], windows)
    coil = sweep_phasors(time, record["i(v.xstage1.vsense_lb)"], windows)
    gain_db = 20 * np.log10(np.abs(tank / source))
    control = np.abs(source) * abs(coil[0] / source[0]) / (
        OMEGA_CENTER * parameters["input_capacitance"])
    limit, cubic, rms = fit_stage_nonlinearity(
        control, gain_db, parameters["stage1_transconductance"])
    return limit, cubic, rms, available_power_dbm(np.abs(source)), gain_db - gain_db[0]


def fit_stage2_nonlinearity(record, windows, parameters):
    """Stage-2 limit and third-order term from the one-tone staircase of the stage-2 bench.

    The fit ends at the last level within STAGE2_FIT_COMPRESSION_DB of the small-signal gain.
    """
    time = record["time"]
    drive = sweep_phasors(time, record["v(in_stage2)"], windows)
    output = sweep_phasors(time, record["v(out_stage2)"], windows)
    gain_db = 20 * np.log10(np.abs(output / drive))
    change = gain_db - gain_db[0]

    # drop the levels past the fitted compression
    beyond = np.flatnonzero(change < -STAGE2_FIT_COMPRESSION_DB)
    count = beyond[0] if len(beyond) else len(change)
    limit, cubic, rms = fit_stage_nonlinearity(
        np.abs(drive[:count]), gain_db[:count], parameters["stage2_transconductance"])
    return limit, cubic, rms, np.abs(drive), change
