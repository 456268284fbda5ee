"""Trim chooser, procedure and bench tests"""

import importlib.util
import itertools
import math
import os
import random
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

from angcsa.spice import ChannelBench, Corner, SpiceError
from angcsa.trim import TrimError, check_sweep, choose_code, predict_code, trim_procedure

# Linear legs of 5.96 % of the code-0 resistance each lsb
LINEAR_LEGS = [1 + 0.0596 * code for code in range(8)]


def geometric_sweep(start=88.0, step=1.04):
    return {code: start * step ** code for code in range(8)}


def test_closest_code_for_every_order():
    sweep = geometric_sweep()
    print("all 40320 orders of a sweep from 88 ns in 4% steps")
    answers = {choose_code(order).code for order in itertools.permutations(sweep.items())}
    assert answers == {3}
    choice = choose_code(sweep.items())
    assert choice.tpeak_ns == pytest.approx(88 * 1.04 ** 3)
    assert choice.error_ns == pytest.approx(88 * 1.04 ** 3 - 100)
    assert choice.in_window


@pytest.mark.parametrize("increasing", [True, False])
def test_tie_goes_to_lower_code(increasing):
    values = [90.0, 92.5, 95.0, 97.5, 102.5, 105.0, 107.5, 110.0]
    if not increasing:
        values = values[::-1]
    sweep = list(enumerate(values))
    print(f"tie between 97.5 and 102.5 ns, {'rising' if increasing else 'falling'} sweep")
    shuffler = random.Random(11)
    for _ in range(200):
        shuffler.shuffle(sweep)
        assert choose_code(sweep, increasing=increasing).code == 3


def test_out_of_window_is_flagged():
    sweep = geometric_sweep(start=108.0)
    choice = choose_code(sweep.items())
    assert choice.code == 0
    assert not choice.in_window
    assert choose_code(sweep.items(), target_ns=111, window_ns=(105, 115)).code == 1


@pytest.mark.parametrize("case", ["missing", "duplicate", "nan", "garbled", "flat", "falling",
                                  "high_code", "negative_code", "float_code", "text", "negative_time"])
def test_bad_sweeps_raise(case):
    print(f"bad sweep: {case}")
    sweep = list(geometric_sweep().items())
    if case == "missing":
        del sweep[5]
    elif case == "duplicate":
        sweep.append((2, 95.0))
    elif case == "nan":
        sweep[4] = (4, math.nan)
    elif case == "garbled":
        sweep[2], sweep[5] = (2, sweep[5][1]), (5, sweep[2][1])
    elif case == "flat":
        sweep[4] = (4, sweep[3][1])
    elif case == "falling":
        sweep = [(code, 200 - tpeak) for code, tpeak in sweep]
    elif case == "high_code":
        sweep.append((8, 130.0))
    elif case == "negative_code":
        sweep.append((-1, 80.0))
    elif case == "float_code":
        sweep[0] = (0.0, sweep[0][1])
    elif case == "text":
        sweep[1] = (1, "fast")
    elif case == "negative_time":
        sweep = [(code, tpeak - 95) for code, tpeak in sweep]
    with pytest.raises(TrimError):
        choose_code(sweep)


def test_partial_sweep_against_its_own_codes():
    sweep = {code: tpeak for code, tpeak in geometric_sweep().items() if code in (2, 3, 4)}
    assert choose_code(sweep.items(), codes=[2, 3, 4]).code == 3
    with pytest.raises(TrimError):
        choose_code(sweep.items())
    with pytest.raises(TrimError):
        check_sweep(sweep.items(), codes=[2, 3, 4, 5])


def test_prediction_from_mid_code():
    print("mid code 4 at 110 ns with 20 ns unscaled, linear legs")
    code, predicted = predict_code(110.0, LINEAR_LEGS, mid_code=4, unscaled_ns=20.0)
    assert code == 2
    assert predicted[4] == pytest.approx(110.0)
    assert predicted[2] == pytest.approx(20 + 90 * 1.1192 / 1.2384)
    assert predicted[1] == pytest.approx(20 + 90 * 1.0596 / 1.2384)
    with pytest.raises(TrimError):
        predict_code(110.0, LINEAR_LEGS[:7])
    with pytest.raises(TrimError):
        predict_code(math.nan, LINEAR_LEGS)


