"""ngspice runner, raw reader and channel testbench"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Log lines that void a run even when ngspice exits with 0
FAILURE_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"iteration limit reached", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    # ngspice follows a failed dynamic gmin stepping with true gmin stepping, whose
    # own failure line voids the run; the dynamic one alone leaves a converged point.
    re.compile(r"(?<!dynamic )gmin stepping failed", re.IGNORECASE),
    re.compile(r"source stepping failed", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|device)", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"can't find", re.IGNORECASE),
)


# Fixture parameters that signoff sim --at can set, with the deck benches' values
FIXTURE_PARAMETERS = {"cstrip": "5p", "cload": "200f"}
SPICE_NUMBER = re.compile(r"^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?(meg|[fpnumk])?$", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


class RawFileError(ValueError):
    pass


def deck_head(corner, title, parents):
    """A deck's title, the corner's models and temperature, the netlists and the solver options."""
    lines = [f"* {title}", f".include {corner.header}"]
    if corner.set_temp:
        lines.append(f".temp {corner.temp:g}")
    lines += [f".include {corner.netlist}", *[f".include {parent}" for parent in parents]]
    return lines + [".option num_threads=1", ".option sparse"]


def control_block(control):
    """A deck's closing control section: ASCII raw files, the commands, then quit."""
    return [".control", "set filetype=ascii", *control, "quit", ".endc", ".end"]


def progress(message):
    print(message, file=sys.stderr, flush=True)


def run_ngspice(deck, log=None):
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    line = voiding_line(text)
    if line is not None:
        raise SpiceError(f"ngspice reported '{line}' on {deck}, see {log}")
    return text


def voiding_line(text):
    """First log line that voids a run, or None."""
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
            return line.strip()
    return None


@dataclass
class Plot:
    title: str
    name: str
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, key):
        try:
            return self.vectors[key]
        except KeyError:
            raise RawFileError(f"vector {key} missing from plot '{self.name}'") from None


def _parse_number(token, complex_values):
    if complex_values:
        real, imag = token.split(",")
        return complex(float(real), float(imag))
    return float(token)


