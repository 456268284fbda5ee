"""Behavioural model parameters from block runs"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, nnls

CODES = range(8)


class FitError(ValueError):
    pass


def _finite(values, name):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{name} is empty or not finite")
    return values


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


def stack_current(va, vb, specific, pinch, ut):
    """EKV current of a long stack from a to b, as the Verilog-A model writes it."""
    def inversion(v):
        x = (pinch - np.asarray(v, dtype=float)) / (2 * ut)
        return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))
    xa = inversion(va)
    xb = inversion(vb)
    return specific * (xb ** 2 - xa ** 2)


# Mf stack from the swing sweep

@dataclass(frozen=True)
class StackFit:
    specific: float
    pinch: float
    rms_error: float


def fit_stack(current, drain, source, ut):
    """Fit the stack's specific current and pinch-off voltage to (I, Vd, Vs) points."""
    current = _finite(current, "stack current")
    drain = _finite(drain, "drain voltage")
    source = _finite(source, "source voltage")
    if not current.shape == drain.shape == source.shape or current.size < 4:
        raise FitError("stack fit needs at least 4 matching points")
    scale = max(np.max(np.abs(current)), 1e-15)

    def residual(p):
        return (stack_current(drain, source, math.exp(p[0]), p[1], ut) - current) / scale

    best = None
    for pinch in np.linspace(np.min(source) - 0.3, np.max(drain) + 0.5, 9):
        trial = least_squares(residual, [math.log(1e-8), pinch], x_scale=[1, 0.1])
        if best is None or trial.cost < best.cost:
            best = trial
    if not best.success:
        raise FitError(f"stack fit did not converge: {best.message}")
    error = float(np.sqrt(np.mean(residual(best.x) ** 2)))
    return StackFit(math.exp(best.x[0]), float(best.x[1]), error)


def stack_conductance(fit, va, vb, ut, step=1e-4):
    """Small-signal conductance between a and b at (va, vb)."""
    plus = stack_current(va + step / 2, vb - step / 2, fit.specific, fit.pinch, ut)
    minus = stack_current(va - step / 2, vb + step / 2, fit.specific, fit.pinch, ut)
    return float((plus - minus) / (2 * step))


# CSA output limit from hits of growing charge

def soft_limit(value, limit, knee):
    """The model's output limit: value held softly within +-limit."""
    def excess(x):
        x = np.asarray(x, dtype=float)
        return np.where(x / knee > 40, x, knee * np.log1p(np.exp(np.minimum(x / knee, 40))))
    upper = limit - excess(limit - np.asarray(value, dtype=float))
    return -limit + excess(upper + limit)


@dataclass(frozen=True)
class SwingFit:
    gain: float
    limit: float
    knee: float
    compression_charge: float
    rms_error: float


def fit_swing(charge, step, base, deepest=0.8):
    """Output limit and knee from the CSA's step at each charge.

    step is the differential step above the level base. The first charge must
    lie in the linear range and sets the gain. The model's output is
    soft_limit(base + gain q) - soft_limit(base), fitted on the points that
    keep at least deepest of their linear step, because past that the
    transistor output creeps on towards the rails, which the model leaves out.
    """
    charge = _finite(charge, "swing charge")
    step = _finite(step, "swing step")
    if charge.shape != step.shape or charge.size < 4 or np.any(np.diff(charge) <= 0):
        raise FitError("swing fit needs at least 4 increasing charges with a step each")
    gain = step[0] / charge[0]
    if gain <= 0:
        raise FitError("the first hit moves the CSA output the wrong way")
    share = step / (gain * charge)
    use = share >= deepest
    if np.count_nonzero(share < 0.97) < 2 or np.count_nonzero(use & (share < 0.97)) < 1:
        raise FitError("the swing sweep does not reach into the CSA's output limit")

    def steps(p, q):
        limit, knee = math.exp(p[0]), math.exp(p[1])
        return soft_limit(base + gain * q, limit, knee) - soft_limit(base, limit, knee)

    def residual(p):
        return (steps(p, charge[use]) - step[use]) / step[use]

    onset = charge[use][-1] * gain + base
    fit = least_squares(residual, [math.log(onset), math.log(0.02)])
    if not fit.success:
        raise FitError(f"swing fit did not converge: {fit.message}")
    limit, knee = math.exp(fit.x[0]), math.exp(fit.x[1])

    # Charge where the step falls 3 % short of linear
    grid = np.linspace(charge[0], charge[-1], 4000)
    ratio = steps(fit.x, grid) / (gain * grid)
    short = np.flatnonzero(ratio < 0.97)
    if short.size == 0:
        raise FitError("the fitted swing law never falls 3 % short of linear")
    error = float(np.sqrt(np.mean(residual(fit.x) ** 2)))
    return SwingFit(gain, limit, knee, float(grid[short[0]]), error)


