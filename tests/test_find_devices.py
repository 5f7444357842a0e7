"""Probes of parallel npn13G2 found by their nets"""

import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "tb" / "find_devices.py"

NETLIST = """\
* extracted leaves
.subckt lna_stage1 IN OUT E FEED VB VCAS VDD VSS
X0 mid VSS VSS rhigh l=30.3u w=0.5u b=0
X12 mid base E VSS npn13g2 nx=10
X13 mid base E VSS npn13g2
+ nx=10
X14 MID BASE e VSS npn13G2 nx=10
X9 OUT VCAS mid VSS npn13g2 nx=10
X15 E base mid VSS npn13g2 nx=10
X16 mid base E VSS npn13g2_hv nx=10
XQD E E base VSS npn13g2 nx=1
.ends lna_stage1
.subckt lna_stage2 IN OUT VB VCAS VDD VSS
X8 mid base emitter VSS npn13g2 nx=10
.ends lna_stage2
"""


def run(tmp_path, *args, text=NETLIST):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    out = tmp_path / "probes.ngs"
    command = [sys.executable, str(SCRIPT), str(netlist), *args, "--out", str(out)]
    print("running", " ".join(command[2:]))
    result = subprocess.run(command, capture_output=True, text=True, timeout=30)
    return result, out


def test_finds_parallel_devices(tmp_path):
    result, out = run(tmp_path, "lna_stage1", "xhg.xcore.xs1", "mid", "base", "E", "ic", "ic1_sum",
                      "--count", "3")
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "*ng_script"
    probes = [f"@q.xhg.xcore.xs1.{name}.qnpn13g2[ic]" for name in ("x12", "x13", "x14")]
    assert lines[1] == f"set ic1_sum_list = ( {' '.join(probes)} )"
    assert lines[2] == f'set ic1_sum = "{" + ".join(probes)}"'


def test_swapped_collector_and_emitter_not_taken(tmp_path):
    result, out = run(tmp_path, "lna_stage1", "xs1", "E", "base", "mid", "ib", "ib1",
                      "--count", "1")
    assert result.returncode == 0, result.stderr
    assert "@q.xs1.x15.qnpn13g2[ib]" in out.read_text()
    assert "x12" not in out.read_text()


def test_other_subckt(tmp_path):
    result, out = run(tmp_path, "lna_stage2", "xhg.xcore.xs2", "mid", "base", "emitter", "ic", "ic3",
                      "--count", "1")
    assert result.returncode == 0, result.stderr
    assert "@q.xhg.xcore.xs2.x8.qnpn13g2[ic]" in out.read_text()


@pytest.mark.parametrize("case, text, count, message", [
    ("wrong count", NETLIST, "4", "3 npn13G2 on mid base E, expected 4"),
    ("no such subckt", NETLIST.replace("lna_stage1", "lna_stageX"), "3", "no subcircuit lna_stage1"),
    ("no .ends", NETLIST.replace(".ends lna_stage1\n", ""), "3", "has no .ends"),
    ("last .ends missing", NETLIST.replace(".ends lna_stage1\n", "").split(".subckt lna_stage2")[0], "3", "has no .ends"),
    ("defined twice", NETLIST + NETLIST, "3", "defined 2 times"),
    ("garbled continuation", "+ nx=10\n" + NETLIST, "3", "continuation line"),
    ("missing netlist", None, "3", "No such file"),
])
def test_bad_input_fails(tmp_path, case, text, count, message):
    print(case)
    stale = tmp_path / "probes.ngs"
    stale.write_text("*ng_script\nset ic1_sum = \"1\"\n")
    result, out = run(tmp_path, "lna_stage1", "xs1", "mid", "base", "E", "ic", "ic1_sum",
                      "--count", count, text=text)
    assert result.returncode != 0
    assert "FAILED" in result.stderr and message in result.stderr, result.stderr
    assert not out.exists()


# Netlists split at their drawn wiring

WIRING = ROOT / "layout" / "wiring.py"


