"""Trim code chooser and procedure tests"""

import itertools
import math
import random

import pytest

from angcsa.trim import TrimError, check_sweep, choose_code, predict_code, trim_procedure

# Legs of trim_res, 5.96 % of the code-0 resistance each lsb
LINEAR_LEGS = [1 + 0.0596 * code for code in range(8)]


def geometric_sweep(start=88.0, step=1.04):
    return {code: start * step ** code for code in range(8)}


def test_closest_code_for_every_order():
    sweep = geometric_sweep()
    print("all 40320 orders of a sweep from 88 ns in 4% steps")
    answers = {choose_code(order).code for order in itertools.permutations(sweep.items())}
    assert answers == {3}
    choice = choose_code(sweep.items())
    assert choice.tpeak_ns == pytest.approx(88 * 1.04 ** 3)
    assert choice.error_ns == pytest.approx(88 * 1.04 ** 3 - 100)
    assert choice.in_window


@pytest.mark.parametrize("increasing", [True, False])
def test_tie_goes_to_lower_code(increasing):
    values = [90.0, 92.5, 95.0, 97.5, 102.5, 105.0, 107.5, 110.0]
    if not increasing:
        values = values[::-1]
    sweep = list(enumerate(values))
    print(f"tie between 97.5 and 102.5 ns, {'rising' if increasing else 'falling'} sweep")
    shuffler = random.Random(11)
    for _ in range(200):
        shuffler.shuffle(sweep)
        assert choose_code(sweep, increasing=increasing).code == 3


def test_out_of_window_is_flagged():
    sweep = geometric_sweep(start=108.0)
    choice = choose_code(sweep.items())
    assert choice.code == 0
    assert not choice.in_window
    assert choose_code(sweep.items(), target_ns=111, window_ns=(105, 115)).code == 1


@pytest.mark.parametrize("case", ["missing", "duplicate", "nan", "garbled", "flat", "falling",
                                  "high_code", "negative_code", "float_code", "text", "negative_time"])
def test_bad_sweeps_raise(case):
    print(f"bad sweep: {case}")
    sweep = list(geometric_sweep().items())
    if case == "missing":
        del sweep[5]
    elif case == "duplicate":
        sweep.append((2, 95.0))
    elif case == "nan":
        sweep[4] = (4, math.nan)
    elif case == "garbled":
        sweep[2], sweep[5] = (2, sweep[5][1]), (5, sweep[2][1])
    elif case == "flat":
        sweep[4] = (4, sweep[3][1])
    elif case == "falling":
        sweep = [(code, 200 - tpeak) for code, tpeak in sweep]
    elif case == "high_code":
        sweep.append((8, 130.0))
    elif case == "negative_code":
        sweep.append((-1, 80.0))
    elif case == "float_code":
        sweep[0] = (0.0, sweep[0][1])
    elif case == "text":
        sweep[1] = (1, "fast")
    elif case == "negative_time":
        sweep = [(code, tpeak - 95) for code, tpeak in sweep]
    with pytest.raises(TrimError):
        choose_code(sweep)


def test_partial_sweep_against_its_own_codes():
    sweep = {code: tpeak for code, tpeak in geometric_sweep().items() if code in (2, 3, 4)}
    assert choose_code(sweep.items(), codes=[2, 3, 4]).code == 3
    with pytest.raises(TrimError):
        choose_code(sweep.items())
    with pytest.raises(TrimError):
        check_sweep(sweep.items(), codes=[2, 3, 4, 5])


def test_prediction_from_mid_code():
    print("mid code 4 at 110 ns with 20 ns unscaled, linear legs")
    code, predicted = predict_code(110.0, LINEAR_LEGS, mid_code=4, unscaled_ns=20.0)
    assert code == 2
    assert predicted[4] == pytest.approx(110.0)
    assert predicted[2] == pytest.approx(20 + 90 * 1.1192 / 1.2384)
    assert predicted[1] == pytest.approx(20 + 90 * 1.0596 / 1.2384)
    with pytest.raises(TrimError):
        predict_code(110.0, LINEAR_LEGS[:7])
    with pytest.raises(TrimError):
        predict_code(math.nan, LINEAR_LEGS)


@pytest.mark.parametrize("start", [70.0, 80.0, 88.0, 95.0, 104.0, 115.0])
def test_procedure_matches_full_sweep(start):
    # The plant steps geometrically while the predictor assumes linear legs
    plant = geometric_sweep(start=start, step=1.05)
    calls = []

    def measure(code):
        calls.append(code)
        return plant[code]

    result = trim_procedure(measure, LINEAR_LEGS, unscaled_ns=10.0)
    print(f"plant from {start} ns: code {result.code}, measured {sorted(result.measured)}")
    assert result.code == choose_code(plant.items()).code
    assert result.tpeak_ns == plant[result.code]
    assert result.tpeak_mid_ns == plant[4]
    assert len(calls) == len(set(calls))
    assert {result.code - 1, result.code + 1} & set(range(8)) <= set(result.measured)


def test_procedure_rejects_garbled_plant():
    plant = geometric_sweep(start=95.0)
    plant[2], plant[3] = plant[3], plant[2]
    with pytest.raises(TrimError):
        trim_procedure(plant.__getitem__, LINEAR_LEGS)


def test_procedure_passes_on_a_failed_measurement():
    def measure(code):
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError):
        trim_procedure(measure, LINEAR_LEGS)
