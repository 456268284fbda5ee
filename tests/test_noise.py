"""ENC integrator and noise reader tests"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from angcsa.noise import NoiseError, enc_breakdown, enc_electrons, integrate_psd, read_noise
from angcsa.spice import (CHARGE, FIXTURE_PARAMETERS, ChannelBench, Corner, RawFileError, SpiceError,
                          corner_from_environment, fixture_parameters)

TAU = 40e-9
FEEDBACK_CAP = 100e-15
SHAPER_GAIN = 5.0


def ngspice_frequencies(points_per_decade=20, start=1e3, stop=1e9):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * points_per_decade) + 1) / points_per_decade)


def shaper_power(frequency):
    """|H|^2 of A sT/(1 + sT)^3 and of A/(1 + sT)^3, an ideal CR-RC^2 with equal poles."""
    x = 2 * math.pi * frequency * TAU
    return SHAPER_GAIN ** 2 * x ** 2 / (1 + x ** 2) ** 3, SHAPER_GAIN ** 2 / (1 + x ** 2) ** 3


def charge_gain():
    """Peak of the step response, (t/T)^2/2 exp(-t/T), is 2 exp(-2) at t = 2T."""
    return 2 * math.exp(-2) * SHAPER_GAIN / FEEDBACK_CAP


def test_power_law_pieces_are_exact():
    frequency = ngspice_frequencies(5, 1.0, 1e4)
    assert integrate_psd(frequency, 1 / frequency) == pytest.approx(math.log(1e4), rel=1e-12)
    assert integrate_psd(frequency, 3e-18 * np.ones_like(frequency)) == pytest.approx(3e-18 * (1e4 - 1))
    assert integrate_psd(frequency, frequency ** -2) == pytest.approx(1 - 1e-4, rel=1e-12)


def test_series_white_noise_enc():
    # Voltage noise en at the input gives en Ct/Cf at the CSA output. Through
    # A sT/(1+sT)^3 the power is (A en Ct/Cf)^2 / (32 T), because the integral
    # of x^2/(1+x^2)^3 over x is pi/16 and df = dx/(2 pi T). Dividing by the
    # gain 2 exp(-2) A/Cf gives ENC = en Ct exp(2) / sqrt(128 T).
    noise_density, total_cap = 2e-9, 7e-12
    frequency = ngspice_frequencies()
    band_pass, _ = shaper_power(frequency)
    psd = (noise_density * total_cap / FEEDBACK_CAP) ** 2 * band_pass
    enc = enc_electrons(integrate_psd(frequency, psd), charge_gain())
    expected = noise_density * total_cap * math.exp(2) / math.sqrt(128 * TAU) / CHARGE
    print(f"series white: {enc:.2f} e against {expected:.2f} e")
    assert enc == pytest.approx(expected, rel=0.01)

    # Check the closed form against 174 en Ctot / sqrt(tp)
    assert expected == pytest.approx(174 * 2 * 7 / math.sqrt(2 * TAU * 1e9), rel=0.1)


def test_parallel_white_noise_enc():
    # Current noise in on the input gives in/(s Cf) at the CSA output, so the
    # shaper sees A T/(Cf (1+sT)^3). The integral of 1/(1+x^2)^3 is 3 pi/16,
    # so ENC = in exp(2) sqrt(3 T/128).
    current_density = 0.5e-12
    frequency = ngspice_frequencies()
    _, low_pass = shaper_power(frequency)
    psd = (current_density * TAU / FEEDBACK_CAP) ** 2 * low_pass
    enc = enc_electrons(integrate_psd(frequency, psd), charge_gain())
    expected = current_density * math.exp(2) * math.sqrt(3 * TAU / 128) / CHARGE
    print(f"parallel white: {enc:.2f} e against {expected:.2f} e")
    assert enc == pytest.approx(expected, rel=0.01)

    # Check the closed form against 166 in sqrt(tp)
    assert expected == pytest.approx(166 * 0.5 * math.sqrt(2 * TAU * 1e9), rel=0.1)


def test_enc_rejects_bad_input():
    frequency = ngspice_frequencies()
    with pytest.raises(NoiseError):
        integrate_psd(frequency, np.full_like(frequency, np.nan))
    with pytest.raises(NoiseError):
        integrate_psd(frequency[::-1], np.ones_like(frequency))
    with pytest.raises(NoiseError):
        integrate_psd(frequency, -np.ones_like(frequency))
    with pytest.raises(NoiseError):
        enc_electrons(1e-8, 0.0)


DEVICES = {
    "onoise.m.xdut.xcsa.xota.xmin1.msky130_fd_pr__pfet_01v8": 3e-7,
    "onoise.m.xdut.xcsa.xota.xmsink1.msky130_fd_pr__nfet_01v8": 2e-7,
    "onoise_r.xdut.xcsa.xfb.rf": 1.5e-7,
    "onoise_rshot": 1e-7,
    "onoise_r.xdut.xshaper.xr1.rbody": 1.2e-7,
    "onoise_r.xdut.xshaper.xr2.rbody": 0.5e-7,
}
PARTS = {
    "onoise.m.xdut.xcsa.xota.xmin1.msky130_fd_pr__pfet_01v8": (".id", ".1overf", ".rg"),
    "onoise.m.xdut.xcsa.xota.xmsink1.msky130_fd_pr__nfet_01v8": (".id", ".1overf"),
    "onoise_r.xdut.xcsa.xfb.rf": ("_thermal", "_1overf"),
    "onoise_rshot": ("_thermal", "_1overf"),
    "onoise_r.xdut.xshaper.xr1.rbody": ("_thermal", "_1overf"),
    "onoise_r.xdut.xshaper.xr2.rbody": ("_thermal", "_1overf"),
}
GROUPS = {
    "pair": ["xdut.xcsa.xota.xmin*"],
    "sinks": ["xdut.xcsa.xota.xmsink*"],
    "reset": ["xdut.xcsa.xfb*", "rshot"],
    "r1": ["xdut.xshaper.xr1.*"],
}


def noise_raw_text(frequency, total_scale=1.0):
    """An ASCII raw file laid out as ngspice 45 writes the noise1 plot."""
    shape = 1 / (1 + (frequency / 1e7) ** 2)
    vectors = {"frequency": frequency}
    for name, level in DEVICES.items():
        vectors[name] = level * shape
        for part in PARTS[name]:
            vectors[name + part] = level * shape / math.sqrt(len(PARTS[name]))
    vectors["inoise_spectrum"] = 1e-15 * shape
    vectors["onoise_spectrum"] = total_scale * np.sqrt(sum((level * shape) ** 2 for level in DEVICES.values()))
    names = list(vectors)
    lines = ["Title: angcsa noise bench", "Date: Thu Dec 24 21:00:00  2026",
             "Command: ngspice-45", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(frequency)):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    return "\n".join(lines) + "\n\n"


def test_reader_groups_devices(tmp_path):
    frequency = ngspice_frequencies()
    path = tmp_path / "noise.raw"
    path.write_text(noise_raw_text(frequency))
    spectrum = read_noise(path)
    assert sorted(spectrum.devices) == sorted(
        ["xdut.xcsa.xota.xmin1.msky130_fd_pr__pfet_01v8", "xdut.xcsa.xota.xmsink1.msky130_fd_pr__nfet_01v8",
         "xdut.xcsa.xfb.rf", "rshot", "xdut.xshaper.xr1.rbody", "xdut.xshaper.xr2.rbody"])

    enc, members = enc_breakdown(spectrum, charge_gain(), GROUPS)
    print({group: round(value, 2) for group, value in enc.items()})
    assert members["rest"] == ["xdut.xshaper.xr2.rbody"]
    assert members["reset"] == ["xdut.xcsa.xfb.rf", "rshot"]
    groups_only = [value for group, value in enc.items() if group != "total"]
    assert math.sqrt(sum(value ** 2 for value in groups_only)) == pytest.approx(enc["total"], rel=1e-9)
    assert enc["pair"] / enc["sinks"] == pytest.approx(1.5, rel=1e-9)
    assert enc["r1"] / enc["rest"] == pytest.approx(1.2 / 0.5, rel=1e-9)


def test_overlapping_groups_raise(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(noise_raw_text(ngspice_frequencies()))
    with pytest.raises(NoiseError):
        enc_breakdown(read_noise(path), charge_gain(), {**GROUPS, "csa": ["xdut.xcsa.*"]})


@pytest.mark.parametrize("case", ["truncated", "cut_mid_number", "garbled_value", "garbled_header",
                                  "no_total", "wrong_total", "nan", "empty"])
def test_reader_rejects_bad_files(tmp_path, case):
    print(f"bad noise file: {case}")
    text = noise_raw_text(ngspice_frequencies())
    lines = text.splitlines(keepends=True)
    if case == "truncated":
        text = "".join(lines[: len(lines) * 2 // 3])
    elif case == "cut_mid_number":
        text = text.rstrip("\n")[:-4]
    elif case == "garbled_value":
        text = text.replace("e-07\n", "e-07x\n", 1)
    elif case == "garbled_header":
        text = text.replace("No. Points:", "No Points", 1)
    elif case == "no_total":
        text = text.replace("onoise_spectrum", "onoise_spectrum_renamed")
    elif case == "wrong_total":
        text = noise_raw_text(ngspice_frequencies(), total_scale=1.1)
    elif case == "nan":
        values = lines.index("Values:\n")
        lines[values + 3] = "\tnan\n"
        text = "".join(lines)
    elif case == "empty":
        text = ""
    path = tmp_path / "noise.raw"
    path.write_text(text)
    with pytest.raises((RawFileError, NoiseError)):
        read_noise(path)


ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "fixture.sp"


def fixture_deck(temp, code=5):
    corner = Corner("tt", Path("/models.spice"), Path("/leaves.spice"), Path("/run"), 1.8, temp)
    return ChannelBench(corner, parents=[], fixture=FIXTURE).deck(code, "fixture check", [])


def fixture_value(text, params):
    """Evaluate a {...} expression of the fixture with the deck's parameters."""
    units = {"u": "e-6", "n": "e-9", "p": "e-12", "f": "e-15"}
    expression = re.sub(r"(\d)([unpf])\b", lambda match: match.group(1) + units[match.group(2)], text)
    return eval(expression, {"floor": math.floor}, dict(params))


