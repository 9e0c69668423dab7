# ---------------------------------------------------------------------------
# test_delay.py  Tests of the delay extractor
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fumtrim import delay, waves

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

VDD         = 1.8
COMMON_MODE = 0.9
TRIP        = 0.4e-3
RISE_DELAY  = 0.8e-6
FALL_DELAY  = 1.3e-6
INPUT_EDGE  = 10e-9
OUTPUT_TAU  = 15e-9
TOLERANCE   = 0.01


# ---------------------------------------------------------------------------
# Synthetic transient
# ---------------------------------------------------------------------------

def within(value, truth):
    return abs(value - truth) <= TOLERANCE * abs(truth)


def step_transient(rise=RISE_DELAY, fall=FALL_DELAY, trip=TRIP, seed=3):
    """Columns of a bench run with the given delays.

    The input steps from 100 mV below the trip point to 10 mV above it at
    2 us, moves on to 100 mV above at 4 us, and steps to 10 mV below at
    6 us. Each step takes 10 ns, so it crosses the trip point 100/110 of the
    way through. The output edges are tanh shapes centred at each input
    crossing plus its delay, sampled at ngspice-like uneven time steps.
    """
    rise_start, settle, fall_start, stop = 2e-6, 4e-6, 6e-6, 10e-6
    corner_times = [0, rise_start, rise_start + INPUT_EDGE, settle,
                    settle + INPUT_EDGE, fall_start, fall_start + INPUT_EDGE,
                    stop]
    corner_levels = [trip - 0.1, trip - 0.1, trip + 0.01, trip + 0.01,
                     trip + 0.1, trip + 0.1, trip - 0.01, trip - 0.01]

    generator = np.random.default_rng(seed)
    steps = generator.uniform(2e-9, 10e-9, size=int(stop / 2e-9))
    time  = np.concatenate([[0.0], np.cumsum(steps)])
    time  = np.unique(np.concatenate([time[time < stop], corner_times]))

    crossing_fraction = 0.1 / 0.11
    output_rise = rise_start + INPUT_EDGE * crossing_fraction + rise
    output_fall = fall_start + INPUT_EDGE * crossing_fraction + fall
    high = 0.5 * (1 + np.tanh((time - output_rise) / (2 * OUTPUT_TAU)))
    low  = 0.5 * (1 - np.tanh((time - output_fall) / (2 * OUTPUT_TAU)))

    difference = np.interp(time, corner_times, corner_levels)
    return {"time":   time,
            "v(inp)": COMMON_MODE + difference / 2,
            "v(inn)": COMMON_MODE - difference / 2,
            "v(out)": VDD * high * low}


def edges_of(columns, trip=TRIP):
    return delay.edge_delays(columns["time"], columns["v(inp)"],
                             columns["v(inn)"], columns["v(out)"], VDD, trip)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


# ---------------------------------------------------------------------------
# Known delays
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(RISE_DELAY, FALL_DELAY),
                                        (FALL_DELAY, RISE_DELAY)])
@pytest.mark.parametrize("trip", [TRIP, -1.1e-3])
def test_known_delays_recovered(rise, fall, trip):
    edges = edges_of(step_transient(rise, fall, trip), trip)
    assert [edge.name for edge in edges] == ["rising", "falling"]
    recovered_rise, recovered_fall = delay.rise_and_fall(edges)
    assert within(recovered_rise, rise)
    assert within(recovered_fall, fall)


def test_doubled_delay_is_caught():
    recovered, _ = delay.rise_and_fall(edges_of(step_transient(
        rise=2 * RISE_DELAY)))
    assert within(recovered, 2 * RISE_DELAY)
    assert not within(recovered, RISE_DELAY)
    assert abs(recovered - RISE_DELAY) > 50 * TOLERANCE * RISE_DELAY


def test_doubled_time_scale_is_caught():
    columns = step_transient()
    columns["time"] = 2 * columns["time"]
    rise, fall = delay.rise_and_fall(edges_of(columns))
    assert not within(rise, RISE_DELAY)
    assert not within(fall, FALL_DELAY)
    assert within(rise, 2 * RISE_DELAY)


# ---------------------------------------------------------------------------
# Wrong edges
# ---------------------------------------------------------------------------

def test_output_falling_after_rising_input_fails():
    columns = step_transient()
    columns["v(out)"] = VDD - columns["v(out)"]
    with pytest.raises(ValueError, match="falling after the rising input"):
        edges_of(columns)


