"""Linearity records of dit_twogain_lna from its model"""

import argparse
import datetime
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import bench
import fit
import twotone

ROOT = bench.ROOT
CORNERS = ("tt", "slow", "fast", "cold")
MODES = bench.MODES
MODE_NAMES = {"hg": "HG", "lg": "LG"}
OUTPUT = ROOT / "build" / "linearity"
DOCUMENT = ROOT / "doc" / "linearity.rst"

# Stretch rows of the specification, model figures
STRETCH_IIP3_DBM = {"hg": -20.0, "lg": -8.0}

# Finer sweeps of the fitted model
FINE_POWERS_DBM = np.arange(-60.0, 10.25, 0.5)
FINE_BACKOFFS_DB = (30.0, 25.0, 20.0, 15.0, 10.0)

# Tone levels of tb/twotone.sp, per tone
TRANSISTOR_LEVELS_DBM = {"hg": (-45.0, -40.0), "lg": (-30.0, -25.0)}

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
MODEL_CARD = re.compile(r"^\.model\s+lna_fitted\s+lna\s+(.*)$")


class RecordError(Exception):
    pass


def log(message):
    print(f"linearity: {message}", flush=True)


def figures_of(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def parameters_of(card_path):
    """Fitted parameters from the model card that the model bench leaves in its run folder."""
    for line in Path(card_path).read_text().splitlines():
        match = MODEL_CARD.match(line.strip())
        if match:
            pairs = [word.split("=", 1) for word in match.group(1).split()]
            return {name: float(value) for name, value in pairs}
    raise RecordError(f"{card_path} holds no lna_fitted model card")


def run_folder(config, bench_name, corner):
    return ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench_name}" / "spec" / bench_name / corner


# model bench at each corner

