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


# res_high_po at w=0.7 and tt: body per um and the two heads of one unit
POLY_OHM_PER_UM = 464.2
HEADS_OHM = 519.0
LEGS = (("m2", "m1", "2"), ("m1", "m0", "1"), ("m0", "b", "0"))
UNIT = re.compile(r"^XR\d+ (\S+) (\S+) vss sky130_fd_pr__res_high_po w=0.7 l=([0-9.]+)", re.MULTILINE)
SWITCH = re.compile(r"^XN([012])[A-D]? (\S+) trim([012])b (\S+) vss sky130_fd_pr__nfet_01v8_lvt w=([0-9.]+) l=([0-9.]+)",
                    re.MULTILINE)


def leaf_files():
    files = sorted((ROOT / "netlist").glob("trim_res_*.sp"))
    assert files, "no trim_res leaf under netlist/"
    return files


def ohms(value):
    """A leaf's value from its name, such as 80k."""
    assert value.endswith("k"), f"leaf value {value} is not in kohm"
    return float(value[:-1]) * 1e3


def read_leaf(path):
    """Units of the base and of each leg, the unit length and the switch fingers of a leaf netlist."""
    text = path.read_text()
    units = UNIT.findall(text)
    lengths = {float(length) for _, _, length in units}
    assert len(lengths) == 1, f"{path.name}: the units differ in length ({sorted(lengths)})"

    # Walk the chain from a to b and count the units between the switched nodes
    following = {start: end for start, end, _ in units}
    assert len(following) == len(units), f"{path.name}: two units leave one node"
    counts, node, count = [], "a", 0
    for end in ("m2", "m1", "m0", "b"):
        while node != end:
            assert node in following, f"{path.name}: the chain breaks at {node} before {end}"
            node = following[node]
            count += 1
        counts.append(count)
        count = 0
    assert sum(counts) == len(units), f"{path.name}: units outside the chain from a to b"

    fingers = {}
    for bit, drain, gate_bit, source, width, length in SWITCH.findall(text):
        assert bit == gate_bit, f"{path.name}: switch XN{bit} is driven by trim{gate_bit}b"
        fingers.setdefault(bit, []).append(({drain, source}, float(width), float(length)))
    return counts, lengths.pop(), fingers


def script_table():
    """Base units, leg units and fingers, and the leaf table of the layout script."""
    text = (ROOT / "layout" / "trim_res.tcl").read_text()
    base = int(re.search(r"^set base_units (\d+)", text, re.MULTILINE).group(1))
    legs = re.findall(r"^\s+\{(\S+)\s+(\d+) (\d+) (\S+) (\S+)\s+(\S+)\}", text, re.MULTILINE)
    block = re.search(r"^set leaves \{\n(.*?)^\}", text, re.MULTILINE | re.DOTALL).group(1)
    leaves = {value: (float(unit), float(width), float(length))
              for value, unit, width, length in (line.split() for line in block.splitlines() if line.strip())}
    return base, [(int(units), int(fingers), start, end) for _, units, fingers, start, end, _ in legs], leaves


@pytest.mark.parametrize("path", leaf_files(), ids=lambda path: path.stem)
def test_leaf_legs_are_binary_chains_of_one_unit(path):
    counts, unit, fingers = read_leaf(path)
    print(f"{path.stem}: base {counts[0]} units, legs {counts[1:]}, unit l={unit}")
    assert counts[1:] == [4, 2, 1]

    # Fingers times units is the same for every leg, so each switch takes the same share of its leg
    for (start, end, bit), units in zip(LEGS, counts[1:]):
        assert bit in fingers, f"{path.stem}: no switch on trim{bit}b"
        assert all(ends == {start, end} for ends, _, _ in fingers[bit])
        assert len(fingers[bit]) * units == 4
    assert len({(width, length) for bit in fingers.values() for _, width, length in bit}) == 1


@pytest.mark.parametrize("path", leaf_files(), ids=lambda path: path.stem)
def test_layout_script_draws_the_leaf_netlist(path):
    base, legs, leaves = script_table()
    counts, unit, fingers = read_leaf(path)
    value = path.stem.removeprefix("trim_res_")
    assert value in leaves, f"layout/trim_res.tcl draws no {path.stem}"
    assert counts == [base] + [units for units, _, _, _ in legs]
    assert [len(fingers[bit]) for _, _, bit in LEGS] == [count for _, count, _, _ in legs]
    width, length = fingers["0"][0][1:]
    assert leaves[value] == pytest.approx((unit, width, length))
    assert set(leaves) == {leaf.stem.removeprefix("trim_res_") for leaf in leaf_files()}


def test_trim_bench_code_scale_follows_trim_res():
    trim_bench = load_trim_bench()
    step = trim_bench.CODE_SCALE[1] - 1
    assert trim_bench.CODE_SCALE == pytest.approx([1 + step * code for code in range(8)])
    assert trim_bench.MID_CODE == 3
    for path in leaf_files():
        counts, unit, _ = read_leaf(path)
        base = counts[0]

        # Code 3 is the leaf's value, which leaves each on switch's share of a unit, and so the lsb
        resistance = POLY_OHM_PER_UM * unit + HEADS_OHM
        share = (ohms(path.stem.removeprefix("trim_res_")) - (base + 3) * resistance) / 4
        lsb = (resistance - share) / (base * resistance + 7 * share)
        print(f"{path.stem}: unit {resistance:.0f} ohm, switch share {share / resistance:.3f}, lsb {100 * lsb:.3f} %")
        assert 0.05 < share / resistance < 0.3
        assert lsb == pytest.approx(step, abs=5e-4)


def test_model_bench_counts_the_pole_zero_copies():
    text = (ROOT / "netlist" / "pz_network.sp").read_text()
    stacks = re.findall(r"^X\S+ a b vgf vss reset_stack\s*$", text, re.MULTILINE)
    assert len(stacks) == model_bench.PZ_COPIES
