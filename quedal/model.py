"""Channel model: the cascade's small-signal response and noise from the cells' parameters, and the
trim error, the code that the SAR search picks from the replica's step gains, the divider ratio k and
the comparator offset, against the code of least ripple."""
import math
from dataclasses import dataclass, fields

import numpy as np

from quedal import measure

CODE_BITS = 5
CODES = 2 ** CODE_BITS


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    return value


def _gains(gains):
    if not isinstance(gains, dict) or sorted(gains) != list(range(CODES)):
        found = sorted(gains) if isinstance(gains, dict) else type(gains).__name__
        raise ValueError(f"replica gains must be given for codes 0 to {CODES - 1}, not {found}")
    return {code: _number(f"replica gain at code {code}", value) for code, value in gains.items()}


def comparator_input(gain, k, step):
    """Difference between the two comparator inputs after the step, in volts.

    The step moves the replica's follower gate by step, so d_r falls by gain * step, and the
    divider tap falls by k * step."""
    return (k - gain) * step


def decision(gain, k, step, offset):
    """The comparator's output for one trial. The input must exceed the offset, and a tie reads 0."""
    return comparator_input(gain, k, step) > offset


def search(gains, k, step, offset):
    """The code that the calibration logic keeps.

    It starts at 10000 and tries one bit a trial from the top, keeping the bit on dec = 1
    and clearing it on dec = 0, exactly as the logic's schedule does."""
    gains = _gains(gains)
    k, step, offset = _number("k", k), _number("step", step), _number("offset", offset)
    if step <= 0:
        raise ValueError(f"the replica step must be positive, not {step}")

    trial = 1 << (CODE_BITS - 1)
    code = trial
    while trial:
        if not decision(gains[code], k, step, offset):
            code &= ~trial
        trial >>= 1
        code |= trial
    return code


def code_error(gains, k, step, offset, best):
    """Distance in LSB between the searched code and the code of least ripple."""
    best = int(_number("least-ripple code", best))
    if not 0 <= best < CODES:
        raise ValueError(f"least-ripple code {best} lies outside the trim range")
    return abs(search(gains, k, step, offset) - best)


def input_per_lsb(gains, step, code):
    """Change of the comparator input for one LSB around code, in volts."""
    gains = _gains(gains)
    upper, lower = min(code + 1, CODES - 1), max(code - 1, 0)
    return abs(gains[upper] - gains[lower]) / (upper - lower) * _number("step", step)


def crossing(gains, k, step, offset):
    """Fractional code at which the comparator input falls through the offset, with the replica gain
    taken as linear between codes. The search returns the code just below it."""
    gains = _gains(gains)
    k, step, offset = _number("k", k), _number("step", step), _number("offset", offset)
    margin = [comparator_input(gains[code], k, step) - offset for code in range(CODES)]
    for code in range(CODES - 1):
        if margin[code] > 0 >= margin[code + 1]:
            return code + margin[code] / (margin[code] - margin[code + 1])
    raise ValueError("the replica gain does not pass k inside the trim range")


# all-pass cell

def allpass(freq, gm1, r1, ro, cd, inductance):
    """The cell's closed form, H = -(a1 - s tau_l) / (a2 + s (tau_l + tau_c) + s^2 tau_l tau_c),
    driven from ro, with only the drain capacitance cd."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    a1, a2 = gm1 * r1 - 1, 1 + gm1 * ro
    tau_l, tau_c = inductance * gm1, cd * (r1 + ro)
    return -(a1 - s * tau_l) / (a2 + s * (tau_l + tau_c) + s ** 2 * tau_l * tau_c)


def first_order_delay(freq, tau):
    """Group delay of (1 - s tau) / (1 + s tau)."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 2 * tau / (1 + (omega * tau) ** 2)


def delay(freq, response):
    """Group delay of a complex response sampled on a rising grid."""
    return measure.group_delay(freq, np.angle(response))


@dataclass
class Stage:
    """A follower and the all-pass cell that it drives. Capacitances named c_NODE are the node's total
    to ground; the rest sit between the two nodes that they name. g is the cell's gate and the
    follower's source, src the cell's source on the inductor, d the cell's drain."""
    cc: float
    rb: float
    c_fg: float
    gm_f: float
    g_out: float
    cgs_f: float
    c_g: float
    gm1: float
    gmb1: float
    gds1: float
    cgs1: float
    cgd1: float
    cds1: float
    r1: float
    inductance: float
    r_loss: float
    c_src: float
    g_load: float
    c_d: float
    gm_load: float
    cgd_load: float
    # white drain-current noise, A^2/Hz
    noise_f: float
    noise_source: float
    noise_m1: float
    noise_load: float

    @property
    def ro(self):
        """Follower output resistance."""
        return 1 / (self.gm_f + self.g_out)

    @property
    def follower_gain(self):
        return self.gm_f * self.ro


