# Plot S21, S11 and NF of both gain modes
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

import datasheet

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import rf  # noqa: E402

CORNERS = ["tt", "slow", "fast", "cold"]
MODES = {"hg": "tab:blue", "lg": "tab:orange"}
STYLES = {"tt": "-", "slow": "--", "fast": ":", "cold": "-."}
NF_LIMIT_DB = 4.5
S21_LIMIT_DB = 14
S11_LIMIT_DB = -10

# Noise sweep of the rerun, 20 MHz steps, so 2.44 GHz is a point of it
NOISE_SWEEP = "lin 51 2.0G 3.0G"
NOISE_AGREEMENT_DB = 0.01


def log(message):
    print(f"plot_sparams: {message}", file=sys.stderr, flush=True)


def stop(message):
    log(message)
    sys.exit(1)


def save(figure, path, title, label):
    figure.savefig(path, dpi=90, metadata={"Title": title, "Software": "tools/plot_sparams.py", "Source": label})
    log(f"wrote {datasheet.shown(path)} ({Path(path).stat().st_size // 1024} kB)")


# Plot the Touchstone files of the run

def plot_sparams(run, label, netlist, output):
    figure, (gain, match) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        for mode, colour in MODES.items():
            path = run / "spec" / "rf" / corner / f"lna_{mode}.s2p"
            if not path.is_file():
                stop(f"{datasheet.shown(path)} is missing; run make check first")
            network = skrf.Network(str(path))
            frequency = network.f / 1e9
            name = f"{mode.upper()} {corner}"
            gain.plot(frequency, network.s_db[:, 1, 0], STYLES[corner], color=colour, label=name, linewidth=1)
            match.plot(frequency, network.s_db[:, 0, 0], STYLES[corner], color=colour, label=name, linewidth=1)
        log(f"read the Touchstone files of {corner}")

    # Mark the band and the limits
    for axis in (gain, match):
        axis.axvspan(rf.BAND[0] / 1e9, rf.BAND[1] / 1e9, color="0.85")
        axis.set_xlim(1.5, 3.5)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, linewidth=0.3)
    gain.axhline(S21_LIMIT_DB, color="k", linewidth=0.6)
    gain.set_ylabel("S21 (dB)")
    gain.set_ylim(-10, 30)
    match.axhline(S11_LIMIT_DB, color="k", linewidth=0.6)
    match.set_ylabel("S11 (dB)")
    match.set_ylim(-30, 0)
    match.legend(fontsize=6, ncol=2)
    figure.suptitle(f"dit_twogain_lna S21 and S11 at four corners, {netlist}\n{label}", fontsize=8)
    figure.tight_layout()
    save(figure, output, "dit_twogain_lna S21 and S11", label)
    plt.close(figure)


# Rerun the noise part of the rf deck over a sweep

def noise_deck(source):
    """The run's rf deck with its control block cut down to the noise runs and their gains, swept."""
    lines = source.read_text().splitlines()
    if ".control" not in lines or ".endc" not in lines:
        stop(f"{datasheet.shown(source)} has no control block")
    start, end = lines.index(".control"), lines.index(".endc")
    kept = [line for line in lines[start + 1:end]
            if line.startswith(("set ", "noise ", "wrdata noise_", "let gain_", "wrdata gain_"))]
    swept = []
    for line in kept:
        # Step back to the spectrum, because a swept noise run leaves the integrated noise plot current
        if line.startswith("wrdata noise_"):
            swept.append("setplot previous")
        swept.append(re.sub(r"lin 1 2\.44G 2\.44G", NOISE_SWEEP, line, flags=re.IGNORECASE))
    if sum(NOISE_SWEEP in line for line in swept) != 2:
        stop(f"{datasheet.shown(source)}: expected two noise runs at 2.44 GHz")
    return "\n".join(lines[:start + 1] + swept + lines[end:]) + "\n"


