import math

import numpy as np
import pytest

from quedal import measure

FREQ = np.linspace(0.1e9, 5e9, 491)


def allpass(tau, freq=FREQ):
    """First-order all-pass (1 - s tau)/(1 + s tau): delay 2 tau at DC, flat gain."""
    s = 2j * np.pi * freq
    return (1 - s * tau) / (1 + s * tau)


def test_group_delay_of_first_order_allpass():
    tau = 15e-12
    delay = measure.group_delay(FREQ, np.angle(allpass(tau)))
    omega = 2 * np.pi * FREQ
    expected = 2 * tau / (1 + (omega * tau) ** 2)
    assert np.allclose(delay[1:-1], expected[1:-1], rtol=2e-3)
    assert measure.at(FREQ, delay, 1e9) == pytest.approx(29.5e-12, rel=5e-3)


def test_group_delay_sign_follows_phase():
    delay = measure.group_delay(FREQ, -np.angle(allpass(15e-12)))
    assert measure.at(FREQ, delay, 1e9) < 0


def test_delay_deviation_of_allpass():
    tau = 15e-12
    delay = measure.group_delay(FREQ, np.angle(allpass(tau)))
    omega = 2 * np.pi * np.array([0.3e9, 1e9, 3e9])
    values = 2 * tau / (1 + (omega * tau) ** 2)
    expected = max(abs(values[0] / values[1] - 1), abs(values[2] / values[1] - 1)) * 100
    assert measure.delay_deviation_pct(FREQ, delay) == pytest.approx(expected, rel=0.02)


def test_ripple_of_known_slope():
    gain = -1.0 * FREQ / 1e9
    assert measure.ripple_db(FREQ, gain) == pytest.approx(2.7, abs=0.02)
    assert measure.ripple_db(FREQ, -gain) == pytest.approx(2.7, abs=0.02)


def test_ripple_needs_whole_band():
    short = np.linspace(0.5e9, 5e9, 100)
    with pytest.raises(ValueError):
        measure.ripple_db(short, np.zeros(100))


@pytest.mark.parametrize("bad", [[], [1.0, float("nan"), 2.0, 3.0], None])
def test_garbled_sweep_fails(bad):
    with pytest.raises((ValueError, TypeError)):
        measure.ripple_db(bad, bad)


def test_falling_frequency_fails():
    with pytest.raises(ValueError):
        measure.ripple_db(FREQ[::-1], np.zeros(len(FREQ)))


def test_available_power():
    assert measure.available_dbm(0.1125) == pytest.approx(-15.0, abs=0.02)
    assert measure.available_dbm(0.2) - measure.available_dbm(0.1) == pytest.approx(6.02, abs=0.01)


def tanh_stage(input_dbm, gain_db=0.0, clip_v=0.2):
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (input_dbm / 10))
    fundamental = []
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    for peak in amplitude:
        out = clip_v * np.tanh(10 ** (gain_db / 20) * peak * np.sin(phase) / clip_v)
        fundamental.append(2 * abs(np.mean(out * np.sin(phase))))
    return 10 * np.log10(np.array(fundamental) ** 2 / (8 * 50) / 1e-3)


def test_compression_point_of_tanh():
    levels = np.arange(-40, 6, 1.0)
    p1db = measure.compression_point_dbm(levels, tanh_stage(levels))
    # tanh loses 1 dB of fundamental where the peak input is 0.714 of the clip level
    assert p1db == pytest.approx(measure.available_dbm(0.714 * 0.2), abs=0.2)
    assert measure.compression_point_dbm(levels, tanh_stage(levels, gain_db=6)) == pytest.approx(p1db - 6, abs=0.3)


def test_compression_not_reached_fails():
    levels = np.arange(-40, -20, 1.0)
    with pytest.raises(ValueError):
        measure.compression_point_dbm(levels, levels + 3)


def test_return_ratio_recovers_known_loop():
    a, source, load = 4.0 * np.exp(-0.3j), 30.0, 90.0
    voltage_ratio = a + source / load
    current_ratio = (1 + a) * load / source
    assert measure.return_ratio(voltage_ratio, current_ratio) == pytest.approx(a * load / (source + load))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(6, 11, 2001)
    s = 2j * np.pi * freq
    pole1, pole2 = 2 * np.pi * 1e8, 2 * np.pi * 2e9
    loop = 100 / ((1 + s / pole1) * (1 + s / pole2))
    low, high = 1e8, 1e10
    for _ in range(60):
        middle = (low * high) ** 0.5
        gain = abs(100 / ((1 + 1j * middle / 1e8) * (1 + 1j * middle / 2e9)))
        low, high = (middle, high) if gain > 1 else (low, middle)
    unity = low
    expected = 180 - math.degrees(math.atan(unity / 1e8) + math.atan(unity / 2e9))
    assert measure.phase_margin_deg(freq, loop) == pytest.approx(expected, abs=0.5)


