"""Drawn wiring of the RF nets on npn13G2"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# Sheet resistance (ohm per square) and its first-order temperature coefficient (1/K), typical,
# from the SG13G2 Process Specification Rev. 1.2, section 2.13 (Resistances, Line Width Deltas,
# Temperature Coefficients), measured at 27 C
SHEET = {
    1: (0.110, 3400e-6),
    2: (0.088, 3500e-6),
    3: (0.088, 3500e-6),
    4: (0.088, 3500e-6),
    5: (0.088, 3500e-6),
    6: (0.018, 3700e-6),
    7: (0.011, 3800e-6),
}

# Ohms per cut from each metal level to the next, from section 2.14 (Contact & Via Resistances).
# The kit gives no temperature coefficient for vias, so their share is held at its 27 C value.
VIA = {1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2, 6: 1.1}

# Magic's cut arrays (border, size, spacing in um), from the kit's cifoutput rules
CUTS = {level: (0.005, 0.19, 0.22) for level in (1, 2, 3, 4)}
LARGE_CUTS = {level: (0.005, 0.19, 0.29) for level in (1, 2, 3, 4)}
CUTS[5] = LARGE_CUTS[5] = (0.1, 0.42, 0.42)

PITCH = 8.0


def log(message):
    print(f"wiring: {message}", file=sys.stderr, flush=True)


def sheet(levels):
    """Sheet resistance and temperature coefficient of metal levels stacked in parallel."""
    conductance = sum(1 / SHEET[level][0] for level in levels)
    coefficient = sum(SHEET[level][1] / SHEET[level][0] for level in levels) / conductance
    return 1 / conductance, coefficient


def cuts(level, width, length):
    """Cuts that Magic draws in a via area of width by length um."""
    large = min(width, length) > 1.42 and level <= 4
    border, size, spacing = (LARGE_CUTS if large else CUTS)[level]
    across = math.floor((width - 2 * border + spacing) / (size + spacing))
    along = math.floor((length - 2 * border + spacing) / (size + spacing))
    return max(across, 0) * max(along, 0)


def tap_squares(taps, feed, width):
    """Squares of a track with an equal current from each tap, summed at feed: each stretch
    counts by the square of the share of current it carries."""
    total = 0.0
    points = sorted(set(list(taps) + [feed]))
    for low, high in zip(points, points[1:]):
        if high <= feed:
            carried = sum(1 for tap in taps if tap <= low)
        else:
            carried = sum(1 for tap in taps if tap >= high)
        total += (high - low) / width * (carried / len(taps)) ** 2
    return total


def track_ohms(piece, count):
    rsh, tc = sheet(piece.levels)
    r = rsh * piece.squares_for(count)
    return r, r * tc


# Pieces of a path, each giving (ohms at 27 C, ohms times coefficient) for a device count

@dataclass
class Bar:
    """A straight run of stacked metal, whole current through it; per device when each is set."""
    what: str
    levels: tuple
    width: float
    length: float
    each: bool = False

    def squares(self):
        return self.length / self.width

    def ohms(self, count):
        rsh, tc = sheet(self.levels)
        r = rsh * self.squares() / (count if self.each else 1)
        return r, r * tc


@dataclass
class Tapped:
    """A row of metal inside each device that collects current evenly along tapped_length and
    then runs plain_length to its end; the even part counts one third, per device."""
    what: str
    levels: tuple
    width: float
    tapped_length: float
    plain_length: float = 0.0
    each: bool = True

    def squares(self):
        return (self.tapped_length / 3 + self.plain_length) / self.width

    def ohms(self, count):
        rsh, tc = sheet(self.levels)
        r = rsh * self.squares() / count
        return r, r * tc


@dataclass
class Spine:
    """A bar that feeds one row per device at PITCH, fed at the middle of the rows, feed_gap past
    the top row, or at a height above the bottom row. Each segment counts by the square of the
    share of current it carries, so the figure is the single resistor that dissipates the same
    power as the bar."""
    what: str
    levels: tuple
    width: float
    feed: str = "middle"
    feed_gap: float = 0.0

    def squares_for(self, count):
        rows = [row * PITCH for row in range(count)]
        if self.feed == "middle":
            feed = rows[-1] / 2
        elif self.feed == "top":
            feed = rows[-1] + self.feed_gap
        else:
            feed = self.feed_gap
        return tap_squares(rows, feed, self.width)

    def ohms(self, count):
        return track_ohms(self, count)


@dataclass
class Taps:
    """A track that collects one current from each device at the given positions (um along it)
    and passes their sum on at feed. Each stretch counts by the square of the share of current it
    carries, so the figure is the single resistor that dissipates the same power as the track."""
    what: str
    levels: tuple
    width: float
    positions: tuple
    feed: float

    def squares_for(self, count):
        taps = sorted(self.positions)
        if len(taps) != count:
            raise SystemExit(f"wiring: {self.what}: {len(taps)} positions for {count} devices")
        return tap_squares(taps, self.feed, self.width)

    def ohms(self, count):
        return track_ohms(self, count)


@dataclass
class Spread:
    """Current gathered from a sheet wide_um across into a tap narrow_um across."""
    what: str
    levels: tuple
    wide: float
    narrow: float

    def squares(self):
        return math.log(self.wide / self.narrow) / math.pi

    def ohms(self, count):
        rsh, tc = sheet(self.levels)
        r = rsh * self.squares()
        return r, r * tc


@dataclass
class Vias:
    """Via arrays from level low up to level high over width by length um, once or per device."""
    what: str
    low: int
    high: int
    width: float
    length: float
    each: bool = False
    per_cut: int = 0

    def ohms(self, count):
        r = 0.0
        for level in range(self.low, self.high):
            number = self.per_cut or cuts(level, self.width, self.length)
            r += VIA[level] / number
        return r / (count if self.each else 1), 0.0


@dataclass
class Branch:
    """Devices of one kind on a split net, found by their model and their first nets (None matches
    any), and the path from their terminal to the far side of the split."""
    nets: tuple
    path: list
    node: str = ""
    model: str = "npn13g2"


@dataclass
class Split:
    """One RF net cut between its devices and the rest. An inner net keeps its name on the device
    side. A port keeps its name on the far side, because signoff wants the schematic's ports, so
    its devices move to each branch's node. With level set, the path is not inserted here but
    printed for the SPICE level named."""
    net: str
    far: str
    branches: list
    about: str = ""
    level: str = ""


# Cascode bases from lna_bias to the stages, drawn in lna_core.tcl. Each starts at the cut array
# that takes the base off its Metal3 track in lna_bias and ends at the stage's VCAS pin.
VCAS1_ROUTE = [
    Vias("cut array off the VCAS1 track, Metal3 up to Metal4", 3, 4, 0.6, 12.0),
    Vias("Metal4 up to Metal5", 4, 5, 0.6, 10.0),
    Bar("route, Metal5, down to TopMetal1", (5,), 4.0, 8.1),
    Vias("Metal5 up to TopMetal1", 5, 6, 4.0, 2.0),
    Bar("route, TopMetal1, to the lna_stage1 pin", (6,), 2.0, 39.0),
]
VCAS2_ROUTE = [
    Vias("cut array off the VCAS2 track, Metal3 up to Metal5", 3, 5, 0.6, 13.6),
    Bar("route, Metal5, down the right of lna_bias", (5,), 3.0, 87.1),
    Bar("route, Metal5, across to lna_stage2", (5,), 3.0, 72.0),
    Bar("route, Metal5, up to the lna_stage2 pin", (5,), 3.0, 45.0),
]

# Columns from lna_bias's devices to their Metal3 tracks: Metal2 with one Via2 cut
def column(what, width, length, each=False):
    return [Bar(f"{what}, Metal2 column to the track", (2,), width, length, each=each),
            Vias(f"{what}, Via2 onto the track", 2, 3, 0, 0, each=each, per_cut=1)]


# The cascode base inside each stage, from its VCAS pin down a Metal2 run to the Metal1 bar that
# taps the bases; the stages differ in the run
def cascode_base(run_width, run_length):
    return [Vias("VCAS pin, Metal2 up to TopMetal1", 2, 6, 3.0, 3.0),
            Bar("VCAS run, Metal2, down to the bar", (2,), run_width, run_length),
            Vias("VCAS run, Metal2 down to Metal1", 1, 2, 1.8, 2.0),
            Spine("VCAS bar, Metal1, fed from its top", (1,), 1.0, "top", 3.6),
            Bar("base strap, Metal1, bar to each base", (1,), 0.24, 2.1, each=True)]


# Drawn paths, one per RF net on an npn13G2, and the cascode bases, which carry a clamp's
# milliamperes under a blocker. Geometry in um, from the layout scripts beside this file.
SPLITS = {
    "lna_stage1": [
        Split("base", "base_feed", about="CDC, CEX, RB and QD to the Q1 bases", branches=[Branch(("mid", "base", "E"), [
            Vias("feed, Metal5 down to Metal2", 2, 5, 4.0, 21.9),
            Bar("feed, Metal2 to Metal5, CDC to the plate edge", (2, 3, 4, 5), 4.0, 21.9),
            Bar("feed, Metal1 and Metal2 under the plate", (1, 2), 4.0, 8.6),
            Vias("feed, Metal2 down to Metal1", 1, 2, 4.0, 8.6),
            Spine("spine, Metal1 and Metal2, fed at the middle", (1, 2), 2.5),
            Tapped("base row, Metal1 widened over each device", (1,), 1.88, 17.6, 1.5),
        ])]),
        Split("E", "", level="design/lna.spice", about="Q1 emitters to the E pin", branches=[Branch(("mid", "base", "E"), [
            Vias("emitter fingers, 8 cuts each, 10 per device", 1, 2, 0, 0, each=True, per_cut=80),
            Vias("emitter strap, Metal2 up to Metal3", 2, 3, 18.4, 1.555, each=True),
            Bar("plate, Metal3 and Metal4, array centroid to the pin", (3, 4), None, 19.3),
            Spread("plate into the 4 um pin", (3, 4), None, 4.0),
        ])]),
        Split("OUT", "", about="Q2 collectors to CTANK and RPAR", branches=[Branch(("OUT", "VCAS", "mid"), node="q2_collector", path=[
            Tapped("collector row, Metal1 widened, out to the OUT bar", (1,), 1.58, 17.5, 8.5),
            Spine("OUT bar, Metal1, fed from its top", (1,), 3.0, "top", 2.7),
            Vias("OUT bar, Metal1 up to Metal5 at its top", 1, 5, 3.0, 6.0),
            Bar("OUT run, Metal5, to CTANK", (5,), 3.0, 180.5),
        ])]),
        Split("VCAS", "", about="the VCAS pin to the Q2 bases", branches=[Branch((None, "VCAS", "mid"), node="q2_base",
                                                                                  path=cascode_base(1.8, 17.5))]),
    ],
    "lna_stage2": [
        Split("base", "base_feed", about="CIN and RB to the Q3 bases", branches=[Branch(("mid", "base", "emitter"), [
            Bar("feed, Metal4 and Metal5, down from the CIN plate", (4, 5), 3.0, 31.6),
            Vias("feed, Metal5 down to Metal4", 4, 5, 3.0, 31.6),
            Bar("feed, Metal3 and Metal4, across above the array", (3, 4), 3.0, 29.0),
            Vias("feed, Metal4 down to Metal1 at the spine", 1, 4, 3.0, 10.5),
            Spine("spine, Metal1 and Metal2, fed from its top", (1, 2), 2.5, "top", 7.46),
            Bar("strap, Metal1, spine to the base row", (1,), 1.88, 1.5, each=True),
            Tapped("base row, Metal1 in each device", (1,), 0.24, 17.6),
        ])]),
        Split("emitter", "emitter_re", about="Q3 emitters to RE", branches=[Branch(("mid", "base", "emitter"), [
            Vias("emitter fingers, 8 cuts each, 10 per device", 1, 2, 0, 0, each=True, per_cut=80),
            Vias("emitter strap, Metal2 up to Metal3", 2, 3, 18.4, 1.555, each=True),
            Bar("plate, Metal3 and Metal4, array centroid to the RE pad", (3, 4), None, 18.9),
            Spread("plate into the 6 um RE pad", (3, 4), None, 6.0),
            Vias("RE pad, Metal4 down to Metal1", 1, 4, 6.0, 10.0),
        ])]),
        Split("collector", "collector_load", about="Q4 collectors to RL and COUT", branches=[Branch(("collector", "VCAS", "mid"), [
            Tapped("collector row, Metal1 widened, out to the collector bar", (1,), 1.58, 17.5, 8.5),
            Spine("collector bar, Metal1 to Metal3, fed from its top", (1, 2, 3), 2.0, "top", 5.2),
            Vias("collector bar, Metal1 up to Metal3", 1, 3, 2.0, 15.0),
            Bar("run to COUT, Metal3", (3,), 3.0, 9.5),
            Vias("COUT tab, Metal3 up to TopMetal1", 3, 6, 9.0, 6.0),
        ])]),
        Split("OUT", "", about="COUT to the OUT pin", branches=[Branch((None, "OUT"), model="cap_cmim", node="cout_bottom", path=[
            Bar("tab, Metal5 from the COUT plate", (5,), 9.0, 3.0),
            Vias("OUT pin, Metal5 down to Metal3", 3, 5, 9.0, 3.0),
        ])]),
        Split("VCAS", "", about="the VCAS pin to the Q4 bases", branches=[Branch((None, "VCAS", "mid"), node="q4_base",
                                                                                  path=cascode_base(2.0, 12.5))]),
    ],
    "lna_bias": [
        # Positions in um along the tracks, from the puts lines of lna_bias.tcl in its log
        Split("VCAS1", "", about="divider, clamps and CCAS1 to the lna_stage1 pin", branches=[
            Branch(("clamp1", "clamp1", "VCAS1"), node="vcas1_clamps", path=[
                *column("clamp emitters", 0.4, 36.1, each=True),
                Taps("VCAS1 track, Metal3, clamps to the cut array", (3,), 0.6,
                     (16.15, 91.85, 149.55, 197.25, 243.95, 266.15, 310.35, 343.05), 8.0),
                *VCAS1_ROUTE,
            ]),
            Branch(("VDD", "VCAS1"), model="rppd", node="vcas1_top", path=[
                *column("RTOP1", 0.5, 91.7),
                Bar("VCAS1 track, Metal3, RTOP1 to the cut array", (3,), 0.6, 99.7),
                *VCAS1_ROUTE,
            ]),
            Branch(("VCAS1", "div1a"), model="rppd", node="vcas1_mid", path=[
                Vias("RMID1 top, Metal1 up to Metal2", 1, 2, 2.0, 0.5),
                *column("RMID1", 0.5, 84.25),
                Bar("VCAS1 track, Metal3, RMID1 to the cut array", (3,), 0.6, 102.9),
                *VCAS1_ROUTE,
            ]),
            Branch(("VCAS1", "VSS"), model="cap_cmim", node="vcas1_cap", path=[
                *column("CCAS1 top plate", 0.5, 34.9),
                Bar("VCAS1 track, Metal3, CCAS1 to the cut array", (3,), 0.6, 87.75),
                *VCAS1_ROUTE,
            ]),
        ]),
        Split("VCAS2", "", about="divider, clamps and CCAS2 to the lna_stage2 pin", branches=[
            Branch(("clamp2", "clamp2", "VCAS2"), node="vcas2_clamps", path=[
                *column("clamp emitters", 0.4, 36.1, each=True),
                Taps("VCAS2 track, Metal3, clamps to the cut array", (3,), 0.6,
                     (406.25, 418.45, 427.65, 436.85), 409.6),
                *VCAS2_ROUTE,
            ]),
            Branch(("VDD", "VCAS2"), model="rppd", node="vcas2_top", path=[
                *column("RTOP2", 0.5, 93.0),
                *VCAS2_ROUTE,
            ]),
            Branch(("VCAS2", "div2a"), model="rppd", node="vcas2_mid", path=[
                Vias("RMID2 top, Metal1 up to Metal2", 1, 2, 1.0, 0.5),
                *column("RMID2", 0.5, 85.55),
                *VCAS2_ROUTE,
            ]),
            Branch(("VCAS2", "VSS"), model="cap_cmim", node="vcas2_cap", path=[
                *column("CCAS2 top plate", 0.5, 34.9),
                Bar("VCAS2 track, Metal3, CCAS2 to the cut array", (3,), 0.6, 44.0),
                *VCAS2_ROUTE,
            ]),
        ]),
    ],
    "lna_esd": [
        Split("PAD", "", about="ESD diodes to the pad bar", branches=[
            Branch(("PAD", "PAD", "up_mid"), node="pad_up", path=[
                Tapped("collector row, Metal1 in each device, out to the bar", (1,), 0.44, 17.5, 2.1),
            ]),
            Branch(("down_mid", "down_mid", "PAD"), node="pad_down", path=[
                Tapped("emitter, Metal2 in each device, out to the bar", (2,), 1.555, 17.5, 1.1),
            ]),
        ]),
    ],
}


# Read and rewrite the extracted netlist

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def device_nets(words):
    """Model and nets of an X line, or None."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        return None
    return positional[-1].lower(), positional[:-1]