def split_netlist(tmp_path, name):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / name).read_text())
    return netlist


def test_split_net_keeps_devices(tmp_path):
    print("finding Q1 on a netlist whose base is split at its wiring")
    split_netlist(tmp_path, "stage1_wired.spice")
    result, out = run(tmp_path, "lna_stage1", "xlna.xcore.xs1", "mid", "base", "E", "ib", "ib1_sum",
                      "--count", "5", text=None)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    for name in ("x12", "x13", "x14", "x15", "x16"):
        assert f"@q.xlna.xcore.xs1.{name}.qnpn13g2[ib]" in text
    assert "rwire" not in text and "xqd" not in text


def test_split_net_far_side_has_no_devices(tmp_path):
    print("looking for Q1 on the far side of the base split")
    split_netlist(tmp_path, "stage1_wired.spice")
    result, out = run(tmp_path, "lna_stage1", "xs1", "mid", "base_feed", "E", "ib", "ib1_sum",
                      "--count", "5", text=None)
    assert result.returncode != 0
    assert "0 npn13G2 on mid base_feed E, expected 5" in result.stderr
    assert not out.exists()


def test_cut_split_netlist_fails(tmp_path):
    print("finding Q1 on a split netlist that was cut off")
    split_netlist(tmp_path, "stage1_wired_cut.spice")
    result, out = run(tmp_path, "lna_stage1", "xs1", "mid", "base", "E", "ib", "ib1_sum",
                      "--count", "5", text=None)
    assert result.returncode != 0
    assert "FAILED" in result.stderr and "has no .ends" in result.stderr, result.stderr
    assert not out.exists()


def test_wiring_split_is_found(tmp_path):
    print("splitting a Magic netlist with layout/wiring.py, then finding Q1 and Q2")
    wired = tmp_path / "cells.spice"
    split = subprocess.run([sys.executable, str(WIRING), "lna_stage1", str(CASES / "stage1_magic.spice"), str(wired)],
                           capture_output=True, text=True, timeout=30)
    assert split.returncode == 0, split.stderr
    assert ".subckt lna_stage1 IN OUT E FEED VB VCAS VDD VSS" in wired.read_text()
    result, out = run(tmp_path, "lna_stage1", "xs1", "mid", "base", "E", "ic", "ic1_sum",
                      "--count", "5", text=None)
    assert result.returncode == 0, result.stderr
    # Q2's collector and base are both split, so its devices sit on the nodes of the splits
    result, out = run(tmp_path, "lna_stage1", "xs1", "q2_collector", "q2_base", "mid", "ic", "ic2_sum",
                      "--count", "3", text=None)
    assert result.returncode == 0, result.stderr


def test_bias_places_are_checked(tmp_path):
    print("checking lna_bias's drawn places against those its paths were measured from")
    sys.path.insert(0, str(WIRING.parent))
    import wiring
    places = wiring.DRAWN_PLACES["lna_bias"]
    good = tmp_path / "good.log"
    good.write_text("layout lna_bias\n" + "\n".join(reversed(places)) + "\nwrote build/layout/lna_bias.gds\n")
    wiring.check_places("lna_bias", good)
    moved = tmp_path / "moved.log"
    moved.write_text("\n".join(places).replace("clamp on VCAS2 at 435.7", "clamp on VCAS2 at 437.7") + "\n")
    with pytest.raises(SystemExit, match="differ"):
        wiring.check_places("lna_bias", moved)
    short = tmp_path / "short.log"
    short.write_text("\n".join(places[:-1]) + "\n")
    with pytest.raises(SystemExit, match="differ"):
        wiring.check_places("lna_bias", short)
    garbled = tmp_path / "garbled.log"
    garbled.write_text("\n".join(places) + "\nclamp on VCAS1 at here\n")
    with pytest.raises(SystemExit, match="unreadable"):
        wiring.check_places("lna_bias", garbled)
    with pytest.raises(SystemExit, match="needed"):
        wiring.check_places("lna_bias", tmp_path / "missing.log")
