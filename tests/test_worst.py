# ---------------------------------------------------------------------------
# test_worst.py  Tests of the worst-case picker
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fumtrim import worst

ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------------------
# Picker
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([2.0, 1.0],        (2.0, 0)),
    ([1.0, 2.0],        (2.0, 1)),
    ([-2.0, 1.0],       (-2.0, 0)),
    ([1.0, -2.0],       (-2.0, 1)),
    ([0.3, -1.7, 1.2],  (-1.7, 1)),
    ([1.2, -1.7, 0.3],  (-1.7, 1)),
    ([-0.4, 0.1, -0.9], (-0.9, 2)),
    ([0.0],             (0.0, 0)),
])
def test_largest_magnitude(values, expected):
    assert worst.largest_magnitude(values) == expected


def test_equal_magnitudes_give_the_first():
    assert worst.largest_magnitude([1.5, -1.5]) == (1.5, 0)
    assert worst.largest_magnitude([-1.5, 1.5]) == (-1.5, 0)


def test_numpy_values_are_taken():
    assert worst.largest_magnitude(np.array([0.2, -3.1, 3.0])) == (-3.1, 1)


@pytest.mark.parametrize("values, message", [
    ([],                     "no values"),
    ([0.3, math.nan, 1.2],   "not finite"),
    ([math.inf, 0.3],        "not finite"),
    ([0.3, -math.inf],       "not finite"),
    ([0.3, "1.2"],           "not a number"),
    ([0.3, None],            "not a number"),
    ([True, 0.3],            "not a number"),
])
def test_bad_values_fail(values, message):
    with pytest.raises(ValueError, match=message):
        worst.largest_magnitude(values)


def test_figure_line_prints_magnitude():
    assert worst.worst_line("vos_trim_all_mv", [0.3, -1.7, 1.2]) == \
        "vos_trim_all_mv = 1.7"
    with pytest.raises(ValueError, match="identifier"):
        worst.worst_line("vos trim", [0.3])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_prints_magnitude(capsys):
    assert worst.main(["vos_trim_all_mv", "0.3", "-1.7e+00", "1.2"]) == 0
    assert capsys.readouterr().out == "vos_trim_all_mv = 1.7\n"


@pytest.mark.parametrize("arguments", [
    ["vos_trim_all_mv"],
    ["vos_trim_all_mv", "0.3", "nan"],
    ["vos_trim_all_mv", "0.3", "1.2x"],
    [],
])
def test_command_fails_on_bad_input(arguments, capsys):
    assert worst.main(arguments) != 0
    assert capsys.readouterr().out == ""


def test_command_as_module():
    result = subprocess.run([sys.executable, "-m", "fumtrim.worst", "worst",
                             "-0.25", "2.5e-01", "-3e-2"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "worst = 0.25\n"