@pytest.mark.parametrize("temp", [-20.0, 27.0, 85.0])
def test_shot_resistor_matches_leakage(temp):
    deck = fixture_deck(temp)
    resistance = float(re.search(r"^Rshot in shot (\S+)$", deck, re.MULTILINE).group(1))
    kelvin = temp + 273.15
    print(f"{temp:g} C: Rshot {resistance / 1e6:.2f} Mohm")
    assert 4 * 1.380649e-23 * kelvin / resistance == pytest.approx(2 * CHARGE * 1e-9, rel=1e-5)
    if temp == 27.0:
        assert resistance == pytest.approx(51.7e6, rel=1e-3)


def test_deck_includes_the_fixture_with_its_parameters():
    deck = fixture_deck(27.0)
    assert f".include {FIXTURE}" in deck
    for line in (".param vdd=1.8", ".param code=5", ".param qfc=10", ".param ramp=0"):
        assert line in deck.splitlines()


def test_fixture_hit_carries_the_bench_charge():
    bench = ChannelBench(Corner("tt", Path("/m"), Path("/l"), Path("/r"), 1.8, 27.0), [], FIXTURE)
    text = FIXTURE.read_text()
    points = re.search(r"^Ihit vss in dc 0 ac 1 pwl\((.*)\)$", text, re.MULTILINE).group(1)
    params = {"qfc": bench.charge * 1e15, "thit": bench.hit_time}
    values = [fixture_value(field.strip("{}"), params) for field in points.split()]
    times, currents = values[0::2], values[1::2]
    assert np.trapezoid(currents, times) == pytest.approx(bench.charge, rel=1e-9)
    assert times[2] - times[1] == pytest.approx(bench.edge)
    assert times[3] - times[2] == pytest.approx(bench.flat)
    centroid = np.trapezoid(np.multiply(currents, times), times) / bench.charge
    assert centroid == pytest.approx(bench.charge_time, rel=1e-9)


