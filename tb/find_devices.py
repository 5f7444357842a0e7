"""npn13G2 probes found by their nets"""

import argparse
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def log(message):
    print(f"find_devices: {message}", file=sys.stderr, flush=True)


# read one subcircuit

def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_body(text, name):
    bodies = []
    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and body is not None:
            raise NetlistError(f"subcircuit {name} has no .ends")
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = []
        elif keyword == ".ends" and body is not None:
            bodies.append(body)
            body = None
        elif body is not None:
            body.append(words)
    if body is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    if not bodies:
        raise NetlistError(f"no subcircuit {name}")
    if len(bodies) > 1:
        raise NetlistError(f"subcircuit {name} is defined {len(bodies)} times")
    return bodies[0]


# match devices

def npn_devices(body, collector, base, emitter):
    """Instance names of the npn13G2 whose collector, base and emitter are these nets."""
    wanted = [net.lower() for net in (collector, base, emitter)]
    names = []
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 5 or positional[-1].lower() != "npn13g2":
            continue
        if [net.lower() for net in positional[:3]] == wanted:
            names.append(words[0].lower())
    return names


def script(path, names, parameter, variable):
    """ngspice script that sets VARIABLE to the sum of the probes and VARIABLE_list to the probes.

    A save command inside a sourced script does not reach the next analysis, so the deck saves
    $VARIABLE_list itself.
    """
    probes = [f"@q.{path}.{name}.qnpn13g2[{parameter}]" for name in names]
    return "\n".join([
        "*ng_script",
        f"set {variable}_list = ( {' '.join(probes)} )",
        f'set {variable} = "{" + ".join(probes)}"',
    ]) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="ngspice probes of parallel npn13G2 found by their nets")
    parser.add_argument("netlist")
    parser.add_argument("subckt")
    parser.add_argument("path", help="instance path of the subcircuit, such as xhg.xcore.xs1")
    parser.add_argument("collector")
    parser.add_argument("base")
    parser.add_argument("emitter")
    parser.add_argument("parameter", choices=["ic", "ib", "ie"])
    parser.add_argument("variable", help="ngspice variable that gets the sum of the probes")
    parser.add_argument("--count", type=int, required=True, help="devices expected")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv[1:])

    out = Path(args.out)
    out.unlink(missing_ok=True)
    try:
        text = Path(args.netlist).read_text()
        body = subckt_body(text, args.subckt)
        names = npn_devices(body, args.collector, args.base, args.emitter)
        if len(names) != args.count:
            raise NetlistError(
                f"{args.subckt}: {len(names)} npn13G2 on {args.collector} {args.base} {args.emitter},"
                f" expected {args.count}")
    except (OSError, NetlistError) as error:
        log(f"FAILED: {error}")
        return 1

    out.write_text(script(args.path, names, args.parameter, args.variable))
    log(f"{args.variable}: {len(names)} devices in {args.path} ({' '.join(names)})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
