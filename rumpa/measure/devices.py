import re

import numpy as np

from rumpa.errors import RumpaError

# terminal counts, with sources for the benches' stand-ins
PRIMITIVE_NODES = {"m": 4, "r": 2, "c": 2, "d": 2, "v": 2, "i": 2, "b": 2}

GROUND = "0"


def read_netlist(paths):
    """Element lines of the top level and of each subcircuit, from the deck and the files it includes."""
    top = []
    subcircuits = {}
    for path in paths:
        try:
            text = path.read_text(errors="replace")
        except FileNotFoundError:
            raise RumpaError(f"{path}: no such netlist") from None

        # continuation lines and comments
        lines = []
        for line in text.splitlines():
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

        # subcircuits and the top level
        current = None
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise RumpaError(f"{path}: a .subckt line with no name")
                if current is not None:
                    raise RumpaError(f"{path}: subcircuit {words[1]} opens inside {current[0]}, which has no .ends")
                current = (words[1], [word for word in words[2:] if "=" not in word], [])
                subcircuits[words[1]] = current
            elif words[0] == ".ends":
                if current is None:
                    raise RumpaError(f"{path}: .ends with no .subckt")
                current = None
            elif words[0].startswith("."):
                continue
            elif current is not None:
                current[2].append(words)
            else:
                top.append(words)
        if current is not None:
            raise RumpaError(f"{path}: subcircuit {current[0]} has no .ends")
    return top, subcircuits


def device_terminals(paths, instance):
    """The nodes of each device under the named top-level instance, as ngspice names them."""
    top, subcircuits = read_netlist(paths)
    lines = [words for words in top if words[0] == instance.lower()]
    if len(lines) != 1:
        raise RumpaError(f"{len(lines)} top-level instances named {instance} in {', '.join(map(str, paths))}")

    cell = [word for word in lines[0] if "=" not in word][-1]
    if cell not in subcircuits:
        raise RumpaError(f"instance {instance} is of {cell}, which no netlist of the run defines")

    devices = {}
    expand(lines[0], "", {}, subcircuits, devices, [])
    if not devices:
        raise RumpaError(f"instance {instance} holds no device")
    return devices


def expand(words, prefix, nets, subcircuits, devices, stack):
    """Add the devices of one element line, flattening instances of the run's own subcircuits."""
    name = prefix + words[0]

    def node(net):
        if net == GROUND:
            return GROUND
        return nets.get(net, prefix + net)

    kind = words[0][0]
    if kind in PRIMITIVE_NODES:
        count = PRIMITIVE_NODES[kind]
        if len(words) < count + 2:
            raise RumpaError(f"element {name} has {len(words) - 2} nodes, fewer than {count}")
        devices[name] = [node(net) for net in words[1:1 + count]]
        return
    if kind != "x":
        raise RumpaError(f"element {name} is of a kind the device check does not know")

    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise RumpaError(f"instance {name} names no nodes and subcircuit")
    cell, connections = positional[-1], positional[:-1]
    # A subcircuit that no netlist of the run defines is a kit device, whose terminals are all the nodes
    # before its name.
    if cell not in subcircuits:
        devices[name] = [node(net) for net in connections]
        return

    # own subcircuit
    if cell in stack:
        raise RumpaError(f"subcircuit {cell} instances itself")
    _, ports, body = subcircuits[cell]
    if len(ports) != len(connections):
        raise RumpaError(f"instance {name} gives {len(connections)} nodes to {cell}, which has {len(ports)} ports")
    inner = dict(zip(ports, (node(net) for net in connections)))
    for line in body:
        expand(line, name + ".", inner, subcircuits, devices, stack + [cell])


def greatest_voltage(devices, waves, path):
    """The greatest voltage across any two terminals of any device over the run in V, and that device."""
    zero = np.zeros_like(waves["time"])
    missing = sorted({net for nodes in devices.values() for net in nodes if net != GROUND and net not in waves})
    if missing:
        shown = ", ".join(missing[:5]) + (" and more" if len(missing) > 5 else "")
        raise RumpaError(f"{path}: no vector for node {shown}; the bench must write every node")

    worst, where = -1.0, None
    for name, nodes in devices.items():
        voltages = np.array([zero if net == GROUND else waves[net] for net in set(nodes)])
        across = float(np.max(voltages.max(axis=0) - voltages.min(axis=0)))
        if across > worst:
            worst, where = across, name
    return worst, where


def netlist_files(directory):
    """The run's deck and the files in its folder that the deck includes, which leaves out the kit's models."""
    deck = directory / "run.sp"
    try:
        text = deck.read_text(errors="replace")
    except FileNotFoundError:
        raise RumpaError(f"{deck}: no such deck") from None
    included = re.findall(r"(?im)^\s*\.include\s+\"?([^\s\"]+)\"?", text)
    return [deck] + [directory / name for name in included if not name.startswith("/") and (directory / name).is_file()]
