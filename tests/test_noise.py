# ---------------------------------------------------------------------------
# test_noise.py  Tests of the input noise integrator
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fumtrim import noise, waves

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

LOW       = 0.1
HIGH      = 100e6
WHITE     = 150e-9
POLE      = 5e3
DC_GAIN   = 8000.0
FLICKER   = 1e-10
TOLERANCE = 0.01
BOLTZMANN = 1.380649e-23


# ---------------------------------------------------------------------------
# Synthetic spectra
# ---------------------------------------------------------------------------

def within(value, truth, tolerance=TOLERANCE):
    return abs(value - truth) <= tolerance * abs(truth)


def frequencies(points_per_decade=20):
    decades = math.log10(HIGH / LOW)
    return np.logspace(math.log10(LOW), math.log10(HIGH),
                       round(decades * points_per_decade) + 1)


def single_pole(white=WHITE, pole=POLE, dc_gain=DC_GAIN, flicker=0.0):
    """Output density and gain of a white (and 1/f) input behind one pole.

    The input-referred power density is white^2 + flicker / f.
    """
    frequency = frequencies()
    gain = dc_gain / np.sqrt(1 + (frequency / pole) ** 2)
    input_density = np.sqrt(white ** 2 + flicker / frequency)
    return {"frequency": frequency, "onoise_spectrum": input_density * gain,
            "gain": gain}


def pole_band(pole=POLE):
    """Integral of 1 / (1 + (f/fp)^2) over the band."""
    return pole * (math.atan(HIGH / pole) - math.atan(LOW / pole))


def flicker_band(pole=POLE):
    """Integral of 1 / (f (1 + (f/fp)^2)) over the band."""
    return (math.log(HIGH / LOW)
            - 0.5 * math.log((1 + (HIGH / pole) ** 2)
                             / (1 + (LOW / pole) ** 2)))


def of(columns):
    return noise.input_noise(columns["frequency"],
                             columns["onoise_spectrum"], columns["gain"])


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_single_pole_white_noise():
    result = of(single_pole())
    # e * sqrt(pi/2 * fp) over an unbounded band, 13.29 uV here
    assert within(result.rms, WHITE * math.sqrt(math.pi / 2 * POLE))
    assert within(result.rms, WHITE * math.sqrt(pole_band()), 1e-3)
    assert within(result.bandwidth, pole_band(), 1e-3)
    assert within(result.gain, DC_GAIN, 1e-6)
    assert within(result.density_at(10e3), WHITE, 1e-3)


@pytest.mark.parametrize("white, pole", [(2 * WHITE, POLE),
                                         (WHITE, 4 * POLE)])
def test_factor_of_two_is_caught(white, pole):
    reference = of(single_pole()).rms
    result = of(single_pole(white=white, pole=pole)).rms
    assert within(result, 2 * reference)
    assert not within(result, reference, 0.5)


def test_gain_alone_does_not_move_input_noise():
    reference = of(single_pole())
    doubled = of(single_pole(dc_gain=2 * DC_GAIN))
    assert within(doubled.rms, reference.rms, 1e-6)
    assert within(doubled.gain, 2 * DC_GAIN, 1e-6)


def test_flicker_noise():
    result = of(single_pole(flicker=FLICKER))
    power = WHITE ** 2 * pole_band() + FLICKER * flicker_band()
    assert within(result.rms, math.sqrt(power))
    assert result.rms > 2 * of(single_pole()).rms
    assert within(result.density_at(10.0),
                  math.sqrt(WHITE ** 2 + FLICKER / 10.0), 1e-3)


def test_coarse_grid_still_integrates():
    columns = single_pole(flicker=FLICKER)
    coarse = {name: values[::4] for name, values in columns.items()}
    assert within(of(coarse).rms, of(columns).rms)


# ---------------------------------------------------------------------------
# Spectra that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("column", ["onoise_spectrum", "gain"])
def test_zero_fails(column):
    columns = single_pole()
    columns[column][40] = 0.0
    with pytest.raises(ValueError, match="not positive"):
        of(columns)


