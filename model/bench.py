"""Model bench of dit_twogain_lna"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

import fit

MODEL_DIR = Path(__file__).resolve().parent
ROOT = MODEL_DIR.parent
DECKS = MODEL_DIR / "decks"
IP_NETLIST = ROOT / "design" / "lna.spice"
COIL_NETLIST = ROOT / "design" / "lna_coil.spice"
VERILOG_A = MODEL_DIR / "lna.va"

PERIOD = 1 / fit.F_CENTER

# Values of the IP level that the block benches copy, by instance and key
IP_VALUES = {
    "coil_lb": ("xlb", "L"),
    "coil_le": ("xle", "L"),
    "coil_l1": ("xl1", "L"),
    "bus_pad": ("xbus_pad", "r"),
    "bus_vdd": ("xbus_vdd", "r"),
    "bus_vss": ("xbus_vss", "r"),
    "wire_rfin": ("xwire_rfin", "c"),
    "wire_tank": ("xwire_tank", "c"),
    "wire_atten_in": ("xwire_atten_in", "c"),
    "wire_atten_s2": ("xwire_atten_s2", "c"),
    "wire_atten_out": ("xwire_atten_out", "c"),
    "wire_e1": ("xwire_e1", "r"),
    "wire_e1_tc1": ("xwire_e1", "TC1"),
    "wire_e1_loop": ("xwire_e1_loop", "L"),
}

# Transistor staircases: stage 1 in available source power, stage 2 in tank amplitude
STAGE1_LEVELS_DBM = (-30.0, -20.0, -16.0, -12.0, -10.0, -8.0)
STAGE2_LEVELS_V = (0.01, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4)
TRANSISTOR_SETTLE = 2e-9
TRANSISTOR_CYCLES = 6
TRANSISTOR_STEP = 15e-12

# Model sweeps, tones and windows
ONE_TONE_DBM = np.arange(-60.0, 10.5, 1.0)
ONE_TONE_SETTLE = 10e-9
ONE_TONE_CYCLES = 16
TWO_TONES = (2.440e9, 2.450e9)
TWO_TONE_SETTLE = 10e-9
TWO_TONE_WINDOW = 100e-9
# The tones sit 35 and 30 dB below P1dB: at slow the fitted stage 1 leaves LG with almost no
# third-order term, and 5 dB higher its IM3 slope falls to 2.1
TWO_TONE_BACKOFF_DB = (35.0, 30.0)
MODEL_STEP = 1 / (64 * 2.450e9)

MODES = ("hg", "lg")

# Every transient runs this far past its last window, so that the window lies inside the record
TAIL = 0.2e-9

# A transient stops after this many times the time points of its maximum step. The runs so
# far took at most 5.3 times, so a run that reaches the bound has stalled.
POINT_BUDGET = 10

# ngspice reports trouble in its log without always failing
LOG_FAULTS = re.compile(
    r"\berror\b|timestep too small|singular matrix|aborted|no convergence|failed"
    r"|interrupted|condition met", re.IGNORECASE)


class BenchError(Exception):
    pass


def log(message):
    print(f"model: {message}", flush=True)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


# environment and files

def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} names a missing file, {settings[name]}")
    return settings


def ip_values(path):
    """Coils, bus resistances and wiring capacitances of the IP level."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        for name, (instance, key) in IP_VALUES.items():
            if words[0].lower() == instance:
                for word in words[1:]:
                    if word.lower().startswith(key.lower() + "="):
                        found[name] = word.split("=", 1)[1]
    missing = sorted(set(IP_VALUES) - set(found))
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing)}")
    return found


