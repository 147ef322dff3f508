import math

import pytest

from quedal import model

STEP = 0.045


def linear_gains(start=0.9, slope=0.01):
    return {code: start + slope * code for code in range(model.CODES)}


def exact_gains():
    # steps of 1/64 are exact in binary, so a tie is a true tie
    return {code: 1 + (code - 16) / 64 for code in range(model.CODES)}


def test_linear_curve_gives_last_code_below_k():
    # gain 1.05 at code 15 and 1.06 at code 16
    assert model.search(linear_gains(), k=1.055, step=STEP, offset=0.0) == 15


def test_every_crossing_of_a_linear_curve():
    for target in range(1, model.CODES):
        k = 0.9 + 0.01 * (target - 0.5)
        assert model.search(linear_gains(), k=k, step=STEP, offset=0.0) == target - 1


def test_positive_offset_moves_code_down_by_its_lsb():
    # one lsb is 0.01 * 45 mV = 0.45 mV at the comparator, so 2.2 lsb of offset costs two codes
    assert model.search(linear_gains(), k=1.055, step=STEP, offset=2.2 * 0.45e-3) == 13


def test_negative_offset_moves_code_up_by_its_lsb():
    assert model.search(linear_gains(), k=1.055, step=STEP, offset=-2.2 * 0.45e-3) == 17


def test_offset_of_three_lsb_in_both_signs():
    lsb = 0.01 * STEP
    assert model.search(linear_gains(), k=1.055, step=STEP, offset=3.1 * lsb) == 12
    assert model.search(linear_gains(), k=1.055, step=STEP, offset=-3.1 * lsb) == 18


def test_tie_reads_zero():
    # at code 16 the gain equals k, so the bit is dropped and the search settles one code lower
    assert model.search(exact_gains(), k=1.0, step=STEP, offset=0.0) == 15
    assert model.decision(1.0, 1.0, STEP, 0.0) is False


def test_decision_sign():
    # a replica below k leaves d_r higher than the tap, and the code must rise
    assert model.comparator_input(0.98, 1.0, STEP) == pytest.approx(0.02 * STEP)
    assert model.decision(0.98, 1.0, STEP, 0.0) is True
    assert model.decision(1.02, 1.0, STEP, 0.0) is False


def test_ends_of_the_range():
    assert model.search(linear_gains(), k=0.5, step=STEP, offset=0.0) == 0
    assert model.search(linear_gains(), k=2.0, step=STEP, offset=0.0) == model.CODES - 1


def test_search_follows_the_logic_on_a_bent_curve():
    # not monotonic: the logic tries 16, 8, 12, 14, 15 and reads the gain only there
    gains = linear_gains()
    gains[16] = 2.0
    gains[12] = 0.0
    assert model.search(gains, k=1.055, step=STEP, offset=0.0) == 15


def test_code_error_against_best():
    assert model.code_error(linear_gains(), k=1.055, step=STEP, offset=0.0, best=12) == 3
    assert model.code_error(linear_gains(), k=1.055, step=STEP, offset=0.0, best=18) == 3


def test_input_per_lsb():
    assert model.input_per_lsb(linear_gains(), STEP, 10) == pytest.approx(0.45e-3)
    assert model.input_per_lsb(linear_gains(), STEP, 0) == pytest.approx(0.45e-3)


@pytest.mark.parametrize("gains", [
    {code: 1.0 for code in range(model.CODES - 1)},
    {code: 1.0 for code in range(1, model.CODES + 1)},
    [1.0] * model.CODES,
    {**linear_gains(), 7: math.nan},
    {**linear_gains(), 7: "garbled"},
    None,
])
def test_missing_or_garbled_gains_fail(gains):
    with pytest.raises(ValueError):
        model.search(gains, k=1.0, step=STEP, offset=0.0)


@pytest.mark.parametrize("k, step, offset", [
    (math.nan, STEP, 0.0), (1.0, 0.0, 0.0), (1.0, -STEP, 0.0), (1.0, STEP, None), (1.0, STEP, "x"), (None, STEP, 0.0),
])
def test_garbled_numbers_fail(k, step, offset):
    with pytest.raises(ValueError):
        model.search(linear_gains(), k=k, step=step, offset=offset)


def test_best_code_outside_range_fails():
    with pytest.raises(ValueError):
        model.code_error(linear_gains(), k=1.0, step=STEP, offset=0.0, best=32)


