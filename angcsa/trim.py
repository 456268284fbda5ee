"""Peaking-time trim"""

import math
from dataclasses import dataclass, field

CODES = range(8)


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Choice:
    code: int
    tpeak_ns: float
    error_ns: float
    in_window: bool


@dataclass
class TrimResult:
    code: int
    tpeak_ns: float
    in_window: bool
    mid_code: int
    tpeak_mid_ns: float
    predicted_code: int
    measured: dict = field(default_factory=dict)


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise TrimError(f"code {code!r} outside 0..7")
    return code


def check_sweep(candidates, codes=CODES, increasing=True):
    """Validated sweep as a dict sorted by code."""
    sweep = {}
    for entry in candidates:
        try:
            code, tpeak = entry
        except (TypeError, ValueError):
            raise TrimError(f"candidate {entry!r} is not a (code, peaking time) pair") from None
        code = _check_code(code)
        if code in sweep:
            raise TrimError(f"code {code} appears twice")
        try:
            tpeak = float(tpeak)
        except (TypeError, ValueError):
            raise TrimError(f"peaking time {tpeak!r} of code {code} is not a number") from None
        if not math.isfinite(tpeak) or tpeak <= 0:
            raise TrimError(f"peaking time {tpeak} of code {code} is not a positive number")
        sweep[code] = tpeak

    # Check the set of codes
    expected = {_check_code(code) for code in codes}
    missing = sorted(expected - sweep.keys())
    extra = sorted(sweep.keys() - expected)
    if missing:
        raise TrimError(f"codes {missing} missing from the sweep")
    if extra:
        raise TrimError(f"codes {extra} not expected in the sweep")

    # Check the direction
    ordered = sorted(sweep.items())
    sign = 1 if increasing else -1
    for (code_a, tpeak_a), (code_b, tpeak_b) in zip(ordered, ordered[1:]):
        if sign * (tpeak_b - tpeak_a) <= 0:
            direction = "rise" if increasing else "fall"
            raise TrimError(f"peaking time does not {direction} from code {code_a} "
                            f"({tpeak_a:.3f} ns) to code {code_b} ({tpeak_b:.3f} ns)")
    return dict(ordered)


def choose_code(candidates, target_ns=100.0, window_ns=(95.0, 105.0), codes=CODES, increasing=True):
    """Code whose peaking time is closest to the target, ties to the lower code."""
    low, high = window_ns
    if not low <= target_ns <= high:
        raise TrimError("target lies outside the window")
    sweep = check_sweep(candidates, codes, increasing)
    code = min(sweep, key=lambda each: (abs(sweep[each] - target_ns), each))
    tpeak = sweep[code]
    return Choice(code, tpeak, tpeak - target_ns, low <= tpeak <= high)


def predict_code(tpeak_mid_ns, scale, mid_code=4, target_ns=100.0, unscaled_ns=0.0):
    """Code predicted from the mid-code run and the nominal leg ratios.

    scale[code] is the nominal resistance of the legs at that code on any
    common base. The unscaled poles add unscaled_ns, which the code leaves alone.
    """
    if len(scale) != len(CODES) or any(not (math.isfinite(s) and s > 0) for s in scale):
        raise TrimError("scale needs 8 positive finite ratios")
    _check_code(mid_code)
    if not math.isfinite(tpeak_mid_ns) or tpeak_mid_ns <= unscaled_ns:
        raise TrimError(f"mid-code peaking time {tpeak_mid_ns} is not above the unscaled part")
    scaled = tpeak_mid_ns - unscaled_ns
    predicted = {code: unscaled_ns + scaled * scale[code] / scale[mid_code] for code in CODES}
    return min(CODES, key=lambda code: (abs(predicted[code] - target_ns), code)), predicted


def trim_procedure(measure, scale, mid_code=4, target_ns=100.0, window_ns=(95.0, 105.0),
                   unscaled_ns=0.0, increasing=True, report=None):
    """Measure mid code, predict, then confirm on the predicted code and its neighbours.

    measure(code) returns the peaking time in ns. The search walks past a
    neighbour while that neighbour is still the best, so it ends on a code
    whose measured neighbours are both worse.
    """
    measured = {}

    def take(code):
        if code not in measured:
            measured[code] = float(measure(code))
        return measured[code]

    tpeak_mid = take(mid_code)
    predicted, estimates = predict_code(tpeak_mid, scale, mid_code, target_ns, unscaled_ns)
    if report:
        report(f"predicted code {predicted} at {estimates[predicted]:.3f} ns from mid code {mid_code} "
               f"at {tpeak_mid:.3f} ns")

    # Confirm, walking at most the whole range
    for code in (predicted - 1, predicted, predicted + 1):
        if code in CODES:
            take(code)
    for _ in CODES:
        best = choose_code(measured.items(), target_ns, window_ns, sorted(measured), increasing)
        frontier = [code for code in (best.code - 1, best.code + 1)
                    if code in CODES and code not in measured]
        if not frontier:
            break
        for code in frontier:
            take(code)
    best = choose_code(measured.items(), target_ns, window_ns, sorted(measured), increasing)
    if report:
        report(f"chose code {best.code} at {best.tpeak_ns:.3f} ns from codes {sorted(measured)}")
        neighbours = [f"code {code} at {measured[code]:.3f} ns" for code in (best.code - 1, best.code + 1)
                      if code in measured]
        report(f"confirmed: no neighbour is closer to {target_ns:g} ns ({', '.join(neighbours)})")
    return TrimResult(best.code, best.tpeak_ns, best.in_window, mid_code, tpeak_mid,
                      predicted, dict(sorted(measured.items())))