def test_fixture_leakage_matches_the_shot_resistor():
    text = FIXTURE.read_text()
    leakage = re.search(r"^Ileak vss in (\S+)$", text, re.MULTILINE).group(1)
    assert fixture_value(leakage, {}) == pytest.approx(ChannelBench.leakage)


@pytest.mark.parametrize("code", range(8))
def test_fixture_trim_levels_spell_the_code(code):
    text = FIXTURE.read_text()
    levels = []
    for bit in range(3):
        expression = re.search(rf"^Vt{bit} t{bit}x vss {{(.*)}}$", text, re.MULTILINE).group(1)
        levels.append(fixture_value(expression, {"vdd": 1.8, "code": code}))
    assert levels == [1.8 * ((code >> bit) & 1) for bit in range(3)]


def test_no_silent_fallback_outside_signoff():
    with pytest.raises(SpiceError):
        corner_from_environment(Path("/work/main"), {}, local=False)


def test_fixture_parameters_follow_signoff():
    parameters = fixture_parameters({"SIGNOFF_CLOAD": "1p", "SIGNOFF_CSTRIP": "4.5p"})
    assert parameters == {"cstrip": "4.5p", "cload": "1p"}
    assert fixture_parameters({}) == FIXTURE_PARAMETERS
    corner = Corner("tt", Path("/m"), Path("/l"), Path("/r"), 1.8, 27.0)
    deck = ChannelBench(corner, [], FIXTURE, parameters=parameters).deck(3, "load check", [])
    assert ".param cload=1p" in deck.splitlines()
    assert ".param cstrip=4.5p" in deck.splitlines()


def test_fixture_parameters_refuse_a_garbled_value():
    with pytest.raises(SpiceError):
        fixture_parameters({"SIGNOFF_CLOAD": "1 pF"})


def test_every_fixture_deck_sets_the_fixture_parameters():
    used = set(re.findall(r"\b[a-z_]\w*\b", " ".join(re.findall(r"{([^}]*)}", FIXTURE.read_text()))))
    used -= {"floor", "vdd"}
    decks = [path for path in (ROOT / "benches").glob("*.sp") if ".include fixture.sp" in path.read_text()]
    assert decks
    for deck in decks:
        params = set(re.findall(r"^\.param (\w+)=", deck.read_text(), re.MULTILINE))
        print(f"{deck.name}: sets {', '.join(sorted(params & used))}")
        assert used <= params, f"{deck.name} lacks {', '.join(sorted(used - params))}"
    bench_params = set(re.findall(r"^\.param (\w+)=", fixture_deck(27.0), re.MULTILINE))
    assert used <= bench_params