def rerun_noise(run, scratch):
    folders = {}
    for corner in CORNERS:
        source = run / "spec" / "rf" / corner
        for name in ("run.sp", "cells.spice", "noise_hg.txt", "gain_hg.txt"):
            if not (source / name).is_file():
                stop(f"{datasheet.shown(source / name)} is missing; run make check first")
        folder = scratch / f"nf_{corner}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(source / "cells.spice", folder)
        (folder / "run.sp").write_text(noise_deck(source / "run.sp"))
        folders[corner] = folder

    # Run two corners at a time, one thread each
    environment = dict(os.environ, SPICE_USERINIT_DIR=str((run / "spice").resolve()))
    pending = list(CORNERS)
    while pending:
        batch, pending = pending[:2], pending[2:]
        processes = {}
        for corner in batch:
            log(f"ngspice noise sweep at {corner} in {datasheet.shown(folders[corner])}")
            with (folders[corner] / "run.log").open("w") as output:
                processes[corner] = subprocess.Popen(
                    ["ngspice", "-b", "run.sp"], cwd=folders[corner], env=environment,
                    stdout=output, stderr=subprocess.STDOUT)
        for corner, process in processes.items():
            if process.wait() != 0:
                stop(f"ngspice failed at {corner}; see {datasheet.shown(folders[corner] / 'run.log')}")
    return folders


def noise_curve(folder, mode):
    frequency, density = rf.read_noise(folder / f"noise_{mode}.txt")
    gain_frequency, gain = rf.read_gain(folder / f"gain_{mode}.txt")
    if len(frequency) != len(gain_frequency) or np.any(np.abs(frequency - gain_frequency) > 1):
        stop(f"{datasheet.shown(folder)}: noise and gain sweeps differ in frequency")
    figure = np.array([rf.noise_figure_db(n, g) for n, g in zip(density, gain)])
    return frequency, figure


def plot_noise(run, label, netlist, scratch, output):
    folders = rerun_noise(run, scratch)
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        for mode, colour in MODES.items():
            frequency, curve = noise_curve(folders[corner], mode)

            # Check the sweep against the run's own figure at 2.44 GHz
            own = rf.mode_nf_db(run / "spec" / "rf" / corner, mode)
            swept = curve[rf.index_at(frequency, rf.F_CENTER)]
            if abs(swept - own) > NOISE_AGREEMENT_DB:
                stop(f"{mode} at {corner}: the sweep gives {swept:.4f} dB at 2.44 GHz, the run {own:.4f} dB")
            log(f"{mode} at {corner}: NF {own:.3f} dB at 2.44 GHz, as in the run")
            axis.plot(frequency / 1e9, curve, STYLES[corner], color=colour, linewidth=1,
                      label=f"{mode.upper()} {corner}")
            axis.plot(rf.F_CENTER / 1e9, own, "o", color=colour, markersize=3)

    axis.axvspan(rf.BAND[0] / 1e9, rf.BAND[1] / 1e9, color="0.85")
    axis.axhline(NF_LIMIT_DB, color="k", linewidth=0.6, label="HG limit")
    axis.set_xlim(2.0, 3.0)
    axis.set_ylim(0, 8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF, 290 K source (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.suptitle(f"dit_twogain_lna NF at four corners, {netlist}\n{label}", fontsize=7)
    figure.tight_layout()
    save(figure, output, "dit_twogain_lna noise figure", label)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot S21, S11 and NF from the rf runs of a signoff run.")
    parser.add_argument("--run", default=str(ROOT / datasheet.RUN))
    parser.add_argument("--scratch", default=str(ROOT / "build" / "plots"))
    parser.add_argument("--sparams", default=str(ROOT / datasheet.PLOTS["sparams"]))
    parser.add_argument("--nf", default=str(ROOT / datasheet.PLOTS["nf"]))
    options = parser.parse_args(argv)
    run = Path(options.run)
    try:
        label = datasheet.run_label(run)
        netlist = datasheet.netlist_label("rf", run, datasheet.drawn_leaves())
    except datasheet.DatasheetError as error:
        stop(str(error))

    plot_sparams(run, label, netlist, Path(options.sparams))
    try:
        plot_noise(run, label, netlist, Path(options.scratch), Path(options.nf))
    except rf.InputError as error:
        stop(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
