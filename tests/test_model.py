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