def read_raw(path):
    """Read every plot of an ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise RawFileError(f"{path} does not end with a newline, so it was cut short")
    lines = text.splitlines()
    plots = []
    position = 0
    while position < len(lines):
        if not lines[position].strip():
            position += 1
            continue

        # Read the header
        header = {}
        while position < len(lines) and lines[position] != "Variables:":
            key, separator, value = lines[position].partition(":")
            if not separator:
                raise RawFileError(f"{path}:{position + 1}: unreadable header line")
            header[key.strip()] = value.strip()
            position += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
            flags = header["Flags"].lower()
            plot_name = header["Plotname"]
        except (KeyError, ValueError) as exc:
            raise RawFileError(f"{path}: incomplete header ({exc})") from None
        if "binary" in header or position >= len(lines):
            raise RawFileError(f"{path}: not an ASCII raw file or no variable list")
        position += 1

        # Read the variable names
        names = []
        for index in range(count):
            if position >= len(lines):
                raise RawFileError(f"{path}: variable list truncated")
            fields = lines[position].split()
            if len(fields) < 2 or fields[0] != str(index):
                raise RawFileError(f"{path}:{position + 1}: garbled variable line")
            names.append(fields[1])
            position += 1
        if position >= len(lines) or lines[position].strip() != "Values:":
            raise RawFileError(f"{path}: 'Values:' missing after the variable list")
        position += 1

        # Read one row a point: index and first value, then one value a line
        complex_values = "complex" in flags
        data = np.empty((points, count), dtype=complex if complex_values else float)
        rows = iter(range(position, len(lines)))
        try:
            for point in range(points):
                for index in range(count):
                    position = next(rows)
                    while not lines[position].strip():
                        position = next(rows)
                    fields = lines[position].split()
                    if index == 0:
                        if len(fields) != 2 or fields[0] != str(point):
                            raise RawFileError(f"{path}:{position + 1}: garbled point {point}")
                        fields = fields[1:]
                    if len(fields) != 1:
                        raise RawFileError(f"{path}:{position + 1}: garbled value line")
                    data[point, index] = _parse_number(fields[0], complex_values)
            position += 1
        except StopIteration:
            raise RawFileError(f"{path}: truncated in point {point} of {points}") from None
        except ValueError as error:
            if isinstance(error, RawFileError):
                raise
            raise RawFileError(f"{path}:{position + 1}: unreadable value") from None
        plots.append(Plot(header.get("Title", ""), plot_name, dict(zip(names, data.T))))
    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots


def find_plot(plots, name):
    matches = [plot for plot in plots if plot.name == name]
    if len(matches) != 1:
        raise RawFileError(f"expected one plot '{name}', found {len(matches)}")
    return matches[0]


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    workdir: Path
    vdd: float
    temp: float
    set_temp: bool = False


@dataclass
class ChannelBench:
    """Detector fixture around the angcsa top cell, one deck a run"""

    corner: Corner
    parents: list
    fixture: Path
    # Hit and leakage of benches/fixture.sp, which the tests compare with that file
    charge: float = 10e-15
    leakage: float = 1e-9
    edge: float = 1e-9
    flat: float = 1e-9
    hit_time: float = 2e-6
    record_after_hit: float = 0.6e-6
    max_step: float = 1e-9
    noise_points_per_decade: int = 20
    noise_start: float = 1e3
    noise_stop: float = 1e9
    parameters: dict = field(default_factory=lambda: dict(FIXTURE_PARAMETERS))

    @property
    def charge_time(self):
        """Centroid of the symmetric trapezoid, taken as the hit time."""
        return self.hit_time + self.edge + self.flat / 2

    @property
    def shot_resistance(self):
        kelvin = self.corner.temp + KELVIN
        return 2 * BOLTZMANN * kelvin / (CHARGE * self.leakage)

    def deck(self, code, title, control):
        corner = self.corner
        lines = deck_head(corner, title, self.parents)
        lines += [
            "",
            "* channel, detector, trim code and loads as in every deck bench",
            f".param vdd={corner.vdd:g}",
            f".param code={code}",
            f".param qfc={self.charge * 1e15:g}",
            f".param thit={self.hit_time:g}",
            ".param ramp=0",
            ".param tref=0",
            ".param vtp=0",
            ".param ttp=1",
            *[f".param {name}={value}" for name, value in self.parameters.items()],
            f".include {self.fixture}",
            "",
            "* leakage shot noise",
            "* The leakage's shot noise 2qI is the thermal noise 4kT/R of R = 2kT/(qI). The 1 uF",
            "* holds the far end at DC, so Rshot carries no current and its corner (3 mHz) lies below the band.",
            f"Rshot in shot {self.shot_resistance:.6g}",
            "Cshot shot vss 1u",
            "",
            "* simulator temperature, checked against the corner",
            "Btemp tempprobe 0 V = temper",
            "Rtemp tempprobe 0 1meg",
            "",
            *control_block(control),
        ]
        return "\n".join(lines) + "\n"

    def transient_control(self):
        stop = self.hit_time + self.record_after_hit
        return [f"tran 0.1n {stop:g} 0 {self.max_step:g}",
                "write tran.raw v(outp) v(outn) v(tempprobe)"]

    def noise_control(self):
        return [f"noise v(outp,outn) Ihit dec {self.noise_points_per_decade} "
                f"{self.noise_start:g} {self.noise_stop:g} 1",
                "setplot noise1",
                "write noise.raw all"]

    def run(self, code, kind, noise=False):
        if code not in range(8):
            raise ValueError(f"trim code {code} outside 0..7")
        folder = self.corner.workdir / f"{kind}_code{code}"
        folder.mkdir(parents=True, exist_ok=True)
        for stale in ("tran.raw", "noise.raw"):
            (folder / stale).unlink(missing_ok=True)
        control = self.transient_control() + (self.noise_control() if noise else [])
        deck = folder / f"{kind}.sp"
        deck.write_text(self.deck(code, f"angcsa {kind} bench, code {code}", control))
        log = run_ngspice(deck)

        # Refuse a noise run on KLU, which breaks .noise
        if noise and "Using SPARSE" not in log:
            raise SpiceError(f"{deck} did not run on the SPARSE solver, so its noise cannot be trusted")
        return folder

    def transient(self, folder):
        plot = find_plot(read_raw(folder / "tran.raw"), "Transient Analysis")
        time = plot["time"]
        differential = plot["v(outp)"] - plot["v(outn)"]
        if len(time) < 10 or not np.all(np.isfinite(differential)):
            raise SpiceError(f"transient in {folder} is empty or not finite")
        simulated = plot["v(tempprobe)"]
        if np.any(np.abs(simulated - self.corner.temp) > 0.01):
            raise SpiceError(f"{folder} ran at {simulated[0]:g} C, not the corner's {self.corner.temp:g} C")
        return time, differential

    def with_strip(self, strip):
        """Same bench on another strip capacitance (farad)."""
        return replace(self, parameters=dict(self.parameters, cstrip=f"{strip:g}"))

    def at_temperature(self, temp, workdir):
        """Same process and supply at another temperature, set by a .temp after the header."""
        corner = replace(self.corner, temp=float(temp), set_temp=True, workdir=Path(workdir))
        corner.workdir.mkdir(parents=True, exist_ok=True)
        return replace(self, corner=corner)


# Local corners: the specification's three, then the crossings that are run outside CI
LOCAL_CORNERS = {
    "tt": ("tt", "nom", "typical", 1.8, 27.0),
    "ss_cold": ("ss", "high", "high", 1.71, -20.0),
    "ff_hot": ("ff", "low", "low", 1.89, 85.0),
    "ff_hot_low_supply": ("ff", "low", "low", 1.71, 85.0),
    "ff_hot_rc_high": ("ff", "high", "high", 1.89, 85.0),
    "ss_cold_rc_low": ("ss", "low", "low", 1.71, -20.0),
    "ss_hot_rc_high": ("ss", "high", "high", 1.71, 85.0),
    "ff_cold_rc_low": ("ff", "low", "low", 1.89, -20.0),
}


def corner_from_environment(root, environ, local, stub=None, local_corner="tt", workdir=None):
    """Read the signoff corner, or build the local one only when asked."""
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    present = [key for key in keys if environ.get(key)]
    if not local:
        if len(present) != len(keys):
            missing = sorted(set(keys) - set(present))
            raise SpiceError(f"signoff variables missing: {', '.join(missing)} (use --local outside signoff)")
        corner = Corner(environ.get("SIGNOFF_CORNER", "unnamed"), Path(environ["SIGNOFF_HEADER"]).resolve(),
                        Path(environ["SIGNOFF_NETLIST"]).resolve(), Path(environ["SIGNOFF_DIR"]).resolve(),
                        float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SpiceError(f"{path} does not exist")
        corner.workdir.mkdir(parents=True, exist_ok=True)
        return corner

    # Local corners write their own model header from the PDK
    if local_corner not in LOCAL_CORNERS:
        raise SpiceError(f"unknown local corner {local_corner}")
    process, passives, rescap, vdd, temp = LOCAL_CORNERS[local_corner]
    run_name = f"{local_corner}_{os.getpid()}"
    workdir = Path(workdir).resolve() if workdir else root / "build" / "local" / run_name
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "models.spice"
    header.write_text(model_header(environ, process, passives, rescap))
    if stub:
        netlist = Path(stub).resolve()
    else:
        parents = {path.name for path in parent_netlists(root, stub=None, check=False)}
        leaves = sorted(path for path in (root / "netlist").glob("*.sp") if path.name not in parents)
        if not leaves:
            raise SpiceError("no leaf netlists under netlist/")
        netlist = workdir / "leaves.sp"
        netlist.write_text("* Leaf cells\n" + "".join(f".include {leaf}\n" for leaf in leaves))
    if not header.is_file() or not netlist.is_file():
        raise SpiceError(f"local header {header} or netlist {netlist} missing")
    return Corner(local_corner, header, netlist, workdir, vdd, temp, set_temp=True)


def fixture_parameters(environ):
    """Fixture parameters from signoff's SIGNOFF_<NAME> variables, the deck benches' values otherwise."""
    parameters = {}
    for name, default in FIXTURE_PARAMETERS.items():
        value = environ.get(f"SIGNOFF_{name.upper()}") or default
        if not SPICE_NUMBER.match(value):
            raise SpiceError(f"SIGNOFF_{name.upper()} = {value} is not a SPICE number")
        parameters[name] = value
    return parameters


def model_header(environ, process, passives, rescap):
    """The kit's continuous models for one corner, as the sign-off header lists them, without the slow .lib call."""
    pdk_root = environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not models.is_dir():
        raise SpiceError(f"{models} does not exist")
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{passives}.spice",
             f"continuous/parameters_cap_{passives}.spice",
             "continuous/models_global.spice",
             "continuous/models_fet.spice",
             "continuous/models_bjt.spice",
             "continuous/models_diodes.spice",
             "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{rescap}__cap_{rescap}.spice",
             f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        if not (models / name).is_file():
            raise SpiceError(f"model file {models / name} does not exist")
        lines.append(f".include {models / name}")
    return "\n".join(lines) + "\n"


def parent_netlists(root, stub, check=True):
    """Parents included by path, or nothing when the stand-in holds the top cell."""
    if stub:
        return []
    parents = [root / "netlist" / name for name in ("csa.sp", "shaper.sp", "angcsa.sp")]
    if check:
        missing = [str(path) for path in parents if not path.is_file()]
        if missing:
            raise SpiceError(f"parent netlists missing: {', '.join(missing)}")
    return parents


def finite(value, name):
    if value is None or not math.isfinite(value):
        raise SpiceError(f"{name} is missing or not finite")
    return value
