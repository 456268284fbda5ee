"""ENC working from the operating point"""

import math
import re
from dataclasses import dataclass

import numpy as np

from angcsa.groups import DUT, SIDES
from angcsa.noise import NoiseError
from angcsa.spice import BOLTZMANN, CHARGE, KELVIN, find_plot, read_raw, run_ngspice

# Coefficients of the specification's ENC formula (en nV/rtHz, Ctot pF, tp ns, in pA/rtHz)
SERIES_COEFFICIENT = 174.0
PARALLEL_COEFFICIENT = 166.0

# Long-channel drain thermal noise in saturation, 4kT gamma gm
TEXTBOOK_GAMMA = 2.0 / 3.0

PAIR_PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgb", "cgso", "cgdo", "vgs", "vds", "vbs")
RESET_PARAMETERS = ("id", "gm", "gds", "vgs", "vds", "vbs", "cgs", "cgd", "cgso", "cgdo", "capbs", "capbd")
TAG = "oppoint"

# Frequency where the replica's channel noise is read, well above the pair's 1/f corner
WHITE_FREQUENCY = 10e6
REPLICA_TOLERANCE = 0.02


class WorkingError(NoiseError):
    pass


# Parameters to read for a device on an input net
def load_parameters(device, net):
    if device.kind in ("nfet", "pfet"):
        names = []
        if device.terminals["g"] == net:
            names += ["cgg", "cgso", "cgdo"]
        if net in device.channel:
            names += ["vds", "cgs", "cgd", "cgso", "cgdo", "capbs", "capbd"]
        return tuple(dict.fromkeys(names))
    if device.kind == "cap":
        return ("capacitance",)
    if device.kind == "diode":
        return ("cd",)
    return ()


def gate_to_terminal(device, value, terminal):
    """Intrinsic and overlap gate capacitance to the source or drain terminal.

    BSIM4 gives the intrinsic cgs and cgd (as -dQg/dV) for the source and drain of
    its own mode, which swap with the sign of vds, while overlaps and junctions keep
    the netlist's terminal names. An extracted device can have either orientation.
    """
    other = {"s": "d", "d": "s"}[terminal]
    intrinsic = other if value(device, "vds") < 0 else terminal
    return -value(device, f"cg{intrinsic}") + value(device, f"cg{terminal}o")


def channel_capacitance(device, value, net):
    """Gate and junction capacitance at the channel terminals that sit on net."""
    return sum(gate_to_terminal(device, value, terminal) + value(device, f"capb{terminal}")
               for terminal in ("s", "d") if device.terminals[terminal] == net)


def op_devices(roles):
    """Every device whose operating point the working reads, by path."""
    devices = {device.path: device
               for group in (roles.pair, roles.reset, roles.feedback, roles.input_load)
               for members in group.values() for device in members}
    devices.update({device.path: device for device in roles.coupling})
    return devices


def op_aliases(roles):
    """The device read in place of each one: devices of equal model, size and nets share an
    operating point, and an extracted array of fingers would otherwise need thousands of reads."""
    first, aliases = {}, {}
    for path, device in op_devices(roles).items():
        key = (device.kind, device.model, tuple(sorted(device.params.items())),
               tuple(sorted(device.terminals.items())))
        aliases[path] = first.setdefault(key, path)
    return aliases


def op_requests(roles):
    """(device path, parameter, ngspice name) for every value the working reads, one device of each alias."""
    requests = []
    for side in ("detector", "dummy"):
        for device in roles.pair[side]:
            requests += [(device.path, name) for name in PAIR_PARAMETERS]
        for device in roles.reset[side]:
            requests += [(device.path, name) for name in RESET_PARAMETERS]
        for device in roles.feedback[side]:
            requests.append((device.path, "capacitance"))
        net = roles.core.ports[SIDES[side][0]]
        for device in roles.input_load[side]:
            requests += [(device.path, name) for name in load_parameters(device, net)]
    requests += [(device.path, "capacitance") for device in roles.coupling]
    devices, aliases = op_devices(roles), op_aliases(roles)
    unique = list(dict.fromkeys((aliases[path], name) for path, name in requests))
    return [(path, name, f"@{devices[path].spice_name}[{name}]") for path, name in unique]


def expand_op(values, roles):
    """Values of every device, each taken from the device read in its place."""
    names = {}
    for path, name in values:
        names.setdefault(path, []).append(name)
    return {(path, name): values[(alias, name)]
            for path, alias in op_aliases(roles).items() for name in names.get(alias, [])}


