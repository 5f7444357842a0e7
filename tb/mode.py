"""Mode-change bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

F_TONE = 2.44e9

# Steady levels are taken over this span, ending this long before the next change
LEVEL_SPAN = 0.35e-6
LEVEL_GAP = 0.05e-6

# A dip counts while the envelope is this far below the lower of the two mode levels
DIP_THRESHOLD_DB = 1.0


class InputError(Exception):
    pass


def log(message):
    print(f"mode: {message}", file=sys.stderr, flush=True)


# read the deck's output

def read_events(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path.name}: file is missing")
    words = path.read_text().split()
    if len(words) != 3:
        raise InputError(f"{path.name}: expected 3 times (change, tone start, tone end), found {len(words)}")
    try:
        times = [float(word) for word in words]
    except ValueError:
        raise InputError(f"{path.name}: event times are not numbers: {' '.join(words)!r}") from None
    change, tone_start, tone_end = times
    if not tone_start < change < tone_end:
        raise InputError(f"{path.name}: the change is not inside the tone: {times}")
    return times


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path.name}: file is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise InputError(f"{path.name}: no data rows")
    header = lines[0].split()
    if len(header) != 2 or header[0] != "time":
        raise InputError(f"{path.name}: header should be time and one vector, found {lines[0]!r}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise InputError(f"{path.name}: a data row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise InputError(f"{path.name}: rows should hold time and one value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise InputError(f"{path.name}: time runs backwards")
    return data[:, 0], data[:, 1]


# envelope of the tone, one value per cycle

def envelope(time, value, frequency=F_TONE):
    """Fit a sine, a cosine and an offset at the tone's frequency to the raw points of each
    cycle, so that uneven simulator time steps need no interpolation."""
    period = 1.0 / frequency
    edges = np.arange(time[0], time[-1], period)
    if len(edges) < 5:
        raise InputError("the waveform is shorter than four cycles of the tone")
    phase = 2 * np.pi * frequency * time
    sine, cosine = np.sin(phase), np.cos(phase)
    terms = {
        "ss": sine * sine, "cc": cosine * cosine, "sc": sine * cosine, "s": sine, "c": cosine,
        "n": np.ones_like(time), "xs": value * sine, "xc": value * cosine, "x": value,
    }
    bounds = np.searchsorted(time, edges)
    sums = {}
    for key, term in terms.items():
        running = np.concatenate(([0.0], np.cumsum(term)))
        sums[key] = running[bounds[1:]] - running[bounds[:-1]]
    if np.any(sums["n"] < 4):
        raise InputError("fewer than four time points in a cycle of the tone")

    # solve the 3 x 3 normal equations of every cycle at once
    normal = np.stack([
        np.stack([sums["ss"], sums["sc"], sums["s"]], axis=-1),
        np.stack([sums["sc"], sums["cc"], sums["c"]], axis=-1),
        np.stack([sums["s"], sums["c"], sums["n"]], axis=-1),
    ], axis=-2)
    right = np.stack([sums["xs"], sums["xc"], sums["x"]], axis=-1)[..., None]
    solution = np.linalg.solve(normal, right)[..., 0]
    centres = edges[:-1] + 0.5 * period
    return centres, np.hypot(solution[:, 0], solution[:, 1])


def level(centres, amplitude, end):
    span = (centres >= end - LEVEL_GAP - LEVEL_SPAN) & (centres < end - LEVEL_GAP)
    if not span.any():
        raise InputError(f"no envelope before {end * 1e6:.3f} us to take a level from")
    return float(np.median(amplitude[span]))


def dip(centres, amplitude, start, stop, before, after):
    """Depth in dB below the lower mode level (0 when it never goes below) and the time spent
    more than DIP_THRESHOLD_DB below it."""
    span = (centres >= start) & (centres < stop)
    if not span.any():
        raise InputError(f"no envelope between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    lower = min(before, after)
    if lower <= 0:
        raise InputError("a mode level is zero, so the tone never reached the output")
    depth = max(0.0, 20 * np.log10(lower / max(amplitude[span].min(), 1e-30)))
    threshold = lower * 10 ** (-DIP_THRESHOLD_DB / 20)
    step = np.median(np.diff(centres))
    length = float(np.count_nonzero(amplitude[span] < threshold) * step)
    return depth, length


def figures(events, time, value):
    change, tone_start, tone_end = events
    if change - tone_start < LEVEL_SPAN + LEVEL_GAP:
        raise InputError("the tone starts too late to give a level before the change")
    if tone_end - change < 2 * (LEVEL_SPAN + LEVEL_GAP):
        raise InputError("the tone ends too soon after the change to give a level after it")
    under_tone = (time >= tone_start) & (time <= tone_end)
    centres, amplitude = envelope(time[under_tone], value[under_tone])
    before = level(centres, amplitude, change)
    after = level(centres, amplitude, tone_end)
    depth, length = dip(centres, amplitude, change, tone_end - LEVEL_SPAN - LEVEL_GAP, before, after)
    return {
        "dip_db": depth,
        "dip_ns": length * 1e9,
        "before_dbv": 20 * np.log10(before),
        "after_dbv": 20 * np.log10(after),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        events = read_events(folder / "mode_events.txt")
        log(f"change at {events[0] * 1e6:.3f} us, tone from {events[1] * 1e6:.3f} to {events[2] * 1e6:.3f} us")
        time, value = read_wave(folder / "mode_wave.txt")
        log(f"{len(time)} time points from {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")
        results = figures(events, time, value)
    except InputError as error:
        print(f"Error: {error}", flush=True)
        return 1
    for name, number in results.items():
        print(f"{name} = {number:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