def test_phase_margin_below_unity_is_180():
    freq = np.logspace(6, 11, 200)
    assert measure.phase_margin_deg(freq, 0.5 / (1 + 1j * freq / 1e9)) == 180.0


def test_phase_margin_takes_the_worst_crossing():
    freq = np.logspace(6, 11, 4001)
    s = 2j * np.pi * freq
    # a resonant peak lifts |T| above unity again near 3 GHz, where the phase is far lower
    omega = 2 * np.pi * 3e9
    loop = 1.05 / (1 + s / (2 * np.pi * 3e7)) + 2.0 * (s / omega) / (1 + 0.2 * s / omega + (s / omega) ** 2) / (1 + s / (2 * np.pi * 3e10))
    low = measure.phase_margin_deg(freq[freq < 1e9], loop[freq < 1e9])
    assert measure.phase_margin_deg(freq, loop) < low - 30


def test_phase_margin_without_crossing_fails():
    freq = np.logspace(6, 8, 200)
    with pytest.raises(ValueError):
        measure.phase_margin_deg(freq, 1000 / (1 + 1j * freq / 1e9))


def test_unity_crossing_of_an_integrator():
    freq = np.logspace(3, 9, 601)
    loop = 2e5 / (1j * freq)
    assert measure.unity_crossing_hz(freq, loop) == pytest.approx(2e5, rel=1e-3)
    assert measure.unity_crossing_hz(freq, 2 * loop) == pytest.approx(4e5, rel=1e-3)


def test_unity_crossing_takes_the_first_one():
    freq = np.logspace(3, 9, 601)
    falling = 1e5 / (1j * freq)
    peak = 3.0 / (1 + ((freq - 1e8) / 2e6) ** 2)
    assert measure.unity_crossing_hz(freq, falling + peak) == pytest.approx(1e5, rel=1e-2)


def test_unity_crossing_without_one_fails():
    freq = np.logspace(3, 6, 100)
    with pytest.raises(ValueError):
        measure.unity_crossing_hz(freq, 1e9 / (1j * freq))
    with pytest.raises(ValueError):
        measure.unity_crossing_hz(freq[:2], [2.0, 0.5])
    with pytest.raises(ValueError):
        measure.unity_crossing_hz(freq, np.full(100, np.nan))


def test_worst_in_both_orders():
    assert measure.worst({"cell1": 60.0, "cell2": 50.0}) == ("cell2", 50.0)
    assert measure.worst({"cell2": 50.0, "cell1": 60.0}) == ("cell2", 50.0)
    assert measure.worst({"cell1": 1.0, "cell2": 3.0}, lowest=False) == ("cell2", 3.0)
    assert measure.worst({"cell2": 3.0, "cell1": 1.0}, lowest=False) == ("cell2", 3.0)
    with pytest.raises(ValueError):
        measure.worst({})


def test_noise_referral():
    assert measure.input_referred(4e-9, 2.0) == pytest.approx(2e-9)
    assert measure.input_referred(4e-9, -0.5j) == pytest.approx(8e-9)
    with pytest.raises(ValueError):
        measure.input_referred(4e-9, 0)


def test_least_ripple_code_in_both_orders():
    assert measure.least_ripple_code({3: 0.2, 7: 0.1, 9: 0.3}) == 7
    assert measure.least_ripple_code({9: 0.3, 7: 0.1, 3: 0.2}) == 7
    assert measure.least_ripple_code({5: 0.1, 2: 0.1}) == 2
    with pytest.raises(ValueError):
        measure.least_ripple_code({1: 0.1})


def test_tone_power_of_known_sine():
    time = np.arange(0, 6e-9, 5e-12)
    wave = 0.1 * np.sin(2 * np.pi * 2e9 * time) + 0.05 * np.sin(2 * np.pi * 4e9 * time) + 0.3
    # 0.1 V peak into 50 ohm is 0.1 mW
    assert measure.tone_dbm(time, wave, 2e9, start=1e-9) == pytest.approx(-10.0, abs=0.05)
    assert measure.tone_dbm(time, 2 * wave, 2e9) == pytest.approx(-10.0 + 6.02, abs=0.05)


def test_tone_needs_whole_periods():
    time = np.arange(0, 0.6e-9, 5e-12)
    with pytest.raises(ValueError):
        measure.tone_dbm(time, np.sin(2 * np.pi * 2e9 * time), 2e9)


