# ==============================================================================
# ngspice.py  Batch runs of ngspice for command testbenches
# ==============================================================================
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector")


class SimulationError(Exception):
    pass


def run(deck, folder, name, minutes=30):
    """Write the deck to folder/name.cir, run it, keep its log, return stdout."""
    folder = Path(folder)
    path = folder / f"{name}.cir"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path.name} ran out of its {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or FAILURE.search(text):
        raise SimulationError(f"ngspice failed on {path.name}; see {name}.log")
    return done.stdout


def kit_cells(deck, netlist, library):
    """Definitions from the kit's library of the cells that deck instantiates and netlist lacks.

    A command bench gets the cells of its listed blocks only, so the kit cells
    of its own fixture (clock buffers, loads) are added here.
    """
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text(errors="replace"))}
    wanted = {name.lower() for name in re.findall(r"(?im)^x\S*\s.*?\s(sky130_fd_sc_hd__\w+)\s*$", deck)}
    wanted -= defined
    if not wanted:
        return ""
    text = Path(library).read_text(errors="replace")
    blocks = {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}
    missing = sorted(wanted - set(blocks))
    if missing:
        raise SimulationError(f"the kit library has no {', '.join(missing)}")
    return "\n".join(blocks[name] for name in sorted(wanted)) + "\n"


def _devices(body):
    """(gate, [drain, source]) of each transistor line of a kit cell."""
    found = []
    for row in body.split("\n"):
        words = row.split()
        if len(words) >= 5 and words[0][:1].upper() == "X":
            found.append((words[2], [words[1], words[3]]))
    return found


def _bodies(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
    return {match[1].lower(): (match[2].split(), match[3])
            for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text)}


def flop_nodesets(netlist, block, instance, levels, vdd, card=".nodeset", schematic=None, library=None):
    """Nodesets, or with card ".ic" initial conditions, that put flops of one block in a chosen state.

    levels maps the net that a flop's Q drives, inside the subcircuit block,
    to 0 or 1. Each flop gets its Q net, the storage node that drives Q
    through an inverter, and the node before that, so that Newton starts in
    the wanted state. instance is the block's path, such as xdut.xdac.

    A block that the netlist holds as a flat extraction has no flop
    instances. Its flops are then read from its schematic and the kit's
    library, and their nodes carry the flat names of the extraction, the
    instance and the cell's node joined by an underscore.
    """
    bodies = _bodies(netlist)
    if block.lower() not in bodies:
        raise SimulationError(f"the netlist has no .subckt {block}")
    flat = not re.search(r"(?im)\ssky130_fd_sc_hd__df\w*\s*$", bodies[block.lower()][1])
    if flat:
        if schematic is None or library is None:
            raise SimulationError(f"{block} is flat in the netlist, and no schematic was given for its flops")
        ports = bodies[block.lower()][0]
        bodies = {**_bodies(library), **_bodies(schematic)}
        if block.lower() not in bodies:
            raise SimulationError(f"the schematic has no .subckt {block}")
        bodies[block.lower()] = (ports, bodies[block.lower()][1])
    lines, found = [], set()
    for row in bodies[block.lower()][1].split("\n"):
        words = row.split()
        if not words or not re.fullmatch(r"(?i)sky130_fd_sc_hd__df\w*", words[-1]):
            continue
        if words[-1].lower() not in bodies:
            raise SimulationError(f"no definition of {words[-1]}")
        ports, body = bodies[words[-1].lower()]
        net = dict(zip(ports, words[1:-1])).get("Q", "").lower()
        if net not in levels:
            continue
        devices = _devices(body)
        storage = {gate for gate, ends in devices if "Q" in ends}
        before = {gate for gate, ends in devices if storage & set(ends) and gate not in ports}
        if len(storage) != 1 or len(before) != 1:
            raise SimulationError(f"{words[-1]} has no single storage node before Q")
        level = levels[net]
        if flat:
            inner = [f"{instance}.{words[0]}_{node.rstrip('#')}".lower() for node in (storage.pop(), before.pop())]
        else:
            inner = [f"{instance}.{words[0]}.{node}".lower() for node in (storage.pop(), before.pop())]
        # a port's node carries the name of the level above, so it is left out
        if net not in (port.lower() for port in bodies[block.lower()][0]):
            lines.append(f"{card} v({instance}.{net})={level * vdd:.4g}")
        lines += [f"{card} v({inner[0]})={(1 - level) * vdd:.4g}",
                  f"{card} v({inner[1]})={level * vdd:.4g}"]
        found.add(net)
    if missing := sorted(set(levels) - found):
        raise SimulationError(f"no flop of {block} drives {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def inner_nets(netlist, block):
    """(ports, inner nets) of one subcircuit of netlist, the inner ones sorted.

    Nets are read from its transistor and subcircuit lines (the nodes before
    the model or cell name and its parameters) and from its two-node
    elements. Any other element is refused, so that no net is missed.
    """
    bodies = _bodies(netlist)
    if block.lower() not in bodies:
        raise SimulationError(f"the netlist has no .subckt {block}")
    ports, body = bodies[block.lower()]
    nets = set()
    for row in body.split("\n"):
        words = row.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind in "CRDLV":
            nets.update(words[1:3])
        elif kind == "M":
            nets.update(words[1:5])
        elif kind == "X":
            end = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if end < 3:
                raise SimulationError(f"{block}: unparsed line {row!r}")
            nets.update(words[1:end - 1])
        else:
            raise SimulationError(f"{block}: element {words[0]} of an unread kind")
    lower = [port.lower() for port in ports]
    return lower, sorted({net.lower() for net in nets} - set(lower) - {"0"})


def figures(text):
    """{name: value} of every 'name = number' line."""
    return {name: float(value) for name, value in FIGURE.findall(text)}