def model_bench(config, corner):
    """Run the model bench through signoff and keep its figures and model card."""
    log(f"signoff sim {config} model --corner {corner}")
    started = time.monotonic()
    result = subprocess.run(["signoff", "sim", config, "model", "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - started
    folder = run_folder(config, "model", corner)
    command_log = folder / "command.log"
    card = folder / "lna_fitted.model"
    figures = figures_of(command_log.read_text()) if command_log.is_file() else {}
    if result.returncode != 0 or "s21_err_db" not in figures or not card.is_file():
        reason = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        raise RecordError(reason[0] if reason else f"signoff exited with {result.returncode}")

    # keep the run's outputs, because the next corner empties its folder
    kept = OUTPUT / corner
    kept.mkdir(parents=True, exist_ok=True)
    shutil.copy(command_log, kept / "command.log")
    shutil.copy(card, kept / "lna_fitted.model")
    log(f"model bench at {corner} took {seconds:.0f} s")
    return figures, parameters_of(kept / "lna_fitted.model"), seconds


def fine_sweeps(corner, parameters):
    """One-tone sweep in 0.5 dB steps and two-tone runs at five back-offs, on the fitted model."""
    folder = OUTPUT / corner
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    osdi = bench.compile_model(folder)
    _, sweeps = bench.model_one_tone(folder, osdi, parameters, FINE_POWERS_DBM)
    compression = {mode: fit.compression_point(*sweeps[mode]) for mode in MODES}
    levels = {mode: [compression[mode] - backoff for backoff in FINE_BACKOFFS_DB] for mode in MODES}
    points = bench.model_two_tone(folder, osdi, parameters, levels)

    # take the 3:1 intercept at each level, to show where the small-signal region ends
    by_level = {mode: [fit.single_level_intercept(*point) for point in points[mode]]
                for mode in MODES}
    return compression, by_level, osdi


def transistor_anchor(config, parameters, osdi):
    """Transistor intercepts of the twotone run at tt beside the model's at the same tone levels.

    Each mode gives three pairs: the slope-corrected intercept, then the 3:1 intercept of each level.
    """
    folder = run_folder(config, "twotone", "tt")
    post_log = folder / "post.log"
    if not post_log.is_file():
        return None
    transistor = figures_of(post_log.read_text())
    names = [f"iip3_{mode}{suffix}_dbm" for mode in MODES for suffix in ("_level1", "_level2")]
    missing = [name for name in names if name not in transistor]
    if missing:
        raise RecordError(f"{post_log.relative_to(ROOT)} lacks {', '.join(missing)}")
    work = OUTPUT / "anchor"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    points = bench.model_two_tone(work, osdi, parameters,
                                  {mode: list(TRANSISTOR_LEVELS_DBM[mode]) for mode in MODES})
    pairs = {}
    for mode in MODES:
        model = [fit.intercept_point(*zip(*points[mode]))[0]]
        model += [fit.single_level_intercept(*point) for point in points[mode]]
        measured = [transistor.get(f"iip3_{mode}{suffix}_dbm")
                    for suffix in ("", "_level1", "_level2")]
        pairs[mode] = list(zip(measured, model))
    return pairs, folder


def anchor_slopes(config, kind="intermod"):
    post_log = run_folder(config, "twotone", "tt") / "post.log"
    figures = figures_of(post_log.read_text()) if post_log.is_file() else {}
    if all(f"{kind}_slope_{mode}" in figures for mode in MODES):
        return {mode: figures[f"{kind}_slope_{mode}"] for mode in MODES}
    return None


# document

def stamp(path):
    moment = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return f"{moment:%Y-%m-%d %H:%M} UTC"


def table(header, rows):
    """reStructuredText grid table."""
    cells = [header] + rows
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head_rule = rule.replace("-", "=")

    def line(row):
        return "| " + " | ".join(text.ljust(width) for text, width in zip(row, widths)) + " |"

    lines = [rule, line(header), head_rule]
    for row in rows:
        lines += [line(row), rule]
    return "\n".join(lines)


def spoken_list(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def offset_range(values, digits=2):
    low, high = min(values), max(values)
    if low >= 0:
        return f"{low:.{digits}f} to {high:.{digits}f} dB above"
    if high <= 0:
        return f"{-high:.{digits}f} to {-low:.{digits}f} dB below"
    return f"between {-low:.{digits}f} dB below and {high:.{digits}f} dB above"


def offset(value):
    return f"{abs(value):.1f} dB {'below' if value < 0 else 'above'}"


def number(value, digits=1):
    return f"{value:.{digits}f}"


def write_document(config, records, anchor):
    corners_done = [corner for corner in CORNERS if "figures" in records[corner]]
    lines = [
        "Linearity",
        "=========",
        "",
        "In high gain (HG) both stages are active. Stage 2 sees the full gain of stage 1 and",
        "its degenerated cascode limits first, so it sets the HG intercept. In low gain (LG)",
        "stage 2 is off, its output switch is open and the attenuator after stage 1 is passive,",
        "so the LG intercept is that of stage 1 alone. Stage 1 stays within a few tenths of a",
        "dB of its small-signal gain up to about -20 dBm before it compresses, so its",
        "third-order products stay small and the LG intercept lies well above the HG one.",
        "",
        "Every figure in the first two tables comes from the Verilog-A model (model/lna.va),",
        "fitted at each corner from block benches on the extracted lna_esd, lna_stage1,",
        "lna_stage2 and lna_bias and the schematic lna_atten. The fit reads each stage's",
        "transconductance from .ac runs, and its third-order term and current limit from a",
        "short one-tone staircase on the transistors. Input powers are available powers from",
        "the 50 ohm source, per tone in the two-tone runs, and the tones are at 2.440 and",
        "2.450 GHz.",
        "",
        "Running the sweeps",
        "------------------",
        "",
        "``make linearity`` runs the model bench at tt, slow, fast and cold",
        f"(``signoff sim {config} model --corner CORNER``), then sweeps each fitted model",
        "more finely and rewrites this page. It takes about eleven minutes.",
        "``make twotone`` runs the whole amplifier on transistors at tt in both modes",
        "(tb/twotone.sp on the extracted leaves, about twelve minutes). Run it before",
        "``make linearity`` if you want the comparison at the end of this page refreshed.",
        "",
        "Results",
        "-------",
        "",
        "These figures come from the model, fitted and swept in the ``make linearity`` run of",
        f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC with the work tree at",
        f"{twotone.work_tree(ROOT)}.",
        "The table holds the model bench's own figures at each corner. The IIP3 is the",
        "slope-corrected intercept of two-tone runs "
        f"{bench.TWO_TONE_BACKOFF_DB[0]:g} and {bench.TWO_TONE_BACKOFF_DB[1]:g} dB below the one-tone 1 dB",
        "compression point, and S21 error is the difference between the model and the",
        "whole amplifier on transistors in HG at 2.44 GHz.",
        "",
    ]

    # tabulate the model bench figures
    rows = []
    for corner in CORNERS:
        record = records[corner]
        if "figures" not in record:
            rows.append([corner, "failed", "", "", "", "", ""])
            continue
        figures = record["figures"]
        rows.append([
            corner,
            number(figures["iip3_hg_dbm"]), number(figures["iip3_lg_dbm"]),
            number(figures["p1db_hg_dbm"]), number(figures["p1db_lg_dbm"]),
            number(figures["s21_err_db"], 2), f"{record['seconds']:.0f}",
        ])
    lines += [table(["Corner", "IIP3 HG (dBm)", "IIP3 LG (dBm)", "P1dB HG (dBm)",
                     "P1dB LG (dBm)", "S21 error (dB)", "Run time (s)"], rows), ""]

    # judge the stretch rows
    for mode in MODES:
        limit = STRETCH_IIP3_DBM[mode]
        met = [c for c in corners_done if records[c]["figures"][f"iip3_{mode}_dbm"] >= limit]
        missed = [c for c in corners_done if c not in met]
        name = MODE_NAMES[mode]
        if not missed:
            text = f"The {name} stretch row (IIP3 at least {limit:g} dBm) is met at every corner run."
        elif not met:
            text = f"The {name} stretch row (IIP3 at least {limit:g} dBm) is missed at every corner run."
        else:
            text = (f"The {name} stretch row (IIP3 at least {limit:g} dBm) is met at "
                    f"{spoken_list(met)} and missed at {spoken_list(missed)}.")
        lines += [text]
    lines += [""]

    # compare the model's S21 with the transistors' in each mode
    ranges = {}
    for mode in MODES:
        model, transistor = f"{mode}_s21_model_db", f"{mode}_s21_transistor_db"
        offsets = [records[c]["figures"][model] - records[c]["figures"][transistor]
                   for c in corners_done if {model, transistor} <= set(records[c]["figures"])]
        if offsets:
            ranges[mode] = offset_range(offsets)
    if len(ranges) == len(MODES):
        lines += [
            f"Over these corners the model's S21 at 2.44 GHz lies {ranges['hg']} that of the",
            f"transistors in HG and {ranges['lg']} in LG.",
        ]
        lines += [
            "In LG the block benches hold the attenuator's switch gates at the rails, where",
            "the amplifier drives them through the gain driver.",
        ]
        lines += [""]

    # list the failures
    failed = [corner for corner in CORNERS if "figures" not in records[corner]]
    for corner in failed:
        lines += [f"The model bench failed at {corner}: {records[corner]['error']}", ""]

    # tabulate the finer sweeps
    fine_done = [corner for corner in corners_done if "fine" in records[corner]]
    if fine_done:
        lines += [
            "Finer sweeps",
            "------------",
            "",
            "The fitted model of each corner is swept again from -60 to +10 dBm in 0.5 dB",
            "steps, and driven with two tones at five levels below its 1 dB point. The",
            "intercept at each level is taken by the 3:1 rule from that level alone. It stays",
            "flat where third-order products dominate and drifts as the drive nears",
            "compression.",
            "",
        ]
        header = ["Corner", "Mode", "P1dB (dBm)"] + [f"IIP3 at -{b:g} dB" for b in FINE_BACKOFFS_DB]
        rows = []
        for corner in fine_done:
            compression, by_level = records[corner]["fine"]
            for mode in MODES:
                rows.append([corner, MODE_NAMES[mode], number(compression[mode], 2)]
                            + [number(value) for value in by_level[mode]])
        lines += [table(header, rows), ""]
    for corner in corners_done:
        if "fine_error" in records[corner]:
            lines += [f"The finer sweep failed at {corner}: {records[corner]['fine_error']}", ""]

    # compare with the transistors
    lines += ["Model against transistors", "-------------------------", ""]
    if anchor is None:
        lines += ["No transistor two-tone run was found, so the model's intercept has no",
                  "transistor figure beside it on this page. Run ``make twotone`` first.", ""]
    elif isinstance(anchor, str):
        lines += [f"The transistor two-tone figures could not be read: {anchor}", ""]
    else:
        values, folder = anchor
        lines += [
            "The whole amplifier was run on transistors at tt by tb/twotone.sp, with the",
            "extracted leaves and the schematic attenuator, gain driver and clamp, at -45 and",
            "-40 dBm per tone in HG and at -30 and -25 dBm in LG. The model of the tt fit was",
            "driven at the same levels. The table gives the slope-corrected intercept of the",
            "two levels and the 3:1 intercept of each level on its own.",
            "",
        ]
        rows = []
        for mode in MODES:
            low, high = TRANSISTOR_LEVELS_DBM[mode]
            labels = [f"slope-corrected, {low:g} and {high:g} dBm", f"3:1 at {low:g} dBm",
                      f"3:1 at {high:g} dBm"]
            # leave the difference out where the transistors' slope gave no intercept
            usable = values[mode][0][0] is not None
            for label, (transistor, model) in zip(labels, values[mode]):
                if transistor is None:
                    rows.append([MODE_NAMES[mode], label, "none", number(model), ""])
                else:
                    rows.append([MODE_NAMES[mode], label, number(transistor), number(model),
                                 number(model - transistor) if usable else ""])
        lines += [table(["Mode", "IIP3", "Transistors (dBm)", "Model (dBm)",
                         "Model - transistors (dB)"], rows), ""]
        slopes = anchor_slopes(config)
        fundamental = anchor_slopes(config, "fundamental")
        if slopes:
            text = (f"The transistors' IM3 slopes were {slopes['hg']:.2f} in HG and"
                    f" {slopes['lg']:.2f} in LG")
            if fundamental:
                text += (f",\nand their fundamental slopes {fundamental['hg']:.2f} and"
                         f" {fundamental['lg']:.2f}")
            lines += [text + "."]
            unfit = [MODE_NAMES[mode] for mode in MODES if values[mode][0][0] is None]
            if unfit:
                verb = "has" if len(unfit) == 1 else "have"
                lines += [
                    "The post script gives no slope-corrected intercept for a slope outside"
                    f" {fit.INTERMOD_SLOPE[0]:g} to {fit.INTERMOD_SLOPE[1]:g},",
                    f"so {spoken_list(unfit)} {verb} none here. A slope this far from 3, ten dB or",
                    "more below the 1 dB point, points to a transient too coarse for the products",
                    "rather than to the amplifier, so the transistor figures of",
                    f"{spoken_list(unfit)} are not compared with the model.",
                ]
            else:
                # judge the model by the 3:1 figures, which rest on no fitted slope
                spread = {mode: values[mode][0][0] - (values[mode][1][0] + values[mode][2][0]) / 2
                          for mode in MODES}
                differences = {mode: [model - transistor for transistor, model in values[mode][1:]]
                               for mode in MODES}
                step = TRANSISTOR_LEVELS_DBM["hg"][1] - TRANSISTOR_LEVELS_DBM["hg"][0]
                lines += [
                    f"The transistors' slope-corrected intercept rests on slopes taken over only {step:g} dB,",
                    "so small errors in them move it a long way. It lies"
                    f" {offset(spread['hg'])} the mean of the 3:1 figures",
                    f"in HG and {offset(spread['lg'])} in LG. The 3:1 figures are the firmer"
                    " comparison, and by them",
                    f"the model lies {offset_range(differences['hg'], 1)} the transistors in HG"
                    f" and {offset_range(differences['lg'], 1)} in LG.",
                ]
            lines += [""]
        recorded = folder / "work_tree.txt"
        commit = recorded.read_text().strip() if recorded.is_file() else "an unrecorded commit"
        lines += [
            f"The transistor figures are from ``signoff sim {config} twotone --corner tt``",
            f"(run folder {folder.relative_to(ROOT)} of {stamp(folder / 'post.log')},",
            f"at {commit}, post script model/twotone.py), and the model figures from the",
            "tt model card of the same ``make linearity`` run.",
            "",
        ]
    DOCUMENT.write_text("\n".join(lines))
    log(f"wrote {DOCUMENT.relative_to(ROOT)}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/lna.toml")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    options = parser.parse_args(argv[1:])
    OUTPUT.mkdir(parents=True, exist_ok=True)

    records = {corner: {"error": "not run"} for corner in CORNERS}
    tt_model = None
    for corner in options.corners:
        try:
            figures, parameters, seconds = model_bench(options.config, corner)
        except (RecordError, OSError) as error:
            log(f"{corner}: {error}")
            records[corner] = {"error": str(error)}
            continue
        records[corner] = {"figures": figures, "seconds": seconds}
        try:
            compression, by_level, osdi = fine_sweeps(corner, parameters)
            records[corner]["fine"] = (compression, by_level)
            if corner == "tt":
                tt_model = (parameters, osdi)
        except (bench.BenchError, fit.FitError) as error:
            log(f"{corner}: finer sweep failed: {error}")
            records[corner]["fine_error"] = str(error)

    # compare with the transistor run at tt
    anchor = None
    if tt_model is not None:
        try:
            anchor = transistor_anchor(options.config, *tt_model)
        except (RecordError, bench.BenchError, fit.FitError) as error:
            anchor = str(error)
    write_document(options.config, records, anchor)
    return 0 if all("figures" in records[corner] for corner in options.corners) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
