"""Transistor two-tone figures of dit_twogain_lna"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import fit

TONES = (2.440e9, 2.450e9)

# Measuring windows of the two levels in tb/twotone.sp
WINDOWS = ((10e-9, 110e-9), (115e-9, 215e-9))
STOP = 215e-9

MODES = ("hg", "lg")


def log(message):
    print(f"twotone: {message}", file=sys.stderr, flush=True)


def intercepts(folder):
    """IIP3 and the measured levels of each mode from the deck's waveforms."""
    names = ["time"] + [f"v({kind}_{mode})" for mode in MODES for kind in ("source", "out")]
    record = fit.read_wrdata(Path(folder) / "twotone.txt", names)
    if record["time"][-1] < STOP:
        raise fit.FitError(f"twotone.txt ends at {record['time'][-1]:.4g} s, before {STOP:.4g} s")
    results = {}
    for mode in MODES:
        points = [fit.two_tone_levels(record["time"], record[f"v(out_{mode})"],
                                      record[f"v(source_{mode})"], TONES, *window)
                  for window in WINDOWS]
        results[mode] = (slope_corrected(points), points)
    return results


def slope_corrected(points):
    """Slope-corrected intercept and both slopes, or no intercept where the slopes are off.

    A slope far from 1 or 3 is a measured property of the amplifier at these levels, not a failed
    run, so the slopes and the 3:1 figures are still printed and only the intercept is left out.
    """
    try:
        return fit.intercept_point(*zip(*points))
    except fit.FitError as error:
        input_dbm, fundamental_dbm, intermod_dbm = (np.array(values) for values in zip(*points))
        fundamental_slope = np.polyfit(input_dbm, fundamental_dbm, 1)[0]
        intermod_slope = np.polyfit(input_dbm, intermod_dbm, 1)[0]
        log(f"no slope-corrected intercept: {error}")
        return None, float(fundamental_slope), float(intermod_slope)


def work_tree(root=Path(__file__).resolve().parent.parent):
    """Commit of the work tree, marked where the model, design or benches differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        return "outside a git work tree"
    dirty = subprocess.run(["git", "status", "--porcelain", "model", "design", "tb", "signoff"],
                           cwd=root, capture_output=True, text=True)
    return f"commit {head.stdout.strip()}" + (" + local changes" if dirty.stdout.strip() else "")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        log("no run folder: set SIGNOFF_DIR or give the folder as an argument")
        return 2
    try:
        results = intercepts(folder)
    except fit.FitError as error:
        log(str(error))
        return 1

    # record the commit the run was made at, for the linearity page
    (Path(folder) / "work_tree.txt").write_text(work_tree() + "\n")

    # print the intercept and the levels it rests on
    for mode in MODES:
        (iip3, fundamental_slope, intermod_slope), points = results[mode]
        for level, (input_dbm, fundamental_dbm, intermod_dbm) in enumerate(points, start=1):
            log(f"{mode} level {level}: {input_dbm:.2f} dBm in, {fundamental_dbm:.2f} dBm out,"
                f" IM3 {intermod_dbm:.2f} dBm")
            print(f"iip3_{mode}_level{level}_dbm = {fit.single_level_intercept(*points[level - 1]):.4g}")
        if iip3 is not None:
            print(f"iip3_{mode}_dbm = {iip3:.4g}")
        print(f"fundamental_slope_{mode} = {fundamental_slope:.4g}")
        print(f"intermod_slope_{mode} = {intermod_slope:.4g}")
        print(f"input_{mode}_dbm = {points[0][0]:.4g}")
        print(f"input_step_{mode}_db = {points[1][0] - points[0][0]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