@dataclass
class Channel:
    """The pin's termination, the stages, and the gate line of the loads (vbp), which every stage's
    drain reaches through its load's gate-drain capacitance. The source resistance is that of the
    generator."""
    g_term: float
    c_in: float
    g_bias: float
    c_bias: float
    noise_bias: float
    stages: list
    temp: float
    r_source: float = 50.0

    def __post_init__(self):
        for name in ("g_term", "c_in", "g_bias", "c_bias", "noise_bias", "temp", "r_source"):
            _number(name, getattr(self, name))
        if not self.stages:
            raise ValueError("the channel has no stage")
        for number, stage in enumerate(self.stages, 1):
            for item in fields(stage):
                value = _number(f"stage {number} {item.name}", getattr(stage, item.name))
                if value < 0 or (value == 0 and item.name in ("cc", "rb", "gm_f", "gm1", "r1", "inductance")):
                    raise ValueError(f"stage {number} {item.name} is {value}")


def _nodes(channel):
    names = ["in", "vbp"]
    for number in range(1, len(channel.stages) + 1):
        names += [f"fg{number}", f"g{number}", f"src{number}", f"d{number}"]
    return {name: index for index, name in enumerate(names)}


def _admittance(channel, s):
    """Nodal admittance matrix at one complex frequency, with the generator's resistance in it."""
    node = _nodes(channel)
    y = np.zeros((len(node), len(node)), dtype=complex)

    def branch(a, b, value):
        for one, other in ((a, b), (b, a)):
            if one is not None:
                y[node[one], node[one]] += value
                if other is not None:
                    y[node[one], node[other]] -= value

    def transconductance(out, into, plus, minus, gm):
        # gm (v_plus - v_minus) leaves node out and enters node into
        for row, sign in ((out, 1), (into, -1)):
            if row is None:
                continue
            for column, polarity in ((plus, 1), (minus, -1)):
                if column is not None:
                    y[node[row], node[column]] += sign * polarity * gm

    branch("in", None, 1 / channel.r_source + channel.g_term + s * channel.c_in)
    branch("vbp", None, channel.g_bias + s * channel.c_bias)
    driver = "in"
    for number, stage in enumerate(channel.stages, 1):
        fg, g, src, d = (f"{name}{number}" for name in ("fg", "g", "src", "d"))

        # follower
        branch(driver, fg, s * stage.cc)
        branch(fg, None, 1 / stage.rb + s * stage.c_fg)
        branch(fg, g, s * stage.cgs_f)
        transconductance(g, None, g, fg, stage.gm_f)
        branch(g, None, stage.g_out + s * stage.c_g)

        # cell
        branch(d, g, 1 / stage.r1 + s * stage.cgd1)
        branch(g, src, s * stage.cgs1)
        transconductance(d, src, g, src, stage.gm1)
        transconductance(d, src, None, src, stage.gmb1)
        branch(d, src, stage.gds1 + s * stage.cds1)
        branch(src, None, 1 / (stage.r_loss + s * stage.inductance) + s * stage.c_src)
        branch(d, None, stage.g_load + s * stage.c_d)

        # load
        branch(d, "vbp", s * stage.cgd_load)
        transconductance(d, None, "vbp", None, stage.gm_load)
        driver = d
    return y, node


def _output(channel):
    return f"d{len(channel.stages)}"


def response(freq, channel):
    """Output over the pin voltage, as the channel benches take it."""
    result = []
    for f in np.atleast_1d(np.asarray(freq, dtype=float)):
        y, node = _admittance(channel, 2j * np.pi * f)
        current = np.zeros(len(node), dtype=complex)
        current[node["in"]] = 1 / channel.r_source
        volts = np.linalg.solve(y, current)
        result.append(volts[node[_output(channel)]] / volts[node["in"]])
    return np.array(result)


def noise_sources(channel, freq):
    """Each noise current as (name, node, node, A^2/Hz). The generator's resistance is noiseless,
    as in the noise bench."""
    kt4 = 4 * 1.380649e-23 * (channel.temp + 273.15)
    omega = 2 * np.pi * freq
    sources = [("termination", "in", None, kt4 * channel.g_term), ("bias", "vbp", None, channel.noise_bias)]
    for number, stage in enumerate(channel.stages, 1):
        fg, g, src, d = (f"{name}{number}" for name in ("fg", "g", "src", "d"))
        loss = stage.r_loss / abs(stage.r_loss + 1j * omega * stage.inductance) ** 2
        sources += [(f"rb{number}", fg, None, kt4 / stage.rb),
                    (f"follower{number}", g, None, stage.noise_f),
                    (f"follower_source{number}", g, None, stage.noise_source),
                    (f"r1_{number}", d, g, kt4 / stage.r1),
                    (f"m1_{number}", d, src, stage.noise_m1),
                    (f"inductor{number}", src, None, kt4 * loss),
                    (f"load{number}", d, None, stage.noise_load)]
    return sources


def input_noise(freq, channel):
    """Noise referred to the pin in V/rtHz, and each source's share of its power."""
    y, node = _admittance(channel, 2j * np.pi * freq)
    drive = np.zeros(len(node), dtype=complex)
    drive[node["in"]] = 1 / channel.r_source
    volts = np.linalg.solve(y, drive)
    out = node[_output(channel)]
    gain = abs(volts[out] / volts[node["in"]])

    powers = {}
    for name, plus, minus, density in noise_sources(channel, freq):
        current = np.zeros(len(node), dtype=complex)
        current[node[plus]] += 1
        if minus is not None:
            current[node[minus]] -= 1
        powers[name] = abs(np.linalg.solve(y, current)[out]) ** 2 * density
    total = sum(powers.values())
    return math.sqrt(total) / gain, {name: power / total for name, power in powers.items()}
