"""Transistor two-tone figures of dit_twogain_lna"""

import os
import sys
from pathlib import Path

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
        results[mode] = (fit.intercept_point(*zip(*points)), points)
    return results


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

    # print the intercept and the levels it rests on
    for mode in MODES:
        (iip3, fundamental_slope, intermod_slope), points = results[mode]
        for level, (input_dbm, fundamental_dbm, intermod_dbm) in enumerate(points, start=1):
            log(f"{mode} level {level}: {input_dbm:.2f} dBm in, {fundamental_dbm:.2f} dBm out,"
                f" IM3 {intermod_dbm:.2f} dBm")
            print(f"iip3_{mode}_level{level}_dbm = {fit.single_level_intercept(*points[level - 1]):.4g}")
        print(f"iip3_{mode}_dbm = {iip3:.4g}")
        print(f"fundamental_slope_{mode} = {fundamental_slope:.4g}")
        print(f"intermod_slope_{mode} = {intermod_slope:.4g}")
        print(f"input_{mode}_dbm = {points[0][0]:.4g}")
        print(f"input_step_{mode}_db = {points[1][0] - points[0][0]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