# CSA output floor from the loop error of hits of growing charge

def soft_step(x):
    """Smooth step from 0 to 1, as the Verilog-A model writes it."""
    x = np.clip(np.asarray(x, dtype=float), -40, 40)
    return 1 / (1 + np.exp(-x))


def floor_error(level, floor, knee, error):
    """Standing loop error with csan at level, pressed onto its floor over the knee."""
    return error * soft_step((floor - np.asarray(level, dtype=float)) / knee)


@dataclass(frozen=True)
class FloorFit:
    floor: float
    knee: float
    error: float
    rms_error: float


def fit_floor(level, excess, knee_range=(2e-3, 50e-3)):
    """Floor, knee and loop error of csan from the loop's error as csan falls.

    level is csan and excess the loop error above that of a linear hit of the
    same output, sampled together. The law is excess = floor_error(level,
    floor, knee, error), with the knee held within knee_range. The rms error
    is relative to the largest excess.
    """
    level = _finite(level, "csan level")
    excess = _finite(excess, "loop error")
    if level.shape != excess.shape or level.size < 6:
        raise FitError("floor fit needs at least 6 matching points")
    top = float(np.max(excess))
    if top <= 0:
        raise FitError("the loop error never rises above that of the linear hit")
    order = np.argsort(level)
    half = float(level[order][np.flatnonzero(excess[order] >= top / 2)[-1]])
    low, high = (math.log(value) for value in knee_range)

    def residual(p):
        return (floor_error(level, p[0], math.exp(p[1]), math.exp(p[2])) - excess) / top

    best = None
    for start in (half - 0.02, half, half + 0.02):
        trial = least_squares(residual, [start, math.log(0.01), math.log(top)], x_scale=[0.01, 1, 1],
                              bounds=([-np.inf, low, -np.inf], [np.inf, high, np.inf]))
        if best is None or trial.cost < best.cost:
            best = trial
    if not best.success:
        raise FitError(f"floor fit did not converge: {best.message}")
    error = float(np.sqrt(np.mean(residual(best.x) ** 2)))
    return FloorFit(float(best.x[0]), math.exp(best.x[1]), math.exp(best.x[2]), error)


def fit_level_scale(model, transistor):
    """Ratio of the model's output steps to the transistors', least squares through zero."""
    model = _finite(model, "model steps")
    transistor = _finite(transistor, "transistor steps")
    if model.shape != transistor.shape or model.size < 2 or not np.any(transistor):
        raise FitError("level scale needs at least 2 matching steps")
    scale = float(np.dot(model, transistor) / np.dot(transistor, transistor))
    error = float(np.sqrt(np.mean((scale * transistor - model) ** 2)) / np.max(np.abs(model)))
    return scale, error


# CSA from its ac response at several strip capacitances

def fit_transimpedance(frequency, z, band=(2e6, 100e6)):
    """Fit Z = 1 / ((jw Ceq + g) (1 + jw tau)) in the band, and return (Ceq, tau)."""
    frequency = _finite(frequency, "frequency")
    z = _finite(z, "transimpedance")
    pick = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(pick) < 4:
        raise FitError("transimpedance fit needs 4 points in the band")
    s = 2j * np.pi * frequency[pick]
    target = np.log(z[pick])

    def residual(p):
        model = 1 / ((s * math.exp(p[0]) + p[2] * 1e-7) * (1 + s * math.exp(p[1])))
        error = np.log(model) - target
        return np.concatenate([error.real, np.angle(np.exp(1j * error.imag))])

    guess_ceq = float(np.median(1 / np.abs(s[:3] * z[pick][:3])))
    fit = least_squares(residual, [math.log(guess_ceq), math.log(10e-9), 1.0])
    if not fit.success:
        raise FitError(f"transimpedance fit did not converge: {fit.message}")
    return math.exp(fit.x[0]), math.exp(fit.x[1])


