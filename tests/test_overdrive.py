# ---------------------------------------------------------------------------
# test_overdrive.py  Tests of the delay against overdrive fit
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from fumtrim import overdrive, waves

VDD         = 1.8
COMMON_MODE = 0.9
TRIP        = -0.3e-3
OVERDRIVES  = [2e-3, 5e-3, 10e-3, 20e-3, 50e-3]
WINDOWS     = [12e-6, 6e-6, 4e-6, 3e-6, 2e-6]
SETTLE      = 2e-6
INPUT_EDGE  = 10e-9
OUTPUT_TAU  = 15e-9
RISE_T0     = 0.45e-6
RISE_Q      = 6e-9
FALL_T0     = 0.50e-6
FALL_Q      = 11e-9
TIGHT       = 1e-3
LOOSE       = 0.01


def within(value, truth, tolerance=TIGHT):
    return abs(value - truth) <= tolerance * abs(truth)


def exact(t0, q, overdrives=OVERDRIVES):
    return [t0 + q / value for value in overdrives]


# ---------------------------------------------------------------------------
# Synthetic schedule
# ---------------------------------------------------------------------------

def schedule_transient(rise=(RISE_T0, RISE_Q), fall=(FALL_T0, FALL_Q),
                       overdrives=OVERDRIVES, trip=TRIP, seed=5):
    """Columns of a bench run whose delays follow t0 + q / overdrive.

    The input starts 100 mV below the trip point. For each overdrive it
    steps up to that overdrive, on to 100 mV above, down to the overdrive
    below and back to 100 mV below, holding each level for the overdrive's
    window or the settling time, with 10 ns edges as in the bench.
    """
    times, levels = [0.0], [trip - 0.1]
    output_edges = []
    now = SETTLE
    for value, window in zip(overdrives, WINDOWS):
        for sign, (t0, q) in ((1, rise), (-1, fall)):
            start = trip - 0.1 * sign
            target = trip + value * sign
            times += [now, now + INPUT_EDGE]
            levels += [start, target]
            crossing = now + INPUT_EDGE * 0.1 / (0.1 + value)
            output_edges.append(crossing + t0 + q / value)
            now += window
            times += [now, now + INPUT_EDGE]
            levels += [target, trip + 0.1 * sign]
            now += SETTLE
    times.append(now)
    levels.append(trip - 0.1)

    generator = np.random.default_rng(seed)
    steps = generator.uniform(2e-9, 10e-9, size=int(now / 2e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.unique(np.concatenate([time[time < now], times]))

    out = np.zeros_like(time)
    for up, down in zip(output_edges[0::2], output_edges[1::2]):
        out += (0.5 * (1 + np.tanh((time - up) / (2 * OUTPUT_TAU)))
                * 0.5 * (1 - np.tanh((time - down) / (2 * OUTPUT_TAU))))
    difference = np.interp(time, times, levels)
    return {"time":   time,
            "v(inp)": COMMON_MODE + difference / 2,
            "v(inn)": COMMON_MODE - difference / 2,
            "v(out)": VDD * out}


@pytest.fixture
def transient_file(tmp_path):
    path = tmp_path / "overdrive.dat"
    waves.write(path, schedule_transient())
    return path


def command(path, overdrives="2,5,10,20,50", trip="-0.3e-3"):
    return ["--vdd", "1.8", "--trip", trip, "--overdrives", overdrives,
            str(path)]


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def test_exact_data_is_recovered():
    fit = overdrive.fit_delay(OVERDRIVES, exact(RISE_T0, RISE_Q))
    assert within(fit.t0, RISE_T0)
    assert within(fit.q, RISE_Q)
    assert fit.worst_error < 1e-9
    assert within(fit.delay(7e-3), RISE_T0 + RISE_Q / 7e-3)


@pytest.mark.parametrize("t0, q", [(2 * RISE_T0, RISE_Q),
                                   (RISE_T0, 2 * RISE_Q)])
def test_factor_of_two_is_caught(t0, q):
    fit = overdrive.fit_delay(OVERDRIVES, exact(t0, q))
    assert within(fit.t0, t0)
    assert within(fit.q, q)
    assert not (within(fit.t0, RISE_T0, 0.5) and within(fit.q, RISE_Q, 0.5))


def test_worst_error_of_a_bent_curve():
    delays = exact(RISE_T0, RISE_Q)
    delays[2] *= 1.2
    fit = overdrive.fit_delay(OVERDRIVES, delays)
    assert 0.05 < fit.worst_error < 0.2


def test_two_points_fit_exactly():
    fit = overdrive.fit_delay(OVERDRIVES[:2], exact(RISE_T0, RISE_Q)[:2])
    assert within(fit.q, RISE_Q)
    assert fit.worst_error < 1e-9


@pytest.mark.parametrize("overdrives, delays", [
    ([10e-3], [1e-6]),
    ([10e-3, 10e-3], [1e-6, 1e-6]),
])
def test_fewer_than_two_points_fail(overdrives, delays):
    with pytest.raises(ValueError, match="fewer than the two"):
        overdrive.fit_delay(overdrives, delays)


@pytest.mark.parametrize("delays", [[1e-6, -1e-6], [1e-6, float("nan")],
                                    [1e-6, 0.0]])
def test_bad_delays_fail(delays):
    with pytest.raises(ValueError, match="positive"):
        overdrive.fit_delay([5e-3, 10e-3], delays)


# ---------------------------------------------------------------------------
# Schedule from a transient
# ---------------------------------------------------------------------------

def test_edges_follow_schedule(transient_file):
    rising, falling = overdrive.file_schedule(transient_file, VDD, TRIP,
                                              OVERDRIVES)
    for measured, truth in zip(rising, exact(RISE_T0, RISE_Q)):
        assert within(measured, truth, LOOSE)
    for measured, truth in zip(falling, exact(FALL_T0, FALL_Q)):
        assert within(measured, truth, LOOSE)


def test_command_prints_each_edge_and_fit(transient_file, capsys):
    assert overdrive.main(command(transient_file)) == 0
    printed = figures(capsys.readouterr().out)
    assert within(printed["tpd_rise_od2_us"],
                  (RISE_T0 + RISE_Q / 2e-3) * 1e6, LOOSE)
    assert within(printed["tpd_fall_od50_us"],
                  (FALL_T0 + FALL_Q / 50e-3) * 1e6, LOOSE)
    assert within(printed["delay_t0_rise_us"], RISE_T0 * 1e6, LOOSE)
    assert within(printed["delay_q_rise_mv_us"], RISE_Q * 1e9, LOOSE)
    assert within(printed["delay_t0_fall_us"], FALL_T0 * 1e6, LOOSE)
    assert within(printed["delay_q_fall_mv_us"], FALL_Q * 1e9, LOOSE)
    assert printed["delay_fit_error_pct"] < 1


def test_swapped_edges_are_told_apart(tmp_path, capsys):
    path = tmp_path / "overdrive.dat"
    waves.write(path, schedule_transient(rise=(FALL_T0, FALL_Q),
                                         fall=(RISE_T0, RISE_Q)))
    assert overdrive.main(command(path)) == 0
    printed = figures(capsys.readouterr().out)
    assert within(printed["delay_q_rise_mv_us"], FALL_Q * 1e9, LOOSE)
    assert within(printed["delay_q_fall_mv_us"], RISE_Q * 1e9, LOOSE)


def test_inverted_output_fails(tmp_path, capsys):
    columns = schedule_transient()
    columns["v(out)"] = VDD - columns["v(out)"]
    path = tmp_path / "overdrive.dat"
    waves.write(path, columns)
    assert overdrive.main(command(path)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "falling after the rising input" in captured.err


def test_schedule_out_of_order_fails(transient_file, capsys):
    assert overdrive.main(command(transient_file,
                                  overdrives="5,2,10,20,50")) != 0
    assert "declared +5 mV" in capsys.readouterr().err


def test_missing_overdrive_fails(transient_file, capsys):
    assert overdrive.main(command(transient_file,
                                  overdrives="2,5,10,20")) != 0
    assert "expected 8 edges" in capsys.readouterr().err


def test_wrong_trip_fails(transient_file, capsys):
    assert overdrive.main(command(transient_file, trip="1.2e-3")) != 0
    assert "declared" in capsys.readouterr().err


def test_truncated_file_fails(transient_file, capsys):
    text = transient_file.read_text()
    transient_file.write_text(text[:-7])
    with pytest.raises(ValueError, match="cut short|fields"):
        overdrive.file_schedule(transient_file, VDD, TRIP, OVERDRIVES)
    assert overdrive.main(command(transient_file)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "overdrive.dat" in captured.err


def test_garbled_file_fails(transient_file, capsys):
    lines = transient_file.read_text().split("\n")
    lines[400] = lines[400].replace(".", ",", 1)
    transient_file.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="line 401 .* not a number"):
        overdrive.file_schedule(transient_file, VDD, TRIP, OVERDRIVES)
    assert overdrive.main(command(transient_file)) != 0
    assert capsys.readouterr().out == ""


def test_transient_cut_short_fails(tmp_path, capsys):
    columns = schedule_transient()
    kept = columns["time"] < 44e-6
    path = tmp_path / "overdrive.dat"
    waves.write(path, {name: values[kept] for name, values in columns.items()})
    assert overdrive.main(command(path)) != 0
    assert "expected 10 edges" in capsys.readouterr().err


def test_bad_overdrive_list_fails(transient_file, capsys):
    with pytest.raises(SystemExit):
        overdrive.main(command(transient_file, overdrives="2,x"))
    with pytest.raises(SystemExit):
        overdrive.main(command(transient_file, overdrives="2,-5"))
