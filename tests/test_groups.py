"""Noise groups by nets, and the ENC working"""

import math
from pathlib import Path

import numpy as np
import pytest

from angcsa.groups import classify, noise_owners, noise_patterns
from angcsa.netlist import Netlist, NetlistError, read_deck
from angcsa.noise import group_devices
from angcsa.spice import BOLTZMANN, CHARGE
from angcsa.working import (EncWorking, Side, WorkingError, chain, ladder_noise, op_control, op_requests,
                            read_op)

CASES = Path(__file__).resolve().parent / "cases"
CORES = {"hierarchy": "noise_core.sp", "extracted": "noise_core_flat.sp"}


def bench_text(core, channel="noise_channel.sp"):
    return "\n".join([
        "* noise group test bench",
        ".include models.spice",
        f".include {core}",
        f".include {channel}",
        "Xdut in ibias trim outp outn vdd vss angcsa",
        "Cdet in vss 5p",
        "Ileak vss in 1n",
        "Rshot in shot 51.7meg",
        "Cshot shot vss 1u",
        "Vdd vdd 0 1.8",
        ".control",
        "noise v(outp,outn) Ileak dec 10 1k 1g",
        ".endc",
        ".end",
    ]) + "\n"


def flatten(text):
    return read_deck(text, CASES / "bench.sp", skip=[CASES / "models.spice"])


def channel(core_name, edit=None, target=None):
    """Flattened test channel, with one file's text edited in a copy when asked."""
    if edit is None:
        return flatten(bench_text(CORES[core_name]))
    netlist = Netlist()
    for name in (CORES[core_name], "noise_channel.sp"):
        text = (CASES / name).read_text()
        if name == target:
            text = edit(text)
        netlist.read(CASES / name, text=text)
    netlist.read(CASES / "bench.sp", skip=[CASES / "models.spice"], title=True,
                 text="\n".join(line for line in bench_text("none").splitlines() if ".include" not in line))
    return netlist.flatten()


@pytest.mark.parametrize("core", sorted(CORES))
def test_groups_hold_whatever_the_device_names(core):
    print(f"classifying the {core} core")
    roles = classify(channel(core))
    counts = {group: len(devices) for group, devices in roles.groups().items()}
    print(counts)
    assert counts == {"pair": 2, "sinks": 4, "reset": 5, "r1": 6, "shaper": 15}
    assert [device.terminals["g"] for device in roles.pair["detector"]] == ["in"]
    assert [device.terminals["g"] for device in roles.pair["dummy"]] == ["xdut.csa_ref"]
    assert {device.kind for device in roles.sinks} == {"nfet", "res"}
    assert [device.path for device in roles.shot] == ["rshot"]
    assert all(device.path.startswith(("xdut.xshaper.xr1p.", "xdut.xshaper.xr1n.")) for device in roles.r1)
    for side in ("detector", "dummy"):
        assert len(roles.reset[side]) == 2 and len(roles.feedback[side]) == 1


def test_extracted_core_names_the_kit_device_inside():
    roles = classify(channel("extracted"))
    pair = roles.pair["detector"][0]
    print(pair.path, pair.spice_name)
    assert pair.path == "xdut.xcsa.xcore.x3"
    assert pair.spice_name == "m.xdut.xcsa.xcore.x3.msky130_fd_pr__pfet_01v8"
    assert pair.owns("xdut.xcsa.xcore.x3.msky130_fd_pr__pfet_01v8")
    assert not pair.owns("xdut.xcsa.xcore.x30.msky130_fd_pr__pfet_01v8")
    requests = op_requests(roles)
    expressions = [expression for _, _, expression in requests]
    assert "@m.xdut.xcsa.xcore.x3.msky130_fd_pr__pfet_01v8[gm]" in expressions
    assert "@c.xdut.xcsa.xcore.x16.c1[capacitance]" in expressions
    assert "@cdet[capacitance]" in expressions