def matches(device, branch):
    model, nets = device
    if model != branch.model or len(nets) < len(branch.nets):
        return False
    return all(want is None or want.lower() == net.lower() for want, net in zip(branch.nets, nets))


def figure(path, count):
    ohms, weighted = 0.0, 0.0
    for piece in path:
        r, rt = piece.ohms(count)
        ohms += r
        weighted += rt
    return ohms, (weighted / ohms if ohms else 0.0)


def fill_sizes(split, count):
    """Size the pieces that follow the device count: the emitter plate spans the array's rows."""
    for branch in split.branches:
        for piece in branch.path:
            if isinstance(piece, Bar) and piece.width is None:
                piece.width = (count - 1) * PITCH + 1.555
            if isinstance(piece, Spread) and piece.wide is None:
                piece.wide = (count - 1) * PITCH + 1.555


def rewrite(text, cell):
    lines = logical_lines(text)
    header = next((i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} ")), None)
    if header is None:
        raise SystemExit(f"wiring: no subcircuit {cell}")
    end = next(i for i in range(header, len(lines)) if lines[i].lower().startswith(".ends"))
    body = [line.split() for line in lines[header + 1:end]]
    ports = lines[header].split()[2:]
    rows = []


    for split in SPLITS[cell]:
        net = split.net.lower()
        port = net in (name.lower() for name in ports)
        far = split.net if port else split.far
        owner = {}
        for index, words in enumerate(body):
            device = device_nets(words) if words and words[0][0].lower() == "x" else None
            if device is None:
                continue
            for number, branch in enumerate(split.branches):
                if matches(device, branch):
                    owner[index] = number
                    break
        counts = [sum(1 for number in owner.values() if number == k) for k in range(len(split.branches))]
        for number, count in enumerate(counts):
            if count == 0:
                raise SystemExit(f"wiring: {cell}: no {split.branches[number].model} on {split.net} for branch {number}")
        fill_sizes(split, max(counts))

        # print a path that belongs to the level above
        if split.level:
            for branch, count in zip(split.branches, counts):
                ohms, tc = figure(branch.path, count)
                rows.append((split, branch, count, ohms, tc))
                log(f"{cell} {split.net}: {ohms:.3f} ohm, tc1 {tc * 1e6:.0f} ppm/K, {count} devices,"
                    f" not inserted: it belongs in {split.level}")
            continue

        # move the devices of a port, or everything else of an inner net
        for index, words in enumerate(body):
            if not words or words[0].lower().startswith(("cw", "rfloat")):
                continue
            number = owner.get(index)
            for position in range(1, len(words)):
                if "=" in words[position] or words[position].lower() != net:
                    continue
                if number is None and not port:
                    words[position] = far
                elif number is not None and (port or split.branches[number].node):
                    words[position] = split.branches[number].node

        # add one resistor per branch
        for branch, count in zip(split.branches, counts):
            node = branch.node or split.net
            ohms, tc = figure(branch.path, count)
            body.append([f"Rwire_{node}", node, far, f"{ohms:.4g}", f"tc1={tc:.4g}"])
            rows.append((split, branch, count, ohms, tc))
            log(f"{cell} {node} to {far}: {ohms:.3f} ohm, tc1 {tc * 1e6:.0f} ppm/K, {count} devices")

    out = lines[:header] + [f".subckt {cell} " + " ".join(ports)]
    out += [" ".join(words) for words in body] + lines[end:]
    return "\n".join(out) + "\n", rows


LEVEL_NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1", 7: "TopMetal2"}


def levels_name(levels):
    names = [LEVEL_NAMES[level] for level in levels]
    if len(names) == 1:
        return names[0]
    return f"{names[0]} and {names[1]}" if len(names) == 2 else f"{names[0]} to {names[-1]}"


def table(cell, rows):
    """Every piece of each path as rows of an RST list-table, for the design notes."""
    lines = []
    for split, branch, count, ohms, tc in rows:
        node = branch.node or split.net
        far = f"its pin, in {split.level}" if split.level else split.far or split.net
        what = "devices" if branch.model == "npn13g2" else branch.model
        lines.append(f"   * - **{node} to {far}** ({count} {what})")
        lines += ["     -"] * 5
        lines.append(f"     - **{ohms:.3f}**")
        for piece in branch.path:
            r, _ = piece.ohms(count)
            lines.append(f"   * - {piece.what}")
            if isinstance(piece, Vias):
                number = piece.per_cut or sum(cuts(level, piece.width, piece.length) for level in range(piece.low, piece.high)) // (piece.high - piece.low)
                lines.append(f"     - Via{piece.low} to Via{piece.high - 1}" if piece.high - piece.low > 1 else f"     - Via{piece.low}")
                lines.append(f"     - {piece.width:g}" if piece.width else "     -")
                lines.append(f"     - {piece.length:g}" if piece.length else "     -")
                levels = " a level" if piece.high - piece.low > 1 else ""
                lines.append(f"     - {number} cuts{levels}" + (" each device" if piece.each else ""))
                lines.append(f"     - {VIA[piece.low]:g} ohm/cut")
            else:
                rsh, _ = sheet(piece.levels)
                squares = piece.squares_for(count) if isinstance(piece, (Spine, Taps)) else piece.squares()
                length = getattr(piece, "length", None)
                if isinstance(piece, Tapped):
                    length = piece.tapped_length + piece.plain_length
                if isinstance(piece, Spine):
                    length = (count - 1) * PITCH + piece.feed_gap
                if isinstance(piece, Taps):
                    length = max(piece.positions + (piece.feed,)) - min(piece.positions + (piece.feed,))
                width = piece.wide if isinstance(piece, Spread) else piece.width
                lines.append(f"     - {levels_name(piece.levels)}")
                lines.append(f"     - {width:.3g}")
                lines.append(f"     - {length:.3g}" if length else "     -")
                lines.append(f"     - {squares:.3g}" + (" each device" if getattr(piece, "each", False) else ""))
                lines.append(f"     - {rsh * 1000:.3g} mohm/sq")
            lines.append(f"     - {r:.3f}")
    return "\n".join(lines)


# Places that the lna_bias paths above were measured from, as lna_bias.tcl prints them in its
# Magic log. A redrawn lna_bias that moves one of them stops the split until the paths follow.
DRAWN_PLACES = {
    "lna_bias": [
        "VCAS1 divider at 104.98", "VCAS2 divider at 403.05",
        "capacitor VCAS1 over VSS at 94.0", "capacitor VCAS2 over VSS at 350.2",
        "clamp on VCAS1 at 15.0", "clamp on VCAS1 at 90.7", "clamp on VCAS1 at 148.4",
        "clamp on VCAS1 at 196.1", "clamp on VCAS1 at 242.8", "clamp on VCAS1 at 265.0",
        "clamp on VCAS1 at 309.2", "clamp on VCAS1 at 341.9", "clamp on VCAS2 at 405.1",
        "clamp on VCAS2 at 417.3", "clamp on VCAS2 at 426.5", "clamp on VCAS2 at 435.7",
    ],
}


def check_places(cell, layout_log):
    """Fail unless the drawing still puts the devices where the paths were measured."""
    wanted = DRAWN_PLACES.get(cell)
    if not wanted:
        return
    if layout_log is None or not Path(layout_log).is_file():
        raise SystemExit(f"wiring: {cell}: the layout log {layout_log} is needed to check the drawn places")
    drawn = []
    for line in Path(layout_log).read_text().splitlines():
        head, sep, value = line.rpartition(" at ")
        if sep and head.startswith(("VCAS", "capacitor VCAS", "clamp on VCAS")):
            try:
                drawn.append((head, round(float(value), 2)))
            except ValueError:
                raise SystemExit(f"wiring: {cell}: unreadable place in {layout_log}: {line}")
    expected = sorted((line.rpartition(" at ")[0], round(float(line.rpartition(" at ")[2]), 2)) for line in wanted)
    if sorted(drawn) != expected:
        raise SystemExit(f"wiring: {cell}: the drawn places in {layout_log} differ from those the paths were "
                         f"measured from: {sorted(set(drawn) ^ set(expected))}")
    log(f"{cell}: {len(drawn)} drawn places match the paths")


def main(argv):
    parser = argparse.ArgumentParser(description="split the RF nets of an extracted leaf at their drawn wiring")
    parser.add_argument("cell", choices=sorted(SPLITS))
    parser.add_argument("extracted", help="Magic's netlist of the cell, as signoff extract writes it")
    parser.add_argument("out")
    parser.add_argument("--table", action="store_true", help="print every piece of each path as RST rows")
    parser.add_argument("--layout-log", help="Magic's log of the cell, for the cells whose paths name drawn places")
    args = parser.parse_args(argv[1:])

    check_places(args.cell, args.layout_log)

    log(f"reading {args.extracted}")
    text, rows = rewrite(Path(args.extracted).read_text(), args.cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    log(f"wrote {args.out}")
    if args.table:
        print(table(args.cell, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
