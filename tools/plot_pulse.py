# Plot the ESD pulse waveforms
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

import datasheet

ROOT = Path(__file__).resolve().parent.parent
POLARITIES = ("ps", "nd")
FIGURES = ("pad_peak_v", "ib1_peak_ma")
WAVES = "pulse_waves.txt"
PAD_LIMIT_V = 4.5
BASE_LIMIT_MA = 2.0

# Windows around the line source's edges (5 to 15 ns and 115 to 125 ns), in ns
EDGES = {"rising": (0, 35), "falling": (110, 145)}


def log(message):
    print(f"plot_pulse: {message}", file=sys.stderr, flush=True)


def printed_figures(text):
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if match:
            figures[name] = float(match.group(1))
    return figures


def prepare(run, polarity, corner, scratch):
    """Copy the run's own deck into a scratch folder and add a wrdata line."""
    source = run / "spec" / f"pulse_{polarity}" / corner
    for name in ("run.sp", "cells.spice", "run.log"):
        if not (source / name).is_file():
            sys.exit(f"plot_pulse: {datasheet.shown(source / name)} is missing; run make check first")
    folder = scratch / f"pulse_{polarity}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder)

    # Point the device finder at this work tree, since the deck names the tree it ran in
    deck = (source / "run.sp").read_text()
    finder = ROOT / "tb" / "find_devices.py"
    deck, count = re.subn(r"\S*/tb/find_devices\.py", str(finder), deck)
    if count == 0:
        sys.exit(f"plot_pulse: {datasheet.shown(source / 'run.sp')} no longer calls tb/find_devices.py")

    # Write pad voltage and base current after the deck's own measurements
    lines = deck.splitlines()
    if ".endc" not in lines or not any(line.startswith("let ib1 =") for line in lines):
        sys.exit(f"plot_pulse: {datasheet.shown(source / 'run.sp')} has no .endc or no ib1 vector")
    end = lines.index(".endc")
    lines[end:end] = ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES} v(rfin) ib1"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    expected = printed_figures((source / "run.log").read_text())
    return folder, expected


def start(folder, run):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str((run / "spice").resolve()))
    log(f"ngspice in {datasheet.shown(folder)}")
    log_file = (folder / "run.log").open("w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            stdout=log_file, stderr=subprocess.STDOUT)


def read_waves(folder):
    path = folder / WAVES
    if not path.is_file():
        sys.exit(f"plot_pulse: ngspice wrote no {datasheet.shown(path)}; see run.log there")
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        sys.exit(f"plot_pulse: {datasheet.shown(path)} does not hold time, v(rfin) and ib1")
    return table[:, 0], table[:, 1], table[:, 2]


def check(folder, expected, polarity):
    """Compare the rerun's printed figures with the run's own."""
    text = (folder / "run.log").read_text()
    rerun = printed_figures(text)
    for name in FIGURES:
        if name not in expected or name not in rerun:
            sys.exit(f"plot_pulse: {polarity}: {name} missing from the run's log or the rerun's")
        if abs(rerun[name] - expected[name]) > 1e-3 * abs(expected[name]):
            sys.exit(f"plot_pulse: {polarity}: the rerun gives {name} = {rerun[name]:.6g},"
                     f" the run {expected[name]:.6g}")
        log(f"{polarity}: {name} = {rerun[name]:.6g}, as in the run")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rerun the pulse decks of a run and plot their waveforms.")
    parser.add_argument("--run", default=str(ROOT / datasheet.RUN))
    parser.add_argument("--corner", default="cold")
    parser.add_argument("--scratch", default=str(ROOT / "build" / "plots"))
    parser.add_argument("--output", default=str(ROOT / datasheet.PLOTS["pulse"]))
    options = parser.parse_args(argv)
    run, scratch = Path(options.run), Path(options.scratch)
    try:
        label = datasheet.run_label(run)
        netlist = datasheet.netlist_label("pulse_ps", run, datasheet.drawn_leaves())
    except datasheet.DatasheetError as error:
        sys.exit(f"plot_pulse: {error}")

    # Rerun both polarities, one ngspice each, two at once
    jobs = {}
    for polarity in POLARITIES:
        folder, expected = prepare(run, polarity, options.corner, scratch)
        jobs[polarity] = (folder, expected, start(folder, run))
    for polarity, (folder, expected, process) in jobs.items():
        if process.wait() != 0:
            sys.exit(f"plot_pulse: ngspice failed for {polarity}; see {datasheet.shown(folder / 'run.log')}")
        check(folder, expected, polarity)

    # Plot pad voltage, then the base current around each edge, where it flows
    figure, (pad, rising, falling) = plt.subplots(
        1, 3, figsize=(9, 3.1), gridspec_kw={"width_ratios": [1.4, 1, 1]})
    for polarity, colour in zip(POLARITIES, ("tab:red", "tab:blue")):
        time, voltage, current = read_waves(jobs[polarity][0])
        pad.plot(time * 1e9, voltage, color=colour, linewidth=1, label=polarity.upper())
        for axis in (rising, falling):
            axis.plot(time * 1e9, current * 1e3, color=colour, linewidth=1, label=polarity.upper())
    pad.axhline(PAD_LIMIT_V, color="k", linewidth=0.6, linestyle="--")
    pad.axhline(-PAD_LIMIT_V, color="k", linewidth=0.6, linestyle="--")
    pad.set_ylabel("pad voltage (V)")
    rising.set_xlim(*EDGES["rising"])
    falling.set_xlim(*EDGES["falling"])
    rising.set_title("rising edge", fontsize=8)
    falling.set_title("falling edge", fontsize=8)
    rising.set_ylabel("stage-1 base current (mA)")
    for axis in (rising, falling):
        axis.axhline(BASE_LIMIT_MA, color="k", linewidth=0.6, linestyle="--")
        axis.axhline(-BASE_LIMIT_MA, color="k", linewidth=0.6, linestyle="--")
        axis.set_ylim(-1.2 * BASE_LIMIT_MA, 1.2 * BASE_LIMIT_MA)
    for axis in (pad, rising, falling):
        axis.set_xlabel("time (ns)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="lower right")
    figure.suptitle(f"0.5 A pulses at {options.corner}, {netlist}, compact-model estimate\n{label}",
                    fontsize=8)
    figure.tight_layout()
    output = Path(options.output)
    figure.savefig(output, dpi=90, metadata={
        "Title": "dit_twogain_lna ESD pulse waveforms",
        "Software": "tools/plot_pulse.py",
        "Source": label,
    })
    log(f"wrote {datasheet.shown(output)} ({output.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
