# ---------------------------------------------------------------------------
# test_yield.py  Yield bench's header seeding and population
# ---------------------------------------------------------------------------
import numpy as np
import pytest
from conftest import load_bench

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1 \n.temp 27\n"

bench = load_bench("yield")


def test_header_gets_mismatch_and_seed():
    header = bench.seeded_header(HEADER, 117)
    assert ".option seed=117" in header
    assert ".param MC_MM_SWITCH=1" in header
    assert "seed=1 " not in header
    assert "MC_MM_SWITCH=0" not in header


@pytest.mark.parametrize("damaged", [HEADER.replace(".option seed=1 \n", ""),
                                     HEADER + ".option seed=4\n",
                                     HEADER.replace(".param MC_MM_SWITCH=0\n", "")])
def test_header_without_one_seed_or_switch_fails(damaged):
    with pytest.raises(ValueError):
        bench.seeded_header(damaged, 101)


def blocks_from(raw, step, unit):
    # bit 0 is one unit, the range ends lie 16 and 15 mean steps out
    return [{"code16": r, "code17": r - u * s, "code0": r + 16 * s, "code31": r - 15 * s}
            for r, s, u in zip(raw, step, unit)]


def test_population_recovers_known_spread():
    rng = np.random.default_rng(5)
    raw = 0.3e-3 + 1.5e-3 * rng.standard_normal(400)
    step = 0.75e-3 * (1 + 0.05 * rng.standard_normal(400))
    unit = 1 + 0.02 * rng.standard_normal(400)
    parts, step_sigma = bench.population(blocks_from(raw, step, unit), 25e-6)
    assert parts.raw_mean == pytest.approx(0.3e-3, abs=0.2e-3)
    assert parts.raw_sigma == pytest.approx(1.5e-3, rel=0.1)
    assert parts.step == pytest.approx(0.75e-3, rel=0.01)
    assert step_sigma == pytest.approx(0.05, rel=0.1)
    assert parts.unit_sigma == pytest.approx(0.02, rel=0.1)
    assert parts.step_sigma == pytest.approx(np.sqrt(step_sigma**2 - parts.unit_sigma**2 / 31))
    assert parts.noise_rms == 25e-6


def test_population_needs_samples_and_a_falling_trip():
    with pytest.raises(ValueError):
        bench.population(blocks_from([0, 1e-3], [0.75e-3] * 2, [1, 1]), 0.0)
    with pytest.raises(ValueError):
        bench.population(blocks_from([0, 1e-3, 2e-3], [0.75e-3, -0.75e-3, 0.75e-3], [1, 1, 1]), 0.0)
    with pytest.raises(ValueError):
        bench.population(blocks_from([0, 1e-3, 2e-3], [0.75e-3] * 3, [1, -1, 1]), 0.0)
