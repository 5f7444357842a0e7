"""Crossing runs"""

import csv
import datetime
import hashlib
import math
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("tb/crossings/crossings.toml")
PRODUCT = Path("signoff/lna.toml")
LIMITS = Path("signoff/lna.limits.toml")
NETLISTS = Path("build/netlist")
OUT = Path("build/crossings")
PI_SHORT = OUT / "pi_short"

BENCHES = ("rf", "esd_cap", "pulse_ps", "pulse_nd", "clamp_ramp", "leak",
           "bias", "gain_drv", "power", "powerup", "cascode")

# ngspice runs at a time, each on one core, unless --jobs says otherwise
WORKERS = 2

CROSSINGS = (
    ("slow_cold", "slow_cold", BENCHES),
    ("fast_hot_low", "fast_hot_low", BENCHES),
    ("hbt_wcs_rc_bcs", "hbt_wcs_rc_bcs", BENCHES),
    ("hbt_bcs_rc_wcs", "hbt_bcs_rc_wcs", BENCHES),
    ("hbt_wcs_rc_bcs_hot", "hbt_wcs_rc_bcs_hot", BENCHES),
    ("hbt_bcs_rc_wcs_hot", "hbt_bcs_rc_wcs_hot", BENCHES),
    ("tank_hot", "tank_hot", BENCHES),
    ("tt", "tt", ("rf",)),
    ("slow", "slow", ("rf",)),
    ("pi_short", "tt", ("rf",)),
)


def log(message):
    print(f"crossings: {message}", flush=True)


def fail(message):
    print(f"crossings: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def load(path):
    with open(path, "rb") as file:
        return tomllib.load(file)


# Check the configuration against the product's

def check_config(config):
    product = load(PRODUCT)
    netlists = config["vars"]["netlists"]
    schematic = config["library"]["schematic"].replace("$netlists", netlists)
    if config["library"]["cells"] != product["library"]["cells"]:
        fail(f"the cells of {CONFIG} differ from those of {PRODUCT}")
    if schematic != product["library"]["schematic"]:
        fail(f"the schematic path of {CONFIG} differs from that of {PRODUCT}")
    if config["spice"] != product["spice"]:
        fail(f"the [spice] entry of {CONFIG} differs from that of {PRODUCT}")
    # Compare the benches that the crossings run; the product's command and record benches stay out
    product_benches = [bench for bench in product["bench"] if bench["name"] in BENCHES]
    if config["bench"] != product_benches:
        fail(f"the benches of {CONFIG} differ from those of {PRODUCT}")
    if config.get("cell") != product.get("cell"):
        fail(f"the [[cell]] entries (layouts and extractions) of {CONFIG} differ from those of {PRODUCT}")


# Collect the rows that a crossing can judge

def binding_rows():
    rows = [row for row in load(LIMITS)["spec"]
            if not row.get("stretch") and "samples" not in row
            and row["figure"].split(".")[0] in BENCHES]

    # Keep one row for each figure, preferring one that holds at every corner
    rows.sort(key=lambda row: "corners" in row)
    by_figure = {}
    for row in rows:
        by_figure.setdefault(row["figure"], row)
    return by_figure


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    only = f" (row at {', '.join(row['corners'])} only)" if "corners" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}{only}"
    if "min" in row:
        return f">= {row['min']}{unit}{only}"
    return f"<= {row['max']}{unit}{only}"


def judge(row, value):
    if value is None or math.isnan(value):
        return "missing"
    if "min" in row and value < row["min"]:
        return "miss"
    if "max" in row and value > row["max"]:
        return "miss"
    return "pass"


# Copy the netlists with the pi's series resistor shorted

def make_pi_short():
    if PI_SHORT.exists():
        shutil.rmtree(PI_SHORT)
    PI_SHORT.mkdir(parents=True)
    for netlist in NETLISTS.glob("*.spice"):
        shutil.copy(netlist, PI_SHORT / netlist.name)

    path = PI_SHORT / "lna_atten.spice"
    lines = path.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.upper().startswith("XRSER ")]
    if len(found) != 1:
        fail(f"expected one XRSER line in {NETLISTS / 'lna_atten.spice'}, found {len(found)}")
    fields = lines[found[0]].split()
    lines[found[0]] = f"VRSER {fields[1]} {fields[2]} 0"
    path.write_text("\n".join(lines) + "\n")
    log(f"pi_short: XRSER ({fields[1]} to {fields[2]}) replaced by a 0 V source in {path}")


# Run one bench at one crossing