def test_noise_vectors_fall_in_their_groups():
    flat = channel("extracted")
    roles = classify(flat)
    vectors = ["xdut.xcsa.xcore.x3.msky130_fd_pr__pfet_01v8", "xdut.xcsa.xcore.x7.rbody",
               "xdut.xcsa.xcore.x7.rhead", "rshot", "xdut.xshaper.xr1p.xr0.rbody", "xdut.xm1.msky130_fd_pr__nfet_01v8"]
    owners = noise_owners(flat, vectors)
    assert owners["xdut.xcsa.xcore.x7.rhead"].path == "xdut.xcsa.xcore.x7"
    members = group_devices(vectors, noise_patterns(roles.groups()))
    print(members)
    assert members["pair"] == [vectors[0]]
    assert members["sinks"] == vectors[1:3]
    assert members["reset"] == ["rshot"]
    assert members["r1"] == ["xdut.xshaper.xr1p.xr0.rbody"]
    assert members["rest"] == ["xdut.xm1.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(NetlistError):
        noise_owners(flat, ["xdut.xcsa.xcore.x99.msky130_fd_pr__nfet_01v8"])


def test_device_in_two_groups_fails():
    # Put the detector's reset stack through a folding node, so that one sink is also a reset segment
    def edit(text):
        text = text.replace("X5 a_10_20# xa_nb a_12_2#", "X5 a_10_20# vgf a_12_2#")
        return text.replace("a_70_1#", "a_10_20#")
    with pytest.raises(NetlistError, match="groups"):
        classify(channel("extracted", edit, "noise_core_flat.sp"))


@pytest.mark.parametrize("case", ["no_sinks", "no_r1", "no_dummy_pair", "no_stack"])
def test_missing_group_fails(case):
    print(f"missing: {case}")
    edits = {
        "no_sinks": ("noise_core.sp", lambda text: text.replace("XRS1 sn vss vss", "XRS1 sn vdd vss")
                     .replace("XRS2 sp vss vss", "XRS2 sp vdd vss")),
        "no_r1": ("noise_channel.sp", lambda text: text.replace("XPZP inp s1n", "XPZP inp s1x")
                  .replace("XPZN inn s1p", "XPZN inn s1y")),
        "no_dummy_pair": ("noise_core.sp", lambda text: text.replace("XP2 dp inn", "XP2 dp inp")),
        "no_stack": ("noise_core.sp", lambda text: text.replace("XR in out vgf vss stack", "XR in out vss vss stack")),
    }
    target, edit = edits[case]
    with pytest.raises(NetlistError):
        classify(channel("hierarchy", edit, target))


@pytest.mark.parametrize("case", ["short_instance", "no_ends", "unknown_cell", "port_count", "two_definitions",
                                  "stray_ends", "unknown_card", "missing_include"])
def test_unreadable_netlist_fails(case):
    print(f"unreadable: {case}")
    core = (CASES / "noise_core.sp").read_text()
    edits = {
        "short_instance": lambda text: text.replace("XCD cmref vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85", "XCD"),
        "no_ends": lambda text: text.rstrip().rsplit(".ends", 1)[0],
        "unknown_cell": lambda text: text.replace("XM1 ibias ibias vss vss sky130_fd_pr__nfet_01v8",
                                                  "XM1 ibias ibias vss vss nokit_nfet"),
        "port_count": lambda text: text.replace("Xcore in cmref outp outn vgf ib vdd vss csa_core",
                                                "Xcore in cmref outp outn vgf vdd vss csa_core"),
        "two_definitions": lambda text: text + "\n" + core.split(".subckt stack")[0].replace("w=32", "w=33"),
        "stray_ends": lambda text: text + "\n.ends\n",
        "unknown_card": lambda text: text + "\n.lib models.spice tt\n",
        "missing_include": lambda text: text + "\n.include nowhere.sp\n",
    }
    with pytest.raises(NetlistError):
        channel("hierarchy", edits[case], "noise_channel.sp")


def test_continuations_and_comments_are_read():
    text = "\n".join(["* title", "* comment", "Xa in out", "+ vss sky130_fd_pr__res_high_po w=1", "+ l=2 $ note",
                      "Cb out vss 1p ; note", ".end"])
    flat = read_deck(text, CASES / "inline.sp")
    assert flat.devices[0].terminals == {"a": "in", "b": "out", "body": "vss"}
    assert flat.devices[0].params == {"w": "1", "l": "2"}
    assert flat.devices[1].terminals == {"a": "out", "b": "vss"}


def test_op_values_are_read_and_checked():
    requests = [("xdut.x1", "gm", "@m.xdut.x1.msky130_fd_pr__nfet_01v8[gm]"), ("cdet", "capacitance", "@cdet[capacitance]")]
    control = op_control(requests)
    assert control[0] == "let opv0 = @m.xdut.x1.msky130_fd_pr__nfet_01v8[gm]"
    log = "oppoint xdut.x1 gm 6.87E-03\noppoint cdet capacitance 5E-12\n"
    assert read_op(log, requests) == {("xdut.x1", "gm"): 6.87e-3, ("cdet", "capacitance"): 5e-12}
    with pytest.raises(WorkingError):
        read_op(log.splitlines()[0], requests)
    with pytest.raises(WorkingError):
        read_op(log.replace("5E-12", "$&opv1"), requests)


def uniform_stack(count, resistance, capacitance):
    """A series chain of equal segments with half of each one's capacitance at each end."""
    from types import SimpleNamespace
    nets = ["in"] + [f"n{index}" for index in range(1, count)] + ["out"]
    ordered, values, density = [], {}, {}
    for index in range(count):
        device = SimpleNamespace(path=f"m{index}", terminals={"d": nets[index], "s": nets[index + 1]},
                                 channel={nets[index], nets[index + 1]})
        conductance = count / resistance
        values.update({(device.path, "gds"): conductance, (device.path, "cgd"): -capacitance / count / 2,
                       (device.path, "cgs"): -capacitance / count / 2})
        values.update({(device.path, name): 0.0 for name in ("cgdo", "cgso", "capbd", "capbs")})
        density[device.path] = 4 * BOLTZMANN * 300 * conductance
        ordered.append(device)
    return chain(ordered, "in", "out"), values, density


def test_stack_noise_is_4kt_over_r_at_dc_and_rises_as_a_line():
    resistance, capacitance = 8e6, 0.3e-12
    ordered, values, density = uniform_stack(8, resistance, capacitance)
    frequency = np.array([10.0, 3e6])
    noise = ladder_noise(ordered, values, density, frequency) / (4 * BOLTZMANN * 300 / resistance)
    # Distributed line: Re(Y) R is sqrt(w R C / 2) well above the line's corner
    expected = math.sqrt(2 * math.pi * 3e6 * resistance * capacitance * 7 / 8 / 2)
    print(f"stack noise over 4kT/R: {noise[0]:.4f} at DC, {noise[1]:.3f} at 3 MHz against {expected:.3f}")
    assert noise[0] == pytest.approx(1.0, rel=1e-6)
    assert noise[1] == pytest.approx(expected, rel=0.1)


def side(gate_to_tail=1.7e-12, ground=5.1e-12, resistance=8e6, gm=7e-3):
    return Side(gm=gm, gds=1e-3, gmbs=1.7e-3, drain_current=450e-6, gate_to_tail=gate_to_tail,
                gate_to_ground=0.1e-12, reset_resistance=resistance, feedback=0.1e-12, load=ground - 0.1e-12,
                strip=5e-12)


def test_formula_matches_the_specification_units():
    kt = BOLTZMANN * 300.15
    series = {"detector": 1.5e-9 ** 2, "dummy": 1.5e-9 ** 2}
    reset = {"detector": 4 * kt / 8e6, "dummy": 4 * kt / 8e6}
    working = EncWorking(side(), side(), series, reset, dict(reset), 1e-9, 27.0, 100e-9)
    en = 1.5 * math.sqrt(2)
    ctot = 5.1 + 0.1 + 1.7
    in_ = math.sqrt(2 * CHARGE * 1e-9 + 2 * 4 * kt / 8e6) * 1e12
    print(f"formula {working.enc:.1f} e, series {working.series_enc:.1f}, parallel {working.parallel_enc:.1f}")
    assert working.through_pair == pytest.approx(1.7e-12, rel=1e-9)
    assert working.total_capacitance == pytest.approx(ctot * 1e-12, rel=1e-9)
    assert working.series_enc == pytest.approx(174 * en * ctot / 10, rel=1e-6)
    assert working.parallel_enc == pytest.approx(166 * in_ * 10, rel=1e-6)
    assert working.enc == pytest.approx(math.hypot(174 * en * ctot / 10, 166 * in_ * 10), rel=1e-6)
    assert working.reset_excess == pytest.approx(1.0) and working.reset_line == pytest.approx(1.0)


def test_heavier_dummy_side_shrinks_the_pair_capacitance_seen():
    kt = BOLTZMANN * 300.15
    series = {"detector": 1e-18, "dummy": 1e-18}
    reset = {"detector": 4 * kt / 8e6, "dummy": 4 * kt / 8e6}
    light = EncWorking(side(), side(ground=3e-12), series, reset, dict(reset), 1e-9, 27.0, 100e-9)
    heavy = EncWorking(side(), side(ground=8e-12), series, reset, dict(reset), 1e-9, 27.0, 100e-9)
    print(f"pair seen through a 3 pF dummy {light.through_pair * 1e12:.3f} pF, through 8 pF "
          f"{heavy.through_pair * 1e12:.3f} pF")
    assert light.through_pair > 1.7e-12 > heavy.through_pair
