"""The channel model's parameters, from the operating point of the netlist that the benches simulate."""
import re
from collections import defaultdict

from quedal import bench, model, netlist

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
MOS_ITEMS = ("gm", "gmb", "gds", "cgs", "cgsol", "cgd", "cgdol", "cgb", "cdb", "cjd", "csb", "cjs", "sid")
STAGES = 2


def probe(device):
    """ngspice's names for the operating-point values that the model takes from a device."""
    if device.kind in MOS:
        found = {item: f"@n.{device.path}.n{device.kind}[{item}]" for item in MOS_ITEMS}
        drain, _, source, _ = device.nets
        # ground has no vector, and reads 0 in oriented()
        return found | {key: f"v({net})" for key, net in (("v_drain", drain), ("v_source", source)) if net != "0"}
    if device.kind in RESISTORS:
        return {"r": f"@n.{device.path}.nr1[r_dc]"}
    if device.kind in ("cap_cmim", "cparasitic"):
        return {"c": f"@c.{device.path}.c1[capacitance]"}
    if device.kind == "c" and device.params.get("value") is None:
        return {"c": f"@{_element(device.path)}[capacitance]"}
    if device.kind == "r":
        return {"r": f"@{_element(device.path)}[resistance]"}
    if device.kind == "l":
        return {"l": f"@{_element(device.path)}[inductance]"}
    return {}


def _element(path):
    # a plain element below an instance is named by its kind letter, then the instance path
    *above, name = path.split(".")
    return ".".join([name[0], *above, name]) if above else name


def oriented(device, values):
    """The device's nets with drain and source as the model takes them. Extraction draws the two ends
    of a transistor in either order, and the kit's model reports gm, gds and the intrinsic
    capacitances with the ends exchanged where the named drain is the low side (high for PMOS)."""
    drain, gate, source, bulk = device.nets
    low, high = values.get((device.path, "v_drain"), 0.0), values.get((device.path, "v_source"), 0.0)
    swapped = low < high if device.kind == "sg13_lv_nmos" else low > high
    return (source, gate, drain, bulk) if swapped else device.nets


class Circuit:
    """The flattened bench top and the nets that the model keeps as its nodes."""

    def __init__(self, devices, signal):
        self.devices = devices
        self.signal = dict(signal)
        self.node_of = {net: node for node, net in self.signal.items()}

    def node(self, net):
        return self.node_of.get(net)

    def touching(self):
        return [device for device in self.devices if any(self.node(net) for net in device.nets)]


def circuit(text, top="bench", channel="xdut"):
    """Devices below top and the model's nodes. The cells' gates and the first drain are nets inside
    the channel instance. A follower is the PMOS whose well and one end sit on a cell's gate while its
    gate does not; that gate is the stage's fg node. The loads are the PMOS devices between a drain
    and vdd, and their gate is the vbp node."""
    devices = netlist.flatten(text, top)
    inside = lambda net: f"{channel}.{net}"
    signal = {"in": "in", "g1": inside("g1"), "src1": "src1", "d1": inside("d1"), "g2": inside("g2"),
              "src2": "src2", "d2": inside("d2"), "pin": "out", "coupled": inside("xoutsel.ashort"),
              "gated": inside("xfol3.fc")}
    for number in range(1, STAGES + 1):
        gate = signal[f"g{number}"]
        found = {device.nets[1] for device in devices
                 if device.kind == "sg13_lv_pmos" and device.nets[3] == gate and device.nets[1] != gate
                 and gate in (device.nets[0], device.nets[2])}
        if len(found) != 1:
            raise ValueError(f"stage {number}: {len(found)} follower gates found on {gate}")
        signal[f"fg{number}"] = found.pop()

    # the loads' gate line, on which both drains act through the loads' gate-drain capacitance
    found = {device.nets[1] for device in devices if device.kind == "sg13_lv_pmos" and device.nets[3] == "vdd"
             and {device.nets[0], device.nets[2]} in ({signal["d1"], "vdd"}, {signal["d2"], "vdd"})}
    if len(found) != 1:
        raise ValueError(f"{len(found)} load gate lines found on the cells' drains")
    signal["vbp"] = found.pop()
    return Circuit(devices, signal)


