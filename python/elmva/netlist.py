# ======================================================================================================================
# netlist.py: every npn13G2 of the block files, by bench net names
# ======================================================================================================================
# Reads the project's own SPICE only: one .subckt a file, instances `Xname nodes... cell k=v...`. A line that can't
# be read raises NetlistError; nothing is skipped in silence.

import re
from dataclasses import dataclass
from pathlib import Path

KIT_BIPOLAR = "npn13g2"
KIT_CELLS = {"npn13g2", "rsil", "rppd", "rhigh", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos",
             "cparasitic", "cap_cmim"}


# ---- reader ----------------------------------------------------------------------------------------------------------
class NetlistError(ValueError):
    """A subcircuit file that can't be read as the project writes them."""


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list  # (instance name, [nodes], cell)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(paths):
    """All .subckt definitions in the files, by lower-case name."""
    found = {}
    for path in paths:
        current = None
        for line in _logical_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt {words[1]} inside {current.name}")
                ports = [w for w in words[2:] if "=" not in w]
                current = Subckt(words[1].lower(), [p.lower() for p in ports], [])
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                found[current.name] = current
                current = None
            elif current is None:
                raise NetlistError(f"{path}: a line outside any .subckt: {line!r}")
            elif head.startswith("x"):
                plain = [w for w in words[1:] if "=" not in w]
                if len(plain) < 2:
                    raise NetlistError(f"{path}: instance with no nodes: {line!r}")
                current.instances.append((words[0].lower(), [n.lower() for n in plain[:-1]], plain[-1].lower()))
            elif head.startswith("."):
                raise NetlistError(f"{path}: unexpected control line in a block file: {line!r}")
            else:
                raise NetlistError(f"{path}: a primitive element in a block file (the kit's devices only): {line!r}")
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return found


# ---- devices ---------------------------------------------------------------------------------------------------------
def bipolars(subckts, top, top_nets, prefix="xdut"):
    """(device path, collector, base, emitter) of every npn13G2 below `top`; top_nets maps its ports to nets."""
    out = []

    def walk(cell, nets, path):
        for name, nodes, child in subckts[cell].instances:
            here = f"{path}.{name}"

            def net(node):
                return nets.get(node, f"{path}.{node}" if node != "0" else "0")

            if child == KIT_BIPOLAR:
                if len(nodes) != 4:
                    raise NetlistError(f"{here}: an npn13G2 needs c b e bn, got {nodes}")
                out.append((here, net(nodes[0]), net(nodes[1]), net(nodes[2])))
            elif child in subckts:
                ports = subckts[child].ports
                if len(ports) != len(nodes):
                    raise NetlistError(f"{here}: {len(nodes)} nodes for {child}'s {len(ports)} ports")
                walk(child, {p: net(n) for p, n in zip(ports, nodes)}, here)
            elif child not in KIT_CELLS:
                raise NetlistError(f"{here}: unknown cell {child}")

    if top not in subckts:
        raise NetlistError(f"no .subckt {top}")
    if {p.lower() for p in top_nets} != set(subckts[top].ports):
        raise NetlistError(f"top nets {sorted(top_nets)} are not the ports of {top}")
    walk(top, {p.lower(): n.lower() for p, n in top_nets.items()}, prefix)
    return out


def collector_emitter_pairs(devices):
    """Unique (collector, emitter) net pairs, each with the first device path that has it, in netlist order."""
    pairs = {}
    for path, c, _b, e in devices:
        pairs.setdefault((c, e), path)
    return [(path, c, e) for (c, e), path in pairs.items()]


def device_group(path):
    """xdut.xcore.xq1h_7 -> xcore.xq1h: the matched device that a unit belongs to."""
    return re.sub(r"_\d+$", "", path.split(".", 1)[1])
