"""Channel device roles from the nets each device touches"""

import glob
from dataclasses import dataclass, field

from angcsa.netlist import NetlistError

CORE = "csa_core"
SHAPER = "shaper"
PZ_NETWORK = "pz_network"
TRIM_RESISTOR = "trim_res"
DUT = "xdut"

# Input of each CSA side and the output its feedback returns to
SIDES = {"detector": ("in", "outn"), "dummy": ("cmref", "outp")}


@dataclass
class ChannelRoles:
    """Devices by role, each side of the CSA apart where the ENC working needs it."""

    core: object
    pair: dict
    sinks: list
    reset: dict
    shot: list
    r1: list
    shaper: list
    feedback: dict = field(default_factory=dict)
    input_load: dict = field(default_factory=dict)
    coupling: list = field(default_factory=list)

    def groups(self):
        """Noise groups of the bench, in print order."""
        return {
            "pair": self.pair["detector"] + self.pair["dummy"],
            "sinks": self.sinks,
            "reset": self.reset["detector"] + self.reset["dummy"] + self.shot,
            "r1": self.r1,
            "shaper": self.shaper,
        }


def noise_patterns(groups):
    """fnmatch patterns that take a device and every element inside it, and nothing else."""
    return {group: [pattern for device in devices
                    for pattern in (glob.escape(device.path), glob.escape(device.path) + ".*")]
            for group, devices in groups.items()}


def trim_resistors(flat):
    """Instances of the trim resistor, whose drawn leaves are named by value (trim_res_200k)."""
    return [instance for instance in flat.instances
            if instance.cell == TRIM_RESISTOR or instance.cell.startswith(TRIM_RESISTOR + "_")]


def only(items, what):
    if len(items) != 1:
        raise NetlistError(f"expected one {what}, found {len(items)}")
    return items[0]


def connected(devices, start):
    """Nets reached from start through the channels of the given devices."""
    reached, frontier = set(start), list(start)
    while frontier:
        net = frontier.pop()
        for device in devices:
            if net in device.channel:
                for other in device.channel - reached:
                    reached.add(other)
                    frontier.append(other)
    return reached


