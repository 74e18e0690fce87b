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


def _device_nodes(row):
    nodes = []
    for word in row.split()[1:]:
        if "=" in word or word.lower().startswith("sky130_"):
            break
        nodes.append(word)
    return nodes


def storage_nodes(netlist, blocks):
    """Inner nodes of every kit flop and latch in the named blocks, as xdut.BLOCK.INSTANCE.NODE.

    blocks maps the instance name of a block inside the device under test to
    its subcircuit, for example {"xdac": "dac"}.
    """
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    bodies = {match[1].lower(): (match[2].split(), match[3])
              for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text)}
    nodes = []
    for instance, name in blocks.items():
        if name.lower() not in bodies:
            raise SimulationError(f"the netlist has no .subckt {name}")
        for line in bodies[name.lower()][1].split("\n"):
            words = line.split()
            if not words or words[0][0].lower() != "x" or not re.fullmatch(r"(?i)sky130_fd_sc_hd__(df|dl|sdf|edf)\w*", words[-1]):
                continue
            ports, body = bodies[words[-1].lower()]
            inner = sorted({node for row in body.split("\n") if row[:1].upper() == "X"
                            for node in _device_nodes(row)} - set(ports))
            nodes += [f"xdut.{instance}.{words[0]}.{node}".lower() for node in inner]
    if not nodes:
        raise SimulationError("no flop or latch found in the blocks")
    return nodes


def figures(text):
    """{name: value} of every 'name = number' line."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def final_voltages(path):
    """{node: volts} at the last point of an ASCII raw file."""
    text = Path(path).read_text(errors="replace")
    header, _, values = text.partition("\nValues:\n")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", header)
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", header.partition("Variables:")[2])
    if not count or len(names) != int(count[1]) or not values.strip():
        raise SimulationError(f"{path} is not a whole ASCII raw file")
    numbers = values.split()
    points = len(numbers) // (len(names) + 1)
    if points < 1 or len(numbers) % (len(names) + 1):
        raise SimulationError(f"{path} holds a cut-off table")
    last = numbers[-len(names):]
    voltages = {}
    for name, value in zip(names, last):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            voltages[match[1]] = float(value)
        elif not (name == "time" or name.startswith("i(") or "#branch" in name):
            voltages[name] = float(value)
    return voltages
