# Datasheet generator
import argparse
import csv
import datetime
import json
import math
import os
import re
import struct
import subprocess
import sys
import tomllib
import zlib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RUN = Path("build/signoff/lna")
CORE_RUN = Path("build/signoff/lna_core")
OUTPUT = Path("doc/datasheet.md")
CONFIGURATION = Path("signoff/lna.toml")
LIMITS = Path("signoff/lna.limits.toml")
CORE_CONFIGURATION = Path("signoff/lna_core.toml")
PENDING = Path("signoff/pending")
RTL = Path("rtl/lna_gain_ctrl.sv")
STRONG_DECK = Path("tb/strong.sp")
MODEL = Path("model/lna.va")
MODE_CHANGE = Path("doc/mode_change.csv")
LAYOUT_PICTURE = Path("doc/lna_core_layout.png")
PLOTS = {
    "sparams": Path("doc/lna_sparams.png"),
    "nf": Path("doc/lna_nf.png"),
    "pulse": Path("doc/lna_pulse.png"),
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODE_CHANGE_HEADER = ["case", "corner", "dip_db", "dip_ns"]
CLOCK_HZ = 16e6
IREF_UA = 50
AREA_FIGURE = "lna_core.area_um2"

# Command benches whose figures do not come from a SPICE netlist of the IP
COMMAND_SOURCES = {
    "model": "Verilog-A model",
    "logic": "RTL in Icarus",
    "flow": "OpenROAD flow",
}

BLOCK_DIAGRAM = r"""
              VDD                         VDD                           VDD
               |                           |                             |
             [L1 4 nH]                   [RL 125]                    lna_clamp
               |                           |                         (RC 1 us, hv inverter,
RFIN --+--[Lb 9.8 nH]---lna_stage1--+--lna_stage2--[MS2]--+-- RFOUT   12 mm hv NMOS)
 pad   |                 Q1/Q2        |   Q3/Q4     HG    |               |
       |                 cascode      |   cascode         |               VSS
    lna_esd              0.73 pF DC   +--switched rsil pi-+
  2 + 2 stacked           block       |   LG
  diodes, 6 x Nx=10         |       tank pull    lna_atten holds MS2, the pi, the tank
                        [Le 0.38 nH]  (LG)      pull and the 8 pF output coupling
                          |                                  ^ BYP_ON, BYP_ONB
                         VSS             lna_gain_drv <-- S2_EN, BYP_EN (1.2 V) <-- lna_gain_ctrl <-- GAIN, CLK, RST_N
                                               | S2_ON                                  |
IREF --> lna_bias --> VB1, VB2, VCAS1, VCAS2 (S2_ON low turns Q3 off)                --> READY
""".strip("\n")


class DatasheetError(Exception):
    pass


def log(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# Read values.csv

@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{shown(path)}: the header must be {','.join(VALUES_HEADER)}")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(
                f"{shown(path)} line {number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        if not row or not where:
            raise DatasheetError(f"{shown(path)} line {number}: empty row or where")
        try:
            number_value = float(text)
        except ValueError:
            raise DatasheetError(f"{shown(path)} line {number}: value {text!r} is no number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{shown(path)} line {number}: value {text!r} is not finite")
        values.append(Value(row, where, number_value, unit, netlist))
    return values


# Sort values by corner, sample or fault

def classify(where, corners):
    """('corner', name), ('sample', corner, index) or ('other', where)."""
    words = where.split()
    if not words or words[0] not in corners:
        return ("other", where)
    if "sample" in words:
        position = words.index("sample")
        if position + 1 < len(words) and words[position + 1].isdigit():
            return ("sample", words[0], int(words[position + 1]))
        return ("other", where)
    return ("corner", words[0])


@dataclass
class Summary:
    count: int
    least: float
    least_where: str
    typical: float | None
    greatest: float
    greatest_where: str
    mean: float


def summarize(values, kind, corners):
    """Least, typical (tt, or the sample mean) and greatest of one row's values of one kind."""
    chosen = [value for value in values if classify(value.where, corners)[0] == kind]
    if not chosen:
        return None
    least = min(chosen, key=lambda value: value.value)
    greatest = max(chosen, key=lambda value: value.value)
    mean = sum(value.value for value in chosen) / len(chosen)
    typical = None
    if kind == "corner":
        for value in chosen:
            if classify(value.where, corners)[1] == "tt":
                typical = value.value
                break
    else:
        typical = mean
    return Summary(len(chosen), least.value, least.where, typical, greatest.value, greatest.where, mean)


# Read a run folder

@dataclass
class Run:
    folder: Path
    name: str
    report: dict
    values: list
    modified: str


def report_time(path):
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, tz=datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)} is not JSON: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or "checks" not in report:
        raise DatasheetError(f"{shown(path)} holds no verdict or checks")
    return report