def test_tilt_of_known_slope():
    assert measure.tilt_db(FREQ, -1.0 * FREQ / 1e9) == pytest.approx(-2.7)
    assert measure.tilt_db(FREQ, np.full(len(FREQ), 3.0)) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        measure.tilt_db(FREQ, FREQ, high=6e9)


def test_zero_code_interpolates_between_neighbours():
    codes = np.arange(32)
    assert measure.zero_code(0.1 * (codes - 9.4)) == pytest.approx(9.4)
    assert measure.zero_code(-0.1 * (codes - 20.25)) == pytest.approx(20.25)
    assert measure.zero_code(codes - 7.0) == 7.0
    assert measure.zero_code(codes - 31.0) == 31.0


def test_zero_code_takes_the_first_crossing():
    codes = np.arange(32)
    assert measure.zero_code((codes - 5.5) * (codes - 20.5)) == pytest.approx(5.5, abs=0.5)
    assert measure.zero_code([-1.0, -0.5, 0.5, -0.5, 0.5]) == pytest.approx(1.5)


def test_zero_code_outside_the_range():
    codes = np.arange(32)
    assert measure.zero_code(0.1 * (codes + 2.5)) == pytest.approx(-2.5)
    assert measure.zero_code(-0.1 * (codes + 2.5)) == pytest.approx(-2.5)
    assert measure.zero_code(0.1 * (codes - 35.0)) == pytest.approx(35.0)
    # only the two end codes set the line, whatever the middle does
    assert measure.zero_code([0.2, 0.3, 2.0, 1.0, 0.5]) == pytest.approx(-2.0)


def test_zero_code_without_a_way_to_zero_fails():
    with pytest.raises(ValueError):
        measure.zero_code([0.2, 0.1, 0.15, 0.3])
    with pytest.raises(ValueError):
        measure.zero_code([0.5, 0.5, 0.6])
    with pytest.raises(ValueError):
        measure.zero_code([0.5])
    with pytest.raises(ValueError):
        measure.zero_code([0.5, math.nan, 0.2])


def test_least_attenuation_takes_weakest_frequency():
    open_db = np.zeros(len(FREQ))
    muted_db = -20 + 8 * (FREQ > 2e9)
    assert measure.least_attenuation_db(FREQ, open_db, muted_db) == pytest.approx(12)
    # outside the band the muted gain may come close without counting
    muted_db = np.where(FREQ > 4e9, -1.0, -20.0)
    assert measure.least_attenuation_db(FREQ, open_db, muted_db) == pytest.approx(20)


def test_least_attenuation_sign_follows_order():
    open_db, muted_db = np.full(len(FREQ), -1.0), np.full(len(FREQ), -11.0)
    assert measure.least_attenuation_db(FREQ, open_db, muted_db) == pytest.approx(10)
    assert measure.least_attenuation_db(FREQ, muted_db, open_db) == pytest.approx(-10)


def test_least_attenuation_garbled_fails():
    with pytest.raises(ValueError):
        measure.least_attenuation_db(FREQ, np.zeros(len(FREQ)), np.zeros(len(FREQ) - 1))
    with pytest.raises(ValueError):
        measure.least_attenuation_db(FREQ, np.zeros(len(FREQ)), np.full(len(FREQ), np.nan))


def test_settled_after_known_decay():
    time = np.linspace(0, 10e-6, 1001)
    values = 100 * (1 + 0.1 * np.exp(-time / 1e-6))
    # 10% decays to 1% after ln(10) time constants
    assert measure.settled_after(time, values, 1.0) == pytest.approx(math.log(10) * 1e-6, abs=2e-8)
    # a smaller band takes longer, and an approach from below gives the same time
    assert measure.settled_after(time, values, 0.5) > measure.settled_after(time, values, 1.0)
    below = 100 * (1 - 0.1 * np.exp(-time / 1e-6))
    assert measure.settled_after(time, below, 1.0) == pytest.approx(math.log(10) * 1e-6, abs=2e-8)


def test_settled_after_flat_and_garbled():
    time = np.linspace(0, 1e-6, 11)
    assert measure.settled_after(time, np.full(11, 5.0), 1.0) == 0.0
    with pytest.raises(ValueError):
        measure.settled_after(time, np.r_[np.full(10, 5.0), 0.0], 1.0)
    with pytest.raises(ValueError):
        measure.settled_after(time, np.full(10, 5.0), 1.0)
    with pytest.raises(ValueError):
        measure.settled_after(time[::-1], np.full(11, 5.0), 1.0)