def probes(circuit):
    """Every value to print at the operating point, keyed by (device path, item). Plain inductors
    and resistors are all taken, for the inductors' loss."""
    wanted = circuit.touching() + [device for device in circuit.devices if device.kind in "lr"]
    return {(device.path, item): expression for device in wanted for item, expression in probe(device).items()}


def bench_circuit(run):
    """The channel as the benches instantiate it, flattened, with the model's nodes found in it."""
    top = ".subckt bench\n" + bench.channel_instance() + "rsig sig in 50\n.ends bench\n"
    texts = [run.netlist.read_text(), (bench.ROOT / "cells/channel.sp").read_text(), top]
    return circuit("\n".join(texts))


def operating_point(run, code, keys, expressions):
    """Control lines that set the code, solve the operating point and echo every probe."""
    label = f"value{code:02d}"
    return bench.set_code(code, run.vdd) + ["op"] + [f"echo {label} {index} $&{expressions[key]}" for index, key in enumerate(keys)]


def read_values(log, keys, code):
    """Values that operating_point echoed at code, in the order of keys."""
    pattern = rf"(?m)^value{code:02d} (\d+) (\S+)\s*$"
    found = {int(index): netlist.number(number) for index, number in re.findall(pattern, log)}
    missing = [key for index, key in enumerate(keys) if index not in found]
    if missing:
        raise ValueError(f"the operating point gave no value for {len(missing)} probes, the first {missing[0]}")
    return {key: found[index] for index, key in enumerate(keys)}