def csa_response(frequency, strip, cf, cin, cdum, wu, gf):
    """Small-signal node voltages of the model's CSA for 1 A into in.

    Solves the Verilog-A module's equations: the input and dummy nodes with
    their feedback (Cf and Mf's conductance gf) and the differential
    integrator, whose outputs sit at +vd/2 and -vd/2.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    feedback = s * cf + gf
    result = {key: np.empty(s.shape, dtype=complex) for key in ("in", "ref", "p", "n")}
    for k, sk in enumerate(s):
        # unknowns: vin, vref, vd
        matrix = np.array([
            [sk * (strip + cin) + feedback[k], 0, feedback[k] / 2],
            [0, sk * cdum + feedback[k], -feedback[k] / 2],
            [-wu, wu, sk]])
        vin, vref, vd = np.linalg.solve(matrix, np.array([1, 0, 0], dtype=complex))
        result["in"][k], result["ref"][k] = vin, vref
        result["p"][k], result["n"][k] = vd / 2, -vd / 2
    return result


@dataclass(frozen=True)
class CsaFit:
    cf: float
    cin: float
    cdum: float
    wu: float
    rms_error: float


def fit_csa(frequency, runs, gf, band=(1.5e6, 30e6)):
    """Fit the model's Cf, input and dummy capacitances and bandwidth to the CSA's ac runs.

    runs maps each strip capacitance to a dict of complex node voltages for a
    1 A ac current into in: 'in' and the outputs 'p' and 'n'. The fit matches
    the differential transimpedance and the input node's voltage.
    """
    frequency = _finite(frequency, "frequency")
    pick = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(pick) < 4 or len(runs) < 2:
        raise FitError("CSA fit needs two strip values and four frequencies in the band")
    targets = {strip: (np.log(_finite(nodes["p"] - nodes["n"], "output")[pick]),
                       np.log(_finite(nodes["in"], "input")[pick])) for strip, nodes in runs.items()}

    def residual(p):
        cf, cin, cdum, wu = np.exp(p)
        error = []
        for strip, (output, node) in targets.items():
            model = csa_response(frequency[pick], strip, cf, cin, cdum, wu, gf)
            for difference in (np.log(model["p"] - model["n"]) - output, np.log(model["in"]) - node):
                error += [difference.real, np.angle(np.exp(1j * difference.imag))]
        return np.concatenate(error)

    start = np.log([100e-15, 1e-12, 5e-12, 3e9])
    fit = least_squares(residual, start, x_scale=1.0)
    if not fit.success:
        raise FitError(f"CSA fit did not converge: {fit.message}")
    cf, cin, cdum, wu = (float(value) for value in np.exp(fit.x))
    return CsaFit(cf, cin, cdum, wu, float(np.sqrt(np.mean(residual(fit.x) ** 2))))


# Shaper stages from their ac ratios

def fit_poles(frequency, ratio, zeros=0, poles=1, band=(10e3, 20e6), guess=None, fixed_zeros=()):
    """Fit ratio = K (1 + s tz)... / ((1 + s tp)...) and return (K, zeros, poles, error).

    K is real and keeps its sign. Time constants are positive, and
    fixed_zeros are known zeros that are not fitted.
    """
    frequency = _finite(frequency, "frequency")
    ratio = _finite(ratio, "stage ratio")
    pick = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(pick) < 2 * (1 + zeros + poles):
        raise FitError("too few points in the band for the stage fit")
    s = 2j * np.pi * frequency[pick]
    target = ratio[pick]
    sign = 1.0 if target[0].real >= 0 else -1.0
    log_target = np.log(sign * target)

    def model(p):
        value = np.full(s.shape, math.exp(p[0]), dtype=complex)
        for tz in fixed_zeros:
            value = value * (1 + s * tz)
        for tz in p[1:1 + zeros]:
            value = value * (1 + s * math.exp(tz))
        for tp in p[1 + zeros:]:
            value = value / (1 + s * math.exp(tp))
        return value

    def residual(p):
        error = np.log(model(p)) - log_target
        return np.concatenate([error.real, np.angle(np.exp(1j * error.imag))])

    start = guess if guess is not None else [math.log(abs(target[0]))] + [math.log(1e-6)] * zeros + \
        [math.log(t) for t in np.geomspace(30e-9, 3e-9, poles)]
    fit = least_squares(residual, start)
    if not fit.success:
        raise FitError(f"stage fit did not converge: {fit.message}")
    gain = sign * math.exp(fit.x[0])
    times = [math.exp(value) for value in fit.x[1:]]
    error = float(np.sqrt(np.mean(residual(fit.x) ** 2)))
    return gain, times[:zeros], times[zeros:], error


@dataclass(frozen=True)
class CodeFit:
    base: tuple
    steps: tuple
    rms_error: float


def code_scale(code, steps):
    return 1 + steps[0] * (code & 1) + steps[1] * ((code >> 1) & 1) + steps[2] * ((code >> 2) & 1)


def fit_code_steps(values):
    """Common bit steps of several time constants measured at every code.

    values is a list of dicts code -> time constant, one dict per time constant.
    Each is modelled as base * (1 + s0 b0 + s1 b1 + s2 b2).
    """
    if not values:
        raise FitError("no time constants for the code fit")
    for series in values:
        if sorted(series) != list(CODES):
            raise FitError("every time constant needs all eight codes")
        _finite(list(series.values()), "time constant")
        if min(series.values()) <= 0:
            raise FitError("time constants must be positive")

    def residual(p):
        steps = p[len(values):]
        error = []
        for base, series in zip(p[:len(values)], values):
            for code, value in series.items():
                error.append(math.log(math.exp(base) * code_scale(code, steps)) - math.log(value))
        return np.array(error)

    start = [math.log(series[0]) for series in values] + [0.06, 0.12, 0.24]
    fit = least_squares(residual, start)
    if not fit.success:
        raise FitError(f"code fit did not converge: {fit.message}")
    bases = tuple(math.exp(value) for value in fit.x[:len(values)])
    steps = tuple(float(value) for value in fit.x[len(values):])
    return CodeFit(bases, steps, float(np.sqrt(np.mean(residual(fit.x) ** 2))))


def code_steps_pct(steps):
    """Relative change of the scale from each code to the next."""
    scales = [code_scale(code, steps) for code in CODES]
    return [100 * (b / a - 1) for a, b in zip(scales, scales[1:])]


# Noise from basis spectra

def fit_noise(target, bases, frequency, band=(1e3, 100e6), offset=None, weight=None):
    """Non-negative weights c so that target ~ offset + sum c_k basis_k.

    target, offset and each basis are power spectral densities on the same
    frequencies. Without a weight the fit is in relative error at each point
    and the error returned is its rms. With a weight (the power that a unit
    density at each point adds to the output, so the transfer squared times
    the point's share of the band) the fit is in output power and the error
    returned is that of the total output power.
    """
    frequency = _finite(frequency, "frequency")
    target = _finite(target, "target spectrum")
    offset = np.zeros_like(target) if offset is None else _finite(offset, "offset spectrum")
    pick = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(pick) < len(bases) + 2:
        raise FitError("too few noise points in the band")
    if np.any(target[pick] <= 0):
        raise FitError("target spectrum is not positive")
    columns = np.column_stack([_finite(basis, "basis spectrum")[pick] for basis in bases])
    wanted = target[pick] - offset[pick]
    if weight is None:
        scale = 1 / target[pick]
    else:
        weight = _finite(weight, "noise weight")[pick]
        if np.any(weight < 0):
            raise FitError("noise weight is negative")
        scale = np.sqrt(weight)
    coefficients, _ = nnls(columns * scale[:, None], wanted * scale)
    fitted = columns @ coefficients
    if weight is None:
        error = float(np.sqrt(np.mean(((fitted - wanted) / target[pick]) ** 2)))
    else:
        error = float(abs(np.sum(weight * fitted) / np.sum(weight * wanted) - 1))
    return coefficients, error
