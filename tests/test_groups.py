"""Noise groups by nets"""

from pathlib import Path

import pytest

from angcsa.groups import classify, noise_owners, noise_patterns
from angcsa.netlist import Netlist, NetlistError, read_deck
from angcsa.noise import group_devices
from angcsa.working import op_requests, side_values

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
    assert len(roles.coupling) == (1 if core == "extracted" else 0)


def test_extracted_core_names_the_kit_device_inside():
    roles = classify(channel("extracted"))
    pair = roles.pair["detector"][0]
    print(pair.path, pair.spice_name)
    assert pair.path == "xdut.xcsa.xcore.x3"
    assert pair.spice_name == "m.xdut.xcsa.xcore.x3.msky130_fd_pr__pfet_01v8"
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


@pytest.mark.parametrize("case", ["no_sinks", "no_r1", "no_dummy_pair", "no_stack", "resistor_across_inputs"])
def test_missing_group_fails(case):
    print(f"missing: {case}")
    edits = {
        "no_sinks": ("noise_core.sp", lambda text: text.replace("XRS1 sn vss vss", "XRS1 sn vdd vss")
                     .replace("XRS2 sp vss vss", "XRS2 sp vdd vss")),
        "no_r1": ("noise_channel.sp", lambda text: text.replace("XPZP inp s1n", "XPZP inp s1x")
                  .replace("XPZN inn s1p", "XPZN inn s1y")),
        "no_dummy_pair": ("noise_core.sp", lambda text: text.replace("XP2 dp inn", "XP2 dp inp")),
        "no_stack": ("noise_core.sp", lambda text: text.replace("XR in out vgf vss stack", "XR in out vss vss stack")),
        "resistor_across_inputs": ("noise_core_flat.sp", lambda text: text.replace("C2 cmref in 0.15f",
                                                                                   "R2 cmref in 1g")),
    }
    target, edit = edits[case]
    core = "extracted" if target == CORES["extracted"] else "hierarchy"
    with pytest.raises(NetlistError):
        classify(channel(core, edit, target))


@pytest.mark.parametrize("case", ["short_instance", "no_ends", "unknown_cell", "port_count",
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
        "stray_ends": lambda text: text + "\n.ends\n",
        "unknown_card": lambda text: text + "\n.lib models.spice tt\n",
        "missing_include": lambda text: text + "\n.include nowhere.sp\n",
    }
    with pytest.raises(NetlistError):
        channel("hierarchy", edits[case], "noise_channel.sp")


def test_first_of_two_definitions_is_kept():
    print("two definitions: the first stands, as in ngspice")
    core = (CASES / "noise_core.sp").read_text()
    flat = channel("hierarchy", lambda text: text + "\n" + core.split(".subckt stack")[0].replace("w=32", "w=33"),
                   "noise_channel.sp")
    widths = {device.params.get("w") for device in flat.devices}
    assert "32" in widths and "33" not in widths


def test_continuations_and_comments_are_read():
    text = "\n".join(["* title", "* comment", "Xa in out", "+ vss sky130_fd_pr__res_high_po w=1", "+ l=2 $ note",
                      "Cb out vss 1p ; note", ".end"])
    flat = read_deck(text, CASES / "inline.sp")
    assert flat.devices[0].terminals == {"a": "in", "b": "out", "body": "vss"}
    assert flat.devices[0].params == {"w": "1", "l": "2"}
    assert flat.devices[1].terminals == {"a": "out", "b": "vss"}


# One pair finger at tt read by ngspice with its source on the tail, and the same finger reversed
FORWARD = {"vds": 0.1499538, "cgg": 7.057746e-15, "cgs": -3.44118e-15, "cgd": 2.448084e-16, "cgb": -3.86137e-15,
           "cgso": 7.637428e-16, "cgdo": 7.634570e-16}
REVERSED = {**FORWARD, "vds": -0.149954, "cgso": 7.634570e-16, "cgdo": 7.637428e-16}


def test_pair_split_holds_in_either_orientation():
    roles = classify(channel("extracted"))
    forward, reversed_ = roles.pair["detector"][0], roles.pair["dummy"][0]
    print(forward.terminals, reversed_.terminals)
    assert forward.terminals["s"] == reversed_.terminals["d"] == "xdut.xcsa.xcore.xa_tail"

    # Give every other value a plain figure and the pair its measured ones
    values = {(path, name): 1e-7 if name == "gds" else 1e-15 for path, name, _ in op_requests(roles)}
    values.update({(forward.path, name): value for name, value in FORWARD.items()})
    values.update({(reversed_.path, name): value for name, value in REVERSED.items()})
    detector, dummy = (side_values(roles, values, side) for side in ("detector", "dummy"))
    print(f"gate to tail {detector.gate_to_tail:.4g} and {dummy.gate_to_tail:.4g} F")
    assert detector.gate_to_tail == pytest.approx(4.205e-15 + 3.861e-15, rel=1e-3)
    assert dummy.gate_to_tail == pytest.approx(detector.gate_to_tail, rel=1e-3)
    assert dummy.gate_to_ground == pytest.approx(detector.gate_to_ground, rel=1e-3)
    assert detector.reset_resistance == pytest.approx(2e7)
