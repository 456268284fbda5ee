"""Noise roles of the channel's own netlists, as drawn and as an extraction gives them"""

import random
from collections import Counter
from pathlib import Path

import pytest

from angcsa.groups import classify
from angcsa.netlist import Netlist, read_deck
from angcsa.spice import ChannelBench, Corner, parent_netlists
from angcsa.working import expand_op, op_devices, op_requests

ROOT = Path(__file__).resolve().parents[1]
CORE = "csa_core"
CORE_PATH = "xdut.xcsa.xcore"
SEED = 130


def leaf_netlists():
    parents = {path.name for path in parent_netlists(ROOT, stub=None, check=False)}
    return sorted(path for path in (ROOT / "netlist").glob("*.sp") if path.name not in parents)


def channel(tmp_path, core_text=None):
    """The noise bench's own deck, with csa_core swapped for core_text when given."""
    leaves = []
    for path in leaf_netlists():
        if core_text is not None and path.stem == CORE:
            path = tmp_path / "csa_core_extracted.sp"
            path.write_text(core_text)
        leaves.append(path)
    netlist = tmp_path / "leaves.sp"
    netlist.write_text("* leaves\n" + "".join(f".include {path}\n" for path in leaves))
    header = tmp_path / "models.spice"
    corner = Corner("tt", header, netlist, tmp_path, 1.8, 27.0)
    bench = ChannelBench(corner, parent_netlists(ROOT, stub=None), ROOT / "benches" / "fixture.sp")
    text = bench.deck(3, "roles check", [])
    return read_deck(text, tmp_path / "deck.sp", skip=[header])


def number(text):
    return float(text.strip("{}"))


def extraction_like(seed=SEED):
    """csa_core flattened as Magic and netgen give it.

    Every m and nf is split into single fingers, every other finger has its source and
    drain swapped, x1/n becomes x1_n, the devices are shuffled and renumbered, the
    schematic's wire estimates are dropped, and each inner net gets a parasitic capacitor,
    with two more from the detector input to the dummy input and to its own output.
    """
    netlist = Netlist()
    for path in leaf_netlists():
        netlist.read(path)
    ports = netlist.subcircuits[CORE].ports
    netlist.read(Path("top.sp"), title=True, text=f"* top\nXc {' '.join(ports)} {CORE}\n")
    flat = netlist.flatten()

    def net(name):
        return name[len("xc."):].replace(".", "_") if name.startswith("xc.") else name

    lines, nets = [], set()
    for device in flat.devices:
        if device.kind == "cap" and not device.model:
            continue
        params = dict(device.params)
        copies = int(number(params.pop("m", "1")))
        params.pop("mult", None)
        fingers = int(number(params.pop("nf", "1")))
        if "w" in params and fingers > 1:
            params["w"] = f"{number(params['w']) / fingers:g}"
        terminals = {name: net(value) for name, value in device.terminals.items()}
        nets.update(terminals.values())
        for index in range(copies * fingers):
            ends = dict(terminals)
            if device.kind in ("nfet", "pfet") and index % 2:
                ends["d"], ends["s"] = ends["s"], ends["d"]
            order = ("d", "g", "s", "b") if device.kind in ("nfet", "pfet") else tuple(ends)
            values = " ".join(f"{key}={value}" for key, value in params.items())
            lines.append(f"{' '.join(ends[name] for name in order)} {device.model} {values}")
    random.Random(seed).shuffle(lines)
    cards = [f"X{index} {line}" for index, line in enumerate(lines)]
    inner = sorted(name for name in nets if name not in ports)
    cards += [f"C{index} {name} vss {1 + index % 7}f" for index, name in enumerate(inner)]
    cards += ["C900 cmref in 150f", "C901 in outn 15f"]
    return "\n".join([f"* {CORE}, extraction-like copy", f".subckt {CORE} {' '.join(ports)}", *cards,
                      ".ends", ""])