def write_spiceinit(folder, pdk_root):
    """Start-up file that loads the kit's OSDI devices on one thread."""
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        library = osdi / f"{name}.osdi"
        if not library.is_file():
            raise BenchError(f"kit OSDI library {library} is missing")
        lines.append(f"osdi {library}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_deck(folder, template, name, **fields):
    # bound a transient by its time points
    if "step" in fields:
        fields["points"] = math.ceil(POINT_BUDGET * float(fields["stop"]) / float(fields["step"]))
    text = Template((DECKS / template).read_text()).substitute(**fields)
    (folder / name).write_text(text)
    return name


def run_ngspice(folder, deck):
    """Run one deck in batch mode. Any error in its log stops the bench."""
    started = time.monotonic()
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(output)
    faults = [line for line in output.splitlines()
              if LOG_FAULTS.search(line) and "stepping" not in line.lower()]
    if result.returncode != 0 or faults:
        detail = "\n".join(faults[:5]) or output[-1000:]
        raise BenchError(f"ngspice {deck} failed (exit {result.returncode}):\n{detail}")
    log(f"{deck} ran in {time.monotonic() - started:.0f} s")
    return output


def read_transient(path, names, stop):
    record = fit.read_wrdata(path, ("time",) + tuple(names))
    if record["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{Path(path).name} ends at {record['time'][-1]:.4g} s, before {stop:.4g} s")
    return record


# staircases

def staircase(amplitudes, settle, cycles, ramp=0.5e-9):
    """PWL envelope of a one-tone staircase and the measuring window of each level.

    The envelope ends on a flat segment, because a B-source pwl() extrapolates its last slope.
    """
    points = [(0.0, 0.0)]
    windows = []
    begin = 0.0
    for amplitude in amplitudes:
        start = begin + settle
        stop = start + cycles * PERIOD
        points += [(begin + ramp, amplitude), (stop, amplitude)]
        windows.append((start, stop))
        begin = stop
    envelope = "pwl(time, " + ", ".join(f"{t:.6e}, {a:.6e}" for t, a in points) + ")"
    return envelope, windows, begin + TAIL


# transistor benches

def transistor_blocks(folder, fields):
    log("block benches, small signal")
    run_ngspice(folder, write_deck(folder, "blocks_ac.sp", "blocks_ac.sp", **fields))
    parameters, bias = fit.fit_small_signal(folder)
    log(f"stage-1 bias {1e3 * bias['stage1']:.3f} mA, stage-2 bias {1e3 * bias['stage2']:.3f} mA")

    # sweep stage 1 in low gain, where it alone drives the output
    envelope, windows, stop = staircase(
        fit.emf_amplitude(STAGE1_LEVELS_DBM), TRANSISTOR_SETTLE, TRANSISTOR_CYCLES)
    levels = ", ".join(f"{level:g}" for level in STAGE1_LEVELS_DBM) + " dBm"
    run_ngspice(folder, write_deck(
        folder, "stage1_tran.sp", "stage1_tran.sp", envelope=envelope, levels=levels,
        step=f"{TRANSISTOR_STEP:.4g}", stop=f"{stop:.6e}", **fields))
    record = read_transient(folder / "stage1_tran.txt",
                            ("v(source)", "v(tank)", "i(v.xstage1.vsense_lb)"), stop)
    limit, cubic, rms, powers, change = fit.fit_stage1_nonlinearity(record, windows, parameters)
    fit.check_limit("stage-1", limit, bias["stage1"])
    parameters["stage1_current_limit"] = limit
    parameters["stage1_cubic_transconductance"] = cubic
    log("stage-1 gain change " + ", ".join(
        f"{c:+.2f} dB at {p:.1f} dBm" for p, c in zip(powers, change)))
    log(f"stage-1 limit {1e3 * limit:.3f} mA, third-order term {1e3 * cubic:.4g} mA/V3,"
        f" fit within {rms:.2f} dB rms")

    # sweep stage 2 in high gain, driven at the tank node
    envelope, windows, stop = staircase(STAGE2_LEVELS_V, TRANSISTOR_SETTLE, TRANSISTOR_CYCLES)
    levels = ", ".join(f"{1e3 * level:g}" for level in STAGE2_LEVELS_V) + " mV"
    run_ngspice(folder, write_deck(
        folder, "stage2_tran.sp", "stage2_tran.sp", envelope=envelope, levels=levels,
        step=f"{TRANSISTOR_STEP:.4g}", stop=f"{stop:.6e}", **fields))
    record = read_transient(folder / "stage2_tran.txt", ("v(in_stage2)", "v(out_stage2)"), stop)
    limit, cubic, rms, amplitudes, change = fit.fit_stage2_nonlinearity(record, windows, parameters)
    fit.check_limit("stage-2", limit, bias["stage2"])
    parameters["stage2_current_limit"] = limit
    parameters["stage2_cubic_transconductance"] = cubic
    log("stage-2 gain change " + ", ".join(
        f"{c:+.2f} dB at {1e3 * a:.0f} mV" for a, c in zip(amplitudes, change)))
    log(f"stage-2 limit {1e3 * limit:.3f} mA, third-order term {1e3 * cubic:.4g} mA/V3,"
        f" fit within {rms:.2f} dB rms")
    return parameters, bias


def transistor_amplifier(folder, fields):
    log("whole amplifier on transistors")
    run_ngspice(folder, write_deck(folder, "amplifier_ac.sp", "amplifier_ac.sp", **fields))
    result = fit.read_wrdata(folder / "amplifier_ac.txt", ("frequency", "v(out_hg)", "v(out_lg)"))
    # S21 = 2 v_out / v_emf with 50 ohm at both ports and a 1 V EMF
    hg = 20 * math.log10(2 * abs(fit.at_center(result["frequency"], result["v(out_hg)"])))
    lg = 20 * math.log10(2 * abs(fit.at_center(result["frequency"], result["v(out_lg)"])))
    return hg, lg


# model runs

def model_card(parameters):
    values = " ".join(f"{name}={value:.8e}" for name, value in parameters.items())
    return f".model lna_fitted lna {values}"


def model_instance(name, mode, source):
    """One model between a 50 ohm source, the pad model and a 50 ohm load."""
    return "\n".join([
        f"* {name}",
        source,
        f"rsource_{name} source_{name} in_{name} 50",
        f"rpad_{name} in_{name} pad_{name} 2",
        f"cpad_{name} pad_{name} 0 80f",
        f"nlna_{name} in_{name} out_{name} mode_{mode} lna_fitted",
        f"rload_{name} out_{name} 0 50",
    ])


def compile_model(folder):
    log("compiling the Verilog-A model with OpenVAF")
    osdi = folder / "lna.osdi"
    result = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed:\n{(result.stdout + result.stderr)[-1000:]}")
    return osdi


def model_one_tone(folder, osdi, parameters, powers=ONE_TONE_DBM):
    """Model S21 in both modes, then one-tone gain against available input power."""
    instances = []
    for mode in MODES:
        instances.append(model_instance(
            f"ac_{mode}", mode, f"vsource_ac_{mode} source_ac_{mode} 0 dc 0 ac 1"))
        for index, power in enumerate(powers):
            name = f"{mode}_{index}"
            amplitude = fit.emf_amplitude(power)
            instances.append(model_instance(
                name, mode, f"vsource_{name} source_{name} 0 dc 0 sin(0 {amplitude:.8e} {fit.F_CENTER:.8e})"))
    window = (ONE_TONE_SETTLE, ONE_TONE_SETTLE + ONE_TONE_CYCLES * PERIOD)
    stop = window[1] + TAIL
    vectors = " ".join(f"v(out_{mode}_{index})" for mode in MODES for index in range(len(powers)))
    levels = f"{powers[0]:g} to {powers[-1]:g} dBm"
    run_ngspice(folder, write_deck(
        folder, "model_onetone.sp", "model_onetone.sp", model_card=model_card(parameters),
        instances="\n\n".join(instances), osdi=str(osdi), levels=levels,
        step=f"{MODEL_STEP:.6e}", stop=f"{stop:.6e}", vectors=vectors))

    # read S21 of each mode
    result = fit.read_wrdata(folder / "model_ac.txt", ("frequency", "v(out_ac_hg)", "v(out_ac_lg)"))
    s21 = {mode: 20 * math.log10(2 * abs(fit.at_center(result["frequency"], result[f"v(out_ac_{mode})"])))
           for mode in MODES}

    # read the gain against input power
    names = [f"v(out_{mode}_{index})" for mode in MODES for index in range(len(powers))]
    record = read_transient(folder / "model_onetone.txt", names, stop)
    sweeps = {}
    for mode in MODES:
        output = np.array([abs(fit.tone_phasors(record["time"], record[f"v(out_{mode}_{index})"],
                                                 (fit.F_CENTER,), *window)[0])
                           for index in range(len(powers))])
        gain = fit.load_power_dbm(output) - np.asarray(powers)
        sweeps[mode] = (np.asarray(powers), gain)
    return s21, sweeps


def model_two_tone(folder, osdi, parameters, levels):
    """Input, fundamental and IM3 powers of the model's two-tone runs at the given levels."""
    instances = []
    names = []
    for mode in MODES:
        for index, power in enumerate(levels[mode]):
            name = f"{mode}_{index}"
            amplitude = fit.emf_amplitude(power)
            source = "\n".join([
                f"vtone1_{name} tone_{name} 0 dc 0 sin(0 {amplitude:.8e} {TWO_TONES[0]:.8e})",
                f"vtone2_{name} source_{name} tone_{name} dc 0 sin(0 {amplitude:.8e} {TWO_TONES[1]:.8e})",
            ])
            instances.append(model_instance(name, mode, source))
            names.append(name)
    window = (TWO_TONE_SETTLE, TWO_TONE_SETTLE + TWO_TONE_WINDOW)
    stop = window[1] + TAIL
    vectors = " ".join(f"v(source_{name}) v(out_{name})" for name in names)
    text = "; ".join(f"{mode} " + ", ".join(f"{p:.1f}" for p in levels[mode]) for mode in MODES)
    run_ngspice(folder, write_deck(
        folder, "model_twotone.sp", "model_twotone.sp", model_card=model_card(parameters),
        instances="\n\n".join(instances), osdi=str(osdi), levels=text + " dBm per tone",
        step=f"{MODEL_STEP:.6e}", stop=f"{stop:.6e}", vectors=vectors))

    columns = [f"v(source_{name})" for name in names] + [f"v(out_{name})" for name in names]
    record = read_transient(folder / "model_twotone.txt", columns, stop)
    return {mode: [fit.two_tone_levels(record["time"], record[f"v(out_{mode}_{index})"],
                                       record[f"v(source_{mode}_{index})"], TWO_TONES, *window)
                   for index in range(len(levels[mode]))]
            for mode in MODES}


# figures

PARAMETER_UNITS = {
    "esd_capacitance": ("ff", 1e15), "esd_conductance": ("us", 1e6),
    "input_resistance": ("ohm", 1), "input_inductance": ("nh", 1e9),
    "input_capacitance": ("ff", 1e15), "stage1_transconductance": ("ms", 1e3),
    "stage1_current_limit": ("ma", 1e3), "stage1_cubic_transconductance": ("ma_per_v3", 1e3),
    "tank_resistance_hg": ("ohm", 1), "tank_inductance_hg": ("nh", 1e9),
    "tank_coil_resistance_hg": ("ohm", 1), "tank_capacitance_hg": ("ff", 1e15),
    "tank_resistance_lg": ("ohm", 1), "tank_inductance_lg": ("nh", 1e9),
    "tank_coil_resistance_lg": ("ohm", 1), "tank_capacitance_lg": ("ff", 1e15),
    "stage2_transconductance": ("ms", 1e3), "stage2_current_limit": ("ma", 1e3),
    "stage2_cubic_transconductance": ("ma_per_v3", 1e3),
    "output_resistance_hg": ("ohm", 1), "output_capacitance_hg": ("ff", 1e15),
    "bypass_gain": ("ratio", 1), "output_resistance_lg": ("ohm", 1),
    "output_capacitance_lg": ("ff", 1e15),
}


def main():
    started = time.monotonic()
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    log(f"corner {settings['SIGNOFF_CORNER']}, working in {folder}")
    write_spiceinit(folder, settings["PDK_ROOT"])

    # copy the IP level's values for the block benches
    values = ip_values(IP_NETLIST)
    (folder / "ip_values.spice").write_text(
        "* Coils, bus resistances and wiring of the IP level\n"
        + "".join(f".param {name}={value}\n" for name, value in values.items()))
    fields = {
        "header": settings["SIGNOFF_HEADER"],
        "netlist": settings["SIGNOFF_NETLIST"],
        "coil": str(COIL_NETLIST),
        "values": str(folder / "ip_values.spice"),
        "blocks": str(DECKS / "blocks.spice"),
        "lna": str(IP_NETLIST),
        "stdcells": str(Path(settings["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
                        / "spice" / "sg13g2_stdcell.spice"),
    }

    # fit the model from the blocks
    parameters, bias = transistor_blocks(folder, fields)
    (folder / "lna_fitted.model").write_text(model_card(parameters) + "\n")

    # run the whole amplifier on transistors
    transistor_s21 = transistor_amplifier(folder, fields)

    # compile and run the model
    osdi = compile_model(folder)
    model_s21, sweeps = model_one_tone(folder, osdi, parameters)
    compression = {mode: fit.compression_point(*sweeps[mode]) for mode in MODES}
    for mode in MODES:
        log(f"{mode} input 1 dB compression at {compression[mode]:.2f} dBm")
    levels = {mode: [compression[mode] - backoff for backoff in TWO_TONE_BACKOFF_DB]
              for mode in MODES}
    points = model_two_tone(folder, osdi, parameters, levels)
    intercepts = {mode: fit.intercept_point(*zip(*points[mode])) for mode in MODES}
    for mode in MODES:
        iip3, fundamental_slope, intermod_slope = intercepts[mode]
        log(f"{mode} IIP3 {iip3:.2f} dBm, slopes {fundamental_slope:.3f} and {intermod_slope:.3f}")

    # print the figures
    figure("s21_err_db", abs(model_s21["hg"] - transistor_s21[0]))
    figure("iip3_hg_dbm", intercepts["hg"][0])
    figure("iip3_lg_dbm", intercepts["lg"][0])
    figure("p1db_hg_dbm", compression["hg"])
    figure("p1db_lg_dbm", compression["lg"])
    figure("hg_s21_transistor_db", transistor_s21[0])
    figure("hg_s21_model_db", model_s21["hg"])
    figure("lg_s21_transistor_db", transistor_s21[1])
    figure("lg_s21_model_db", model_s21["lg"])
    figure("stage1_bias_ma", 1e3 * bias["stage1"])
    figure("stage2_bias_ma", 1e3 * bias["stage2"])
    for name, value in parameters.items():
        unit, scale = PARAMETER_UNITS[name]
        figure(f"fit_{name}_{unit}", value * scale)
    log(f"done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