@pytest.mark.parametrize("start", [70.0, 80.0, 88.0, 95.0, 104.0, 115.0])
def test_procedure_matches_full_sweep(start):
    # The plant steps geometrically while the predictor assumes linear legs
    plant = geometric_sweep(start=start, step=1.05)
    calls = []

    def measure(code):
        calls.append(code)
        return plant[code]

    result = trim_procedure(measure, LINEAR_LEGS, unscaled_ns=10.0)
    print(f"plant from {start} ns: code {result.code}, measured {sorted(result.measured)}")
    assert result.code == choose_code(plant.items()).code
    assert result.tpeak_ns == plant[result.code]
    assert result.tpeak_mid_ns == plant[4]
    assert len(calls) == len(set(calls))
    assert {result.code - 1, result.code + 1} & set(range(8)) <= set(result.measured)


def test_procedure_rejects_garbled_plant():
    plant = geometric_sweep(start=95.0)
    plant[2], plant[3] = plant[3], plant[2]
    with pytest.raises(TrimError):
        trim_procedure(plant.__getitem__, LINEAR_LEGS)


def test_procedure_passes_on_a_failed_measurement():
    def measure(code):
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError):
        trim_procedure(measure, LINEAR_LEGS)


# Bench tests on synthetic raw files, each written where ngspice would write it

def load_bench_module():
    path = Path(__file__).resolve().parents[1] / "benches" / "trim.py"
    spec = importlib.util.spec_from_file_location("trim_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim_bench = load_bench_module()

# Centroid of the fixture's hit: 2 us, then a 1 ns edge and half the 1 ns flat top
HIT_CENTROID = 2e-6 + 1.5e-9
RECORD_END = 2.6e-6
VCM = 0.6


def pulse(time, tpeak_ns, peak_v, delay=0.0):
    """(x/2)^2 exp(2 - x) with x = 2 t / tpeak, which is peak_v at tpeak after the hit."""
    x = np.clip((time - HIT_CENTROID - delay) / (tpeak_ns * 1e-9 / 2), 0, None)
    return peak_v * (x / 2) ** 2 * np.exp(2 - x)


def sample_times(seed=5):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5e-9, 1.0e-9, int(RECORD_END / 0.5e-9) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < RECORD_END], RECORD_END)


def raw_text(time, outp, outn, temp, title="synthetic trim run"):
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 4", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(outp)\tvoltage", "\t2\tv(outn)\tvoltage",
             "\t3\tv(tempprobe)\tvoltage", "Values:"]
    for index, values in enumerate(zip(time, outp, outn, np.full(len(time), temp))):
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def cut_at(text, fraction, mid_line):
    position = int(len(text) * fraction)
    if mid_line:
        while text[position - 1] in "\n0":
            position -= 1
        return text[:position]
    return text[:text.rindex("\n", 0, position) + 1]


FAULTS = {
    "missing": lambda text: None,
    "cut_mid_line": lambda text: cut_at(text, 0.6, mid_line=True),
    "cut_at_line_end": lambda text: cut_at(text, 0.6, mid_line=False),
    "garbled_value": lambda text: text.replace("\t6.0", "\t6.O", 1),
    "garbled_index": lambda text: text.replace("\n 700\t", "\n 701\t", 1),
    "garbled_header": lambda text: text.replace("No. Points: ", "No. Points: x", 1),
    "header_line": lambda text: text.replace("Flags: real", "Flags real", 1),
}


