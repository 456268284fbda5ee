"""The benches' copies of netlist constants against the netlists they describe"""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402


def load_trim_bench():
    spec = importlib.util.spec_from_file_location("trim_bench_constants", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def leg_fractions():
    """Fractions of the code-0 resistance in the legs of trim_res, and the divisor that sets code 0."""
    text = (ROOT / "netlist" / "trim_res.sp").read_text()
    legs = {}
    for name in ("XR2", "XR1", "XRL"):
        match = re.search(rf"^{name} .* l=\{{\(([0-9.]+)\*\(rnom/([0-9.]+)\)", text, re.MULTILINE)
        assert match, f"{name} of trim_res is not written as fraction*(rnom/divisor)"
        legs[name] = (float(match.group(1)), float(match.group(2)))
    base = re.search(r"^XR0 .* l=\{\(\(rnom/([0-9.]+)\)", text, re.MULTILINE)
    assert base, "XR0 of trim_res is not written as rnom/divisor"
    return legs, float(base.group(1))


def test_trim_bench_code_scale_follows_trim_res():
    legs, divisor = leg_fractions()
    lsb = legs["XRL"][0]
    assert legs["XR1"][0] == pytest.approx(2 * lsb)
    assert legs["XR2"][0] == pytest.approx(4 * lsb)
    assert all(value[1] == divisor for value in legs.values())
    # trim_res is nominal at mid code 3
    assert divisor == pytest.approx(1 + 3 * lsb)
    trim_bench = load_trim_bench()
    assert trim_bench.CODE_SCALE == pytest.approx([1 + lsb * code for code in range(8)])


def test_model_bench_counts_the_pole_zero_copies():
    text = (ROOT / "netlist" / "pz_network.sp").read_text()
    stacks = re.findall(r"^X\S+ a b vgf vss reset_stack\s*$", text, re.MULTILINE)
    assert len(stacks) == model_bench.PZ_COPIES
