"""Tests of the mode-change bench figures"""

import importlib.util
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

MODE_SCRIPT = ROOT / "tb" / "mode.py"
F_TONE = 2.44e9
HG_LEVEL = 1.0
LG_LEVEL = 0.1
CHANGE, TONE_START, TONE_END = 2.0e-6, 1.4e-6, 3.5e-6


@pytest.fixture(scope="module")
def mode():
    spec = importlib.util.spec_from_file_location("mode", MODE_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tone(before, after, dips=(), points_per_cycle=37):
    """A 2.44 GHz tone from TONE_START to TONE_END on an uneven time grid, at one level before
    CHANGE and another after it, with rectangular dips given as (start, length, amplitude)."""
    count = int((TONE_END - TONE_START) * F_TONE * points_per_cycle)
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(TONE_START, TONE_END, count))
    time = np.concatenate(([0.0], time))
    amplitude = np.where(time < CHANGE, before, after)
    for start, length, depth in dips:
        amplitude = np.where((time >= start) & (time < start + length), depth, amplitude)
    amplitude = np.where(time < TONE_START, 0.0, amplitude)
    return time, amplitude * np.sin(2 * np.pi * F_TONE * time + 0.3)


EVENTS = [CHANGE, TONE_START, TONE_END]


def test_no_dip(mode):
    print("a clean change gives no dip")
    figures = mode.figures(EVENTS, *tone(HG_LEVEL, LG_LEVEL))
    assert figures["dip_db"] == pytest.approx(0, abs=0.05)
    assert figures["dip_ns"] == 0
    assert figures["before_dbv"] == pytest.approx(0, abs=0.05)
    assert figures["after_dbv"] == pytest.approx(-20, abs=0.05)


def test_dip_below_the_lower_level_in_both_orders(mode):
    print("a dip is measured from the LG level whether LG comes before or after")
    down = mode.figures(EVENTS, *tone(HG_LEVEL, LG_LEVEL, [(2.2e-6, 100e-9, 0.02)]))
    assert down["dip_db"] == pytest.approx(20 * np.log10(0.1 / 0.02), abs=0.1)
    assert down["dip_ns"] == pytest.approx(100, abs=2)
    up = mode.figures(EVENTS, *tone(LG_LEVEL, HG_LEVEL, [(2.5e-6, 60e-9, 0.05)]))
    assert up["dip_db"] == pytest.approx(20 * np.log10(0.1 / 0.05), abs=0.1)
    assert up["dip_ns"] == pytest.approx(60, abs=2)
    assert up["before_dbv"] == pytest.approx(-20, abs=0.05)


def test_factor_of_two_in_depth_is_seen(mode):
    print("a dip to half the LG level reads 6 dB, not 3 or 12")
    figures = mode.figures(EVENTS, *tone(LG_LEVEL, LG_LEVEL, [(2.1e-6, 40e-9, 0.05)]))
    assert figures["dip_db"] == pytest.approx(6.02, abs=0.1)
    assert figures["dip_ns"] == pytest.approx(40, abs=2)


def test_shallow_dip_has_no_length(mode):
    print("a dip of 0.6 dB is under the 1 dB threshold")
    figures = mode.figures(EVENTS, *tone(HG_LEVEL, LG_LEVEL, [(2.3e-6, 100e-9, 0.1 * 10 ** (-0.6 / 20))]))
    assert figures["dip_db"] == pytest.approx(0.6, abs=0.05)
    assert figures["dip_ns"] == 0


def test_tone_too_short_fails(mode):
    print("a tone that starts just before the change gives no level")
    with pytest.raises(mode.InputError, match="starts too late"):
        mode.figures([CHANGE, CHANGE - 0.1e-6, TONE_END], *tone(HG_LEVEL, LG_LEVEL))


def run_post(folder):
    print(f"running mode.py in {folder}")
    return subprocess.run([sys.executable, str(MODE_SCRIPT)], cwd=ROOT, env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, timeout=60)


def write_case(folder, events_text, wave_lines):
    (folder / "mode_events.txt").write_text(events_text)
    (folder / "mode_wave.txt").write_text("\n".join(wave_lines) + "\n")


def wave_lines(time, value):
    return [" time            v(rfout)        "] + [f" {t:.8e} {v:.8e} " for t, v in zip(time, value)]


EVENTS_TEXT = " ".join(f"{t:.6e}" for t in EVENTS) + "\n"


def test_script_prints_figures(tmp_path):
    time, value = tone(HG_LEVEL, LG_LEVEL, [(2.2e-6, 100e-9, 0.02)], points_per_cycle=20)
    write_case(tmp_path, EVENTS_TEXT, wave_lines(time, value))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["dip_db"]) == pytest.approx(13.98, abs=0.15)
    assert float(figures["dip_ns"]) == pytest.approx(100, abs=2)


def test_missing_wave_fails(tmp_path):
    (tmp_path / "mode_events.txt").write_text(EVENTS_TEXT)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "mode_wave.txt: file is missing" in result.stdout


def test_garbled_wave_fails(tmp_path):
    time, value = tone(HG_LEVEL, LG_LEVEL, points_per_cycle=20)
    lines = wave_lines(time[:1000], value[:1000])
    lines[500] = " 1.0e-07 nan? "
    write_case(tmp_path, EVENTS_TEXT, lines)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not numeric" in result.stdout


def test_short_event_list_fails(tmp_path):
    time, value = tone(HG_LEVEL, LG_LEVEL, points_per_cycle=20)
    write_case(tmp_path, "2e-6 1.4e-6\n", wave_lines(time, value))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "expected 3 times" in result.stdout
