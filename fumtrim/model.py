# ---------------------------------------------------------------------------
# model.py  Error-and-noise model of the trimmed comparator
# ---------------------------------------------------------------------------
# Offsets are trip points in volts: the differential input (INP - INN) at
# which OUT crosses mid-supply. A higher code steers more DAC current to the
# summing node that lowers the trip point.

import math
from dataclasses import dataclass, field

import numpy as np

from fumtrim import overdrive

BITS = 5
CODE_MID = 16
CODE_MAX = 31
SPEC_TRIMMED = 1.5e-3


def bit(code, index):
    return (code >> index) & 1


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise TypeError(f"trim code must be an integer, got {code!r}")
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"trim code must be 0 to {CODE_MAX}, got {code}")


def check_volts(value, what):
    if not math.isfinite(value):
        raise ValueError(f"{what} must be finite, got {value!r}")
    if abs(value) > 1.0:
        raise ValueError(f"{what} must be in volts, got {value!r}")

# ---------------------------------------------------------------------------
# Trim DAC
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Dac:
    """Each bit's weight referred to the input, bit 0 first, and the search unit."""

    weights: tuple
    search_shift: float

    def __post_init__(self):
        if len(self.weights) != BITS:
            raise ValueError(f"the DAC has {BITS} bits, got {len(self.weights)} weights")
        for index, weight in enumerate(self.weights):
            check_volts(weight, f"weight of bit {index}")
            if weight <= 0:
                raise ValueError(f"weight of bit {index} must be positive, got {weight}")
        check_volts(self.search_shift, "search shift")

    @classmethod
    def binary(cls, step, search_shift=None):
        shift = step / 2 if search_shift is None else search_shift
        return cls(tuple(step * 2**index for index in range(BITS)), shift)

    @property
    def step(self):
        return sum(self.weights) / CODE_MAX

    def correction(self, code):
        """Shift of the trip point from code 16, positive for codes above 16."""
        check_code(code)
        return sum(weight * (bit(code, index) - bit(CODE_MID, index))
                   for index, weight in enumerate(self.weights))

    def weights_lsb(self):
        return tuple(weight / (self.step * 2**index) for index, weight in enumerate(self.weights))

    def scaled(self, factor):
        return Dac(tuple(weight * factor for weight in self.weights), self.search_shift * factor)

# ---------------------------------------------------------------------------
# One part at one condition
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Part:
    raw: float
    dac: Dac

    def __post_init__(self):
        check_volts(self.raw, "raw offset")

    def trip(self, code, search=False):
        return self.raw - self.dac.correction(code) + (self.dac.search_shift if search else 0.0)

    def decision(self, code, search=True, noise=0.0):
        """OUT with INP and INN shorted: 1 when the inputs sit above the trip point."""
        return 1 if self.trip(code, search) + noise < 0 else 0


def search(part, noise_rms=0.0, rng=None):
    """Code that the state machine holds: 16 first, each bit kept while OUT is low."""
    if noise_rms and rng is None:
        raise ValueError("a noisy search needs a random generator")
    code = 0
    for index in reversed(range(BITS)):
        trial = code | (1 << index)
        noise = rng.normal(0.0, noise_rms) if noise_rms else 0.0
        if part.decision(trial, search=True, noise=noise) == 0:
            code = trial
    return code


def trim_error(model_part, code, measured_trip):
    """Model against transistors at the code that the transistors' search chose."""
    check_code(code)
    check_volts(measured_trip, "measured trip point")
    return abs(model_part.trip(code) - measured_trip)

# ---------------------------------------------------------------------------
# Common mode, supply and temperature
# ---------------------------------------------------------------------------
# Away from the trim condition the raw offset is the NMOS pair's and the
# PMOS pair's, weighted by the share of the tail that each one carries, plus
# the summing stage's own term. The DAC current is referred through the
# total transconductance, so its weights scale as gm at 0.9 V over gm here.