def test_crossing_between_codes():
    # the comparator input falls through zero halfway between codes 15 and 16
    assert model.crossing(linear_gains(), k=1.055, step=STEP, offset=0.0) == pytest.approx(15.5)
    assert model.crossing(linear_gains(), k=1.055, step=STEP, offset=0.45e-3) == pytest.approx(14.5)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        model.crossing(linear_gains(), k=2.0, step=STEP, offset=0.0)


def offset_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches/model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bisection_log(trip, trials, span=4e-3, vdd=1.2):
    lines, low, high = [], -span, span
    for n in range(trials + 2):
        x = low if n == 0 else high if n == 1 else (low + high) / 2
        # the measured difference sits 2 uV off the trial value, as the driven pin does
        difference = x + 2e-6
        decided = vdd if difference > trip else 5e-8
        lines.append(f"trial {n} {x} {difference} {decided}")
        if n > 1:
            low, high = (low, x) if decided > vdd / 2 else (x, high)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("trip", [37e-6, -0.8e-3, 2.5e-3])
def test_offset_from_bisection(trip):
    bench = offset_bench()
    log = bisection_log(trip, bench.SEARCH_TRIALS)
    # eight microvolts is the last bracket of a 8 mV span after ten halvings
    assert bench.read_offset(log, 1.2) == pytest.approx(trip, abs=8e-6)


def test_offset_outside_the_span_fails():
    bench = offset_bench()
    with pytest.raises(RuntimeError):
        bench.read_offset(bisection_log(5e-3, bench.SEARCH_TRIALS), 1.2)
    with pytest.raises(RuntimeError):
        bench.read_offset(bisection_log(-5e-3, bench.SEARCH_TRIALS), 1.2)


def test_missing_or_garbled_trials_fail():
    bench = offset_bench()
    log = bisection_log(0.0, bench.SEARCH_TRIALS)
    with pytest.raises(RuntimeError):
        bench.read_offset("\n".join(log.splitlines()[:-1]), 1.2)
    with pytest.raises((RuntimeError, ValueError)):
        bench.read_offset(log.replace("trial 3 ", "trial 3 nonsense "), 1.2)


def test_comparator_offset_on_its_own_span():
    bench = offset_bench()
    span = bench.CMP_SPAN_MV * 1e-3
    log = bisection_log(-6.1e-3, bench.SEARCH_TRIALS, span=span)
    # a 24 mV span after ten halvings leaves a bracket of 23 uV
    assert bench.read_offset(log, 1.2, bench.CMP_SPAN_MV) == pytest.approx(-6.1e-3, abs=24e-6)
    with pytest.raises(RuntimeError):
        bench.read_offset(bisection_log(13e-3, bench.SEARCH_TRIALS, span=span), 1.2, bench.CMP_SPAN_MV)


def decision_log(times):
    return "".join(f"decision {n} {took}\n" for n, took in enumerate(times))


def test_longest_decision():
    bench = offset_bench()
    times = [1.2e-9 + 0.1e-9 * n for n in range(bench.SEARCH_TRIALS + 2)]
    assert bench.read_decision(decision_log(times)) == pytest.approx(times[-1])


def test_missing_garbled_or_late_decisions_fail():
    bench = offset_bench()
    times = [2e-9] * (bench.SEARCH_TRIALS + 2)
    with pytest.raises(RuntimeError):
        bench.read_decision(decision_log(times[:-1]))
    with pytest.raises((RuntimeError, ValueError)):
        bench.read_decision(decision_log(times).replace("decision 4 2e-09", "decision 4 nan"))
    with pytest.raises(RuntimeError):
        bench.read_decision(decision_log(times[:-1] + [12e-9]))


# channel part

import dataclasses

import numpy as np

from quedal import netlist, parameters

FREQ = np.linspace(0.1e9, 5e9, 491)


def bare_stage(**change):
    """A stage that reduces to the closed form: unit follower of output resistance 1/gm_f, open bias,
    a short coupling capacitor, no loss and no capacitance but the drain's."""
    values = dict(cc=1e-9, rb=1e12, c_fg=0.0, gm_f=1 / 30, g_out=0.0, cgs_f=0.0, c_g=0.0, gm1=0.04, gmb1=0.0, gds1=0.0,
                  cgs1=0.0, cgd1=0.0, cds1=0.0, r1=100.0, inductance=0.4e-9, r_loss=0.0, c_src=0.0, g_load=0.0,
                  c_d=200e-15, gm_load=0.0, cgd_load=0.0, noise_f=0.0, noise_source=0.0, noise_m1=0.0, noise_load=0.0)
    return model.Stage(**(values | change))