def test_silent_spectrum_fails():
    columns = single_pole()
    columns["onoise_spectrum"][:] = 0.0
    with pytest.raises(ValueError, match="reads zero"):
        of(columns)


@pytest.mark.parametrize("column", ["onoise_spectrum", "gain", "frequency"])
def test_nan_fails(column):
    columns = single_pole()
    columns[column][70] = math.nan
    with pytest.raises(ValueError, match="non-finite"):
        of(columns)


def test_band_above_dc_fails():
    columns = single_pole(pole=1.0)
    with pytest.raises(ValueError, match="does not start at DC"):
        of(columns)


def test_gain_not_rolled_off_fails():
    columns = single_pole(pole=30e6)
    with pytest.raises(ValueError, match="not rolled off"):
        of(columns)


def test_falling_frequency_fails():
    columns = single_pole()
    columns["frequency"] = columns["frequency"][::-1].copy()
    with pytest.raises(ValueError, match="does not rise"):
        of(columns)


def test_too_few_points_fail():
    columns = {name: values[:5] for name, values in single_pole().items()}
    with pytest.raises(ValueError, match="too few"):
        of(columns)


# ---------------------------------------------------------------------------
# Parts of each device
# ---------------------------------------------------------------------------

DEVICE = "m.xdut.xfold.xmnm1.msky130_fd_pr__nfet_01v8"
LOAD   = "m.xl1.x1.msky130_fd_pr__pfet_01v8_hvt"


def parts_text(separator=".", resistor=0.0):
    mos = [(DEVICE, 3e-3), (LOAD, 4e-3)]
    rows = [("onoise_total", math.sqrt(9e-6 + 16e-6 + resistor ** 2)),
            ("inoise_total", 1e-6)]
    for device, value in mos:
        rows.append((f"onoise_total{separator}{device}", value))
        rows.append((f"onoise_total{separator}{device}{separator}id",
                     value * 0.8))
        rows.append((f"onoise_total{separator}{device}{separator}1overf",
                     value * 0.6))
    if resistor:
        rows.append((f"onoise_total{separator}rip", resistor))
        rows.append((f"onoise_total{separator}rip{separator}thermal",
                     resistor))
    return "".join(f"{name} = {value:.9e}\n" for name, value in rows)


@pytest.mark.parametrize("separator", [".", "_"])
def test_transistors_make_every_part(tmp_path, separator):
    path = tmp_path / "parts.txt"
    path.write_text(parts_text(separator))
    total, devices = noise.read_parts(path)
    assert sorted(devices) == sorted([DEVICE, LOAD])
    assert within(noise.mos_share(devices, total), 1.0, 1e-6)


