"""Channel bench: calibration with the logic in the loop, then the response at the chosen code and at all 32."""
import sys

from quedal import bench, measure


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
    }
    figures |= {f"ripple_code_{code:02d}_db": value for code, value in ripple.items()}
    bench.report(figures)


if __name__ == "__main__":
    sys.exit(main())
