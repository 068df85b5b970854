"""Flattening of the lane's SPICE hierarchy into kit devices with ngspice's node names."""

import dataclasses
import re

# kit device subcircuits and their terminals
DEVICES = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "npn13g2": ("c", "b", "e", "bn"),
    "npn13g2v": ("c", "b", "e", "bn"),
}
GLOBAL_NODES = {"0", "gnd"}


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


@dataclasses.dataclass
class Device:
    path: str          # ngspice instance path of the subcircuit call, e.g. x1.x2.xm3
    model: str
    nodes: dict        # terminal -> flat node name


def logical_lines(text):
    """Lines with continuations joined, comments and inline comments dropped, lower case."""
    joined = []
    for raw in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [line.lower() for line in joined]


def parse(texts):
    """Subcircuit definitions found in the given SPICE texts, by name. A later definition does not replace an earlier one."""
    found, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = Subcircuit(words[1], ports, [])
            elif words[0] == ".ends":
                if current is not None:
                    found.setdefault(current.name, current)
                current = None
            elif current is not None:
                current.lines.append(line)
    return found


def instance_parts(line):
    """Nodes and subcircuit name of an x line."""
    words = [word for word in line.split()[1:] if word != "params:"]
    plain = [word for word in words if "=" not in word]
    return plain[:-1], plain[-1]


def flatten(subcircuits, top_line, prefix="", cells=()):
    """Every kit device under the x line top_line, with the nodes as ngspice names them.

    Calls of the subcircuits named in cells are listed too, as a Device with their ports' nodes.
    """
    devices = []

    def walk(line, mapping, path):
        name = line.split()[0]
        nodes, model = instance_parts(line)
        here = f"{path}.{name}" if path else name
        flat = [node if node in GLOBAL_NODES else mapping.get(node, f"{path}.{node}" if path else node) for node in nodes]
        if model in DEVICES:
            terminals = DEVICES[model]
            if len(flat) != len(terminals):
                raise ValueError(f"{here}: {model} takes {len(terminals)} nodes, got {len(flat)}")
            devices.append(Device(here, model, dict(zip(terminals, flat))))
            return
        if model not in subcircuits:
            return
        definition = subcircuits[model]
        if len(flat) != len(definition.ports):
            raise ValueError(f"{here}: {model} has {len(definition.ports)} ports, the call gives {len(flat)}")
        if model in cells:
            devices.append(Device(here, model, dict(zip(definition.ports, flat))))
        inner = dict(zip(definition.ports, flat))
        for child in definition.lines:
            if child.startswith("x"):
                walk(child, {**inner}, here)

    walk(top_line.lower(), {}, prefix)
    return devices