def run(job):
    folder = OUT / "runs" / job["label"] / (job["bench"] + job["suffix"])
    command = ["signoff", "sim", str(CONFIG), job["bench"], "--corner", job["corner"],
               "--samples", "0", "-j", "1", "--out", str(folder)]
    if job["at"]:
        command += ["--at", job["at"]]
    if job["label"] == "pi_short":
        command += ["-D", f"netlists={PI_SHORT}"]

    result = subprocess.run(command, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(" ".join(command) + "\n\n" + result.stdout + result.stderr)

    # Read the figures from the line "BENCH CORNER: name=value, ..."
    figures = {}
    for line in result.stdout.splitlines():
        head, _, tail = line.partition(": ")
        if head.split(" ")[:2] != [job["bench"], job["corner"]] or "=" not in tail:
            continue
        for pair in tail.split(", "):
            name, _, value = pair.partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                figures[name.strip()] = math.nan
    job["figures"] = figures
    job["ok"] = result.returncode == 0 and bool(figures)
    job["folder"] = folder
    return job


# Record the state of the tree

def fingerprint():
    paths = [path for folder in ("design", "tb", "layout", "build/netlist") for path in Path(folder).glob("*")
             if path.is_file()]
    digest = hashlib.sha256()
    for path in sorted(paths):
        digest.update(str(path).encode() + path.read_bytes())
    return digest.hexdigest()


def describe_tree():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "design", "tb", "layout", "signoff", "Makefile"],
                             capture_output=True, text=True).stdout.split("\n")
    changed = sorted(line[3:] for line in changed
                     if line.strip() and not line[3:].startswith("tb/crossings"))
    return commit, changed


def main(argv):
    workers = WORKERS
    if len(argv) == 3 and argv[1] == "--jobs" and argv[2].isdigit() and int(argv[2]) > 0:
        workers = int(argv[2])
    elif len(argv) != 1:
        fail("usage: run.py [--jobs N]")
    config = load(CONFIG)
    check_config(config)
    rows = binding_rows()
    make_pi_short()

    # List the runs, longest bench first so that the two workers finish together
    jobs = []
    for label, corner, benches in CROSSINGS:
        for bench in benches:
            jobs.append({"label": label, "corner": corner, "bench": bench, "at": "", "suffix": ""})
    jobs.append({"label": "fast_hot_low", "corner": "fast_hot_low", "bench": "powerup",
                 "at": "vdd=2.625", "suffix": "_vdd2.625"})
    order = {bench: index for index, bench in enumerate(("powerup", "power", "rf", "bias"))}
    queue = sorted(jobs, key=lambda job: order.get(job["bench"], len(order)))

    # Run them, two at a time
    started = datetime.datetime.now(datetime.timezone.utc)
    commit, changed = describe_tree()
    before = fingerprint()
    log(f"{len(queue)} runs of {CONFIG} on the drawn leaves' extractions, {workers} at a time")
    done = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for job in pool.map(run, queue):
            done += 1
            state = "done" if job["ok"] else "FAILED"
            at = f" at {job['at']}" if job["at"] else ""
            log(f"[{done}/{len(queue)}] {job['label']} {job['bench']}{at}: {state}")

    # Other work can edit the design or the benches during the run, which mixes two versions
    moved = fingerprint() != before
    if moved:
        log("WARNING: design/, tb/, layout/ or build/netlist/ changed during the run, so rerun make crossings")

    # Judge every run against the binding rows
    results = []
    figures_rows = []
    for job in jobs:
        for name, value in job["figures"].items():
            figures_rows.append([job["label"], job["corner"], job["at"], job["bench"], name, value])
        for figure, row in rows.items():
            bench, name = figure.split(".")
            if bench != job["bench"]:
                continue
            value = job["figures"].get(name)
            verdict = judge(row, value) if job["ok"] else "failed run"
            results.append([job["label"], job["corner"], job["at"], bench, row["name"], name,
                            "" if value is None else f"{value:.6g}", limit_text(row), verdict])
        if not job["ok"]:
            results.append([job["label"], job["corner"], job["at"], job["bench"], "", "", "", "",
                            f"failed run, see {job['folder'] / 'sim.log'}"])

    # Write the summary
    with open(OUT / "summary.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["crossing", "corner", "at", "bench", "row", "figure", "value", "limit", "verdict"])
        writer.writerows(results)
    with open(OUT / "figures.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["crossing", "corner", "at", "bench", "figure", "value"])
        writer.writerows(figures_rows)

    lines = ["# Crossing runs", "",
             f"make crossings, started {started:%Y-%m-%d %H:%M} UTC, at commit {commit}, on the extractions "
             "of the drawn leaves with their wiring, and the other blocks from their schematics.",
             ""]
    if changed:
        lines += ["Uncommitted changes at the time of the run: " + ", ".join(changed) + ".", ""]
    if moved:
        lines += ["The design or the benches changed during the run, so these figures mix two versions.", ""]
    lines += ["| Crossing | Bench | Row | Value | Limit | Verdict |", "|---|---|---|---|---|---|"]
    for crossing, _, at, bench, row, name, value, limit, verdict in results:
        where = f"{crossing} ({at})" if at else crossing
        lines.append(f"| {where} | {bench} | {row} | {value} | {limit} | {verdict} |")
    (OUT / "summary.md").write_text("\n".join(lines) + "\n")

    # Report the misses
    misses = [result for result in results if result[-1] == "miss" or result[-1] == "missing"]
    failed = [job for job in jobs if not job["ok"]]
    for crossing, _, at, bench, row, name, value, limit, verdict in misses:
        where = f"{crossing} at {at}" if at else crossing
        log(f"MISS {where}: {row} ({bench}.{name}) = {value}, limit {limit}")
    for job in failed:
        log(f"FAILED {job['label']} {job['bench']}: see {job['folder'] / 'sim.log'}")
    log(f"{len(jobs)} runs, {len(misses)} misses, {len(failed)} failed runs,"
        f" summary in {OUT / 'summary.md'}")
    sys.exit(1 if failed or moved else 0)


if __name__ == "__main__":
    main(sys.argv)