def read_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"no signoff run in {shown(folder)}; run `make check` (or signoff run) first")
    for path in (folder / "report.json", folder / "spec" / "values.csv"):
        if not path.is_file():
            raise DatasheetError(f"no complete signoff run in {shown(folder)}: {shown(path)} is missing; "
                                 "run `make check` (or signoff run) first")
    report = read_report(folder)
    values = read_values(folder / "spec" / "values.csv")
    name = report.get("name") or folder.name
    return Run(folder, name, report, values, report_time(folder / "report.json"))


def run_label(folder):
    """Configuration, folder and report time of a run, as plots and tables name it."""
    folder = Path(folder)
    report = read_report(folder)
    name = report.get("name") or folder.name
    return label_text(name, folder, report_time(folder / "report.json"))


def label_text(name, folder, modified):
    return f"run of signoff/{name}.toml in {shown(folder)} (report.json of {modified})"


def describe(run):
    return label_text(run.name, run.folder, run.modified)


# Identify the work tree

def git_state(ignore):
    try:
        commit = subprocess.run(
            ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True
        ).stdout.strip()
        status = subprocess.run(
            ["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True
        ).stdout
    except (OSError, subprocess.CalledProcessError):
        return "outside a git work tree"

    # Leave out the datasheet and the plots of the run, which make plots and make datasheet rewrite
    ignored = {shown(path) for path in ignore}
    changed = [line[3:].strip() for line in status.splitlines() if line[3:].strip() not in ignored]
    return f"commit {commit}" + (" + local changes" if changed else "")


# Read the configurations

def load_toml(path):
    path = ROOT / path
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    with path.open("rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{shown(path)}: {error}") from None


def corner_table(limits):
    corners = limits.get("corner", [])
    if not corners:
        raise DatasheetError(f"{LIMITS} lists no corner")
    return corners


def read_pending(path):
    path = ROOT / path
    if not path.is_file():
        return []
    items = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        items.append((key, reason.strip()))
    return items


# Say which netlist a bench simulated

def cells_of_bench(folder, bench):
    """Cells in the run's own cells.spice of a bench, each marked extracted or schematic."""
    bench_folder = Path(folder) / "spec" / bench
    netlists = sorted(bench_folder.glob("*/cells.spice")) if bench_folder.is_dir() else []
    if not netlists:
        return None
    # A project's own extraction keeps its own title line under signoff's, so a cell can be
    # named twice; it counts as extracted when either line says so
    cells = {}
    for line in netlists[0].read_text().splitlines():
        match = re.match(r"^\*\s+([A-Za-z_]\w*)(, extracted by ([\w ]+))?\s*$", line)
        if match and not line.startswith("* The cells"):
            cells[match.group(1)] = cells.get(match.group(1), False) or match.group(2) is not None
    return list(cells.items())


def drawn_leaves():
    configuration = load_toml(CONFIGURATION)
    return [cell["name"] for cell in configuration.get("cell", []) if "layout" in cell]


def netlist_label(bench, folder, leaves):
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    cells = cells_of_bench(folder, bench)
    if cells is None:
        return "not recorded"

    # Leave out the kit's standard cells that drive the enables on the bench
    cells = [(name, extracted) for name, extracted in cells if not name.startswith("sg13g2_")]
    extracted = [name for name, flag in cells if flag]
    schematic = [name for name, flag in cells if not flag]
    if extracted and set(extracted) == set(leaves) and schematic:
        return "extracted leaves"
    if extracted == ["lna_core"]:
        return "flat extracted core"
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return "; ".join(parts) if parts else "not recorded"


def mixed_netlist_sentence(folder, benches, leaves):
    """The cells behind the label 'extracted leaves', read from the first bench that has it."""
    for bench in benches:
        if netlist_label(bench, folder, leaves) != "extracted leaves":
            continue
        cells = cells_of_bench(folder, bench)
        schematic = [name for name, flag in cells if not flag and not name.startswith("sg13g2_")]
        wired = [cell["name"] for cell in load_toml(CONFIGURATION).get("cell", []) if "extracted" in cell]
        sentence = (f"Extracted leaves means that {join_words(leaves)} are extracted from their "
                    f"layouts one by one and {join_words(schematic)} are simulated from their schematics.")
        if wired:
            sentence += (f" The RF nets on npn13G2 of {join_words(wired)} are split at their drawn wiring "
                         "by layout/wiring.py, which inserts the drawn resistance.")
        return sentence
    return ""


def join_words(words):
    words = list(words)
    if len(words) <= 1:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


# Read the sign-off verdict of each row

def row_status(report, row, stretch):
    items = report.get("checks", {}).get("spec", {}).get("items", [])
    for item in items:
        if item.get("name") == row:
            if item.get("status") == "pass":
                return "met"
            if item.get("pending"):
                return "open"
            return "missed"
    if stretch:
        return "recorded"
    return "not judged"


def stretch_status(spec, values, corners):
    """A stretch row gates nothing, so say plainly where it is met and where it is missed."""
    missed = [corner_of(value.where) for value in values
              if classify(value.where, corners)[0] == "corner"
              and (("min" in spec and value.value < spec["min"]) or ("max" in spec and value.value > spec["max"]))]
    if not values:
        return "not in this run"
    return f"missed at {', '.join(missed)} (stretch)" if missed else "met (stretch)"


def open_items(report):
    """Failed items of every check, with the pending reason where there is one."""
    items = []
    for check, body in report.get("checks", {}).items():
        if body.get("status") in ("pass", "n/a"):
            continue
        for item in body.get("items", []):
            if item.get("status") != "pass":
                reason = item.get("pending") or item.get("text", "")
                items.append((f"{check}:{item.get('name')}", reason))
    return items


# Format numbers and limits

def number(value):
    if value is None:
        return ""
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f">= {number(low)}"
    elif high is not None:
        text = f"<= {number(high)}"
    else:
        return "record"
    if spec.get("stretch"):
        text += " (stretch)"
    if spec.get("project"):
        text += " (project)"
    return text


def ordinal(count):
    if count % 100 in (11, 12, 13):
        return f"{count}th"
    return f"{count}{ {1: 'st', 2: 'nd', 3: 'rd'}.get(count % 10, 'th')}"


def corner_of(where):
    return where.split()[0]


def figure_bench(spec):
    return spec["figure"].split(".", 1)[0]


# Read plots and their run

def png_text(path):
    """tEXt and iTXt chunks of a PNG file."""
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{shown(path)} is not a PNG file")
    chunks = {}
    position = 8
    while position + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        position += 12 + length
        if kind == b"tEXt":
            key, _, text = body.partition(b"\0")
            chunks[key.decode("latin-1")] = text.decode("latin-1")
        elif kind == b"iTXt":
            key, _, rest = body.partition(b"\0")
            compressed, rest = rest[0], rest[2:]
            _, _, rest = rest.partition(b"\0")
            _, _, text = rest.partition(b"\0")
            if compressed:
                text = zlib.decompress(text)
            chunks[key.decode("latin-1")] = text.decode("utf-8")
        elif kind == b"IEND":
            break
    return chunks


def plot_block(key, alt, current_run):
    path = ROOT / PLOTS[key]
    if not path.is_file():
        return [f"The plot {PLOTS[key]} is not drawn yet. `make plots` draws it from the last run.", ""]
    text = png_text(path)
    source = text.get("Source")
    lines = [f"![{alt}]({path.name})", ""]
    if source:
        caption = f"Drawn by {text.get('Software', 'an unnamed script')} from the {source}."
        if source != current_run:
            caption += " Note that this is not the run that the tables come from."
    else:
        caption = "This plot names no run, so it must be redrawn with `make plots` before it is used."
    lines += [caption, ""]
    return lines


# Read the controller and the model

def rtl_parameter(text, name):
    match = re.search(rf"parameter\s+(?:int\s+unsigned\s+|int\s+|integer\s+)?{name}\s*=\s*(\d+)", text)
    if not match:
        raise DatasheetError(f"{RTL} sets no parameter {name}")
    return int(match.group(1))


def read_mode_change(path):
    path = ROOT / path
    if not path.is_file():
        return None
    comments, rows = [], []
    lines = path.read_text().splitlines()
    body = []
    for number_line, line in enumerate(lines, start=1):
        if line.startswith("#"):
            comments.append(line.lstrip("#").strip())
        elif line.strip():
            body.append((number_line, line))
    if not body or [field.strip() for field in body[0][1].split(",")] != MODE_CHANGE_HEADER:
        raise DatasheetError(f"{shown(path)}: the header must be {','.join(MODE_CHANGE_HEADER)}")
    for number_line, line in body[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(MODE_CHANGE_HEADER):
            raise DatasheetError(f"{shown(path)} line {number_line}: {len(fields)} fields, expected 4")
        try:
            depth, length = float(fields[2]), float(fields[3])
        except ValueError:
            raise DatasheetError(f"{shown(path)} line {number_line}: dip_db or dip_ns is no number") from None
        rows.append((fields[0], fields[1], depth, length))
    return comments, rows


def deck_times_ns(path, names):
    """Values in ns of the deck's .param entries such as hold=60n."""
    text = (ROOT / path).read_text()
    times = {}
    for name in names:
        match = re.search(rf"^\.param\b.*\b{name}=([0-9.]+)n\b", text, re.M)
        if not match:
            raise DatasheetError(f"{path} sets no {name} in ns on a .param line")
        times[name] = float(match.group(1))
    return times


def strong_cases(specs):
    """Gating rows of the strong-input bench, each with its level in dBm from its 'at' table."""
    cases = []
    for spec in specs:
        if spec["figure"] != "strong.vce_max_v" or spec.get("samples") or spec.get("stretch"):
            continue
        level = spec.get("at", {}).get("level")
        if not isinstance(level, (int, float)):
            raise DatasheetError(f"row {spec['name']} of the strong bench sets no numeric level in 'at'")
        cases.append((spec, float(level)))
    if not cases:
        raise DatasheetError("signoff/lna.toml has no gating row on strong.vce_max_v")
    return cases


def model_module(path):
    text = (ROOT / path).read_text()
    match = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)", text)
    if not match:
        raise DatasheetError(f"{path} declares no module with ports")
    ports = [port.strip() for port in match.group(2).replace("\n", " ").split(",") if port.strip()]
    return match.group(1), ports


# Write the sections

def section_overview():
    return [
        "dit_twogain_lna is a 2.4 GHz low-noise amplifier with two gains, on IHP SG13G2. It is a "
        "two-stage npn13G2 cascode with its own low-capacitance ESD network (stacked diodes at the "
        "RF pad and an RC-triggered rail clamp). You select high gain (HG) for weak links, where "
        "both stages are on, and low gain (LG) near a strong transmitter, where stage 2 is off and "
        "stage 1 drives the output through a switched rsil attenuator, with stage 2's output switch "
        "open and the L1 tank pulled down. The gain controller "
        "lna_gain_ctrl turns your GAIN request into the two enables and never turns stage 2 on "
        "while LG is requested.",
        "",
    ]


def section_diagram():
    return ["## Block diagram", "", "```", BLOCK_DIAGRAM, "```", "",
            "The coils are lumped models outside the drawn core. The core lna_core holds lna_esd, "
            "lna_stage1, lna_stage2 and lna_bias.", ""]


def section_pins():
    return [
        "## Pins", "",
        "The amplifier is the subcircuit `lna RFIN RFOUT VDD VSS VDDD IREF S2_EN BYP_EN`.", "",
        "| Pin | Direction | Domain | Description |",
        "|---|---|---|---|",
        "| RFIN | input | RF | Input pad with the ESD network. Drive it from a 50 ohm source at 0 V DC. |",
        "| RFOUT | output | RF | Output for a 50 ohm load, AC coupled. |",
        "| VDD | supply | 2.5 V | Analog supply. |",
        "| VSS | supply | 0 V | Ground and substrate. Every figure assumes that VSS is the same node as "
        "the ground of the RF source and load. Inductance between them adds to the stage-1 emitter "
        "coil, and no run covers it. |",
        "| VDDD | supply | 1.2 V | Logic supply of the level shifters in the gain driver. |",
        "| IREF | input | analog | Bias reference. Sink 50 uA from this pin. |",
        "| S2_EN | input | 1.2 V CMOS | High turns stage 2 on, as high gain needs. |",
        "| BYP_EN | input | 1.2 V CMOS | High turns the attenuator path on, as low gain needs. |",
        "",
        "The gain controller lna_gain_ctrl (rtl/lna_gain_ctrl.sv) is 1.2 V logic that drives the two enables.",
        "",
        "| Pin | Direction | Domain | Description |",
        "|---|---|---|---|",
        "| GAIN | input | 1.2 V CMOS | Gain request, high for HG. It may change at any time, because it is synchronised inside. |",
        "| CLK | input | 1.2 V CMOS | 16 MHz clock. |",
        "| RST_N | input | 1.2 V CMOS | Reset, active low and asynchronous. |",
        "| S2_EN, BYP_EN | output | 1.2 V CMOS | Connect to the amplifier pins of the same names. |",
        "| READY | output | 1.2 V CMOS | High while the requested gain is in force. |",
        "",
    ]


def section_conditions(corners):
    supplies = [corner["vdd"] for corner in corners]
    logic = [corner.get("params", {}).get("vdd_dig") for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    typical = next((corner for corner in corners if corner["name"] == "tt"), corners[0])
    lines = [
        "## Operating conditions", "",
        "| Quantity | Min | Typ | Max | Unit |",
        "|---|---|---|---|---|",
        f"| VDD | {number(min(supplies))} | {number(typical['vdd'])} | {number(max(supplies))} | V |",
    ]
    if all(value is not None for value in logic):
        lines.append(f"| VDDD | {number(min(logic))} | {number(typical['params']['vdd_dig'])} "
                     f"| {number(max(logic))} | V |")
    lines += [
        f"| Temperature | {number(min(temperatures))} | {number(typical['temp'])} "
        f"| {number(max(temperatures))} | C |",
        f"| IREF, sunk | | {IREF_UA} | | uA |",
        f"| CLK | | {number(CLOCK_HZ / 1e6)} | | MHz |",
        "",
        "The sign-off run takes its figures at these corners, which span the conditions above:", "",
        "| Corner | Process | Resistors, capacitors, HBT | VDD (V) | VDDD (V) | Temperature (C) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        passives = ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        lines.append(f"| {corner['name']} | {corner['process']} | {passives} | {number(corner['vdd'])} "
                     f"| {number(corner.get('params', {}).get('vdd_dig'))} | {number(corner['temp'])} |")
    lines.append("")
    return lines


def spec_rows(specs, run, corners, leaves):
    """Corner rows and mismatch rows of the electrical table."""
    by_row = {}
    for value in run.values:
        by_row.setdefault(value.row, []).append(value)

    corner_lines, sample_lines = [], []
    for spec in specs:
        name = spec["name"]
        values = by_row.get(name, [])
        label = netlist_label(figure_bench(spec), run.folder, leaves)
        unit = next((value.unit for value in values if value.unit), spec.get("unit", ""))
        status = row_status(run.report, name, spec.get("stretch", False))
        if spec.get("stretch") and ("min" in spec or "max" in spec):
            status = stretch_status(spec, values, corners)
        about = spec.get("about", name)

        # Mismatch rows
        if spec.get("samples"):
            summary = summarize(values, "sample", corners)
            if summary is None:
                sample_lines.append(f"| {about} | | | not in this run | | {unit} | {limit_text(spec)} "
                                    f"| {label} | not in this run |")
            else:
                sample_lines.append(
                    f"| {about} | {summary.count} | {number(summary.least)} | {number(summary.mean)} "
                    f"| {number(summary.greatest)} | {unit} | {limit_text(spec)} | {label} | {status} |")
            continue

        # Corner rows
        summary = summarize(values, "corner", corners)
        if summary is None:
            corner_lines.append(f"| {about} | | not in this run | | {unit} | {limit_text(spec)} "
                                f"| {label} | not in this run |")
            continue
        least, greatest = number(summary.least), number(summary.greatest)
        if summary.count > 1:
            least += f" ({corner_of(summary.least_where)})"
            greatest += f" ({corner_of(summary.greatest_where)})"
        corner_lines.append(
            f"| {about} | {least} | {number(summary.typical)} | {greatest} | {unit} "
            f"| {limit_text(spec)} | {label} | {status} |")
    return corner_lines, sample_lines


def section_characteristics(specs, core_specs, run, core_run, corners, leaves):
    benches = [figure_bench(spec) for spec in specs]
    lines = [
        "## Electrical characteristics", "",
        f"The figures are from the {describe(run)}. Min and Max are the extremes over the corners, "
        "with the corner in parentheses, and Typ is the tt corner. Specification is the limit that "
        "the specification sets, (project) marks a limit of the project's own, and a record row has "
        "none. Netlist names what the run simulated "
        "for the row, and Sign-off is the verdict of the run on it.", "",
    ]
    sentence = mixed_netlist_sentence(run.folder, benches, leaves)
    if sentence:
        lines += [sentence, ""]

    corner_lines, sample_lines = spec_rows(specs, run, corners, leaves)
    lines += [
        "| Parameter | Min | Typ | Max | Unit | Specification | Netlist | Sign-off |",
        "|---|---|---|---|---|---|---|---|",
        *corner_lines, "",
    ]
    if sample_lines:
        lines += [
            "Mismatch is run as fixed-seed samples at tt. Mean is the mean of the samples.", "",
            "| Parameter | Samples | Min | Mean | Max | Unit | Specification | Netlist | Sign-off |",
            "|---|---|---|---|---|---|---|---|---|",
            *sample_lines, "",
        ]

    # Rows of the flat extracted core
    lines += ["### Flat extracted core", ""]
    lines += [
        f"The whole core extracted flat, from the {describe(core_run)}, probed at its ports "
        "with the attenuator, gain driver and clamp from their schematics.", "",
        "| Parameter | Min | Typ | Max | Unit | Specification | Netlist | Sign-off |",
        "|---|---|---|---|---|---|---|---|",
    ]
    core_lines, _ = spec_rows(core_specs, core_run, corners, leaves)
    lines += [*core_lines, ""]
    return lines


def section_plots(current_run):
    lines = ["## Gain, match and noise against frequency", "",
             "S21 and S11 of both modes over the four corners, with the ISM band shaded and the "
             "specification's limits drawn:", ""]
    lines += plot_block("sparams", "S21 and S11 over the corners", current_run)
    lines += ["Noise figure of both modes over the four corners, referred to a 290 K source:", ""]
    lines += plot_block("nf", "Noise figure over the corners", current_run)
    lines += ["## ESD pulses", "",
              "Pad voltage and stage-1 base current under the 0.5 A, 100 ns pulses from a 50 ohm "
              "line (PS with VSS grounded, ND with VDD grounded), with the chip unpowered. The "
              "figures run the npn13G2 compact model beyond its stated current range, so they are "
              "compact-model estimates. The base current is the compact model's junction current of "
              "Q1, without the current that charges its junction capacitances, so the current at "
              "the base terminal is higher, most of all in ND.", ""]
    lines += plot_block("pulse", "Pad voltage and stage-1 base current under the pulses", current_run)
    return lines


def section_largest_input(run, corners, specs):
    by_row = {}
    for value in run.values:
        by_row.setdefault(value.row, []).append(value)

    def span(row, unit):
        summary = summarize(by_row.get(row, []), "corner", corners)
        if summary is None:
            return "not in this run"
        text = f"{number(summary.typical)} {unit} at tt" if summary.typical is not None else ""
        if summary.count > 1:
            text += f" ({number(summary.least)} to {number(summary.greatest)} {unit} over the corners)"
        return text.strip()

    def worst(row):
        summary = summarize(by_row.get(row, []), "corner", corners)
        if summary is None:
            return "not in this run"
        return f"{number(summary.greatest)} V ({corner_of(summary.greatest_where)})"

    times = deck_times_ns(STRONG_DECK, ("t_ramp", "hold_state", "hold_reaction", "watch"))
    lines = [
        "## Largest input", "",
        f"Each strong input below is a 2.44 GHz tone ramped in over {number(times['t_ramp'])} ns from "
        f"the operating point of its state, held {number(times['hold_state'])} ns in each state, stopped at "
        f"once on a whole cycle and followed for {number(times['watch'])} ns, with VDD at 2.625 V at "
        "every corner. The enables are driven as lna_gain_ctrl drives them. The figure is the "
        "largest abs(Vce) of any npn13G2 over the whole run:", "",
        "| Case | Input | Largest abs(Vce), worst corner | Limit |",
        "|---|---|---|---|",
    ]
    for spec, level in strong_cases(specs):
        case = spec.get("about", spec["name"]).removeprefix("Largest npn13G2 abs(Vce), ")
        lines.append(f"| {case[:1].upper() + case[1:]} | {number(level)} dBm | {worst(spec['name'])} "
                     f"| {limit_text(spec)} |")
    lines += [
        "",
        f"High gain holds LG's largest input until the controller has changed to low gain. The "
        f"sign-off rows hold it {number(times['hold_state'])} ns, and `make blocker` holds it "
        f"{number(times['hold_reaction'])} ns at every corner, more than twice the controller's "
        "reaction of 2 to 3 clock edges at 16 MHz (125 to 190 ns) plus the detector's own time "
        "(figures in the design notes, section \"Blockers through the mode changes\"). Keep your input at or "
        "below -5 dBm in both modes, because larger inputs are not covered by any run, and answer a "
        "blocker that appears in high gain with a change to low gain within that time. Both modes "
        "are compressed well before these levels:", "",
        "| Mode | Input 1 dB compression (model) |",
        "|---|---|",
        f"| HG | {span('p1db_hg', 'dBm')} |",
        f"| LG | {span('p1db_lg', 'dBm')} |",
        "",
        "## Supply current", "",
        "VDD current of each mode at 2.625 V. The settled figures come from the powerup bench, "
        "with the controller in the loop and no input, and the figures under the largest input "
        "from the strong-input bench, averaged over the last 20 ns of the held tone:", "",
        "| Mode | Settled, no input | Under the largest input |",
        "|---|---|---|",
        f"| HG | {span('idd_hg', 'mA')} | {span('idd_hg_blocker', 'mA')} |",
        f"| LG | {span('idd_lg', 'mA')} | {span('idd_lg_largest_input', 'mA')} |",
        "",
    ]

    # Say why LG draws more, where it does
    hg = summarize(by_row.get("idd_hg", []), "corner", corners)
    lg = summarize(by_row.get("idd_lg", []), "corner", corners)
    if hg and lg and hg.typical is not None and lg.typical is not None and lg.typical > hg.typical:
        lines += [f"At tt LG draws {number(lg.typical - hg.typical)} mA more than HG, because the tank "
                  "pull sinks current from VDD through the stage-1 drop resistor while stage 1 keeps "
                  "its own current.", ""]
    return lines


def section_gain_control():
    text = (ROOT / RTL).read_text()
    settle = rtl_parameter(text, "SETTLE_CYCLES")
    period_ns = 1e9 / CLOCK_HZ

    def duration(cycles):
        nanoseconds = cycles * period_ns
        return f"{number(nanoseconds / 1000)} us" if nanoseconds >= 1000 else f"{number(nanoseconds)} ns"

    lines = [
        "## Gain control", "",
        "| State | S2_EN | BYP_EN | Stage 2 | Output switch MS2 | Attenuator path and tank pull |",
        "|---|---|---|---|---|---|",
        "| HG | 1 | 0 | on | closed | off, shunts on |",
        "| LG, and in reset | 0 | 1 | Q3 off | open, stage 2 terminated | on |",
        "| changing from LG to HG | 1 | 1 | settling | open, stage 2 terminated | on |",
        "",
        f"lna_gain_ctrl runs from the {number(CLOCK_HZ / 1e6)} MHz CLK. GAIN passes a two-flop "
        "synchroniser, so a change starts on the third rising CLK edge after GAIN moves "
        f"({duration(2)} to {duration(3)}). Stage 2 is never on while LG is the target, so the "
        "change to LG takes one edge, and only the change to HG is make before break. While both "
        "enables are high, MS2 is open and MTERM terminates stage 2's output with about 100 ohm, so "
        "stage 2 swings no more than in HG:", "",
        "| Change | First edge | Then | Both enables high |",
        "|---|---|---|---|",
        "| HG to LG | BYP_EN rises and S2_EN falls | on the same edge | never |",
        f"| LG to HG | S2_EN rises | BYP_EN falls SETTLE_CYCLES = {settle} cycles later | {duration(settle)} |",
        "",
        "READY falls on the edge on which S2_EN rises and rises on the edge on which BYP_EN "
        "falls, so it stays high through a change to LG. A request for LG that arrives during "
        "the count drops S2_EN on the edge on which it leaves the synchroniser. Reset holds LG "
        "with READY high, and the synchroniser reads LG while RST_N is low. After RST_N is "
        f"released with GAIN high, S2_EN rises on the third CLK edge and BYP_EN falls on the "
        f"{ordinal(settle + 3)}, and with GAIN low the controller stays in LG. The cycle count "
        "is read from rtl/lna_gain_ctrl.sv.", "",
        "Release RST_N no sooner than 1 us after IREF is applied. The count times stage 2's "
        "turn-on from the rise of S2_EN, and before IREF is present neither stage carries "
        "current. The powerup bench releases RST_N this way at every corner and requires stage 2 "
        "at 90 % of its current or more whenever BYP_EN falls (the row s2_current_at_bypass_off).", "",
    ]

    # Add the dips of the mode-change bench
    recorded = read_mode_change(MODE_CHANGE)
    if recorded is None:
        lines += ["The output can dip during a change. The mode-change bench that measures the depth "
                  "and length of the dip has not been recorded yet.", ""]
        return lines
    comments, rows = recorded
    lines += ["The output can dip during a change. The mode-change "
              "bench (`make mode`, outside CI, recorded at the commit that its notes name) drives a -40 dBm tone at 2.44 GHz through each change "
              "with the controller in the loop. Depth is how far the output falls below the lower of "
              f"the two mode levels, and length is the time it spends more than 1 dB below it ({MODE_CHANGE}):", "",
              "| Case | Corner | Dip depth (dB) | Dip length (ns) |", "|---|---|---|---|"]
    lines += [f"| {case} | {corner} | {number(depth)} | {number(length)} |" for case, corner, depth, length in rows]
    lines.append("")
    if comments:
        lines += ["The record's own notes:", ""] + [f"- {comment}" for comment in comments] + [""]
    return lines


def section_model(run, corners, specs):
    lines = ["## Behavioural model", ""]
    if not (ROOT / MODEL).is_file():
        return lines + [f"The behavioural Verilog-A model ({MODEL}) is not yet built, so the rows "
                        "that come from it (model agreement, IIP3 and compression) are not in this run.", ""]
    module, ports = model_module(MODEL)

    # Take the agreement row and its limit
    row = next((spec for spec in specs if spec["figure"] == "model.s21_err_db"), None)
    errors = [value for value in run.values
              if row and value.row == row["name"] and classify(value.where, corners)[0] == "corner"]
    if errors:
        worst = max(errors, key=lambda value: abs(value.value))
        limit = f", against the {number(row['max'])} dB that the specification allows" if "max" in row else ""
        agreement = (f"In the run above, the model differs from the transistors by at most "
                     f"{number(abs(worst.value))} dB in HG S21 at 2.44 GHz ({corner_of(worst.where)}){limit}.")
    else:
        agreement = "Its agreement row with the transistors is not in this run."

    instance = " ".join(port.lower() for port in ports)
    return lines + [
        f"{MODEL} is a behavioural Verilog-A model of the amplifier (module {module}), compiled with "
        "OpenVAF. The model bench fits its parameters at each corner from block simulations at that "
        f"corner. {agreement} Use it for runs that are too long on the transistors, such as two-tone "
        "and compression sweeps.", "",
        "Compile it, then load it in ngspice with pre_osdi, so that it is in place before the circuit is read:", "",
        "```",
        f"openvaf {MODEL} -o lna.osdi",
        "```", "",
        "```",
        ".control",
        "pre_osdi lna.osdi",
        ".endc",
        f".model lna_model {module}",
        f"Nlna {instance} lna_model",
        "```", "",
        "The .model line above takes the defaults of model/lna.va, which are close to the tt fit. "
        "The model bench writes the card it fitted at each corner as lna_fitted.model in its run "
        f"folder ({shown(run.folder)}/spec/model/CORNER/lna_fitted.model). Include that card and "
        "name lna_fitted on the instance to simulate that corner. The HG pin selects high gain "
        "above 0.5 V.", "",
    ]


def read_area(core_run):
    for value in core_run.values:
        if value.row == AREA_FIGURE:
            return value.value
    area = core_run.report.get("figures", {}).get(AREA_FIGURE)
    return float(area) if isinstance(area, (int, float)) else None


def section_layout(core_run):
    lines = ["## Layout", "", f"![lna_core]({LAYOUT_PICTURE.name})", "",
             "The picture is drawn by tools/plot_layout.py from build/layout/lna_core.gds, which "
             "`make layout` builds from the Magic scripts.", ""]
    area = read_area(core_run)
    if area is None:
        return lines + ["The area of lna_core is not in this run.", ""]
    lines.append(f"lna_core covers {area:,.0f} um2, the figure {AREA_FIGURE} of the {describe(core_run)}.")

    # Quote the DRC and LVS verdicts of the same run
    checks = core_run.report.get("checks", {})
    verdicts = []
    for check, name in (("drc", "DRC"), ("lvs", "LVS")):
        items = checks.get(check, {}).get("items", [])
        if items:
            verdicts.append(f"{name} reported {checks[check].get('status')} ({items[0].get('text')})")
    if verdicts:
        lines[-1] += f" In that run, {' and '.join(verdicts)} on lna_core."
    return lines + [""]


def section_status(run, core_run):
    verdict = f"SIGNOFF {run.report.get('verdict')}"
    lines = ["## Status", "",
             f"The {describe(run)} ended {verdict}. The {describe(core_run)} ended "
             f"SIGNOFF {core_run.report.get('verdict')}.", ""]

    # List rows left open and the project's own open items
    items = open_items(run.report)
    items += [(f"lna_core {key}", reason) for key, reason in open_items(core_run.report)]
    own = [(key, reason) for key, reason in read_pending(PENDING) if ":" not in key]
    if items or own:
        lines += ["| Open item | Reason |", "|---|---|"]
        lines += [f"| {key} | {reason} |" for key, reason in items]
        lines += [f"| {key} | {reason} |" for key, reason in own]
        lines.append("")
    else:
        lines += ["No row and no item of signoff/pending is open.", ""]
    return lines


# Build the datasheet

def build(run_folder, core_folder, output):
    log(f"reading {shown(run_folder)}")
    run = read_run(run_folder)
    log(f"{len(run.values)} values, verdict {run.report.get('verdict')}")
    log(f"reading {shown(core_folder)}")
    core_run = read_run(core_folder)
    log(f"{len(core_run.values)} values, verdict {core_run.report.get('verdict')}")

    # Write only from a signed-off run of both configurations
    for checked in (run, core_run):
        verdict = checked.report.get("verdict")
        if verdict != "PASS":
            raise DatasheetError(f"the {describe(checked)} ended SIGNOFF {verdict}, and the datasheet is "
                                 "built only from runs that ended in SIGNOFF PASS on both configurations")

    # Read the rows and corners of the specification
    limits = load_toml(LIMITS)
    configuration = load_toml(CONFIGURATION)
    core_configuration = load_toml(CORE_CONFIGURATION)
    corners = corner_table(limits)
    corner_names = [corner["name"] for corner in corners]
    own = [dict(spec, project=True) for spec in configuration.get("spec", [])]
    specs = limits.get("spec", []) + own
    core_specs = core_configuration.get("spec", [])
    leaves = drawn_leaves()
    log(f"{len(specs)} rows in the specification, {len(core_specs)} in the core configuration")

    # Report values that no row reads, and values taken under faults
    known = {spec["name"] for spec in specs}
    stray = sorted({value.row for value in run.values} - known)
    if stray:
        log(f"values of no row, left out: {', '.join(stray)}")
    faults = [value for value in run.values if classify(value.where, corner_names)[0] == "other"]
    if faults:
        log(f"{len(faults)} values under faults or unknown conditions, left out")

    label = describe(run)
    lines = [
        "<!-- Generated by tools/datasheet.py (make datasheet). Edit the generator, not this file. -->",
        "# dit_twogain_lna datasheet", "",
        f"`make datasheet` generated this datasheet from the {label}, with the work tree at "
        f"{git_state([output, *PLOTS.values()])}.", "",
    ]
    log("writing sections")
    lines += section_overview()
    lines += section_diagram()
    lines += section_pins()
    lines += section_conditions(corners)
    lines += section_characteristics(specs, core_specs, run, core_run, corner_names, leaves)
    lines += section_plots(label)
    lines += section_largest_input(run, corner_names, specs)
    lines += section_gain_control()
    lines += section_model(run, corner_names, specs)
    lines += section_layout(core_run)
    lines += section_status(run, core_run)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the datasheet from the last signoff run.")
    parser.add_argument("--run", default=str(ROOT / RUN), help="run folder of signoff/lna.toml")
    parser.add_argument("--core-run", default=str(ROOT / CORE_RUN), help="run folder of signoff/lna_core.toml")
    parser.add_argument("--output", default=str(ROOT / OUTPUT), help="datasheet to write")
    options = parser.parse_args(argv)
    output = Path(options.output)

    try:
        text = build(Path(options.run), Path(options.core_run), output)
    except DatasheetError as error:
        log(f"stopped: {error}")
        log(f"{shown(output)} is left as it was")
        return 1

    # Replace the datasheet in one step, so a failed run leaves the old one
    temporary = output.with_name(output.name + ".new")
    temporary.write_text(text)
    os.replace(temporary, output)
    log(f"wrote {shown(output)} ({len(text.splitlines())} lines)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
