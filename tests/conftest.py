"""Shared fixtures for the rf tests"""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RF_SCRIPT = ROOT / "tb" / "rf.py"
TIMEOUT = 60


@pytest.fixture(scope="session")
def rf():
    spec = importlib.util.spec_from_file_location("rf", RF_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def run_rf():
    def run(folder):
        print(f"running rf.py on {folder}")
        return subprocess.run(
            [sys.executable, str(RF_SCRIPT), str(folder)], cwd=ROOT,
            capture_output=True, text=True, timeout=TIMEOUT)
    return run


@pytest.fixture
def write_wrdata():
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    def write(path, names, rows):
        lines = [" " + "".join(f"{name:<16}" for name in names)]
        lines += [" " + " ".join(f"{value:.8e}" for value in row) + " " for row in rows]
        Path(path).write_text("\n".join(lines) + "\n")
    return write


@pytest.fixture
def ngspice():
    """Run a deck from tests/cases in a folder; with kit=True, beside the PDK start-up file."""
    def run(deck, folder, kit=False):
        executable = shutil.which("ngspice")
        if executable is None:
            pytest.fail("ngspice is not on PATH")
        source = CASES / deck
        if not source.is_file():
            pytest.fail(f"{source} is missing")
        folder = Path(folder)
        shutil.copy(source, folder / deck)
        env = dict(os.environ)

        # add the kit's start-up file
        spiceinit = ""
        if kit:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                pytest.fail("PDK_ROOT is not set")
            kit_init = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
            if not kit_init.is_file():
                pytest.fail(f"{kit_init} is missing")
            spiceinit = kit_init.read_text()
            env["PDK"] = "ihp-sg13g2"
        (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")

        print(f"ngspice {deck}")
        result = subprocess.run(
            [executable, "-b", deck], cwd=folder, env=env,
            capture_output=True, text=True, timeout=TIMEOUT)
        output = result.stdout + result.stderr
        (folder / (Path(deck).stem + ".log")).write_text(output)
        errors = [line for line in output.splitlines() if "error" in line.lower()]
        if result.returncode != 0 or errors:
            pytest.fail(f"ngspice {deck} failed (exit {result.returncode}):\n{output[-2000:]}")
        return output
    return run
