"""Channel model. The trim error: the code that the SAR search picks from the replica's step gains,
the divider ratio k and the comparator offset, against the code of least ripple."""
import math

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
