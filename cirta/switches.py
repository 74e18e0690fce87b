# ==============================================================================
# switches.py  Node-side switches of the filter core and their sections
# ==============================================================================
"""Find each switch that hangs a three-quarter section from its node, with
the MIM units of that section, in a schematic or an extracted netlist.

A schematic nests the banks as subcircuits, so the core is flattened first,
and inner nets take the extracted netlist's names (instance, underscore,
net), so that both kinds give the same section names.
"""

import re

NODES = ("n1", "n2", "n3")
MIM   = "sky130_fd_pr__cap_mim_m3_1"
NFET  = "sky130_fd_pr__nfet_01v8"


class SwitchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def subcircuits(text):
    """{name: (ports, [element lines])} of every subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line.strip())
    return found


def split(line):
    """(name, nets, cell, parameters) of an X line."""
    words = line.split()
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if words[0][:1].lower() != "x" or end < 3:
        raise SwitchError(f"unparsed line {line!r}")
    return words[0].lower(), [net.lower() for net in words[1:end - 1]], words[end - 1].lower(), words[end:]


def flatten(text, block="filter_core"):
    """(name, nets, cell, parameters) of every kit device inside block, nested cells opened."""
    cells = subcircuits(text)
    if block not in cells:
        raise SwitchError(f"the netlist has no .subckt {block}")

    def walk(cell, prefix, mapping):
        for line in cells[cell][1]:
            if line[:1].lower() != "x":
                continue
            name, nets, kind, parameters = split(line)
            nets = [mapping.get(net, f"{prefix}_{net}") if prefix else net for net in nets]
            if kind in cells:
                inner_ports = cells[kind][0]
                if len(inner_ports) != len(nets):
                    raise SwitchError(f"{name} gives {len(nets)} nets to {kind}, which has {len(inner_ports)}")
                inner = dict(zip(inner_ports, nets))
                yield from walk(kind, name if not prefix else f"{prefix}_{name}", inner)
            else:
                yield (name if not prefix else f"{prefix}_{name}", nets, kind, parameters)

    return list(walk(block, "", {}))


def switches(devices):
    """[(device, node, section)] of every NMOS gated by trimn0..4 or narrow with one end on n1 to n3."""
    found = []
    for name, nets, kind, parameters in devices:
        if kind != NFET or len(nets) != 4:
            continue
        drain, gate, source, _ = nets
        if not (re.fullmatch(r"trimn[0-4]", gate) or gate == "narrow"):
            continue
        ends = [net for net in (drain, source) if net in NODES]
        if len(ends) != 1:
            raise SwitchError(f"switch {name} joins {drain} and {source}, not one node and one section")
        node = ends[0]
        found.append(((name, nets, kind, parameters), node, source if drain == node else drain))
    if not found:
        raise SwitchError("the core holds no switch gated by trimn0..4 or narrow")
    return found


def bank_switches(devices):
    """[(device, outer, inner, gate)] of every NMOS of the banks and sections, gated by a trim line or narrow.

    The outer end is the one on n1 to n3, or for a bottom-plate switch the
    bank net, whose other end is vss.
    """
    found = []
    for name, nets, kind, parameters in devices:
        if kind != NFET or len(nets) != 4:
            continue
        drain, gate, source, _ = nets
        if not re.fullmatch(r"trimn?[0-4]|narrow", gate):
            continue
        nodes = [net for net in (drain, source) if net in NODES]
        if len(nodes) > 1 or not nodes and "vss" not in (drain, source):
            raise SwitchError(f"switch {name} joins {drain} and {source}")
        if nodes:
            outer = nodes[0]
        else:
            outer = source if drain == "vss" else drain
        found.append(((name, nets, kind, parameters), outer, source if drain == outer else drain, gate))
    if not found:
        raise SwitchError("the core holds no switch gated by a trim line or narrow")
    return found


def section_mims(devices, section):
    """MIM devices with one plate on the section, the other plate's net with each."""
    found = [(name, nets, kind, parameters) for name, nets, kind, parameters in devices
             if kind == MIM and section in nets[:2]]
    if not found:
        raise SwitchError(f"no MIM unit on the section {section}")
    return found


# ------------------------------------------------------------------------------
# Testbench deck
# ------------------------------------------------------------------------------
def deck_lines(devices):
    """Deck body that drives every bank and section switch in series with its own MIM units.

    A switch on a node (a three-quarter section's, or a quarter bit of C2)
    is driven from that node's side, its units behind it with their other
    plates on ground. A bottom-plate switch sits below its units, so the
    units' node plate is driven and the switch takes their other plate to
    ground. Either way the source carries 1 V of AC at the node's level,
    and the gate sits at gate_level; node_level and gate_level are
    parameters that the caller defines. Each switch is named by its node,
    its bank or section net and its device.
    """
    lines, names = [], []
    for index, ((name, nets, kind, parameters), outer, inner, _) in enumerate(bank_switches(devices)):
        drive, far = f"a{index}", f"b{index}"
        drain, _, source, _ = nets
        lines.append(f"vs{index} {drive} 0 dc {{node_level}} ac 1")
        if inner == "vss":
            units = section_mims(devices, outer)
            node = next(net for net in units[0][1][:2] if net != outer)
            if any(node not in unit[1][:2] for unit in units) or node not in NODES:
                raise SwitchError(f"the units on {outer} do not all join it to one node")
            terminals = [far if net == outer else "0" for net in (drain, source)]
            plates = lambda unit_nets: [far if net == outer else drive for net in unit_nets[:2]]  # noqa: E731
            section = outer
        else:
            node, section = outer, inner
            units = section_mims(devices, section)
            terminals = [drive if net == node else far for net in (drain, source)]
            plates = lambda unit_nets: [far if net == section else "0" for net in unit_nets[:2]]  # noqa: E731
        lines.append(f"xs{index} {terminals[0]} gate {terminals[1]} 0 {kind} {' '.join(parameters)}")
        for unit, (_, mim_nets, mim_kind, mim_parameters) in enumerate(units):
            top, bottom = plates(mim_nets)
            lines.append(f"xc{index}_{unit} {top} {bottom} {mim_kind} {' '.join(mim_parameters)}")
        names.append((f"{node}:{section}:{name}", f"vs{index}"))
    lines.append("vgate gate 0 {gate_level}")
    return "\n".join(lines) + "\n", names


def series_rc(admittance, frequency_hz):
    """(R, C) of a series RC from its complex admittance at one frequency."""
    if admittance == 0:
        raise SwitchError("a switch carries no current")
    impedance = 1 / admittance
    omega = 2 * 3.141592653589793 * frequency_hz
    if impedance.imag >= 0:
        raise SwitchError(f"the section's impedance {impedance:.4g} is not capacitive")
    return impedance.real, -1 / (omega * impedance.imag)
