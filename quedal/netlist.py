"""Subcircuits of a SPICE netlist, flattened to the devices below one of them."""
import re
from dataclasses import dataclass, field

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


@dataclass
class Device:
    path: str
    kind: str
    nets: tuple
    params: dict = field(default_factory=dict)


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise ValueError("a continuation line opens the netlist")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """Name to (ports, element lines), names in lower case. A name defined again is taken from its last
    definition, so a block listed both as a leaf and inside its parent's netlist counts once."""
    found, current = {}, None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = found[words[1].lower()] = (ports, [])
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current[1].append(words)
    return found


def _params(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def flatten(text, top):
    """Leaf devices below subcircuit top. Nets keep the name they have in top; a net inside an
    instance is named by the instance path, as in xcell1.vbp."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise ValueError(f"the netlist has no subcircuit {top}")
    devices = []

    def walk(name, prefix, mapping):
        ports, lines = cells[name]
        for words in lines:
            element = words[0].lower()
            local = lambda net: "0" if net == "0" else mapping.get(net.lower(), prefix + net.lower())
            if element.startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                kind, nets = plain[-1].lower(), [local(net) for net in plain[:-1]]
                if kind in cells:
                    inner_ports = cells[kind][0]
                    if len(inner_ports) != len(nets):
                        raise ValueError(f"{prefix}{element} gives {len(nets)} nets to {kind}, which has {len(inner_ports)}")
                    walk(kind, f"{prefix}{element}.", dict(zip(inner_ports, nets)))
                else:
                    devices.append(Device(prefix + element, kind, tuple(nets), _params(words[1:])))
            elif element[0] in "crl":
                # a value given by an expression is left to the operating point
                value = None if words[3].startswith("{") or "=" in words[3] else number(words[3])
                devices.append(Device(prefix + element, element[0], (local(words[1]), local(words[2])),
                                      {"value": value}))

    top = top.lower()
    walk(top, "", {port: port for port in cells[top][0]})
    return devices
