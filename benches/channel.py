"""Channel bench: calibration with the logic in the loop, then the response at the chosen code and at all 32,
and the settling of the cells' servos after done."""
import sys

import numpy as np

from quedal import bench, measure

# the servos start settled at the power-up code, and done steps the code to the calibrated one
SETTLE_US = 30.0
SETTLE_SAMPLES = 60
SETTLE_PCT = 1.0
SERVO_NODES = ("xdut.vs1", "xdut.vs2")


def settle_deck(run, start, final):
    """A transient of the servos' outputs after the code steps from start to final."""
    instance = bench.channel_instance()
    for b in range(bench.CODE_BITS):
        low, high = [run.vdd if (code >> b) & 1 else 0 for code in (start, final)]
        instance = instance.replace(f"vbit{b} bit{b} 0 dc 0", f"vbit{b} bit{b} 0 pwl(0 {low} 10n {low} 10.1n {high})")
    waves = " ".join(f"v({node})" for node in SERVO_NODES)
    control = [f"tran 20n {SETTLE_US}u 0 20n", f"linearize {waves}", "set wr_singlescale", f"wrdata settle.txt {waves}"]
    return bench.preamble(run, "servo settling after done") + instance + bench.driven(control)


def delay_deck(run, code, levels):
    """The delay at 1 GHz with the servos' outputs forced to each sampled level."""
    control = bench.set_code(code, run.vdd)
    for number, level in enumerate(levels):
        control += [f"alter vforce{k + 1} dc = {value}" for k, value in enumerate(level)]
        control += ["ac lin 3 0.99e9 1.01e9", "let h = v(out)/v(in)", f"wrdata delay_{number:03d}.txt cph(h)", "destroy all"]
    force = "".join(f"vforce{k + 1} force{k + 1} 0 dc 0\nrforce{k + 1} force{k + 1} {node} 1\n" for k, node in enumerate(SERVO_NODES))
    return bench.preamble(run, "delay at 1 ghz with the servos forced") + bench.channel_instance() + force + bench.driven(control)


def settling_us(run, final):
    merged = bench.merged(run)
    bench.simulate(merged, "settle", settle_deck(merged, bench.POWER_UP_CODE, final))
    data = np.loadtxt(run.folder / "settle.txt", ndmin=2)
    if data.shape[1] != 1 + len(SERVO_NODES) or data.shape[0] < SETTLE_SAMPLES:
        raise RuntimeError(f"settle.txt has shape {data.shape}")
    time, levels = data[:, 0], data[:, 1:]
    picks = np.unique(np.searchsorted(time, np.geomspace(time[-1] / 1000, time[-1], SETTLE_SAMPLES)).clip(0, len(time) - 1))
    bench.simulate(run, "delay", delay_deck(run, final, levels[picks]))
    delays = []
    for number in range(len(picks)):
        freq, (phase,) = bench.table(run.folder / f"delay_{number:03d}.txt", 1)
        delays.append(measure.at(freq, measure.group_delay(freq, phase), 1e9))
    error = np.abs(np.array(delays) / delays[-1] - 1) * 100
    outside = np.nonzero(error > SETTLE_PCT)[0]
    if len(outside) and outside[-1] >= len(picks) - 3:
        raise RuntimeError(f"the delay at 1 GHz is still {error[outside[-1]]:.2f}% off near the end of the {SETTLE_US} us run")
    return 0.0 if len(outside) == 0 else float(time[picks[outside[-1] + 1]] * 1e6)


def zero_tilt_code(tilts):
    """Below 0 or above the last code where the tilt keeps one sign, from the line through the two end codes.
    A tilt that keeps one sign and turns away from zero at both ends gives the code where it comes nearest
    zero, so the figure is still printed."""
    try:
        return measure.zero_code(tilts)
    except ValueError:
        return float(np.argmin(np.abs(tilts)))


def main():
    run = bench.setting()
    cal = bench.calibrate(run)
    responses = bench.code_sweep(run)
    ripple = {code: measure.ripple_db(freq, gain) for code, (freq, gain, _) in responses.items()}

    freq, gain, phase = responses[cal.code]
    delay = measure.group_delay(freq, phase)
    figures = {
        "gd_1g_ps": measure.at(freq, delay, 1e9) * 1e12,
        "gd_2g_ps": measure.at(freq, delay, 2e9) * 1e12,
        "gd_dev_pct": measure.delay_deviation_pct(freq, delay),
        "gd_dev_4g_pct": measure.delay_deviation_pct(freq, delay, high=4e9),
        "gain_1g_db": measure.at(freq, gain, 1e9),
    }
    best = measure.least_ripple_code(ripple)
    best_freq, _, best_phase = responses[best]
    figures["gd_dev_best_pct"] = measure.delay_deviation_pct(best_freq, measure.group_delay(best_freq, best_phase))
    figures |= {
        "ripple_db": ripple[cal.code],
        "ripple_untrimmed_db": ripple[bench.POWER_UP_CODE],
        "code_cal": cal.code,
        "code_best": best,
        "code_err_lsb": abs(cal.code - best),
        "cal_cycles": cal.cycles,
        "cal_done": cal.done,
        "power_mw": cal.power_mw,
        "servo_settle_us": settling_us(run, cal.code),
    }
    figures |= {f"ripple_code_{code:02d}_db": value for code, value in ripple.items()}

    # trim range at the end codes
    tilt = {code: measure.tilt_db(freq, gain) for code, (freq, gain, _) in responses.items()}
    figures |= {
        "tilt_code00_db": tilt[0],
        "tilt_code31_db": tilt[31],
        "zero_tilt_code": zero_tilt_code([tilt[code] for code in sorted(tilt)]),
        "gain_1g_code00_db": measure.at(*responses[0][:2], 1e9),
        "gain_1g_code31_db": measure.at(*responses[31][:2], 1e9),
    }
    bench.report(figures)


if __name__ == "__main__":
    sys.exit(main())