def bare_channel(stages=1, **change):
    return model.Channel(g_term=0.0, c_in=0.0, g_bias=1.0, c_bias=0.0, noise_bias=0.0,
                         stages=[bare_stage(**change) for _ in range(stages)], temp=27.0)


def test_ideal_first_order_allpass_delay():
    # with no drain capacitance and a1 = a2 the cell is (1 - s tau) / (1 + s tau), tau = L gm1 / a
    gm1, r1, inductance = 0.04, 100.0, 0.4e-9
    ro = (gm1 * r1 - 2) / gm1
    tau = inductance * gm1 / (gm1 * r1 - 1)
    found = model.delay(FREQ, model.allpass(FREQ, gm1, r1, ro, 0.0, inductance))
    assert np.allclose(found[1:-1], model.first_order_delay(FREQ, tau)[1:-1], rtol=1e-4)
    assert model.first_order_delay(0.0, 10e-12) == pytest.approx(20e-12)
    assert model.first_order_delay(1 / (2 * np.pi * 10e-12), 10e-12) == pytest.approx(10e-12)


def test_flat_at_equal_a1_and_a2_only():
    gm1, r1 = 0.04, 100.0
    flat = model.allpass(FREQ, gm1, r1, (gm1 * r1 - 2) / gm1, 0.0, 0.4e-9)
    assert np.ptp(20 * np.log10(np.abs(flat))) < 1e-9
    # a2 = 2.6 against a1 = 3: the gain falls from a1 / a2 to 1 over the band
    wide = np.logspace(6, 12, 61)
    off = model.allpass(wide, gm1, r1, 0.8 * (gm1 * r1 - 2) / gm1, 0.0, 0.4e-9)
    assert np.ptp(20 * np.log10(np.abs(off))) == pytest.approx(20 * np.log10(3 / 2.6), rel=1e-3)


def test_double_inductance_doubles_low_frequency_delay():
    # at low frequency the delay is 2 tau_l / a, and tau_l = L gm1
    low = np.linspace(1e6, 10e6, 11)
    gm1, r1 = 0.04, 100.0
    ro = (gm1 * r1 - 2) / gm1
    one = model.delay(low, model.allpass(low, gm1, r1, ro, 0.0, 0.4e-9))[5]
    two = model.delay(low, model.allpass(low, gm1, r1, ro, 0.0, 0.8e-9))[5]
    assert two / one == pytest.approx(2.0, rel=1e-3)
    assert one == pytest.approx(2 * 0.4e-9 * gm1 / (gm1 * r1 - 1), rel=1e-3)


def test_nodal_stage_equals_closed_form():
    channel = bare_channel()
    stage = channel.stages[0]
    closed = model.allpass(FREQ, stage.gm1, stage.r1, stage.ro, stage.c_d, stage.inductance)
    assert np.allclose(model.response(FREQ, channel), closed, rtol=1e-6)


def test_nodal_cascade_delay_adds():
    one = model.delay(FREQ, model.response(FREQ, bare_channel(1)))
    two = model.delay(FREQ, model.response(FREQ, bare_channel(2)))
    assert np.allclose(two[1:-1], 2 * one[1:-1], rtol=1e-6)


def test_nodal_inductance_moves_delay():
    base = model.delay(FREQ, model.response(FREQ, bare_channel()))
    double = model.delay(FREQ, model.response(FREQ, bare_channel(inductance=0.8e-9)))
    assert double[10] > 1.5 * base[10]


def test_load_gate_line_moves_the_response_only_when_coupled():
    # without the loads' gate-drain capacitance the vbp line carries no signal
    base = model.response(FREQ, bare_channel(2))
    quiet = dataclasses.replace(bare_channel(2, gm_load=0.03), g_bias=1e-4)
    assert np.allclose(model.response(FREQ, quiet), base, rtol=1e-6)
    coupled = dataclasses.replace(bare_channel(2, gm_load=0.03, cgd_load=60e-15), g_bias=1e-4)
    assert np.max(np.abs(model.response(FREQ, coupled) / base - 1)) > 0.01