def size_by_role(roles):
    """Each role's transistors by gate width and its resistors by count, orientation free.

    Transistors are keyed by model, length, gate net and channel nets, with inner nets of
    the core written as an extraction writes them. Devices outside the core keep their paths.
    """
    def key(net):
        return net[len(CORE_PATH) + 1:].replace(".", "_") if net.startswith(CORE_PATH + ".") else net

    totals = Counter()
    for role, devices in roles.groups().items():
        for device in devices:
            copies = number(device.params.get("m", "1"))
            if not device.path.startswith(CORE_PATH + "."):
                totals[(role, device.path)] += 1
            elif device.kind in ("nfet", "pfet"):
                place = (role, device.model, device.params["l"], key(device.terminals["g"]),
                         frozenset(map(key, device.channel)))
                totals[place] += round(number(device.params["w"]) * copies * 1000)
            elif device.kind == "res":
                totals[(role, device.model, device.params["l"])] += copies
    return totals


def test_roles_of_the_schematic_channel(tmp_path):
    roles = classify(channel(tmp_path))
    counts = {group: len(devices) for group, devices in roles.groups().items()}
    print(counts)
    assert [device.path for device in roles.pair["detector"]] == [f"{CORE_PATH}.xa.xp1"]
    assert [device.path for device in roles.pair["dummy"]] == [f"{CORE_PATH}.xa.xp2"]
    assert sorted(device.path for device in roles.sinks) == sorted(
        f"{CORE_PATH}.xa.{name}" for name in ("xns1", "xns2", "xrs1", "xrs2"))
    for side, instance in (("detector", "xfn"), ("dummy", "xfp")):
        assert len(roles.reset[side]) == 8
        assert all(device.path.startswith(f"{CORE_PATH}.{instance}.xr.") for device in roles.reset[side])
        assert [device.path for device in roles.feedback[side]] == [f"{CORE_PATH}.{instance}.xcf"]
    assert [device.path for device in roles.shot] == ["rshot"]
    assert roles.coupling == []
    assert all(".xr1" in device.path for device in roles.r1)


def test_extraction_like_core_keeps_every_role(tmp_path):
    drawn = classify(channel(tmp_path))
    text = extraction_like()
    print(f"extraction-like core: {text.count(chr(10))} lines")
    extracted = classify(channel(tmp_path, text))

    # Compare the transistors of every role by width, and the resistors by count
    expected, found = size_by_role(drawn), size_by_role(extracted)
    for place in sorted(set(expected) | set(found), key=str):
        if expected[place] != found[place]:
            print(f"{place}: schematic {expected[place]}, extracted {found[place]}")
    assert found == expected
    assert len(extracted.pair["detector"]) == 400 and len(extracted.pair["dummy"]) == 400

    # Check the parasitics land where the working expects them
    assert [device.path for device in extracted.coupling] == [f"{CORE_PATH}.c900"]
    detector_feedback = sorted(device.model or device.path for device in extracted.feedback["detector"])
    assert detector_feedback == ["sky130_fd_pr__cap_mim_m3_1", f"{CORE_PATH}.c901"]
    assert [device.model for device in extracted.feedback["dummy"]] == ["sky130_fd_pr__cap_mim_m3_1"]
    loads = {device.path for device in extracted.input_load["detector"]}
    assert f"{CORE_PATH}.c900" not in loads and f"{CORE_PATH}.c901" not in loads
    assert f"{CORE_PATH}.c0" not in loads


def test_equal_fingers_are_read_once(tmp_path):
    drawn = classify(channel(tmp_path))
    extracted = classify(channel(tmp_path, extraction_like()))
    requests = {"schematic": op_requests(drawn), "extracted": op_requests(extracted)}
    print({name: len(items) for name, items in requests.items()})
    assert len(requests["extracted"]) < 2 * len(requests["schematic"])

    # Give each read a distinct value and check every device gets its alias's
    read = {(path, name): float(index) for index, (path, name, _) in enumerate(requests["extracted"])}
    values = expand_op(read, extracted)
    read_paths = {path for path, _ in values}
    silent = {path for path, device in op_devices(extracted).items() if device.kind in ("source", "res")}
    assert read_paths == set(op_devices(extracted)) - silent
    fingers = extracted.pair["detector"]
    gm = Counter(values[(device.path, "gm")] for device in fingers)
    assert sum(gm.values()) == 400 and 2 <= len(gm) <= 4


@pytest.mark.parametrize("seed", [1, 2])
def test_roles_do_not_hang_on_device_order(tmp_path, seed):
    first = size_by_role(classify(channel(tmp_path, extraction_like(seed))))
    assert first == size_by_role(classify(channel(tmp_path, extraction_like(SEED))))