def classify(flat):
    """Find the CSA's pair, sinks and reset stacks, the shot-noise resistor and R1 by their nets."""
    core = only(flat.cells(CORE), f"instance of {CORE}")
    port = core.ports
    inside = flat.under(core)
    mos = [device for device in inside if device.kind in ("nfet", "pfet")]
    ground = port["vss"]

    # Find the input pair, one side on each CSA input
    # A finger with its source and drain shorted is a dummy, and stays in the input's load
    pair = {side: [device for device in mos if device.kind == "pfet" and device.terminals["g"] == port[net]
                   and len(device.channel) == 2]
            for side, (net, _) in SIDES.items()}
    for side, devices in pair.items():
        if not devices:
            raise NetlistError(f"no pfet of {core.path} has its gate on the {side} input")
    pair_devices = pair["detector"] + pair["dummy"]
    tail = set.intersection(*(device.channel for device in pair_devices))
    if len(tail) != 1:
        raise NetlistError(f"the input pair shares {len(tail)} channel nets, not one tail")
    drains = set.union(*(device.channel for device in pair_devices)) - tail

    # Follow the pair's drains through the pfet cascodes to the folding nodes
    pair_ids = set(map(id, pair_devices))
    cascodes = [device for device in mos if device.kind == "pfet" and id(device) not in pair_ids
                and device.channel & drains]
    folds = drains | set.union(set(), *(device.channel for device in cascodes))
    folds -= tail

    # Take the nfets from a folding node down to ground or to a resistor to ground
    resistors = [device for device in inside if device.kind == "res"]
    grounded = {net for device in resistors if ground in (device.terminals["a"], device.terminals["b"])
                for net in (device.terminals["a"], device.terminals["b"]) if net != ground}
    sink_fets = [device for device in mos if device.kind == "nfet" and device.channel & folds
                 and (device.channel - folds) <= grounded | {ground}
                 and device.channel - folds]
    if not sink_fets:
        raise NetlistError(f"no nfet of {core.path} sinks a folding node")
    degenerated = set.union(*(device.channel for device in sink_fets)) - folds - {ground}
    sink_resistors = [device for device in resistors
                      if {device.terminals["a"], device.terminals["b"]} - {ground} <= degenerated
                      and ground in (device.terminals["a"], device.terminals["b"])]

    # Trace each reset stack, gated on vgf, from an input to its output
    gated = [device for device in mos if device.kind == "nfet" and device.terminals["g"] == port["vgf"]]
    reset, feedback = {}, {}
    for side, (net, output) in SIDES.items():
        reached = connected(gated, {port[net]})
        if port[output] not in reached:
            raise NetlistError(f"no vgf-gated nfet chain joins {net} to {output} in {core.path}")
        reset[side] = [device for device in gated if device.channel & reached]
        feedback[side] = [device for device in inside if device.kind == "cap"
                          and {device.terminals["a"], device.terminals["b"]} == {port[net], port[output]}]
        if not feedback[side]:
            raise NetlistError(f"no capacitor joins {net} to {output} in {core.path}")

    # Keep capacitance between the two inputs apart from either input's load
    inputs = {port[net] for net, _ in SIDES.values()}
    bridging = [device for device in flat.devices if inputs <= device.nets]
    coupling = [device for device in bridging if device.kind == "cap"]
    if len(coupling) != len(bridging):
        strange = [device.path for device in bridging if device.kind != "cap"]
        raise NetlistError(f"{', '.join(strange)} joins both CSA inputs, and only a capacitor may")

    # Take every other device on each input as its load
    taken = pair_ids | set(map(id, feedback["detector"] + feedback["dummy"] + coupling))
    input_load = {side: [device for device in flat.devices if port[net] in device.nets
                         and id(device) not in taken]
                  for side, (net, _) in SIDES.items()}

    # Find the leakage's shot-noise resistor beside the channel
    shot = [device for device in flat.devices if device.kind == "res" and not device.path.startswith(DUT + ".")
            and port["in"] in device.nets]

    # Take R1 as the trim resistors from the pole-zero summing nodes to OTA1's outputs
    shaper = only(flat.cells(SHAPER), f"instance of {SHAPER}")
    summing = {instance.ports["b"] for instance in flat.cells(PZ_NETWORK)
               if instance.path.startswith(shaper.path + ".")}
    r1 = [device for instance in trim_resistors(flat)
          if instance.path.startswith(shaper.path + ".") and instance.ports["a"] in summing
          for device in flat.under(instance)]
    r1_ids = set(map(id, r1))
    rest_of_shaper = [device for device in flat.under(shaper) if id(device) not in r1_ids]

    roles = ChannelRoles(core, pair, sink_fets + sink_resistors, reset, shot, r1, rest_of_shaper,
                         feedback, input_load, coupling)
    check_groups(roles.groups())
    return roles


def check_groups(groups):
    """Every group has a member and no device sits in two."""
    owner = {}
    for group, devices in groups.items():
        if not devices:
            raise NetlistError(f"no device falls in group {group}")
        for device in devices:
            if device.path in owner and owner[device.path] != group:
                raise NetlistError(f"device {device.path} falls in groups {owner[device.path]} and {group}")
            owner[device.path] = group


def noise_owners(flat, vector_paths):
    """The flattened device that owns each noise vector, so that none escapes the groups unseen."""
    by_path = {device.path: device for device in flat.devices}
    owners = {}
    for vector in vector_paths:
        path = vector
        while path not in by_path and "." in path:
            path = path.rsplit(".", 1)[0]
        if path not in by_path:
            raise NetlistError(f"noise vector {vector} belongs to no device of the netlist")
        owners[vector] = by_path[path]
    return owners