def test_termination_noise_at_the_pin():
    # the termination's current noise meets the source and the termination in parallel at the pin
    channel = dataclasses.replace(bare_channel(), g_term=1 / 50)
    noise, shares = model.input_noise(2e9, channel)
    kt4 = 4 * 1.380649e-23 * 300.15
    assert noise * np.sqrt(shares["termination"]) == pytest.approx(np.sqrt(kt4 / 50) * 25, rel=1e-6)
    assert sum(shares.values()) == pytest.approx(1.0)
    # r1's current noise, referred through the cell, is the rest
    assert set(name for name, share in shares.items() if share > 1e-9) == {"termination", "r1_1"}


def test_garbled_or_missing_parameter_fails():
    with pytest.raises(ValueError):
        bare_channel(gm1="forty")
    with pytest.raises(ValueError):
        bare_channel(c_d=float("nan"))
    with pytest.raises(ValueError):
        bare_channel(r1=0.0)
    with pytest.raises(TypeError):
        model.Stage(**{field.name: 1.0 for field in dataclasses.fields(model.Stage) if field.name != "inductance"})
    with pytest.raises(ValueError):
        model.Channel(g_term=0.0, c_in=0.0, g_bias=1.0, c_bias=0.0, noise_bias=0.0, stages=[], temp=27.0)


# operating-point reading

NETLIST = """
.subckt inner a b
xm b a 0 0 sg13_lv_nmos w=1u
+ l=0.13u
c1 a b 2f ; wire
.ends
.subckt top p q
x1 p mid inner
x2 mid q inner
r9 q 0 {rvalue}
.ends
"""


def test_flatten_names_nets_by_instance():
    devices = {device.path: device for device in netlist.flatten(NETLIST, "top")}
    assert devices["x1.xm"].nets == ("mid", "p", "0", "0")
    assert devices["x1.xm"].params["l"] == "0.13u"
    assert devices["x2.c1"].params["value"] == pytest.approx(2e-15)
    assert devices["r9"].params["value"] is None
    with pytest.raises(ValueError):
        netlist.flatten(NETLIST, "missing")
    with pytest.raises(ValueError):
        netlist.flatten(NETLIST.replace("x2 mid q inner", "x2 mid inner"), "top")


def test_a_repeated_definition_counts_once():
    again = NETLIST + ".subckt inner a b\nxm b a 0 0 sg13_lv_nmos w=2u l=0.13u\n.ends\n"
    devices = netlist.flatten(again, "top")
    assert sorted(device.path for device in devices) == ["r9", "x1.xm", "x2.xm"]
    assert {device.params["w"] for device in devices if device.kind == "sg13_lv_nmos"} == {"2u"}


def test_numbers_with_suffixes():
    assert netlist.number("4.5f") == pytest.approx(4.5e-15)
    assert netlist.number("2meg") == pytest.approx(2e6)
    assert netlist.number("1.3u") == pytest.approx(1.3e-6)
    with pytest.raises(ValueError):
        netlist.number("1.3.3u")


def test_drain_and_source_follow_the_bias():
    nmos = netlist.Device("x1", "sg13_lv_nmos", ("a", "g", "b", "0"))
    assert parameters.oriented(nmos, {("x1", "v_drain"): 0.8, ("x1", "v_source"): 0.1}) == ("a", "g", "b", "0")
    assert parameters.oriented(nmos, {("x1", "v_drain"): 0.1, ("x1", "v_source"): 0.8}) == ("b", "g", "a", "0")
    pmos = netlist.Device("x2", "sg13_lv_pmos", ("a", "g", "b", "vdd"))
    assert parameters.oriented(pmos, {("x2", "v_drain"): 0.8, ("x2", "v_source"): 1.2}) == ("a", "g", "b", "vdd")
    assert parameters.oriented(pmos, {("x2", "v_drain"): 1.2, ("x2", "v_source"): 0.8}) == ("b", "g", "a", "vdd")


