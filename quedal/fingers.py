"""Merges the parallel fingers of an extracted netlist into one device each.

Magic extracts every finger of a multi-finger transistor as a device of its own, which makes the channel's
calibration transient about ten times slower. Fingers with the same model, length, gate, bulk and pair of
source/drain nets within one subcircuit are one device with the summed width, ng set to their count,
and summed junctions. Every other line, the wiring capacitances among them, is kept as it is.

Usage: python3 -m quedal.fingers EXTRACTED.spice MERGED.spice"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:nmos|pmos))\s+(.*)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"cannot read the number {text!r}")
    return float(found[1]) * SCALE[found[2].lower()]


def parameters(text):
    found = OrderedDict()
    for item in text.split():
        if "=" not in item:
            raise ValueError(f"cannot read the parameter {item!r}")
        name, setting = item.split("=", 1)
        found[name.lower()] = setting
    return found


def joined(lines):
    """SPICE continuation lines folded into the line they continue."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def merge(text, within=None):
    """The netlist with its parallel fingers merged; with within, only those of that subcircuit."""
    lines = joined(text.splitlines())
    groups = OrderedDict()
    kept = []
    scope = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            scope = words[1] if len(words) > 1 else ""
        elif words and words[0].lower() == ".ends":
            scope = None
        found = MOS.match(line)
        if not found or (within is not None and scope != within):
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = found.groups()
        settings = parameters(rest)
        if "m" in settings and value(settings["m"]) != 1:
            raise ValueError(f"{name} carries m={settings['m']}, which this merge does not handle")
        # source and drain are interchangeable, so each finger is turned to the group's order
        flipped = source < drain
        if flipped:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                settings[first], settings[second] = settings.get(second, "0"), settings.get(first, "0")
        key = (scope, model.lower(), settings.get("l"), drain, gate, source, bulk,
               tuple(sorted((k, v) for k, v in settings.items() if k not in SUMMED + ("ng",))))
        group = groups.setdefault(key, {"name": name, "model": model, "settings": settings, "sums": dict.fromkeys(SUMMED, 0.0), "ng": 0})
        for item in SUMMED:
            group["sums"][item] += value(settings.get(item, "0"))
        group["ng"] += int(value(settings.get("ng", "1")))
        kept.append(key)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups.pop(item, None)
        if group is None:
            continue
        _, model, l, drain, gate, source, bulk, _ = item
        settings = OrderedDict(group["settings"])
        for name in SUMMED:
            settings[name] = f"{group['sums'][name]:.6g}"
        settings["ng"] = str(group["ng"])
        text = " ".join(f"{name}={setting}" for name, setting in settings.items())
        out.append(f"{group['name']} {drain} {gate} {source} {bulk} {group['model']} {text}")
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1])
        return 2
    source, target = map(Path, argv)
    text = source.read_text()
    merged = merge(text)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(f"* {source.name} with parallel fingers merged by quedal/fingers.py\n" + merged)
    before = sum(1 for line in joined(text.splitlines()) if MOS.match(line))
    after = sum(1 for line in merged.splitlines() if MOS.match(line))
    print(f"{before} transistor fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