def interpolate(points, values, at, what):
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.size < 2 or points.shape != values.shape:
        raise ValueError(f"{what}: need two or more points and one value each")
    if np.any(np.diff(points) <= 0):
        raise ValueError(f"{what}: points must rise")
    if not points[0] <= at <= points[-1]:
        raise ValueError(f"{what}: {at} lies outside {points[0]} to {points[-1]}")
    return float(np.interp(at, points, values))


@dataclass(frozen=True)
class CommonMode:
    """Tail share of the NMOS pair and gm relative to the trim condition."""

    vcm: tuple
    share_n: tuple
    gm_relative: tuple

    def share(self, vcm):
        return interpolate(self.vcm, self.share_n, vcm, "NMOS tail share")

    def gm(self, vcm):
        return interpolate(self.vcm, self.gm_relative, vcm, "relative gm")


@dataclass(frozen=True)
class Pairs:
    """Each pair's offset with the summing term, where it carries the whole tail."""

    offset_n: float
    offset_p: float
    summing: float = 0.0

    def raw(self, share_n):
        return share_n * self.offset_n + (1 - share_n) * self.offset_p + self.summing


def part_at(pairs, dac, common_mode, vcm):
    return Part(pairs.raw(common_mode.share(vcm)), dac.scaled(1 / common_mode.gm(vcm)))


@dataclass(frozen=True)
class Drift:
    """Step relative to its value at 27 C, taken from block simulations."""

    temps: tuple
    step_relative: tuple

    def factor(self, temp):
        return interpolate(self.temps, self.step_relative, temp, "step drift")

# ---------------------------------------------------------------------------
# Delay and noise
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Delay:
    """tpd = t0 + q / Vod: a fixed part and the summing output slewed by gm Vod."""

    t0: float
    q: float

    def tpd(self, overdrive):
        if overdrive <= 0:
            raise ValueError(f"overdrive must be positive, got {overdrive}")
        return self.t0 + self.q / overdrive

    @classmethod
    def fit(cls, overdrives, delays):
        """Fit to the overdrive bench's delays, weighted for relative error."""
        found = overdrive.fit_delay(overdrives, delays)
        return cls(found.t0, found.q)


# ---------------------------------------------------------------------------
# Population of parts
# ---------------------------------------------------------------------------
# A bit of 2^k units keeps the step's share of the reference error and adds
# its units' own error, which falls as 1 / sqrt(2^k).


@dataclass(frozen=True)
class Population:
    raw_mean: float
    raw_sigma: float
    step: float
    step_sigma: float
    unit_sigma: float
    noise_rms: float = 0.0

    def draw(self, rng):
        scale = 1 + self.step_sigma * rng.normal()
        weights = tuple(self.step * 2**index * scale * (1 + self.unit_sigma / math.sqrt(2**index) * rng.normal())
                        for index in range(BITS))
        shift = self.step / 2 * scale * (1 + self.unit_sigma * rng.normal())
        return Part(self.raw_mean + self.raw_sigma * rng.normal(), Dac(weights, shift))


@dataclass
class YieldResult:
    residuals: np.ndarray
    codes: np.ndarray
    limit: float = SPEC_TRIMMED
    passed: int = field(init=False)

    def __post_init__(self):
        self.passed = int(np.count_nonzero(np.abs(self.residuals) <= self.limit))

    @property
    def yield_pct(self):
        return 100.0 * self.passed / self.residuals.size


def trim_yield(population, draws, seed, limit=SPEC_TRIMMED):
    if draws < 1:
        raise ValueError(f"draws must be at least 1, got {draws}")
    rng = np.random.default_rng(seed)
    residuals = np.empty(draws)
    codes = np.empty(draws, dtype=int)
    for index in range(draws):
        part = population.draw(rng)
        code = search(part, population.noise_rms, rng)
        codes[index] = code
        residuals[index] = part.trip(code)
    return YieldResult(residuals, codes, limit)
