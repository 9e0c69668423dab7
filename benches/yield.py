#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# yield.py  Trim yield over model draws, from block simulations
# ---------------------------------------------------------------------------
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import blocks
from fumtrim import model, noise

TRIM_SUPPLY = 1.8
TRIM_TEMP = 27
DRAWS = 1000
DRAW_SEED = 20261225

# The model's sigmas come from mismatch draws of the project's own fixed
# seeds, one ngspice session each, because one session keeps one draw.
BLOCK_SEEDS = range(101, 121)

# Two ngspice runs at a time, each in its own folder, so that this single
# bench does not set the length of a whole sign-off run.
WORKERS = 2

DECK = """\
* yield_block.sp  Trip points at codes 0, 16, 17 and 31, trim condition
.include {header}
.include {netlist}
.include {root}/cells/comparator.spice

{fixture}
* code and SEARCH from bench sources
VT4     trim4  0  0
VT3     trim3  0  0
VT2     trim2  0  0
VT1     trim1  0  0
VT0     trim0  0  0
VSE     search 0  0

{dut}
.control
option numdgt=9
option temp={temp}
set level = {supply}
set half = {half}
{trips}
.endc
.end
"""

POINTS = (("code16", 16, 0), ("code17", 17, 0), ("code0", 0, 0), ("code31", 31, 0))
SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.IGNORECASE | re.MULTILINE)
SWITCH_LINE = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\d+\s*$", re.IGNORECASE | re.MULTILINE)

# ---------------------------------------------------------------------------
# Block simulations
# ---------------------------------------------------------------------------


def seeded_header(header, seed):
    """The corner's header with mismatch on and the given seed."""
    if len(SEED_LINE.findall(header)) != 1 or len(SWITCH_LINE.findall(header)) != 1:
        raise ValueError("the header must hold one seed option and one MC_MM_SWITCH parameter")
    header = SEED_LINE.sub(f".option seed={seed}", header)
    return SWITCH_LINE.sub(".param MC_MM_SWITCH=1", header)


def trips_deck(header, netlist, root):
    # the range ends lie 16 steps out, where the step's spread moves them by about 2 mV
    far = dict(centre="$trip_code16", reach=5e-3, halvings=10)
    text = blocks.trip("code16", 0.9, 16, reach=20e-3, halvings=12)
    text += blocks.trip("code17", 0.9, 17, centre="$trip_code16", reach=3e-3, halvings=9)
    text += blocks.trip("code0", 0.9, 0, **far) + blocks.trip("code31", 0.9, 31, **far)
    return DECK.format(fixture=blocks.fixture(TRIM_SUPPLY), dut=blocks.DUT, header=header, netlist=netlist,
                       root=root, supply=TRIM_SUPPLY, temp=TRIM_TEMP,
                       half=TRIM_SUPPLY / 2, trips=text)


def noise_deck(header, netlist, root):
    """The noise bench's own deck at the trim condition."""
    body = (root / "benches" / "noise.sp").read_text().splitlines()
    include = ".include ../cells/comparator.spice"
    if body.count(include) != 1:
        raise ValueError(f"benches/noise.sp must include the comparator once as '{include}'")
    body = [f".include {root}/cells/comparator.spice" if line == include else line for line in body[1:]]
    return "\n".join(["* yield_noise.sp  Input noise at the trim condition", f".include {header}",
                      f".include {netlist}", f".option temp={TRIM_TEMP}", *body]) + "\n"


# ---------------------------------------------------------------------------
# Population from the blocks
# ---------------------------------------------------------------------------
# The mean step is the whole range over 31 steps, so it carries the
# reference's error and a 1 / sqrt(31) share of the units'. Bit 0 is one
# unit, so its weight over the mean step gives the units' own sigma.


def population(blocks_found, noise_rms):
    raw = np.array([trips["code16"] for trips in blocks_found])
    step = np.array([(trips["code0"] - trips["code31"]) / model.CODE_MAX for trips in blocks_found])
    unit = np.array([(trips["code16"] - trips["code17"]) / s for trips, s in zip(blocks_found, step)])
    if raw.size < 3:
        raise ValueError(f"{raw.size} block simulations are too few for a sigma")
    if np.any(step <= 0) or np.any(unit <= 0):
        raise ValueError("a block simulation gave a code that does not lower the trip point")
    unit_sigma = float(np.std(unit, ddof=1))
    step_sigma = float(np.std(step, ddof=1) / np.mean(step))
    reference_sigma = math.sqrt(max(step_sigma**2 - unit_sigma**2 / model.CODE_MAX, 0.0))
    return model.Population(raw_mean=float(np.mean(raw)), raw_sigma=float(np.std(raw, ddof=1)),
                            step=float(np.mean(step)), step_sigma=reference_sigma,
                            unit_sigma=unit_sigma, noise_rms=noise_rms), step_sigma


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    base = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    if (vdd, temp) != (TRIM_SUPPLY, TRIM_TEMP):
        sys.exit(f"the yield bench runs at the trim condition, {TRIM_SUPPLY} V and {TRIM_TEMP} C")

    def block(seed):
        seed_folder = folder / f"seed{seed}"
        seed_folder.mkdir(exist_ok=True)
        header = seed_folder / "header.spice"
        header.write_text(seeded_header(base, seed))
        text = blocks.run(trips_deck(header, netlist, root), seed_folder, "block")
        return blocks.read_trips(text, POINTS, TRIM_SUPPLY)

    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            found = list(pool.map(block, BLOCK_SEEDS))
        blocks.run(noise_deck(os.environ["SIGNOFF_HEADER"], netlist, root), folder, "yield_noise")
        input_noise = noise.file_noise(folder / "noise.dat")
        parts, step_sigma = population(found, input_noise.rms)
    except (RuntimeError, ValueError) as error:
        sys.exit(str(error))

    result = model.trim_yield(parts, DRAWS, DRAW_SEED)
    residuals = result.residuals
    np.savetxt(folder / "yield_residuals.csv", np.column_stack([residuals * 1e3, result.codes]),
               fmt=["%.5f", "%d"], delimiter=",", header="residual_mv,code", comments="")

    print("Input noise is an estimate from .noise at the DC trip point")
    print(f"trim_yield_pct = {result.yield_pct:.2f}")
    print(f"draws = {residuals.size}")
    print(f"residual_mean_mv = {np.mean(residuals) * 1e3:.4f}")
    print(f"residual_sigma_mv = {np.std(residuals) * 1e3:.4f}")
    print(f"residual_worst_mv = {np.max(np.abs(residuals)) * 1e3:.4f}")
    print(f"code_low = {result.codes.min()}")
    print(f"code_high = {result.codes.max()}")
    print(f"block_samples = {len(found)}")
    print(f"raw_mean_mv = {parts.raw_mean * 1e3:.4f}")
    print(f"raw_sigma_mv = {parts.raw_sigma * 1e3:.4f}")
    print(f"step_mv = {parts.step * 1e3:.4f}")
    print(f"step_sigma_pct = {step_sigma * 100:.3f}")
    print(f"unit_sigma_pct = {parts.unit_sigma * 100:.3f}")
    print(f"noise_uv_rms = {input_noise.rms * 1e6:.3f}")


if __name__ == "__main__":
    main()