def test_swapped_inputs_fail():
    columns = step_transient()
    columns["v(inp)"], columns["v(inn)"] = columns["v(inn)"], columns["v(inp)"]
    with pytest.raises(ValueError, match="swapped edge"):
        edges_of(columns)


def test_missing_output_edge_fails():
    columns = step_transient()
    stays_high = columns["time"] > 5e-6
    columns["v(out)"][stays_high] = VDD
    with pytest.raises(ValueError, match="no output edge after the falling"):
        edges_of(columns)


def test_output_glitch_fails():
    columns = step_transient()
    glitch = (columns["time"] > 4.5e-6) & (columns["time"] < 4.6e-6)
    columns["v(out)"][glitch] = 0.0
    with pytest.raises(ValueError, match="3 times"):
        edges_of(columns)


def test_output_edge_before_first_input_edge_fails():
    columns = step_transient()
    columns["v(out)"][columns["time"] < 0.5e-6] = VDD
    with pytest.raises(ValueError, match="before the first input edge"):
        edges_of(columns)


def test_input_that_never_crosses_fails():
    columns = step_transient()
    with pytest.raises(ValueError, match="never crosses"):
        edges_of(columns, trip=0.3)


def test_rising_edge_alone_fails():
    columns = step_transient()
    kept = columns["time"] < 5e-6
    edges = edges_of({name: values[kept] for name, values in columns.items()})
    with pytest.raises(ValueError, match="found rising$"):
        delay.rise_and_fall(edges)


# ---------------------------------------------------------------------------
# Files and command line
# ---------------------------------------------------------------------------

@pytest.fixture
def transient_file(tmp_path):
    path = tmp_path / "steps.txt"
    waves.write(path, step_transient())
    return path


def test_command_prints_each_edge(transient_file, capsys):
    assert delay.main(["--vdd", "1.8", "--trip", "0.4e-3",
                       str(transient_file)]) == 0
    printed = figures(capsys.readouterr().out)
    assert list(printed) == ["tpd_us", "tpd_rise_us", "tpd_fall_us"]
    assert len(printed["tpd_us"]) == 2
    assert within(printed["tpd_us"][0], 0.8)
    assert within(printed["tpd_us"][1], 1.3)
    assert printed["tpd_rise_us"] == [printed["tpd_us"][0]]
    assert printed["tpd_fall_us"] == [printed["tpd_us"][1]]


def test_command_takes_negative_trip_in_exponent_form(tmp_path, capsys):
    path = tmp_path / "steps.txt"
    waves.write(path, step_transient(trip=-1.1e-3))
    assert delay.main(["--vdd", "1.8", "--trip", "-1.1e-03", str(path)]) == 0
    assert within(figures(capsys.readouterr().out)["tpd_rise_us"][0], 0.8)


def test_truncated_file_fails(transient_file, capsys):
    text = transient_file.read_text()
    transient_file.write_text(text[:-12])
    with pytest.raises(ValueError, match="cut short|fields"):
        delay.file_delays(transient_file, VDD, TRIP)
    assert delay.main(["--vdd", "1.8", "--trip", "0.4e-3",
                       str(transient_file)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "steps.txt" in captured.err


def test_garbled_file_fails(transient_file, capsys):
    lines = transient_file.read_text().split("\n")
    lines[300] = lines[300].replace(".", ",", 1)
    transient_file.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="line 301 .* not a number"):
        delay.file_delays(transient_file, VDD, TRIP)
    assert delay.main(["--vdd", "1.8", "--trip", "0.4e-3",
                       str(transient_file)]) != 0
    assert capsys.readouterr().out == ""


def test_missing_column_fails(tmp_path, capsys):
    columns = step_transient()
    del columns["v(inn)"]
    waves.write(tmp_path / "steps.txt", columns)
    assert delay.main(["--vdd", "1.8", "--trip", "0.4e-3",
                       str(tmp_path / "steps.txt")]) != 0
    assert "v(inn)" in capsys.readouterr().err


def test_command_on_ngspice_transient(tmp_path, run_deck):
    run_deck(CASES / "delay_pwl.cir", tmp_path)
    command = [sys.executable, "-m", "fumtrim.delay", "--vdd", "1.8",
               "--trip", "0.4e-3", str(tmp_path / "delay_steps.txt")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert within(printed["tpd_rise_us"][0], 0.8)
    assert within(printed["tpd_fall_us"][0], 1.3)