def test_echoed_values_in_order_and_missing_ones_fail():
    keys = [("x1", "gm"), ("x1", "gds")]
    log = "value07 1 2e-3\nvalue07 0 4.5E-02\nvalue08 0 1\nvalue08 1 2\n"
    assert parameters.read_values(log, keys, 7) == {keys[0]: 4.5e-2, keys[1]: 2e-3}
    assert parameters.read_values(log, keys, 8) == {keys[0]: 1.0, keys[1]: 2.0}
    with pytest.raises(ValueError):
        parameters.read_values("value07 0 4.5e-2\n", keys, 7)
    with pytest.raises(ValueError):
        parameters.read_values(log, keys, 9)
    with pytest.raises(ValueError):
        parameters.read_values("value07 0 4.5e-2\nvalue07 1 nan-ish\n", keys, 7)


# lumping a channel's devices

CHANNEL = """
.subckt outsel d2 out vdd
xcs d2 ashort cap_cmim w=44.7u l=44.7u
xms ashort vdd out 0 sg13_lv_nmos w=20u l=0.13u ng=4
.ends
.subckt gated inp vdd
xcc fc inp cap_cmim w=44.7u l=44.7u
xmsw fc 0 fg 0 sg13_lv_nmos w=40u l=0.13u ng=8
.ends
.subckt chan in out src1 src2 vdd
xrt in 0 0 rppd w=4u l=1.27u
xcc1 fg1 in cap_cmim w=44.7u l=44.7u
xrb1 vb fg1 0 rhigh w=0.5u l=19u
xf1 g1 fg1 0 g1 sg13_lv_pmos w=600u l=0.13u
xs1 g1 vbpf vdd vdd sg13_lv_pmos w=334u l=0.3u
xm1 src1 g1 d1 0 sg13_lv_nmos w=200u l=0.13u
xr1 g1 d1 0 rppd w=4u l=1.3u
xl1 d1 vbp vdd vdd sg13_lv_pmos w=200u l=0.13u
xcc2 fg2 d1 cap_cmim w=44.7u l=44.7u
xrb2 vb fg2 0 rhigh w=0.5u l=19u
xf2 0 fg2 g2 g2 sg13_lv_pmos w=600u l=0.13u
xs2 g2 vbpf vdd vdd sg13_lv_pmos w=334u l=0.3u
xm2 d2 g2 src2 0 sg13_lv_nmos w=200u l=0.13u
xr2 g2 d2 0 rppd w=4u l=1.3u
xl2 d2 vbp vdd vdd sg13_lv_pmos w=200u l=0.13u
xoutsel d2 out vdd outsel
xfol3 d2 vdd gated
xdiode vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.13u
cw1 g1 in 3f
cw2 d1 g1 5f
.ends
.subckt bench
xdut in out src1 src2 vdd chan
la src1 ma {lval}
ra ma 0 0.45
lb src2 mb {lval}
rb mb 0 0.45
cload out 0 100f
.ends
"""

# drain and source voltages that order the ends: m1 of stage 1 and follower 1 are written
# with their ends exchanged
VOLTS = {"xdut.xm1": (0.1, 0.8), "xdut.xf1": (0.8, 0.0), "xdut.xm2": (0.8, 0.1), "xdut.xf2": (0.0, 0.8),
         "xdut.xm2a": (0.8, 0.1), "xdut.xm2b": (0.1, 0.8),
         "xdut.xs1": (0.8, 1.2), "xdut.xs2": (0.8, 1.2), "xdut.xl1": (0.8, 1.2), "xdut.xl2": (0.8, 1.2),
         "xdut.xdiode": (0.6, 1.2), "xdut.xoutsel.xms": (0.0, 0.0), "xdut.xfol3.xmsw": (0.0, 0.0)}


def lumped(text=CHANNEL):
    circuit = parameters.circuit(text)
    values = {}
    for path, item in parameters.probes(circuit):
        name = path.rsplit(".", 1)[-1]
        if item in ("v_drain", "v_source"):
            values[(path, item)] = VOLTS[path][item == "v_source"]
        elif item in ("gm", "gds", "gmb", "sid"):
            # a different value for every device, so a wrong pick shows
            values[(path, item)] = {"xm1": 0.045, "xm2": 0.046, "xm2a": 0.02, "xm2b": 0.026, "xf1": 0.031, "xf2": 0.032, "xs1": 0.002, "xs2": 0.0021,
                                    "xl1": 0.003, "xl2": 0.0031, "xdiode": 0.0005, "xms": 0.025, "xmsw": 0.0001}[name] * {"gm": 1, "gds": 0.1, "gmb": 0.2, "sid": 1e-21}[item]
        elif item == "r":
            values[(path, item)] = {"xrt": 50.0, "xrb1": 62e3, "xrb2": 62e3, "xr1": 101.0, "xr2": 102.0, "ra": 0.45, "rb": 0.45}[name]
        elif item == "c":
            values[(path, item)] = 3e-12
        elif item == "l":
            values[(path, item)] = 0.36e-9
        else:
            values[(path, item)] = {"cgs": 50e-15, "cgsol": 40e-15, "cgd": 1e-15, "cgdol": 30e-15}.get(item, 0.0)
    return circuit, values