def channel(circuit, values, temp):
    """Lump the devices at the signal nodes into model.Channel, and give the capacitance between
    signal nodes that the model does not join, which is put to ground at both ends."""
    node = circuit.node
    value = lambda device, item: values[(device.path, item)]
    caps = defaultdict(float)

    def cap(a, b, c):
        a, b = node(a), node(b)
        if a != b:
            caps[frozenset((a, b))] += c

    ends = {device.path: oriented(device, values) for device in circuit.touching() if device.kind in MOS}

    def mos(kind, d, g, s, b):
        return [device for device in circuit.touching() if device.kind == kind
                and all(want is None or have == want for want, have in zip((d, g, s, b), ends[device.path]))]

    def only(found, what):
        if len(found) != 1:
            raise ValueError(f"{len(found)} devices found for {what}")
        return found[0]

    # magic's netlist lists every finger of a transistor as a device of its own, so a transistor's
    # conductances and noise are the sums over its fingers
    def fingers(found, what):
        if not found:
            raise ValueError(f"no device found for {what}")
        return found

    def total(devices, item):
        return sum(value(device, item) for device in devices)

    # capacitance, every device at a signal node
    for device in circuit.touching():
        if device.kind in MOS:
            d, g, s, b = ends[device.path]
            cap(g, s, value(device, "cgs") + value(device, "cgsol"))
            cap(g, d, value(device, "cgd") + value(device, "cgdol"))
            cap(g, b, value(device, "cgb"))
            cap(d, b, value(device, "cdb"))
            cap(s, b, value(device, "csb"))
            # junctions stay with the ends as drawn
            cap(device.nets[0], b, value(device, "cjd"))
            cap(device.nets[2], b, value(device, "cjs"))
        elif device.kind in ("cap_cmim", "cparasitic") or (device.kind == "c" and "c" in probe(device)):
            cap(*device.nets[:2], value(device, "c"))
        elif device.kind == "c":
            cap(*device.nets, device.params["value"])

    net = circuit.signal
    stages = []
    for number in range(1, STAGES + 1):
        fg, g, src, d = (net[f"{name}{number}"] for name in ("fg", "g", "src", "d"))
        driver = "in" if number == 1 else f"d{number - 1}"
        follower = fingers(mos("sg13_lv_pmos", None, fg, g, None), f"the follower of stage {number}")
        source = fingers([device for device in mos("sg13_lv_pmos", g, None, None, None) if node(device.nets[1]) is None
                          and node(device.nets[2]) is None], f"the follower current source of stage {number}")
        m1 = fingers(mos("sg13_lv_nmos", d, g, src, None), f"m1 of stage {number}")
        load = fingers(mos("sg13_lv_pmos", d, net["vbp"], "vdd", None), f"the load of stage {number}")
        r1 = only([device for device in circuit.devices if device.kind in RESISTORS and set(device.nets[:2]) == {d, g}],
                  f"r1 of stage {number}")
        rb = only([device for device in circuit.devices if device.kind in RESISTORS and fg in device.nets[:2]],
                  f"the gate bias resistor of stage {number}")
        coil = only([device for device in circuit.devices if device.kind == "l" and src in device.nets],
                    f"the inductor of stage {number}")
        middle = [other for other in coil.nets if other != src][0]
        loss = only([device for device in circuit.devices if device.kind == "r" and middle in device.nets],
                    f"the inductor loss of stage {number}")

        pair = lambda a, b: caps.pop(frozenset((a, b)), 0.0)
        stages.append(dict(
            cc=pair(driver, f"fg{number}"), rb=value(rb, "r"), c_fg=pair(f"fg{number}", None),
            gm_f=total(follower, "gm"), g_out=total(follower, "gds") + total(source, "gds"),
            cgs_f=pair(f"fg{number}", f"g{number}"), c_g=pair(f"g{number}", None),
            gm1=total(m1, "gm"), gmb1=total(m1, "gmb"), gds1=total(m1, "gds"),
            cgs1=pair(f"g{number}", f"src{number}"), cgd1=pair(f"g{number}", f"d{number}"),
            cds1=pair(f"d{number}", f"src{number}"), r1=value(r1, "r"),
            inductance=value(coil, "l"), r_loss=value(loss, "r"), c_src=pair(f"src{number}", None),
            g_load=total(load, "gds"), c_d=pair(f"d{number}", None),
            gm_load=total(load, "gm"), cgd_load=pair(f"d{number}", "vbp"),
            noise_f=total(follower, "sid"), noise_source=total(source, "sid"),
            noise_m1=total(m1, "sid"), noise_load=total(load, "sid")))

    termination = [device for device in circuit.devices if device.kind in RESISTORS and "in" in device.nets[:2]
                   and all(node(other) in (None, "in") for other in device.nets[:2])]
    if not termination:
        raise ValueError("no termination resistor at the pin")
    c_in = caps.pop(frozenset(("in", None)), 0.0)

    # the vbp line: the DAC's diode and output devices, and everything but the loads' drains
    loads = {device.path for device in mos("sg13_lv_pmos", None, net["vbp"], "vdd", None) if node(ends[device.path][0]) != "vbp"}
    g_bias = noise_bias = 0.0
    for device in circuit.touching():
        if device.kind not in MOS or device.path in loads:
            continue
        d, g, s, _ = ends[device.path]
        if node(d) == "vbp" and node(s) != "vbp":
            g_bias += value(device, "gds") + (value(device, "gm") if node(g) == "vbp" else 0.0)
            noise_bias += value(device, "sid")
    c_bias = caps.pop(frozenset(("vbp", None)), 0.0)

    # cell 2's drain reaches the pin through the output select's coupling capacitor and closed switch, and
    # the third follower's gate through its coupling capacitor and open switch, so it carries each capacitor
    # in series with everything on the far side
    for near, far_side, what in (("coupled", {"coupled", "pin"}, "output select"), ("gated", {"gated"}, "third follower")):
        coupling = caps.pop(frozenset(("d2", near)), 0.0)
        far = sum(caps.pop(ends) for ends in [ends for ends in caps if ends & far_side])
        if coupling <= 0 or far <= 0:
            raise ValueError(f"no {what} found on cell 2's drain")
        stages[1]["c_d"] += coupling * far / (coupling + far)

    # what is left couples signal nodes that the model keeps apart
    folded = 0.0
    for pair_ends, c in caps.items():
        for end in pair_ends - {None}:
            if end == "in":
                c_in += c
            elif end == "vbp":
                c_bias += c
            else:
                number = int(end[-1]) - 1
                key = {"fg": "c_fg", "g": "c_g", "src": "c_src", "d": "c_d"}[end[:-1]]
                stages[number][key] += c
        folded += c

    built = model.Channel(g_term=sum(1 / value(device, "r") for device in termination), c_in=c_in,
                          g_bias=g_bias, c_bias=c_bias, noise_bias=noise_bias,
                          stages=[model.Stage(**stage) for stage in stages], temp=temp)
    return built, folded