def op_control(requests):
    """Control lines that echo each value, one fresh vector a value so that a failed read cannot reuse another.

    The vectors go to a new plot, because each let in a plot of thousands of noise vectors is slow.
    """
    lines = ["setplot new"]
    for index, (path, name, expression) in enumerate(requests):
        lines += [f"let opv{index} = {expression}",
                  f'echo "{TAG} {path} {name} $&opv{index}"']
    return lines


def read_op(log, requests):
    """Values echoed by op_control, by (path, parameter)."""
    values = {}
    for line in log.splitlines():
        match = re.match(rf"^{TAG} (\S+) (\S+) (\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise WorkingError(f"operating point {match.group(1)}[{match.group(2)}] reads '{match.group(3)}'") from None
        if not math.isfinite(value):
            raise WorkingError(f"operating point {match.group(1)}[{match.group(2)}] is not finite")
        values[(match.group(1), match.group(2))] = value
    missing = [f"{path}[{name}]" for path, name, _ in requests if (path, name) not in values]
    if missing:
        raise WorkingError(f"operating point misses {len(missing)} values, first {missing[0]}")
    return values


@dataclass
class Side:
    gm: float
    gds: float
    gmbs: float
    drain_current: float
    gate_to_tail: float
    gate_to_ground: float
    reset_resistance: float
    feedback: float
    load: float
    strip: float

    @property
    def ground(self):
        """Capacitance from the input to AC ground, Cf apart."""
        return self.load + self.gate_to_ground

    @property
    def gate(self):
        return self.gate_to_tail + self.gate_to_ground


def side_values(roles, values, side):
    def value(device, name):
        return values[(device.path, name)]

    net = roles.core.ports[SIDES[side][0]]
    pair = roles.pair[side]
    tail = set.intersection(*(device.channel for device in roles.pair["detector"] + roles.pair["dummy"])).pop()

    # Split the pair's gate charge between the tail and the drain
    to_tail = to_ground = 0.0
    for device in pair:
        at_tail = "s" if device.terminals["s"] == tail else "d"
        to_tail += gate_to_terminal(device, value, at_tail)
        to_ground += gate_to_terminal(device, value, {"s": "d", "d": "s"}[at_tail])
        body = -value(device, "cgb")
        if device.terminals["b"] == tail:
            to_tail += body
        else:
            to_ground += body
    total = sum(value(device, "cgg") + value(device, "cgso") + value(device, "cgdo") for device in pair)
    if abs(to_tail + to_ground - total) > 1e-3 * total:
        raise WorkingError(f"{side} pair gate capacitance splits into {to_tail + to_ground:.4g} F, not {total:.4g} F")

    # Sum the capacitance of every other device on the input
    load = strip = 0.0
    for device in roles.input_load[side]:
        if device.kind in ("nfet", "pfet"):
            part = channel_capacitance(device, value, net)
            if device.terminals["g"] == net:
                part += sum(value(device, name) for name in ("cgg", "cgso", "cgdo"))
        else:
            part = sum(abs(value(device, name)) for name in load_parameters(device, net))
        load += part
        if device.kind == "cap" and not device.path.startswith(DUT + "."):
            strip += part

    # Add the stack's segments in series, each of its parallel fingers
    input_net, output = (roles.core.ports[name] for name in SIDES[side])
    resistance = sum(1.0 / sum(value(device, "gds") for device in devices)
                     for devices, _ in chain(roles.reset[side], input_net, output))
    return Side(gm=sum(value(device, "gm") for device in pair),
                gds=sum(value(device, "gds") for device in pair),
                gmbs=sum(value(device, "gmbs") for device in pair),
                drain_current=sum(abs(value(device, "id")) for device in pair),
                gate_to_tail=to_tail, gate_to_ground=to_ground, reset_resistance=resistance,
                feedback=sum(value(device, "capacitance") for device in roles.feedback[side]),
                load=load, strip=strip)


def coupling_capacitance(roles, values):
    return sum(values[(device.path, "capacitance")] for device in roles.coupling)


def replica_deck(header, temperature, set_temp, entries):
    """Each device alone on its channel bias, with every drain current summed into one voltage.

    entries holds (name, device, bias). The H sources are noiseless and in series, so
    v(sense) is the sum of the drain currents and each device's noise reaches it with
    a gain of one, apart in the noise vectors.
    """
    lines = ["* device replicas for the drain thermal noise", f".include {header}"]
    if set_temp:
        lines.append(f".temp {temperature:g}")
    lines.append(".option num_threads=1")
    control = [".control", "set filetype=ascii", "op"]
    previous = "0"
    for index, (name, device, bias) in enumerate(entries):
        sign = -1.0 if device.kind == "pfet" else 1.0
        gate = f"g{index}"
        if index == 0:
            lines.append(f"Vg{index} {gate} 0 dc {sign * bias['vgs']:.9g} ac 1")
        else:
            lines.append(f"Vg{index} {gate} 0 dc {sign * bias['vgs']:.9g}")
        lines += [f"Vd{index} d{index} 0 dc {sign * bias['vds']:.9g}",
                  f"Vb{index} b{index} 0 dc {sign * bias['vbs']:.9g}",
                  f"H{index} sense{index} {previous} Vd{index} 1"]
        previous = f"sense{index}"
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"X{name} d{index} {gate} 0 b{index} {device.model} {params}".rstrip())
        for parameter in ("gm", "gds"):
            control += [f"let r{parameter}{index} = @m.x{name}.{device.inner}[{parameter}]",
                        f'echo "{TAG} {name} {parameter} $&r{parameter}{index}"']
    control += [f"noise v({previous}) Vg0 dec 1 {WHITE_FREQUENCY:g} {10 * WHITE_FREQUENCY:g} 1",
                "setplot noise1", "write replica.raw all", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def replica_noise(folder, header, temperature, set_temp, entries, values):
    """Drain thermal noise density (A^2/Hz) of each device from the kit's own noise model, by path.

    entries holds (name, devices, bias), one replica for devices of equal size, terminals
    and bias. values holds the channel's gm and gds, which each replica must repeat.
    """
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "replica.sp"
    (folder / "replica.raw").unlink(missing_ok=True)
    deck.write_text(replica_deck(header, temperature, set_temp,
                                 [(name, devices[0], bias) for name, devices, bias in entries]))
    log = run_ngspice(deck)

    # Check each replica against the channel's conductances
    requests = [(name, parameter, "") for name, _, _ in entries for parameter in ("gm", "gds")]
    replica = read_op(log, requests)
    for name, devices, _ in entries:
        copy = replica[(name, "gm")] + replica[(name, "gds")]
        for device in devices:
            channel = values[(device.path, "gm")] + values[(device.path, "gds")]
            if abs(copy - channel) > REPLICA_TOLERANCE * channel:
                raise WorkingError(f"replica {name} of {device.path} has gm + gds {copy:.4g} S against "
                                   f"{channel:.4g} S in the channel, so its bias is wrong")

    # Read each replica's channel thermal part (.id) at the first point
    plot = find_plot(read_raw(folder / "replica.raw"), "Noise Spectral Density Curves")
    density = {}
    for name, devices, _ in entries:
        vector = f"onoise.m.x{name}.{devices[0].inner}.id"
        if vector not in plot.vectors:
            raise WorkingError(f"replica noise has no vector {vector}")
        value = float(np.real(plot[vector])[0]) ** 2
        if not value > 0:
            raise WorkingError(f"replica {name} makes no channel noise")
        density.update({device.path: value for device in devices})
    return density


def replica_entries(roles, values):
    """Pair and reset devices with the bias they have in the channel, one entry for each
    size, terminal set and bias, so that an extracted array of fingers needs few replicas."""
    entries = {}
    for side in ("detector", "dummy"):
        for role in ("pair", "reset"):
            for device in getattr(roles, role)[side]:
                bias = {name: values[(device.path, name)] for name in ("vgs", "vds", "vbs")}
                key = (device.model, tuple(sorted(device.params.items())),
                       tuple(sorted(device.terminals.items())), tuple(sorted(bias.items())))
                if key not in entries:
                    entries[key] = (f"{role}_{side}_{len(entries)}", [], bias)
                entries[key][1].append(device)
    return list(entries.values())


def chain(devices, start, end):
    """The stack's segments in order from start to end, each as its parallel devices, with the net after it."""
    ordered, net, left = [], start, list(devices)
    while net != end:
        step = [device for device in left if net in device.channel and len(device.channel) == 2]
        ends = {frozenset(device.channel) for device in step}
        if len(ends) != 1:
            raise WorkingError(f"reset stack branches or breaks at net {net}")
        for device in step:
            left.remove(device)
        net = (step[0].channel - {net}).pop()
        ordered.append((step, net))
    if left:
        raise WorkingError(f"{len(left)} reset devices lie off the chain")
    return ordered


def ladder_noise(ordered, values, density, frequency):
    """Short-circuit noise current (A^2/Hz) at the stack's first net, with both ends held.

    Each segment is its channel conductance with its own noise current, and each inner
    net carries the gate, overlap and junction capacitance of the two segments on it.
    The gate sits on vgf and the body on vss, both AC ground.
    """
    def value(device, name):
        return values[(device.path, name)]

    segments = [devices for devices, _ in ordered]
    count = len(segments)
    conductance = np.array([sum(value(device, "gds") for device in devices) for devices in segments])
    sources = np.array([sum(density[device.path] for device in devices) for devices in segments])
    inner = [net for _, net in ordered[:-1]]
    capacitance = np.array([sum(channel_capacitance(device, value, net)
                                for device in segments[index] + segments[index + 1])
                            for index, net in enumerate(inner)])

    # Segment k joins net k to net k+1, and its noise current leaves net k for net k+1
    size = count - 1
    injection = np.zeros((size, count))
    for segment in range(count):
        if segment < size:
            injection[segment, segment] += 1
        if segment > 0:
            injection[segment - 1, segment] -= 1
    coupling = np.diag(-conductance[1:size], 1) + np.diag(-conductance[1:size], -1)
    result = np.empty(len(frequency))
    for point, f in enumerate(frequency):
        matrix = coupling + np.diag(conductance[:size] + conductance[1:] + 2j * np.pi * f * capacitance)
        voltage = np.linalg.solve(matrix, injection) if size else np.zeros((0, count))
        # The first net's short carries segment 0's current, -g0 v1 plus its own source
        transfer = np.zeros(count, dtype=complex)
        transfer[0] = 1
        if size:
            transfer -= conductance[0] * voltage[0]
        result[point] = float(np.sum(sources * np.abs(transfer) ** 2))
    return result


def parallel_weight(frequency, peaking_time):
    """Weight of a parallel noise density in the CR-RC^2 ENC, normalised to one for white noise."""
    x = 2 * np.pi * frequency * peaking_time / 2
    return 1 / (1 + x ** 2) ** 3


def weighted_density(frequency, density, peaking_time):
    weight = parallel_weight(frequency, peaking_time)
    return float(np.trapezoid(density * weight, frequency) / np.trapezoid(weight, frequency))


def side_noise(roles, values, density, side_name, side, peaking_time):
    """Series noise (V^2/Hz at the gate) of one side's pair, and its stack's parallel noise
    (A^2/Hz) at DC and weighted over the shaper's band."""
    pair = sum(density[device.path] for device in roles.pair[side_name])
    net, output = SIDES[side_name]
    ordered = chain(roles.reset[side_name], roles.core.ports[net], roles.core.ports[output])
    frequency = np.logspace(3, 9, 241)
    stack = ladder_noise(ordered, values, density, frequency)
    return pair / side.gm ** 2, float(stack[0]), weighted_density(frequency, stack, peaking_time)


@dataclass
class EncWorking:
    """The specification's ENC formula, evaluated from the operating point."""

    detector: Side
    dummy: Side
    series: dict
    reset: dict
    reset_dc: dict
    leakage: float
    temperature: float
    peaking_time: float
    coupling: float = 0.0

    @property
    def kt(self):
        return BOLTZMANN * (self.temperature + KELVIN)

    @property
    def device_capacitance(self):
        """Capacitance that each input device's gate noise charges, referred to the detector input.

        The loop holds the two internal gate voltages equal and the tail takes the mean of
        the two sources, so a noise voltage at one gate moves both inputs. Solving the two
        input nodes with their feedback outputs in antiphase gives, with the input loads
        CA and CB, the feedback Cf, the gate-to-tail Ct and the capacitance Cx between the
        inputs, CA + CfA + CtA + Cx S/(CB + CfB) for the detector device and
        (CA + CfA)(1 + CtB/(CB + CfB)) + Cx S/(CB + CfB) for the dummy device, where
        S = CA + CB + CfA + CfB.
        """
        a, b = self.detector, self.dummy
        near, far = a.ground + a.feedback, b.ground + b.feedback
        bridge = self.coupling * (near + far) / far
        return {"detector": near + a.gate_to_tail + bridge,
                "dummy": near * (1 + b.gate_to_tail / far) + bridge}

    @property
    def total_capacitance(self):
        """Ctot of the formula: each device's capacitance weighted by its share of en^2."""
        weighted = sum(self.series[side] * self.device_capacitance[side] ** 2 for side in self.series)
        return math.sqrt(weighted / sum(self.series.values()))

    @property
    def en(self):
        """Series white noise of both input devices, V/rtHz."""
        return math.sqrt(self.series["detector"] + self.series["dummy"])

    @property
    def en_textbook(self):
        return math.sqrt(4 * self.kt * TEXTBOOK_GAMMA * (1 / self.detector.gm + 1 / self.dummy.gm))

    @property
    def gamma(self):
        """The kit's drain thermal noise of the pair over 4kT gm."""
        return (self.series["detector"] + self.series["dummy"]) / (
            4 * self.kt * (1 / self.detector.gm + 1 / self.dummy.gm))

    @property
    def reset_excess(self):
        """The kit's DC noise of both reset stacks over 4kT/Rf."""
        return (self.reset_dc["detector"] + self.reset_dc["dummy"]) / (
            4 * self.kt * (1 / self.detector.reset_resistance + 1 / self.dummy.reset_resistance))

    @property
    def reset_line(self):
        """Weighted noise of both reset stacks over their DC noise, from the stacks' own capacitance."""
        return (self.reset["detector"] + self.reset["dummy"]) / (self.reset_dc["detector"] + self.reset_dc["dummy"])

    @property
    def dummy_weight(self):
        """Charge on the dummy input against the same charge on the detector, at the output."""
        return (self.detector.ground + self.detector.feedback) / (self.dummy.ground + self.dummy.feedback)

    @property
    def in_parts(self):
        """Parallel noise current densities (A^2/Hz) referred to the detector input."""
        return {"shot": 2 * CHARGE * self.leakage,
                "reset_detector": self.reset["detector"],
                "reset_dummy": self.reset["dummy"] * self.dummy_weight ** 2}

    @property
    def in_(self):
        return math.sqrt(sum(self.in_parts.values()))

    @property
    def series_enc(self):
        return (SERIES_COEFFICIENT * self.en * 1e9 * self.total_capacitance * 1e12
                / math.sqrt(self.peaking_time * 1e9))

    @property
    def parallel_enc(self):
        return PARALLEL_COEFFICIENT * self.in_ * 1e12 * math.sqrt(self.peaking_time * 1e9)

    @property
    def enc(self):
        return math.hypot(self.series_enc, self.parallel_enc)

    def gm_over_id(self, side):
        return side.gm / side.drain_current

    def inversion_coefficient(self, side):
        """EKV inversion coefficient from gm/Id, with the slope factor taken as 1 + gmbs/gm."""
        slope = 1 + side.gmbs / side.gm
        thermal_voltage = self.kt / CHARGE
        ratio = 2 / (slope * thermal_voltage * self.gm_over_id(side)) - 1
        return (ratio ** 2 - 1) / 4

    def figures(self):
        """Printed figures, name and value."""
        a, b = self.detector, self.dummy
        return {
            "enc_formula_e": self.enc,
            "enc_formula_series_e": self.series_enc,
            "enc_formula_parallel_e": self.parallel_enc,
            "formula_tp_ns": self.peaking_time * 1e9,
            "formula_en_nv": self.en * 1e9,
            "formula_en_textbook_nv": self.en_textbook * 1e9,
            "formula_in_pa": self.in_ * 1e12,
            "formula_ctot_pf": self.total_capacitance * 1e12,
            "formula_ctot_detector_pf": self.device_capacitance["detector"] * 1e12,
            "formula_ctot_dummy_pf": self.device_capacitance["dummy"] * 1e12,
            "pair_gm_ms": a.gm * 1e3,
            "pair_dummy_gm_ms": b.gm * 1e3,
            "pair_gds_ms": a.gds * 1e3,
            "pair_id_ua": a.drain_current * 1e6,
            "pair_gm_id": self.gm_over_id(a),
            "pair_inversion": self.inversion_coefficient(a),
            "pair_gamma": self.gamma,
            "reset_dc_over_4kt_g": self.reset_excess,
            "reset_line_factor": self.reset_line,
            "pair_cgate_pf": a.gate * 1e12,
            "pair_cgate_tail_pf": a.gate_to_tail * 1e12,
            "pair_cgate_to_cdet": a.gate / a.strip,
            "input_load_pf": a.load * 1e12,
            "dummy_load_pf": b.load * 1e12,
            "input_coupling_ff": self.coupling * 1e15,
            "cf_ff": a.feedback * 1e15,
            "rf_detector_mohm": a.reset_resistance * 1e-6,
            "rf_dummy_mohm": b.reset_resistance * 1e-6,
            "in_shot_pa": math.sqrt(self.in_parts["shot"]) * 1e12,
            "in_reset_pa": math.sqrt(self.in_parts["reset_detector"] + self.in_parts["reset_dummy"]) * 1e12,
        }
