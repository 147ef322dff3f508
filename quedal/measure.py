"""Figures taken from simulated waveforms and sweeps."""
import math

import numpy as np


def _arrays(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1 or min(lengths) < 3:
        raise ValueError("sweep columns are missing, empty or of unequal length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("sweep holds a value that is not a number")
    if np.any(np.diff(arrays[0]) <= 0):
        raise ValueError("frequency must rise through the sweep")
    return arrays


def group_delay(freq, phase):
    """-d(phase)/d(omega), with phase in radians and unwrapped here."""
    freq, phase = _arrays(freq, phase)
    return -np.gradient(np.unwrap(phase), 2 * np.pi * freq)


def _in_band(freq, low, high):
    band = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6) or band.sum() < 3:
        raise ValueError(f"sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz does not cover {low:.3g} to {high:.3g} Hz")
    return band


def at(freq, values, where):
    freq, values = _arrays(freq, values)
    if not freq[0] <= where <= freq[-1]:
        raise ValueError(f"{where:.3g} Hz lies outside the sweep")
    return float(np.interp(where, freq, values))


def ripple_db(freq, gain_db, low=0.3e9, high=3e9):
    freq, gain_db = _arrays(freq, gain_db)
    band = _in_band(freq, low, high)
    return float(gain_db[band].max() - gain_db[band].min())


def least_attenuation_db(freq, open_db, muted_db, low=0.3e9, high=3e9):
    """Smallest drop of the gain from open to muted over the band, in dB. A muted gain above the open one
    gives a negative figure."""
    freq, open_db, muted_db = _arrays(freq, open_db, muted_db)
    band = _in_band(freq, low, high)
    return float(np.min(open_db[band] - muted_db[band]))


def settled_after(time, values, percent):
    """Time after which every value stays within percent of the last one; 0 where all of them do."""
    time, values = _arrays(time, values)
    if values[-1] == 0:
        raise ValueError("the final value is zero, so no relative error can be taken")
    error = np.abs(values / values[-1] - 1) * 100
    outside = np.nonzero(error > percent)[0]
    return 0.0 if len(outside) == 0 else float(time[outside[-1] + 1])


def delay_deviation_pct(freq, delay, low=0.3e9, high=3e9, reference=1e9):
    """Largest deviation of the delay from its value at the reference frequency, in percent."""
    freq, delay = _arrays(freq, delay)
    band = _in_band(freq, low, high)
    base = at(freq, delay, reference)
    if base <= 0:
        raise ValueError("group delay at the reference frequency is not positive")
    return float(np.max(np.abs(delay[band] / base - 1)) * 100)


def tone_dbm(time, wave, freq, start=0.0, load=50.0):
    """Power of the component at freq, over whole periods from start, as it would reach a matched load."""
    time, wave = _arrays(time, wave)
    keep = time >= start - 1e-15
    time, wave = time[keep], wave[keep]
    periods = math.floor((time[-1] - time[0]) * freq + 1e-6)
    if periods < 2:
        raise ValueError("fewer than two whole periods to read the tone from")
    keep = time <= time[0] + periods / freq + 1e-15
    time, wave = time[keep], wave[keep]
    phase = 2 * np.pi * freq * time
    amplitude = 2 * abs(np.trapezoid(wave * np.exp(-1j * phase), time) / (time[-1] - time[0]))
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


def available_dbm(source_peak_v, resistance=50.0):
    """Power that a source of this peak open-circuit voltage delivers into a matched load."""
    return 10 * math.log10(source_peak_v ** 2 / (8 * resistance) / 1e-3)


def compression_point_dbm(input_dbm, output_dbm):
    """Input power at which the gain has fallen 1 dB below its small-signal value.

    The small-signal gain is taken at the lowest input level. Levels must rise, and the
    sweep must reach compression, otherwise there is no figure to give."""
    input_dbm, output_dbm = _arrays(input_dbm, output_dbm)
    drop = (output_dbm[0] - input_dbm[0]) - (output_dbm - input_dbm)
    beyond = np.nonzero(drop >= 1.0)[0]
    if len(beyond) == 0:
        raise ValueError(f"gain fell only {drop.max():.2f} dB over the sweep, which ends at {input_dbm[-1]:.1f} dBm")
    k = beyond[0]
    if k == 0:
        raise ValueError("the lowest level is already compressed")
    return float(np.interp(1.0, [drop[k - 1], drop[k]], [input_dbm[k - 1], input_dbm[k]]))


def return_ratio(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's double injection.

    voltage_ratio is -v(driver side)/v(load side) with a series voltage injected, and
    current_ratio is i(into driver side)/i(into load side) with a shunt current injected."""
    tv, ti = np.asarray(voltage_ratio, dtype=complex), np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin_deg(freq, loop_gain):
    """Least phase margin over every downward unity crossing of |T|, for a loop whose feedback is negative at DC.

    A loop whose gain never reaches unity has no crossing, and is given 180 degrees."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    _arrays(freq, np.abs(loop_gain))
    magnitude = np.abs(loop_gain)
    if magnitude[-1] >= 1:
        raise ValueError(f"loop gain is still {magnitude[-1]:.3g} at {freq[-1]:.3g} Hz, so the sweep misses the crossing")
    downward = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0] + 1
    if len(downward) == 0:
        return 180.0
    phase = np.unwrap(np.angle(loop_gain))
    # negative feedback at DC means T is positive there, so only whole turns are taken off
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    margins = []
    for k in downward:
        weight = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
        margins.append(180 + math.degrees(phase[k - 1] + weight * (phase[k] - phase[k - 1])))
    return float(min(margins))


def unity_crossing_hz(freq, loop_gain):
    """Frequency of the first downward unity crossing of |T|, interpolated on log scales."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    _arrays(freq, magnitude)
    downward = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(downward) == 0:
        raise ValueError("the loop gain never falls through unity in the sweep")
    k = downward[0]
    weight = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    return float(math.exp(math.log(freq[k]) + weight * (math.log(freq[k + 1]) - math.log(freq[k]))))


def worst(values, lowest=True):
    """The worst of several named figures: (name, value)."""
    if not values:
        raise ValueError("no figures to choose from")
    pick = min if lowest else max
    name = pick(values, key=values.get)
    return name, values[name]


def input_referred(output_noise, gain):
    gain = abs(complex(gain))
    if gain == 0 or not math.isfinite(output_noise):
        raise ValueError("no gain to refer the noise through")
    return output_noise / gain


def least_ripple_code(ripples):
    """The code of least ripple in an exhaustive sweep; on a tie the lower code."""
    if len(ripples) < 2:
        raise ValueError("a code sweep needs more than one code")
    return min(sorted(ripples), key=lambda code: ripples[code])


def tilt_db(freq, gain_db, low=0.3e9, high=3e9):
    """Gain at high less gain at low."""
    return at(freq, gain_db, high) - at(freq, gain_db, low)


def zero_code(values):
    """Code at which a figure swept over codes 0, 1, 2 ... first crosses zero, interpolated linearly between neighbours.

    Where it keeps one sign, the line through the two codes at the end nearer zero is extended past that end,
    so a result below 0 or above the last code tells how far the range falls short."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a code sweep needs two or more values, all of them numbers")
    for code, (value, following) in enumerate(zip(values[:-1], values[1:])):
        if value == 0:
            return float(code)
        if value * following < 0:
            return code + value / (value - following)
    last = len(values) - 1
    if values[last] == 0:
        return float(last)

    end, inner = (0, 1) if abs(values[0]) <= abs(values[last]) else (last, last - 1)
    slope = values[inner] - values[end]
    found = end - values[end] * (inner - end) / slope if slope else math.nan
    if not (found < 0 or found > last):
        raise ValueError(f"the figure keeps one sign over codes 0 to {last} and does not head for zero at code {end}")
    return float(found)
