"""Noise bench: calibration, then .noise at 2 GHz at the chosen code."""
import math
import re
import sys

from quedal import bench, measure

FREQ = 2e9


def deck(run, code, source_noise):
    control = bench.set_code(code, run.vdd) + [
        f"ac lin 1 {FREQ} {FREQ}",
        "print mag(v(out)/v(in)) mag(v(out)/v(sig))",
        f"noise v(out) vsig lin 1 {FREQ} {FREQ} 1",
        "setplot noise1",
        "print all",
    ]
    return bench.preamble(run, "noise at the calibrated code") + bench.channel_instance() + bench.driven(control, source_noise)


def values(log):
    found = {}
    for name, number in re.findall(r"(?m)^(\S+) = ([-+0-9.eE]+)\s*$", log):
        found[name.lower()] = float(number)
    return found


def main():
    run = bench.setting()
    cal = bench.calibrate(run)
    pin = values(bench.simulate(run, "noise_pin", deck(run, cal.code, source_noise=False)))
    source = values(bench.simulate(run, "noise_source", deck(run, cal.code, source_noise=True)))

    pin_gain, source_gain = pin["mag(v(out)/v(in))"], pin["mag(v(out)/v(sig))"]
    output = pin["onoise_spectrum"]
    figures = {
        "code_cal": cal.code,
        "noise_2g_nv": measure.input_referred(output, pin_gain) * 1e9,
        "noise_2g_source_nv": measure.input_referred(source["onoise_spectrum"], source_gain) * 1e9,
        "gain_pin_2g_db": 20 * math.log10(pin_gain),
        "gain_source_2g_db": 20 * math.log10(source_gain),
    }
    # a 50 ohm source alone gives 4kT*50 at the source's own terminals
    kt4 = 4 * 1.380649e-23 * (run.temp + 273.15)
    figures["noise_figure_db"] = 10 * math.log10((figures["noise_2g_source_nv"] * 1e-9) ** 2 / (kt4 * 50))

    # per-device densities; a name that extends another by _part is one of that device's sources
    densities = {name[len("onoise_"):]: value for name, value in pin.items()
                 if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {name: value for name, value in densities.items()
               if not any(name != other and name.startswith(other + "_") for other in densities)}
    if not devices:
        raise RuntimeError("ngspice gave no noise contributions per device")
    total = sum(value ** 2 for value in devices.values())
    if abs(total / output ** 2 - 1) > 0.02:
        raise RuntimeError(f"device contributions add up to {total ** 0.5:.3g}, not the {output:.3g} V/rtHz total")
    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:12]:
        label = re.sub(r"^n\.(xdut\.)?(xcore\.)?", "", device)
        label = re.sub(r"\.(n|nsg13_lv_[np]mos|nr\d*)$", "", label).replace(".", "_")
        figures[f"share_{label}_pct"] = 100 * value ** 2 / total
    bench.report(figures)


if __name__ == "__main__":
    sys.exit(main())
