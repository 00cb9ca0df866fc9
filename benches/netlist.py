"""Flat view of the thin-oxide MOS devices of a SPICE hierarchy."""
import re
from pathlib import Path

THIN = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")


class NetlistError(ValueError):
    """A netlist that cannot be flattened."""


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]|^[;$]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(paths):
    """Subcircuits of the given files: name -> (pins, instance lines)."""
    subckts = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                pins = [word.lower() for word in words[2:] if "=" not in word]
                current = (words[1].lower(), pins, [])
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and head[0] == "x":
                current[2].append(line)
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")
    return subckts


def instance_parts(line):
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise NetlistError(f"instance with no nodes: {line}")
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def thin_devices(subckts, top_name, top_nets, prefix, globals_=("0",)):
    """(device path, model, [d, g, s, b] as flat net names) under one instance."""
    if top_name not in subckts:
        raise NetlistError(f"subcircuit {top_name} is not defined")
    pins, lines = subckts[top_name]
    if len(pins) != len(top_nets):
        raise NetlistError(f"{prefix}: {top_name} has {len(pins)} pins, given {len(top_nets)}")
    mapping = dict(zip(pins, top_nets))

    def flat(net):
        if net in mapping:
            return mapping[net]
        if net in globals_:
            return net
        return f"{prefix}.{net}"

    found = []
    for line in lines:
        name, nets, model = instance_parts(line)
        nets = [flat(net) for net in nets]
        if THIN.match(model):
            if len(nets) != 4:
                raise NetlistError(f"{prefix}.{name}: a MOS needs four nodes")
            found.append((f"{prefix}.{name}", model, nets))
        elif model in subckts:
            found += thin_devices(subckts, model, nets, f"{prefix}.{name}", globals_)
    return found


def outside(devices, instance_pattern):
    """Devices that sit in no instance whose name fully matches the pattern, at any level."""
    pattern = re.compile(instance_pattern, re.IGNORECASE)
    return [device for device in devices
            if not any(pattern.fullmatch(level) for level in device[0].split(".")[:-1])]


def terminal_pairs(devices):
    """Distinct node pairs across the terminals of each device, each with one device as label."""
    pairs = {}
    for path, _, nets in devices:
        for i in range(4):
            for j in range(i + 1, 4):
                a, b = nets[i], nets[j]
                if a == b:
                    continue
                key = tuple(sorted((a, b)))
                pairs.setdefault(key, f"{path} {'dgsb'[i]}{'dgsb'[j]}")
    return [(a, b, label) for (a, b), label in pairs.items()]
