# ==============================================================================
# verilog_to_spice.py  Gate netlist from Yosys to a SPICE subcircuit
# ==============================================================================
"""Turn Yosys's flat gate-level Verilog into one SPICE subcircuit of kit cells.

Every instance is written in the port order of the kit's own SPICE cell, with
the supply pins tied to vdd and vss. An output pin left open gets a node of
its own. Anything the converter cannot place exactly (an unknown cell, a pin
the cell lacks, an open input, a constant, a concatenation) stops it with an
error.
"""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PORT_DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s*)?(.+?);\s*$")
INSTANCE = re.compile(r"^\s*(\S+)\s+(\S+)\s*\((.*)\)\s*;\s*$", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;\s*$")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
def read_liberty_outputs(text):
    """{cell name: set of output pins} from a Liberty library."""
    outputs, cell = {}, None
    for match in re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)|\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{|direction\s*:\s*"?(\w+)"?', text):
        if match[1]:
            cell = match[1]
            outputs.setdefault(cell, set())
        elif match[2]:
            pin = match[2]
        elif cell and match[3] == "output":
            outputs[cell].add(pin)
    if not outputs:
        raise NetlistError("the Liberty library holds no cell")
    return outputs


def read_kit_ports(text):
    """{cell name: [ports in order]} from the .subckt lines of a SPICE library."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError("the kit netlist holds no .subckt")
    return ports


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------
def net_name(word):
    word = word.strip()
    if word.startswith("\\"):
        word = word[1:].strip()
    if re.fullmatch(r"\d*'[bhdo][0-9a-fA-FxXzZ_]+", word) or re.fullmatch(r"\d+", word):
        raise NetlistError(f"constant {word} on a pin: tie it with a kit tie cell before conversion")
    if word.startswith("{"):
        raise NetlistError(f"concatenation {word} on a pin")
    match = re.fullmatch(r"([A-Za-z_][\w$]*)(?:\[(\d+)\])?", word)
    if not match:
        raise NetlistError(f"net {word!r} is not a plain name or bit")
    base, bit = match.groups()
    base = base.replace("$", "_")
    name = base if bit is None else f"{base}{bit}"
    return name if name[0].isalpha() else "n" + name


def statements(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    for part in text.split(";"):
        if part.strip():
            yield part.strip() + ";"


def parse(text):
    """(module name, ordered ports as (direction, [bit names]), instances as (cell, name, {pin: net}), aliases)."""
    module, ports, directions, instances, aliases = None, [], {}, [], []
    for statement in statements(text):
        flat = " ".join(statement.split())
        if flat.startswith("module "):
            match = re.fullmatch(r"module\s+(\w+)\s*\((.*)\)\s*;", flat)
            if not match:
                raise NetlistError(f"module header not understood: {flat[:80]}")
            module = match[1]
            ports = [word.strip() for word in match[2].split(",") if word.strip()]
            continue
        if flat.startswith("endmodule"):
            flat = flat[len("endmodule"):].strip()
            if flat in ("", ";"):
                continue
        if declaration := PORT_DECLARATION.match(flat):
            kind, high, low, names = declaration.groups()
            for name in (word.strip() for word in names.split(",")):
                if high is None:
                    bits = [net_name(name)]
                else:
                    step = -1 if int(high) >= int(low) else 1
                    bits = [net_name(f"{name}[{bit}]") for bit in range(int(high), int(low) + step, step)]
                if kind != "wire":
                    directions[name] = (kind, bits)
            continue
        if assign := ASSIGN.match(flat):
            aliases.append((net_name(assign[1]), net_name(assign[2])))
            continue
        if instance := INSTANCE.match(flat):
            cell, name, body = instance.groups()
            pins = dict((pin, net_name(net)) for pin, net in CONNECTION.findall(body))
            leftover = CONNECTION.sub("", body).replace(",", "").strip()
            if leftover:
                raise NetlistError(f"instance {name} has connections that are not by name: {leftover[:60]}")
            instances.append((cell, name, pins))
            continue
        raise NetlistError(f"statement not understood: {flat[:80]}")
    if module is None:
        raise NetlistError("no module found")
    missing = [port for port in ports if port not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    return module, [directions[port] for port in ports], instances, aliases


# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------
def resolve_aliases(aliases, port_bits):
    """Map each aliased net to one name, a port where there is one."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in port_bits and b in port_bits:
            raise NetlistError(f"ports {a} and {b} are the same net, which a subcircuit cannot say")
        if b in port_bits:
            a, b = b, a
        parent[b] = a
    return find


def convert(verilog_text, kit_ports, outputs, supplies=("vdd", "vss")):
    module, ports, instances, aliases = parse(verilog_text)
    port_bits = [bit for _, bits in ports for bit in bits]
    if len(set(port_bits)) != len(port_bits):
        raise NetlistError("two port bits share a name after conversion")
    if set(port_bits) & set(supplies):
        raise NetlistError("a port is named like a supply")
    find = resolve_aliases(aliases, set(port_bits))
    lines = [f"* {module}: kit cells from Yosys, written by cirta.verilog_to_spice", "",
             f".subckt {module} " + " ".join(port_bits + list(supplies))]
    for cell, name, pins in instances:
        instance = "x" + re.sub(r"\W", "_", name).strip("_")
        if cell not in kit_ports:
            raise NetlistError(f"cell {cell} of instance {name} is not in the kit netlist")
        order = kit_ports[cell]
        unknown = [pin for pin in pins if pin not in order]
        if unknown:
            raise NetlistError(f"instance {name} connects {', '.join(unknown)}, which {cell} does not have")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin] if supplies == ("vdd", "vss") else supplies[pin in ("VGND", "VNB")])
            elif pin in pins:
                nodes.append(find(pins[pin]))
            elif pin in outputs.get(cell, ()):
                nodes.append(f"open_{instance[1:]}_{pin}")
            else:
                raise NetlistError(f"instance {name} leaves pin {pin} of {cell} open")
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
    lines += [".ends", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys gate netlist to a SPICE subcircuit of kit cells")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("--kit", type=Path, required=True, help="the kit's SPICE netlist of its cells")
    parser.add_argument("--liberty", type=Path, required=True, help="a Liberty view of the same cells, for pin directions")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = convert(args.verilog.read_text(), read_kit_ports(args.kit.read_text()),
                       read_liberty_outputs(args.liberty.read_text()))
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
