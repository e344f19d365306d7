import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .raw import MeasureError, read

PAIRS = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s")}
GROUND = {"0", "gnd"}
COMMENT = re.compile(r";.*|(^|\s)\$.*")
DEVICE = re.compile(r"sg13_.*[np]mos$")


@dataclass
class Device:
    path: str
    model: str
    nodes: dict


@dataclass
class Stress:
    value: float
    device: str
    pair: str
    time: float
    file: str


def statements(path, title=True):
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None

    # comments and continuations
    joined = []
    for line in lines[1 if title else 0:]:
        line = line.strip()
        # environment variables in include paths also start with a dollar sign
        if not line.lower().startswith((".inc", ".lib")):
            line = COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError(f"{path}: continuation line with nothing to continue")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    # includes
    result = []
    for line in joined:
        words = line.split(None, 1)
        if words[0].lower() in (".include", ".inc"):
            name = os.path.expandvars(words[1].strip().strip("'\"")) if len(words) > 1 else ""
            result += statements(path.parent / name, title=False)
        else:
            result.append(line.lower())
    return result


def parse(path):
    top, subcircuits, shared, stack, control = [], {}, set(), [], False
    for line in statements(path):
        words = re.sub(r"\s*=\s*", "=", line).split()
        head = words[0]
        if control:
            control = head != ".endc"
        elif head == ".control":
            control = True
        elif head == ".end":
            break
        elif head == ".subckt":
            stack.append(words[1])
            subcircuits[words[1]] = ([word for word in words[2:] if "=" not in word and word != "params:"], [])
        elif head == ".ends":
            if not stack:
                raise MeasureError(f"{path}: .ends without .subckt")
            stack.pop()
        elif head == ".global":
            shared.update(words[1:])
        elif head[0] in "xm":
            (subcircuits[stack[-1]][1] if stack else top).append(words)
    return top, subcircuits, shared


def devices(netlist):
    top, subcircuits, shared = parse(netlist)
    found, unexpanded = [], set()

    def walk(instances, prefix, ports):
        def net(node):
            if node in GROUND:
                return "0"
            if node in ports:
                return ports[node]
            return node if node in shared else prefix + node

        for words in instances:
            path = prefix + words[0]
            positional = [word for word in words[1:] if "=" not in word and word != "params:"]
            if words[0][0] == "m":
                nodes, model = positional[:4], positional[4] if len(positional) > 4 else ""
            else:
                nodes, model = positional[:-1], positional[-1] if positional else ""
            if DEVICE.match(model):
                if len(nodes) != 4:
                    raise MeasureError(f"{path}: {model} needs four nodes, it has {len(nodes)}")
                found.append(Device(path, model, dict(zip("dgsb", map(net, nodes)))))
            elif words[0][0] == "x" and model in subcircuits:
                names, body = subcircuits[model]
                if len(names) != len(nodes):
                    raise MeasureError(f"{path}: {len(nodes)} nodes for {model}, which has {len(names)} ports")
                walk(body, path + ".", dict(zip(names, map(net, nodes))))
            elif words[0][0] == "x":
                unexpanded.add(model)

    walk(top, "", {})
    return found, unexpanded


def block(device, blocks):
    """The longest of the named instance paths that holds a device.

    An extracted cell is flat, so its devices sit directly under the cell's instance
    and keep their block only in the names of inner nets (xp.xboot_mid).
    """
    nets = [node.replace("_", ".", 1) for node in device.nodes.values()] if device.path.count(".") == 1 else []
    found = [name for name in blocks
             if device.path.startswith(name + ".") or any(net.startswith(name + ".") for net in nets)]
    return max(found, key=len, default="")


def worst_by_block(ranking, found, blocks):
    where = {device.path: block(device, blocks) for device in found}
    worst = {}
    for stress in ranking:
        worst.setdefault(where[stress.device], stress)
    return worst


def voltage(plot, node, file):
    if node == "0":
        return np.zeros(len(plot.scale))
    if node not in plot:
        raise MeasureError(f"{file}: node {node} has no saved voltage")
    return plot[node]


def transients(file):
    plots = [plot for plot in read(file) if plot.names[0] == "time"]
    if not plots:
        raise MeasureError(f"{file}: no transient plot")
    return plots


def scan(found, files):
    if not found:
        raise MeasureError("the netlist holds no MOS devices")
    worst = {}
    for file in files:
        for plot in transients(file):
            for device in found:
                try:
                    volts = {terminal: voltage(plot, device.nodes[terminal], file) for terminal in "dgs"}
                except MeasureError as error:
                    raise MeasureError(f"{error} ({device.path})") from None
                for pair, (first, second) in PAIRS.items():
                    stress = np.abs(volts[first] - volts[second])
                    k = int(np.argmax(stress))
                    if device.path not in worst or stress[k] > worst[device.path].value:
                        worst[device.path] = Stress(float(stress[k]), device.path, pair, float(plot.scale[k]), str(file))
    return sorted(worst.values(), key=lambda stress: -stress.value)


def window_step(files, node):
    """Largest time step of the records where the step-control envelope is above one half"""
    largest = None
    for file in files:
        for plot in transients(file):
            envelope = voltage(plot, node, file)
            inside = (envelope[:-1] > 0.5) & (envelope[1:] > 0.5)
            if not inside.any():
                raise MeasureError(f"{file}: {node} never rises above 0.5, so no step-control window was found")
            step = float(np.diff(plot.scale)[inside].max())
            largest = step if largest is None else max(largest, step)
    return largest