def test_noisy_resistor_lowers_share(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text(parts_text(resistor=5e-3))
    total, devices = noise.read_parts(path)
    assert "rip" in devices
    assert within(noise.mos_share(devices, total), 0.5, 1e-6)


def test_parts_without_transistors_fail(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text("onoise_total = 1e-3\nonoise_total.rip = 1e-3\n")
    total, devices = noise.read_parts(path)
    with pytest.raises(ValueError, match="no transistor"):
        noise.mos_share(devices, total)


@pytest.mark.parametrize("text, message", [
    ("inoise_total = 1e-6\n", "no onoise_total"),
    ("onoise_total = nan\n", "not a number"),
    ("onoise_total 1e-3\n", "not 'name = value'"),
])
def test_bad_parts_fail(tmp_path, text, message):
    path = tmp_path / "parts.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        noise.read_parts(path)


# ---------------------------------------------------------------------------
# Files and command line
# ---------------------------------------------------------------------------

@pytest.fixture
def spectrum_file(tmp_path):
    path = tmp_path / "noise.dat"
    waves.write(path, single_pole(flicker=FLICKER))
    return path


def test_command_prints_figures_and_spectrum(spectrum_file, tmp_path,
                                             capsys):
    csv = tmp_path / "input.csv"
    assert noise.main([str(spectrum_file), "--csv", str(csv)]) == 0
    output = capsys.readouterr().out
    assert "estimate" in output
    printed = figures(output)
    power = WHITE ** 2 * pole_band() + FLICKER * flicker_band()
    assert within(printed["noise_uv_rms"], math.sqrt(power) * 1e6)
    assert within(printed["noise_bw_hz"], pole_band())
    assert within(printed["noise_gain"], DC_GAIN)
    assert within(printed["noise_density_10khz_nv"],
                  math.sqrt(WHITE ** 2 + FLICKER / 10e3) * 1e9)
    assert "noise_mos_share_pct" not in printed

    lines = csv.read_text().splitlines()
    assert lines[0] == "frequency_hz,input_noise_nv_rthz"
    assert len(lines) == len(frequencies()) + 1
    first = [float(field) for field in lines[1].split(",")]
    assert within(first[0], LOW, 1e-6)
    assert within(first[1], math.sqrt(WHITE ** 2 + FLICKER / LOW) * 1e9,
                  1e-5)


def test_command_checks_total_against_parts(spectrum_file, tmp_path,
                                            capsys):
    power = noise.file_noise(spectrum_file).output_power
    parts = tmp_path / "parts.txt"
    parts.write_text(f"onoise_total = {math.sqrt(power):.9e}\n"
                     f"onoise_total.{DEVICE} = {math.sqrt(power):.9e}\n")
    assert noise.main([str(spectrum_file), "--parts", str(parts)]) == 0
    assert figures(capsys.readouterr().out)["noise_mos_share_pct"] == 100

    parts.write_text(f"onoise_total = {2 * math.sqrt(power):.9e}\n"
                     f"onoise_total.{DEVICE} = {2 * math.sqrt(power):.9e}\n")
    assert noise.main([str(spectrum_file), "--parts", str(parts)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "differs" in captured.err


def test_truncated_file_fails(spectrum_file, capsys):
    text = spectrum_file.read_text()
    spectrum_file.write_text(text[:-9])
    with pytest.raises(ValueError, match="cut short|fields"):
        noise.file_noise(spectrum_file)
    assert noise.main([str(spectrum_file)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "noise.dat" in captured.err


def test_garbled_file_fails(spectrum_file, capsys):
    lines = spectrum_file.read_text().split("\n")
    lines[50] = lines[50].replace("e", "x", 1)
    spectrum_file.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="line 51 .* not a number"):
        noise.file_noise(spectrum_file)
    assert noise.main([str(spectrum_file)]) != 0
    assert capsys.readouterr().out == ""


def test_missing_file_fails(tmp_path, capsys):
    assert noise.main([str(tmp_path / "absent.dat")]) != 0
    assert "no such file" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def test_command_on_ngspice_kt_over_c(tmp_path, run_deck):
    run_deck(CASES / "noise_rc.cir", tmp_path)
    command = [sys.executable, "-m", "fumtrim.noise",
               str(tmp_path / "noise_rc.dat")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    kelvin = 27 + 273.15
    assert within(printed["noise_uv_rms"],
                  math.sqrt(BOLTZMANN * kelvin / 10e-12) * 1e6)
    assert within(printed["noise_gain"], 1000)

    total, _ = noise.read_parts(tmp_path / "noise_rc_parts.txt")
    assert within(printed["noise_uv_rms"], total / 1000 * 1e6)


def test_silent_ngspice_deck_fails(tmp_path, run_deck):
    deck = tmp_path / "silent.cir"
    text = (CASES / "noise_rc.cir").read_text()
    deck.write_text(text.replace("10meg\n", "10meg noisy=0\n", 1))
    assert "noisy=0" in deck.read_text()
    run_deck(deck, tmp_path)
    with pytest.raises(ValueError, match="reads zero"):
        noise.file_noise(tmp_path / "noise_rc.dat")
