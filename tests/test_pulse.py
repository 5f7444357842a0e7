"""Pulse limits at every corner, run here because signoff cannot judge the pulse rows"""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT

CORNERS = ["tt", "slow", "fast", "cold"]
LIMITS = {"pad_peak_v": 4.5, "ib1_peak_ma": 2.0}
TIMEOUT = 600


def simulate(polarity, corner):
    """Run one pulse deck at one corner through signoff sim and return its printed figures."""
    bench = f"pulse_{polarity}"
    out = ROOT / "build" / "pulse_check" / f"{bench}_{corner}"
    done = subprocess.run(
        ["signoff", "sim", "signoff/lna.toml", bench, "--corner", corner, "--samples", "0", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    line = re.search(rf"(?m)^{bench} {corner}: (.*)$", done.stdout)
    if done.returncode != 0 or line is None:
        return None, done.stdout + done.stderr
    figures = dict(re.findall(r"(\w+)=(-?[0-9.eE+-]+)", line[1]))
    return {name: float(value) for name, value in figures.items()}, line[0]


@pytest.fixture(scope="module")
def pulses():
    cases = [(polarity, corner) for polarity in ("ps", "nd") for corner in CORNERS]
    print(f"running {len(cases)} pulse simulations")
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda case: simulate(*case), cases))
    return dict(zip(cases, results))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("polarity", ["ps", "nd"])
def test_pulse_limits(pulses, polarity, corner):
    figures, text = pulses[(polarity, corner)]
    print(text)
    assert figures is not None, f"pulse_{polarity} at {corner} gave no figures:\n{text}"
    for name, limit in LIMITS.items():
        assert name in figures, f"pulse_{polarity} at {corner} printed no {name}"
        assert 0 <= figures[name] <= limit, f"pulse_{polarity} at {corner}: {name} = {figures[name]} (at most {limit})"
