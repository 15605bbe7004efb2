"""Flattens our SPICE hierarchy to the MOSFETs and the ngspice names of their nets."""

import re
from pathlib import Path


class NetlistError(ValueError):
    pass


def read_subcircuits(paths):
    """Map each subcircuit name to (ports, instance lines), continuation lines joined."""
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif head == ".ends":
                current = None
            elif current is not None and not head.startswith("."):
                subcircuits[current][1].append(words)
    return subcircuits


def mosfets(subcircuits, cell, path, nets):
    """Yield (name, kind, drain, gate, source, body) under instance `path` of `cell`,
    whose ports are bound to `nets` (list of ngspice net names)."""
    ports, lines = subcircuits[cell]
    if len(nets) != len(ports):
        raise NetlistError(f"{path} binds {len(nets)} nets to the {len(ports)} ports of {cell}")
    binding = dict(zip(ports, nets))

    def net(name):
        name = name.lower()
        if name in binding:
            return binding[name]
        if name in ("0", "gnd"):
            return "0"
        return f"{path}.{name}"

    for words in lines:
        if not words[0].lower().startswith("x"):
            continue
        args = [word for word in words[1:] if "=" not in word]
        model = args[-1].lower()
        nodes = args[:-1]
        name = f"{path}.{words[0].lower()}"
        if model in subcircuits:
            yield from mosfets(subcircuits, model, name, [net(node) for node in nodes])
        elif re.match(r"sky130_fd_pr__[np]fet_", model):
            if len(nodes) != 4:
                raise NetlistError(f"{name} has {len(nodes)} terminals")
            drain, gate, source, body = (net(node) for node in nodes)
            yield (name, model[len("sky130_fd_pr__")], drain, gate, source, body)