@dataclass
class SyntheticBench(ChannelBench):
    """Channel bench whose runs write a known pulse in place of running ngspice."""

    plant: object = None
    amplitude_mv: object = None
    fault: str = ""
    fault_code: int = -1
    calls: list = field(default_factory=list)

    def run(self, code, kind, noise=False):
        temp = self.corner.temp
        self.calls.append((temp, code))
        folder = self.corner.workdir / f"{kind}_code{code}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "tran.raw").unlink(missing_ok=True)
        fault = self.fault if code == self.fault_code else ""

        # Build the waveform
        time = sample_times()
        tpeak_ns = 700.0 if fault == "late" else self.plant(code, temp)
        amplitude = (self.amplitude_mv(code) if self.amplitude_mv else 150.0) * 1e-3
        differential = pulse(time, tpeak_ns, amplitude)
        if fault == "nan":
            differential[len(time) // 2] = math.nan
        outp, outn = VCM + differential / 2, VCM - differential / 2
        if fault == "swapped":
            outp, outn = outn, outp
        probe = temp + 5 if fault == "wrong_temp" else temp

        # Write it, whole or damaged
        text = raw_text(time, outp, outn, probe)
        if fault in FAULTS:
            text = FAULTS[fault](text)
        if text is not None:
            (folder / "tran.raw").write_text(text)
        return folder


def corner_at(tmp_path, name="tt", temp=27.0):
    return Corner(name, tmp_path / "models.spice", tmp_path / "leaves.sp", tmp_path / "run", 1.8, temp)


def geometric(start, step=1.045, drift_per_kelvin=0.0):
    def plant(code, temp):
        return start * step ** code * (1 + drift_per_kelvin * (temp - 27.0))
    return plant


def synthetic(tmp_path, plant, temp=27.0, **options):
    corner = corner_at(tmp_path, temp=temp)
    corner.workdir.mkdir(parents=True, exist_ok=True)
    return SyntheticBench(corner, [], tmp_path / "fixture.sp", plant=plant, **options)


def run_main(monkeypatch, capsys, bench, argv):
    monkeypatch.setattr(trim_bench, "make_bench", lambda arguments: bench)
    capsys.readouterr()
    status = trim_bench.main(argv)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    print(captured.err)
    return status, figures, captured.err


def test_charge_centroid_is_the_fixture_hit(tmp_path):
    bench = synthetic(tmp_path, geometric(90.0))
    assert bench.charge_time == pytest.approx(HIT_CENTROID, abs=1e-15)


@pytest.mark.parametrize("tpeak_ns, peak_mv", [(100.0, 150.0), (62.5, 90.0), (118.0, 171.0)])
def test_pulse_of_known_peak(tmp_path, tpeak_ns, peak_mv):
    print(f"known pulse: {peak_mv} mV at {tpeak_ns} ns after the hit centroid")
    bench = synthetic(tmp_path, lambda code, temp: tpeak_ns, amplitude_mv=lambda code: peak_mv)
    peak, _ = trim_bench.measure_pulse(bench, 3)
    assert peak.peaking_time * 1e9 == pytest.approx(tpeak_ns, abs=0.05)
    assert peak.value * 1e3 == pytest.approx(peak_mv, rel=1e-3)


@pytest.mark.parametrize("first_mv, second_mv, accepted", [
    (150.0, -100.0, True), (-100.0, 150.0, True), (100.0, -150.0, False), (-150.0, 100.0, False)])
def test_larger_excursion_decides_the_sign(tmp_path, first_mv, second_mv, accepted):
    print(f"bumps of {first_mv} mV at 100 ns and {second_mv} mV 300 ns later")
    bench = synthetic(tmp_path, geometric(90.0))
    time = sample_times()
    differential = pulse(time, 100.0, first_mv * 1e-3) + pulse(time, 100.0, second_mv * 1e-3, delay=300e-9)
    folder = bench.corner.workdir / "two_bumps"
    folder.mkdir()
    (folder / "tran.raw").write_text(raw_text(time, VCM + differential / 2, VCM - differential / 2, 27.0))
    bench.run = lambda code, kind, noise=False: folder
    if not accepted:
        with pytest.raises(SpiceError, match="wrong sign"):
            trim_bench.measure_pulse(bench, 3)
        return
    peak, _ = trim_bench.measure_pulse(bench, 3)
    expected_ns = 100.0 if first_mv > 0 else 400.0
    assert peak.peaking_time * 1e9 == pytest.approx(expected_ns, abs=3.0)
    assert peak.value * 1e3 == pytest.approx(max(first_mv, second_mv), rel=0.05)


@pytest.mark.parametrize("start, code", [
    (90.0, 2),   # code 2 at 98.28 ns against code 3 at 102.70 ns
    (88.0, 3),   # code 3 at 100.42 ns against code 2 at 96.10 ns
    (93.0, 2),   # code 2 at 101.56 ns against code 1 at 97.19 ns
    (91.0, 2),   # code 2 at 99.37 ns against code 3 at 103.85 ns
    (75.0, 7),   # code 7 at 102.07 ns against code 6 at 97.67 ns
])
def test_trim_of_known_plant(tmp_path, monkeypatch, capsys, start, code):
    plant = geometric(start)
    print(f"plant from {start} ns in 4.5 % steps, expecting code {code}")
    bench = synthetic(tmp_path, plant)
    status, figures, log = run_main(monkeypatch, capsys, bench, ["--local"])
    assert status == 0
    assert figures["code"] == code
    assert figures["tpeak_ns"] == pytest.approx(start * 1.045 ** code, abs=0.05)
    assert figures["tpeak_mid_ns"] == pytest.approx(plant(3, 27.0), abs=0.05)
    assert figures["tpeak_code0_ns"] == pytest.approx(start, abs=0.05)
    assert figures["tpeak_code7_ns"] == pytest.approx(plant(7, 27.0), abs=0.05)
    assert figures["in_window"] == 1
    assert figures["code_27c"] == code
    assert figures["drift_27c_ns"] == 0
    assert len(bench.calls) == len(set(bench.calls))
    for text in ("predicted code", "confirmed:", "TRIMMED", f"chose code {code}"):
        assert text in log


def test_sweep_prints_every_code(tmp_path, monkeypatch, capsys):
    plant = geometric(90.0, drift_per_kelvin=-0.002)
    bench = synthetic(tmp_path, plant, temp=-20.0, amplitude_mv=lambda code: 150.0 - 2 * code)
    status, figures, log = run_main(monkeypatch, capsys, bench, ["--local", "--sweep"])
    assert status == 0

    # At -20 C every code is 9.4 % slower, so code 0 at 98.46 ns is best
    for code in range(8):
        assert figures[f"tpeak_code{code}_ns"] == pytest.approx(plant(code, -20.0), abs=0.05)
        assert figures[f"peak_code{code}_mv"] == pytest.approx(150.0 - 2 * code, rel=1e-3)
    assert figures["code"] == 0
    assert figures["tpeak_ns"] == pytest.approx(90.0 * 1.094, abs=0.05)
    assert figures["step_max_pct"] == pytest.approx(4.5, abs=0.01)

    # The 27 C trim picks code 2, which reads 107.52 ns at -20 C
    assert figures["code_27c"] == 2
    assert figures["tpeak_27c_ns"] == pytest.approx(90.0 * 1.045 ** 2, abs=0.05)
    assert figures["tpeak_27c_code_ns"] == pytest.approx(90.0 * 1.094 * 1.045 ** 2, abs=0.05)
    assert figures["drift_27c_ns"] == pytest.approx(90.0 * 0.094 * 1.045 ** 2, abs=0.05)
    assert sorted(code for temp, code in bench.calls if temp == -20.0) == list(range(8))
    assert len(bench.calls) == len(set(bench.calls))
    assert "step: trim at 27 C for the drift" in log


@pytest.mark.parametrize("drift_per_kelvin, room_code", [(-0.002, 2), (0.002, 2), (0.0005, 2)])
def test_room_trim_drift(tmp_path, monkeypatch, capsys, drift_per_kelvin, room_code):
    plant = geometric(90.0, drift_per_kelvin=drift_per_kelvin)
    hot = {code: plant(code, 85.0) for code in range(8)}
    best = min(hot, key=lambda code: abs(hot[code] - 100.0))
    print(f"drift {drift_per_kelvin * 1e6:.0f} ppm/K: code {best} at 85 C, code {room_code} at 27 C")
    bench = synthetic(tmp_path, plant, temp=85.0)
    status, figures, log = run_main(monkeypatch, capsys, bench, ["--local"])
    assert figures["code"] == best
    assert figures["code_27c"] == room_code
    assert figures["tpeak_27c_code_ns"] == pytest.approx(hot[room_code], abs=0.05)
    assert figures["drift_27c_ns"] == pytest.approx(hot[room_code] - plant(room_code, 27.0), abs=0.05)
    assert status == (0 if figures["in_window"] else 3)


@pytest.mark.parametrize("argv, status", [(["--local"], 3), ([], 0)])
@pytest.mark.parametrize("start, code", [(112.0, 0), (64.0, 7)])
def test_missed_window_still_prints(tmp_path, monkeypatch, capsys, argv, status, start, code):
    print(f"plant from {start} ns, {'local' if argv else 'under signoff'}")
    bench = synthetic(tmp_path, geometric(start))
    result, figures, log = run_main(monkeypatch, capsys, bench, argv)
    assert result == status
    assert figures["code"] == code
    assert figures["tpeak_ns"] == pytest.approx(start * 1.045 ** code, abs=0.05)
    assert figures["in_window"] == 0
    assert "WINDOW MISSED" in log.splitlines()[-1]


def failure_line(log):
    lines = [line for line in log.splitlines() if "FAILED" in line]
    assert len(lines) == 1
    assert "Traceback" not in log
    return lines[0]


@pytest.mark.parametrize("fault, message", [
    ("missing", "does not exist"),
    ("cut_mid_line", "cut short"),
    ("cut_at_line_end", "truncated"),
    ("garbled_value", "unreadable value"),
    ("garbled_index", "garbled point"),
    ("garbled_header", "incomplete header"),
    ("header_line", "unreadable header line"),
    ("nan", "not finite"),
    ("swapped", "wrong sign"),
    ("late", "edge of the record"),
    ("wrong_temp", "not the corner's"),
])
@pytest.mark.parametrize("fault_code", [3, 0])
def test_bad_run_fails(tmp_path, monkeypatch, capsys, fault, message, fault_code):
    print(f"{fault} at code {fault_code}")
    bench = synthetic(tmp_path, geometric(90.0), fault=fault, fault_code=fault_code)
    status, figures, log = run_main(monkeypatch, capsys, bench, [])
    assert status == 1
    assert figures == {}
    line = failure_line(log)
    assert message in line
    assert f"code{fault_code}" in line or f"code {fault_code}" in line


# The trim alone measures the mid code, its walk and codes 0 and 7, so it cannot see a swap
# between codes it never runs. Those cases stay in as known misses, and --sweep catches them.
UNMEASURED_SWAP = pytest.mark.xfail(strict=True, reason="swapped codes outside the trim's measured set")


@pytest.mark.parametrize("swap, sweep", [
    ((2, 3), False), ((2, 3), True),
    pytest.param((3, 4), False, marks=UNMEASURED_SWAP), ((3, 4), True),
    pytest.param((6, 7), False, marks=UNMEASURED_SWAP), ((6, 7), True),
    ((0, 1), False), ((0, 1), True),
])
def test_non_monotonic_sweep_fails(tmp_path, monkeypatch, capsys, swap, sweep):
    base = geometric(90.0)
    low, high = swap

    def plant(code, temp):
        return base({low: high, high: low}.get(code, code), temp)

    print(f"codes {low} and {high} swapped, {'sweep' if sweep else 'trim'}")
    bench = synthetic(tmp_path, plant)
    status, figures, log = run_main(monkeypatch, capsys, bench, ["--local"] + (["--sweep"] if sweep else []))
    assert status == 1
    assert figures == {}
    assert "does not rise" in failure_line(log)


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script + "\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("script, message", [
    ("exit 1", "ngspice exited with 1"),
    ("echo 'Error: unknown subckt angcsa'", "ngspice reported 'Error: unknown subckt angcsa'"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'", "Timestep too small"),
    ("exit 0", "tran.raw does not exist"),
])
def test_failed_ngspice_fails(tmp_path, monkeypatch, capsys, script, message):
    print(f"ngspice stand-in: {script}")
    fake_ngspice(tmp_path, monkeypatch, script)
    corner = corner_at(tmp_path)
    corner.workdir.mkdir(parents=True)
    bench = ChannelBench(corner, [], tmp_path / "fixture.sp")
    status, figures, log = run_main(monkeypatch, capsys, bench, [])
    assert status == 1
    assert figures == {}
    assert message in failure_line(log)
    assert (corner.workdir / "trim_code3" / "trim.sp").is_file()


def test_missing_signoff_variables_fail(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(key, raising=False)
    assert trim_bench.main([]) == 1
    assert "signoff variables missing" in failure_line(capsys.readouterr().err)