def test_lumping_picks_each_device_by_its_place():
    circuit, values = lumped()
    assert circuit.signal["fg1"] == "xdut.fg1" and circuit.signal["fg2"] == "xdut.fg2"
    assert circuit.signal["vbp"] == "xdut.vbp"
    channel, folded = parameters.channel(circuit, values, 27.0)
    one, two = channel.stages
    assert (one.gm1, two.gm1) == (0.045, 0.046)
    assert (one.gm_f, two.gm_f) == (0.031, 0.032)
    assert one.g_out == pytest.approx(0.0031 + 0.0002)
    assert (one.gm_load, two.g_load) == (0.003, pytest.approx(0.00031))
    assert (one.r1, two.r1, one.rb) == (101.0, 102.0, 62e3)
    assert channel.g_term == pytest.approx(1 / 50)
    assert channel.g_bias == pytest.approx(0.0005 * 1.1)
    assert one.inductance == 0.36e-9 and one.r_loss == 0.45
    assert one.cc == 3e-12 and two.cc == 3e-12
    assert two.c_d == pytest.approx(100e-15)


def test_lumping_orders_the_ends_before_it_takes_capacitance():
    circuit, values = lumped()
    one = parameters.channel(circuit, values, 27.0)[0].stages[0]
    # m1 of stage 1 is written with source and drain exchanged, yet its gate-source
    # capacitance must land between g1 and src1 and its gate-drain capacitance on d1
    assert one.cgs1 == pytest.approx(90e-15)
    assert one.cgd1 == pytest.approx(31e-15 + 5e-15)
    assert one.cgd_load == pytest.approx(31e-15)


def test_unjoined_capacitance_is_folded_once():
    circuit, values = lumped()
    channel, folded = parameters.channel(circuit, values, 27.0)
    # cw1 joins g1 to the pin, which the model keeps apart: 3 fF to ground at each end
    assert folded == pytest.approx(3e-15)
    assert channel.c_in == pytest.approx(3e-15)


def test_fingers_of_one_transistor_add():
    # m1 of stage 2 as two fingers of unequal gm, the second written with its ends exchanged
    fingers = "xm2a d2 g2 src2 0 sg13_lv_nmos w=100u l=0.13u\nxm2b src2 g2 d2 0 sg13_lv_nmos w=100u l=0.13u\n"
    circuit, values = lumped(CHANNEL.replace("xm2 d2 g2 src2 0 sg13_lv_nmos w=200u l=0.13u\n", fingers))
    two = parameters.channel(circuit, values, 27.0)[0].stages[1]
    assert two.gm1 == pytest.approx(0.046)
    assert two.gds1 == pytest.approx(0.0046)
    assert two.noise_m1 == pytest.approx(0.046e-21)
    assert two.cgs1 == pytest.approx(180e-15)


def test_lumping_fails_on_a_missing_device():
    circuit = parameters.circuit(CHANNEL.replace("xr2 g2 d2 0 rppd w=4u l=1.3u\n", ""))
    values = lumped()[1]
    with pytest.raises(ValueError):
        parameters.channel(circuit, values, 27.0)
    circuit = parameters.circuit(CHANNEL.replace("xm2 d2 g2 src2 0 sg13_lv_nmos w=200u l=0.13u\n", ""))
    with pytest.raises(ValueError):
        parameters.channel(circuit, values, 27.0)


def test_output_select_loads_the_drain_in_series():
    circuit, values = lumped()
    two = parameters.channel(circuit, values, 27.0)[0].stages[1]
    # 3 pF of coupling against about 0.3 pF on the pin's side
    assert 0.1e-12 < two.c_d < 0.5e-12
    circuit = parameters.circuit(CHANNEL.replace("xoutsel d2 out vdd outsel\n", ""))
    with pytest.raises(ValueError):
        parameters.channel(circuit, values, 27.0)
