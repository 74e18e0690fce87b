# ==============================================================================
# merge_fingers.py  Extracted fingers merged into whole transistors
# ==============================================================================
"""Merge the transistor fingers of an extracted netlist into one device each.

Magic extracts every finger as a transistor of its own. Fingers that share
all four nets, model and length are written as one device of their total
width with nf set to the finger count, and the junction areas and perimeters
summed, which ngspice evaluates once per timepoint instead of once per
finger. A merged device keeps the mismatch of its total area, as the same
fingers drawn apart would have in sum; m is never used, because copies made
with m share one mismatch draw. Every other line is kept as it is.
"""

import argparse
import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"(?i)^sky130_fd_pr__[np]fet_\w+$")
NUMBER     = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SCALE      = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTIONS  = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def joined_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_transistor(line):
    """(name, [d, g, s, b], model, {parameter: value}) of a transistor line, or None."""
    words = line.split()
    if len(words) < 6 or words[0][:1].upper() != "X" or not TRANSISTOR.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unparsed word {word!r} in: {line}")
        key, value = word.split("=", 1)
        number = NUMBER.match(value)
        if not number:
            raise NetlistError(f"parameter {key} is not a number in: {line}")
        parameters[key.lower()] = float(number[1]) * SCALE.get((number[2] or "").lower(), 1.0)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"transistor without {key}: {line}")
    if "m" in parameters and parameters["m"] != 1:
        raise NetlistError(f"transistor with m: {line}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """The netlist with parallel fingers merged, and (fingers, devices) counted."""
    lines = joined_lines(text)
    groups, order, out = {}, [], []
    fingers = 0
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            out += [render(groups[key]) for key in order]
            groups, order, inside = {}, [], False
        device = parse_transistor(line) if inside else None
        if device is None:
            out.append(line)
            continue
        fingers += 1
        name, (drain, gate, source, body), model, parameters = device
        key = (model.lower(), round(parameters["l"], 6), frozenset((drain, source)), gate, body)
        finger = parameters["w"] / parameters.get("nf", 1)
        if key not in groups:
            groups[key] = {"name": name, "nets": [drain, gate, source, body], "model": model,
                           "l": parameters["l"], "finger": finger, "w": 0.0, "nf": 0,
                           **{k: 0.0 for k in JUNCTIONS}}
            order.append(key)
        group = groups[key]
        # the kit's models are binned by the width of one finger, so only
        # fingers of one width make one device
        if abs(finger - group["finger"]) > 1e-6 * group["finger"]:
            raise NetlistError(f"{name} has fingers of {finger:.6g} um where {group['name']} on the same nets "
                               f"has {group['finger']:.6g} um")
        flipped = drain != group["nets"][0]
        group["w"]  += parameters["w"]
        group["nf"] += int(round(parameters.get("nf", 1)))
        for key_name in JUNCTIONS:
            # a finger drawn the other way round gives its source areas to the drain
            source_key = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key_name] if flipped else key_name
            group[key_name] += parameters.get(source_key, 0.0)
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    if fingers == 0:
        raise NetlistError("the netlist holds no transistor")
    devices = sum(1 for line in out if parse_transistor(line))
    return "\n".join(out), fingers, devices


def render(group):
    drain, gate, source, body = group["nets"]
    junctions = " ".join(f"{key}={group[key]:.6g}" for key in JUNCTIONS)
    return (f"{group['name']} {drain} {gate} {source} {body} {group['model']} {junctions} "
            f"w={group['w']:.6g} l={group['l']:.6g} nf={group['nf']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", type=Path, help="extracted netlist written by signoff extract")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text, fingers, devices = merge(args.netlist.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = f"* {args.netlist.name} with its fingers merged by cirta.merge_fingers\n"
    args.output.write_text(header + text + "\n")
    print(f"{args.netlist.name}: {fingers} fingers merged into {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
