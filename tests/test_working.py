"""ENC working from the operating point"""

import math

import numpy as np
import pytest

from angcsa.netlist import Device
from angcsa.spice import BOLTZMANN, CHARGE
from angcsa.working import (EncWorking, Side, WorkingError, chain, channel_capacitance, gate_to_terminal,
                            ladder_noise, op_control, read_op, replica_entries)

KT = BOLTZMANN * 300.15


def test_op_values_are_read_and_checked():
    requests = [("xdut.x1", "gm", "@m.xdut.x1.msky130_fd_pr__nfet_01v8[gm]"), ("cdet", "capacitance", "@cdet[capacitance]")]
    control = op_control(requests)
    assert control[:2] == ["setplot new", "let opv0 = @m.xdut.x1.msky130_fd_pr__nfet_01v8[gm]"]
    log = "oppoint xdut.x1 gm 6.87E-03\noppoint cdet capacitance 5E-12\n"
    assert read_op(log, requests) == {("xdut.x1", "gm"): 6.87e-3, ("cdet", "capacitance"): 5e-12}
    with pytest.raises(WorkingError):
        read_op(log.splitlines()[0], requests)
    with pytest.raises(WorkingError):
        read_op(log.replace("5E-12", "$&opv1"), requests)
    with pytest.raises(WorkingError):
        read_op(log.replace("5E-12", "nan"), requests)


def mos(path, drain, gate, source, body="vss", kind="nfet", **params):
    return Device(path, kind, f"sky130_fd_pr__{kind}_01v8", {"d": drain, "g": gate, "s": source, "b": body},
                  {"w": "0.42", "l": "12", **params}, f"msky130_fd_pr__{kind}_01v8")


def stack(count, resistance, capacitance, fingers=1):
    """A series chain of equal segments, each of parallel fingers, half its capacitance at each end."""
    nets = ["in"] + [f"n{index}" for index in range(1, count)] + ["out"]
    devices, values, density = [], {}, {}
    for index in range(count):
        for finger in range(fingers):
            # Swap every other finger, as an extraction may
            ends = (nets[index], nets[index + 1]) if finger % 2 == 0 else (nets[index + 1], nets[index])
            device = mos(f"m{index}_{finger}", ends[0], "vgf", ends[1])
            conductance = count / resistance / fingers
            share = capacitance / count / fingers / 2
            values.update({(device.path, "gds"): conductance, (device.path, "vds"): 0.0,
                           (device.path, "cgd"): -share, (device.path, "cgs"): -share})
            values.update({(device.path, name): 0.0 for name in ("cgdo", "cgso", "capbd", "capbs")})
            density[device.path] = 4 * KT * conductance
            devices.append(device)
    return chain(devices, "in", "out"), values, density


def test_stack_noise_is_4kt_over_r_at_dc_and_rises_as_a_line():
    resistance, capacitance = 8e6, 0.3e-12
    ordered, values, density = stack(8, resistance, capacitance)
    frequency = np.array([10.0, 3e6])
    noise = ladder_noise(ordered, values, density, frequency) / (4 * KT / resistance)

    # Distributed line: Re(Y) R is sqrt(w R C / 2) well above the line's corner
    expected = math.sqrt(2 * math.pi * 3e6 * resistance * capacitance * 7 / 8 / 2)
    print(f"stack noise over 4kT/R: {noise[0]:.4f} at DC, {noise[1]:.3f} at 3 MHz against {expected:.3f}")
    assert noise[0] == pytest.approx(1.0, rel=1e-6)
    assert noise[1] == pytest.approx(expected, rel=0.1)


def test_stack_of_split_fingers_makes_the_same_noise():
    frequency = np.logspace(3, 8, 6)
    whole = ladder_noise(*stack(8, 8e6, 0.3e-12), frequency)
    split = ladder_noise(*stack(8, 8e6, 0.3e-12, fingers=3), frequency)
    print(f"split over whole: {split / whole}")
    assert split == pytest.approx(whole, rel=1e-9)


