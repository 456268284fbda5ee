"""Model parameter fits"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from angcsa.model import (FitError, StackFit, code_scale, code_steps_pct, csa_response, fit_code_steps,  # noqa: E402
                          fit_csa, fit_floor, fit_level_scale, fit_noise, fit_poles, fit_stack, fit_swing,
                          floor_error, soft_limit, stack_conductance, stack_current, thermal_voltage)
from angcsa.spice import read_raw, find_plot  # noqa: E402
import model as model_bench  # noqa: E402

UT = thermal_voltage(27)
FREQUENCY = np.logspace(3, 8.5, 111)
OSDI = ROOT / "build" / "model" / "angcsa.osdi"


# Mf stack

def test_stack_current_flows_from_the_higher_end():
    forward = stack_current(0.7, 0.6, 1e-9, 0.7, UT)
    assert forward > 0
    assert stack_current(0.6, 0.7, 1e-9, 0.7, UT) == pytest.approx(-forward)
    assert stack_current(0.65, 0.65, 1e-9, 0.7, UT) == 0


def test_stack_fit_recovers_its_parameters():
    drain = np.linspace(0.5, 1.0, 40)
    source = np.linspace(0.7, 0.3, 40)
    current = stack_current(drain, source, 1.5e-9, 0.74, UT)
    fit = fit_stack(current, drain, source, UT)
    assert fit.specific == pytest.approx(1.5e-9, rel=1e-3)
    assert fit.pinch == pytest.approx(0.74, abs=1e-4)
    assert fit.rms_error < 1e-6


def test_stack_fit_tells_a_current_twice_as_large():
    drain = np.linspace(0.5, 1.0, 40)
    source = np.linspace(0.7, 0.3, 40)
    single = fit_stack(stack_current(drain, source, 1.5e-9, 0.74, UT), drain, source, UT)
    double = fit_stack(2 * stack_current(drain, source, 1.5e-9, 0.74, UT), drain, source, UT)
    g_single = stack_conductance(single, 0.62, 0.61, UT)
    g_double = stack_conductance(double, 0.62, 0.61, UT)
    assert g_double / g_single == pytest.approx(2, rel=1e-3)


def test_stack_conductance_is_the_slope_across_the_stack():
    fit = fit_stack(*_stack_points(), UT)
    step = 1e-3
    slope = (stack_current(0.62 + step, 0.61 - step, fit.specific, fit.pinch, UT)
             - stack_current(0.62 - step, 0.61 + step, fit.specific, fit.pinch, UT)) / (4 * step)
    assert stack_conductance(fit, 0.62, 0.61, UT) == pytest.approx(slope, rel=1e-3)


def _stack_points():
    drain = np.linspace(0.5, 1.0, 30)
    source = np.linspace(0.7, 0.3, 30)
    return stack_current(drain, source, 1e-9, 0.7, UT), drain, source


def test_stack_fit_refuses_garbled_points():
    current, drain, source = _stack_points()
    current[3] = np.nan
    with pytest.raises(FitError):
        fit_stack(current, drain, source, UT)
    with pytest.raises(FitError):
        fit_stack(current[:3], drain[:3], source[:3], UT)


# Stage poles

def test_pole_fit_recovers_gain_sign_and_poles():
    s = 2j * np.pi * FREQUENCY
    ratio = -4.3 / ((1 + s * 40e-9) * (1 + s * 5e-9))
    gain, _, poles, error = fit_poles(FREQUENCY, ratio, poles=2, band=(1e4, 1e8))
    assert gain == pytest.approx(-4.3, rel=1e-4)
    assert sorted(poles) == pytest.approx([5e-9, 40e-9], rel=1e-3)
    assert error < 1e-6


def test_pole_fit_with_a_fixed_zero():
    s = 2j * np.pi * FREQUENCY
    ratio = 0.12 * (1 + s * 0.7e-6) / ((1 + s * 38e-9) * (1 + s * 4.5e-9))
    gain, _, poles, _ = fit_poles(FREQUENCY, ratio, poles=2, band=(1e6, 2e7), fixed_zeros=(0.7e-6,))
    assert gain == pytest.approx(0.12, rel=1e-3)
    assert max(poles) == pytest.approx(38e-9, rel=1e-3)


def test_pole_fit_refuses_a_short_band():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(FitError):
        fit_poles(FREQUENCY, 1 / (1 + s * 1e-8), poles=1, band=(1e3, 1.2e3))


# Code steps

def test_code_fit_recovers_the_bit_steps():
    steps = (0.055, 0.11, 0.23)
    series = [{code: base * code_scale(code, steps) for code in range(8)} for base in (25e-9, 30e-9, 8.5e3)]
    fit = fit_code_steps(series)
    assert fit.steps == pytest.approx(steps, rel=1e-4)
    assert fit.base == pytest.approx((25e-9, 30e-9, 8.5e3), rel=1e-4)


def test_code_steps_show_a_shorter_code():
    rising = code_steps_pct((0.06, 0.12, 0.24))
    assert min(rising) > 4 and max(rising) < 6.1
    falling = code_steps_pct((0.06, 0.12, 0.12))
    assert falling[3] < 0
    assert min(falling) == pytest.approx(100 * (1.12 / 1.18 - 1), rel=1e-6)


def test_code_fit_needs_every_code():
    with pytest.raises(FitError):
        fit_code_steps([{code: 1e-9 * (1 + code) for code in range(7)}])


# CSA

def test_csa_fit_recovers_the_model_it_fits():
    truth = dict(cf=95e-15, cin=1.2e-12, cdum=4.5e-12, wu=4.5e9)
    gf = 1 / 7.8e6
    runs = {strip: csa_response(FREQUENCY, strip, gf=gf, **truth) for strip in (2e-12, 5e-12, 10e-12)}
    fit = fit_csa(FREQUENCY, runs, gf)
    assert fit.cf == pytest.approx(truth["cf"], rel=1e-3)
    assert fit.cin == pytest.approx(truth["cin"], rel=1e-2)
    assert fit.cdum == pytest.approx(truth["cdum"], rel=1e-2)
    assert fit.wu == pytest.approx(truth["wu"], rel=1e-3)


def test_csa_response_gain_falls_with_the_strip():
    gf = 1 / 7.8e6
    small = csa_response([2e6], 2e-12, 95e-15, 1e-12, 4.5e-12, 4.5e9, gf)
    large = csa_response([2e6], 10e-12, 95e-15, 1e-12, 4.5e-12, 4.5e9, gf)
    assert abs(small["p"][0] - small["n"][0]) > 1.5 * abs(large["p"][0] - large["n"][0])
    assert np.real(small["p"][0] * 1j) > 0


# Swing

def test_swing_fit_recovers_limit_and_knee():
    charge = np.array([10, 40, 70, 100, 130, 160]) * 1e-15
    base, gain, limit, knee = 0.008, 1 / 91e-15, 1.33, 0.1
    step = soft_limit(base + gain * charge, limit, knee) - soft_limit(base, limit, knee)
    fit = fit_swing(charge, step, base)
    assert fit.limit == pytest.approx(limit, rel=1e-3)
    assert fit.knee == pytest.approx(knee, rel=1e-2)
    assert 80e-15 < fit.compression_charge < 130e-15


def test_swing_fit_needs_a_clipped_hit():
    charge = np.array([10, 40, 70, 100]) * 1e-15
    with pytest.raises(FitError):
        fit_swing(charge, charge / 91e-15, 0.008)


# Floor

def _floor_points(floor=0.396, knee=0.017, error=440e-6):
    level = np.concatenate([np.linspace(0.52, 0.50, 11), np.linspace(0.47, 0.46, 11), np.linspace(0.43, 0.42, 11),
                            np.linspace(0.40, 0.395, 11), np.linspace(0.385, 0.38, 11), np.linspace(0.37, 0.365, 11)])
    return level, floor_error(level, floor, knee, error)


def test_floor_error_rises_to_its_full_value_below_the_floor():
    assert floor_error(0.60, 0.40, 0.01, 1e-3) < 1e-11
    assert floor_error(0.40, 0.40, 0.01, 1e-3) == pytest.approx(0.5e-3)
    assert floor_error(0.20, 0.40, 0.01, 1e-3) == pytest.approx(1e-3)


def test_floor_fit_recovers_floor_knee_and_error():
    level, excess = _floor_points()
    fit = fit_floor(level, excess)
    assert fit.floor == pytest.approx(0.396, abs=1e-4)
    assert fit.knee == pytest.approx(0.017, rel=1e-3)
    assert fit.error == pytest.approx(440e-6, rel=1e-3)
    assert fit.rms_error < 1e-6


def test_floor_fit_holds_with_noise_on_the_error():
    level, excess = _floor_points()
    noise = np.random.default_rng(7).normal(0, 10e-6, excess.shape)
    fit = fit_floor(level, excess + noise)
    assert fit.floor == pytest.approx(0.396, abs=3e-3)
    assert fit.error == pytest.approx(440e-6, rel=0.05)


def test_floor_fit_refuses_an_error_that_never_rises():
    level, _ = _floor_points()
    with pytest.raises(FitError):
        fit_floor(level, -1e-5 * np.ones_like(level))
    with pytest.raises(FitError):
        fit_floor(level[:4], level[:4])


def test_level_scale_is_the_ratio_of_the_steps():
    transistor = -np.linspace(0.04, 0.13, 20)
    scale, error = fit_level_scale(0.81 * transistor, transistor)
    assert scale == pytest.approx(0.81, rel=1e-9)
    assert error < 1e-12
    with pytest.raises(FitError):
        fit_level_scale(transistor[:1], transistor[:1])


# Noise

def test_noise_fit_recovers_known_weights_in_both_modes():
    white = np.ones_like(FREQUENCY)
    flicker = 1 / FREQUENCY
    target = 4e-18 * white + 2e-14 * flicker
    weights, error = fit_noise(target, [white, flicker], FREQUENCY)
    assert weights == pytest.approx([4e-18, 2e-14], rel=1e-6)
    weighted, error = fit_noise(target, [white, flicker], FREQUENCY, weight=FREQUENCY)
    assert weighted == pytest.approx([4e-18, 2e-14], rel=1e-6)
    assert error < 1e-9


def test_noise_fit_keeps_the_offset_out():
    white = np.ones_like(FREQUENCY)
    weights, _ = fit_noise(3e-18 * white, [white], FREQUENCY, offset=1e-18 * white)
    assert weights[0] == pytest.approx(2e-18, rel=1e-6)


def test_noise_fit_refuses_a_garbled_spectrum():
    white = np.ones_like(FREQUENCY)
    target = white.copy()
    target[5] = -1
    with pytest.raises(FitError):
        fit_noise(target, [white], FREQUENCY)


# Bench helpers

def test_operating_point_is_read_and_a_missing_node_fails(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: t\nDate: d\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\n"
                   "No. Points: 1\nVariables:\n\t0\tv(in)\tvoltage\n\t1\tv(x)\tvoltage\nValues:\n"
                   " 0\t6.2e-01\n\t5.5e-01\n")
    assert model_bench.read_op(raw, ("v(x)", "v(in)")) == [0.55, 0.62]
    with pytest.raises(model_bench.RawFileError):
        model_bench.read_op(raw, ("v(in)", "v(y)"))
    raw.write_text(raw.read_text()[:-8])
    with pytest.raises(model_bench.RawFileError):
        model_bench.read_op(raw, ("v(in)",))


# The compiled model against the fit's own equations

def test_compiled_csa_matches_the_fit_equations(tmp_path):
    assert OSDI.is_file(), "build the model first (make model)"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    values = dict(cf=95e-15, cin=1.2e-12, cdum=4.5e-12, wu=4.5e9)
    deck = tmp_path / "csa.sp"
    deck.write_text("\n".join([
        "compiled CSA against csa_response",
        ".model csa angcsa_csa cf=95f cin=1.2p cdum=4.5p wu=4.5e9 vcm_o=0.618 vd_max=1.3 vd_knee=0.1 "
        "mf_is=1.5e-9 mf_vp=0.74 en_white=0 en_flicker=0 in_white=0",
        "Ncsa in cmref csap csan 0 csa",
        "Cdet in 0 5p",
        "Ileak 0 in dc 1n ac 1",
        ".control",
        f"pre_osdi {OSDI}",
        "set filetype=ascii",
        "op",
        "write op.raw v(in) v(csan)",
        "ac dec 10 1meg 30meg",
        "write csa.raw v(in) v(csap) v(csan)",
        ".endc",
        ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    levels = model_bench.read_op(tmp_path / "op.raw", ("v(in)", "v(csan)"))
    plot = find_plot(read_raw(tmp_path / "csa.raw"), "AC Analysis")
    frequency = np.real(plot["frequency"])
    gf = stack_conductance(_fit(1.5e-9, 0.74), levels[0], levels[1], UT)
    expected = csa_response(frequency, 5e-12, gf=gf, **values)
    measured = plot["v(csap)"] - plot["v(csan)"]
    assert np.max(np.abs(measured / (expected["p"] - expected["n"]) - 1)) < 5e-3


def _fit(specific, pinch):
    return StackFit(specific, pinch, 0.0)



def test_compiled_csa_keeps_the_floor_error_at_dc(tmp_path):
    assert OSDI.is_file(), "build the model first (make model)"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    common = ("cf=95f cin=1.2p cdum=4.5p wu=4.5e9 vcm_o=0.618 vd_max=1.3 vd_knee=0.1 "
              "mf_is=1.5e-9 mf_vp=0.74 en_white=0 en_flicker=0 in_white=0 vn_knee=0.015 vn_error=0.4m")
    deck = tmp_path / "floor.sp"
    lines = ["compiled CSA floor at DC"]
    for name, floor in (("a", 0.9), ("b", 0.58)):
        lines += [f".model csa_{name} angcsa_csa {common} vn_floor={floor}",
                  f"N{name} in_{name} ref_{name} p_{name} n_{name} 0 csa_{name}",
                  f"Cdet_{name} in_{name} 0 5p",
                  f"Ileak_{name} 0 in_{name} dc 10n"]
    lines += [".control", f"pre_osdi {OSDI}", "set filetype=ascii", "op",
              "write op.raw v(in_a) v(ref_a) v(n_a) v(in_b) v(ref_b) v(n_b)", ".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = model_bench.read_op(tmp_path / "op.raw", ("v(in_a)", "v(ref_a)", "v(n_a)", "v(in_b)", "v(ref_b)", "v(n_b)"))

    # Far below its floor csan leaves the whole error, near it the share that the knee gives
    assert values[0] - values[1] == pytest.approx(0.4e-3, rel=1e-3)
    expected = floor_error(values[5], 0.58, 0.015, 0.4e-3)
    assert 0.05e-3 < expected < 0.35e-3
    assert values[3] - values[4] == pytest.approx(expected, rel=1e-2)