def test_broken_or_branched_stack_fails():
    devices = [mos("m0", "in", "vgf", "n1"), mos("m1", "n1", "vgf", "out")]
    with pytest.raises(WorkingError):
        chain(devices[:1], "in", "out")
    with pytest.raises(WorkingError):
        chain(devices + [mos("m2", "n1", "vgf", "n9")], "in", "out")
    with pytest.raises(WorkingError):
        chain(devices + [mos("m3", "n7", "vgf", "n8")], "in", "out")


# One pfet_01v8 of the pair (w = 10.32, l = 0.15, nf = 2, source 1.2 V, gate 0.55 V,
# drain 1.05 V, tt) read by ngspice in both orientations
NORMAL = {"vds": 0.1499538, "cgs": -3.44118e-15, "cgd": 2.448084e-16, "cgso": 7.637428e-16,
          "cgdo": 7.634570e-16, "capbs": 5.829675e-15, "capbd": 3.345251e-15}
SWAPPED = {"vds": -0.149954, "cgs": -3.44118e-15, "cgd": 2.448084e-16, "cgso": 7.634570e-16,
           "cgdo": 7.637428e-16, "capbs": 3.345251e-15, "capbd": 5.829675e-15}


def test_swapped_device_gives_the_same_capacitances():
    normal = mos("x1", "dn", "in", "tail", "tail", "pfet")
    swapped = mos("x2", "tail", "in", "dn", "tail", "pfet")
    values = {("x1", name): value for name, value in NORMAL.items()}
    values.update({("x2", name): value for name, value in SWAPPED.items()})

    def value(device, name):
        return values[(device.path, name)]

    at_tail = gate_to_terminal(normal, value, "s"), gate_to_terminal(swapped, value, "d")
    at_drain = gate_to_terminal(normal, value, "d"), gate_to_terminal(swapped, value, "s")
    print(f"gate to tail {at_tail}, gate to drain {at_drain}")
    assert at_tail[0] == pytest.approx(4.205e-15, rel=1e-3)
    assert at_tail[1] == pytest.approx(at_tail[0], rel=1e-3)
    assert at_drain[1] == pytest.approx(at_drain[0], rel=1e-3)
    assert channel_capacitance(swapped, value, "tail") == pytest.approx(
        channel_capacitance(normal, value, "tail"), rel=1e-3)


def side(gate_to_tail=1.7e-12, ground=5.1e-12, resistance=8e6, gm=7e-3, feedback=0.1e-12):
    return Side(gm=gm, gds=1e-3, gmbs=1.7e-3, drain_current=450e-6, gate_to_tail=gate_to_tail,
                gate_to_ground=0.1e-12, reset_resistance=resistance, feedback=feedback, load=ground - 0.1e-12,
                strip=5e-12)


def solved_charge(detector, dummy, coupling):
    """Input charge equal to a 1 V noise at each gate, from the node equations solved apart.

    Unknowns are the two inputs, the output swing (outn = -vo, outp = +vo) and the tail.
    The loop holds the internal gate voltages equal, and the tail takes their mean.
    """
    a, b = detector, dummy

    def output_for(charge, noise_a, noise_b):
        matrix = np.array([
            [1, -1, 0, 0],
            [-0.5, -0.5, 0, 1],
            [a.ground + a.feedback + coupling + a.gate_to_tail, -coupling, a.feedback, -a.gate_to_tail],
            [-coupling, b.ground + b.feedback + coupling + b.gate_to_tail, -b.feedback, -b.gate_to_tail]])
        right = np.array([-(noise_a - noise_b), (noise_a + noise_b) / 2, charge, 0])
        return np.linalg.solve(matrix, right)[2]

    gain = output_for(1.0, 0, 0)
    return {"detector": abs(output_for(0, 1.0, 0) / gain), "dummy": abs(output_for(0, 0, 1.0) / gain)}


@pytest.mark.parametrize("dummy_ground", [3e-12, 5.1e-12, 8e-12])
def test_device_capacitance_matches_the_node_solution(dummy_ground):
    detector = side(gate_to_tail=1.7e-12, ground=5.3e-12, feedback=0.115e-12)
    dummy = side(gate_to_tail=1.6e-12, ground=dummy_ground, feedback=0.1e-12)
    series = {"detector": 1e-18, "dummy": 1e-18}
    reset = {"detector": 1e-27, "dummy": 1e-27}
    working = EncWorking(detector, dummy, series, reset, dict(reset), 1e-9, 27.0, 100e-9, coupling=0.15e-12)
    expected = solved_charge(detector, dummy, 0.15e-12)
    print(f"dummy {dummy_ground * 1e12:.1f} pF: closed form {working.device_capacitance}, solved {expected}")
    for device in ("detector", "dummy"):
        assert working.device_capacitance[device] == pytest.approx(expected[device], rel=1e-9)


def test_symmetric_sides_take_the_textbook_total():
    working = EncWorking(side(), side(), {"detector": 1e-18, "dummy": 1e-18}, {"detector": 0, "dummy": 0},
                         {"detector": 1, "dummy": 1}, 1e-9, 27.0, 100e-9, coupling=0.2e-12)
    # Cdet + Cgate + Cf, and twice the capacitance between the inputs
    assert working.total_capacitance == pytest.approx((5.1 + 0.1 + 1.7 + 0.4) * 1e-12, rel=1e-9)


def test_formula_matches_the_specification_units():
    series = {"detector": 1.5e-9 ** 2, "dummy": 1.5e-9 ** 2}
    reset = {"detector": 4 * KT / 8e6, "dummy": 4 * KT / 8e6}
    working = EncWorking(side(), side(), series, reset, dict(reset), 1e-9, 27.0, 100e-9)
    en = 1.5 * math.sqrt(2)
    ctot = 5.1 + 0.1 + 1.7
    in_ = math.sqrt(2 * CHARGE * 1e-9 + 2 * 4 * KT / 8e6) * 1e12
    print(f"formula {working.enc:.1f} e, series {working.series_enc:.1f}, parallel {working.parallel_enc:.1f}")
    assert working.total_capacitance == pytest.approx(ctot * 1e-12, rel=1e-9)
    assert working.series_enc == pytest.approx(174 * en * ctot / 10, rel=1e-6)
    assert working.parallel_enc == pytest.approx(166 * in_ * 10, rel=1e-6)
    assert working.enc == pytest.approx(math.hypot(174 * en * ctot / 10, 166 * in_ * 10), rel=1e-6)
    assert working.reset_excess == pytest.approx(1.0) and working.reset_line == pytest.approx(1.0)


def test_heavier_dummy_side_lowers_only_the_dummy_device_share():
    series = {"detector": 1e-18, "dummy": 1e-18}
    reset = {"detector": 4 * KT / 8e6, "dummy": 4 * KT / 8e6}
    light = EncWorking(side(), side(ground=3e-12), series, reset, dict(reset), 1e-9, 27.0, 100e-9)
    heavy = EncWorking(side(), side(ground=8e-12), series, reset, dict(reset), 1e-9, 27.0, 100e-9)
    print(f"through a 3 pF dummy {light.device_capacitance}, through 8 pF {heavy.device_capacitance}")
    assert light.device_capacitance["detector"] == pytest.approx(heavy.device_capacitance["detector"])
    assert light.device_capacitance["dummy"] > 6.9e-12 > heavy.device_capacitance["dummy"]
    assert light.dummy_weight > 1 > heavy.dummy_weight


def test_equal_fingers_share_one_replica():
    fingers = [mos(f"p{index}", "dn", "in", "tail", "tail", "pfet") for index in range(6)]
    fingers += [mos(f"q{index}", "tail", "in", "dn", "tail", "pfet") for index in range(6)]
    odd = mos("edge", "dn", "in", "tail", "tail", "pfet", ad="0.3")
    roles = type("Roles", (), {"pair": {"detector": fingers + [odd], "dummy": []},
                               "reset": {"detector": [], "dummy": []}})()
    values = {}
    for device in fingers + [odd]:
        forward = device.terminals["s"] == "tail"
        values.update({(device.path, "vgs"): 0.65 if forward else 0.5,
                       (device.path, "vds"): 0.15 if forward else -0.15,
                       (device.path, "vbs"): 0.0 if forward else -0.15})
    entries = replica_entries(roles, values)
    print([(name, len(devices)) for name, devices, _ in entries])
    assert sorted(len(devices) for _, devices, _ in entries) == [1, 6, 6]
