# ---------------------------------------------------------------------------
# noise.py  Input-referred noise from a .noise spectrum
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fumtrim import waves

# The gain must be flat to this fraction over the first interval, or the
# band starts above the DC region and A0 would read low.
FLAT_TOLERANCE = 1e-3

# Share of the noise bandwidth allowed in the last decade of the band.
ROLL_OFF_SHARE = 0.01

# Agreement of the integral with ngspice's own onoise_total.
TOTAL_TOLERANCE = 0.02

REPORTED_DENSITIES = (10.0, 10e3)
MOS_DEVICE = re.compile(r"msky130_fd_pr__[np]fet\w*")


# ---------------------------------------------------------------------------
# Integration
# ---------------------------------------------------------------------------

def band_integral(frequency, density):
    """Integral of a power spectral density over the band.

    Each interval is taken as a power law between its end points, which is
    exact for white, 1/f and single-pole roll-off segments alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    density   = np.asarray(density, dtype=float)
    low, high = frequency[:-1], frequency[1:]
    start, end = density[:-1], density[1:]
    ratio    = high / low
    exponent = np.log(end / start) / np.log(ratio)
    power    = exponent + 1
    flat     = np.abs(power) < 1e-9
    safe     = np.where(flat, 1.0, power)
    pieces   = np.where(flat, start * low * np.log(ratio),
                        start * low * (ratio ** safe - 1) / safe)
    return float(np.sum(pieces))


def log_interpolate(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the band "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency),
                                  np.log(values))))


# ---------------------------------------------------------------------------
# Input-referred noise
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class InputNoise:
    rms:              float
    bandwidth:        float
    gain:             float
    output_power:     float
    frequency:        np.ndarray
    input_density:    np.ndarray

    def density_at(self, at):
        return log_interpolate(self.frequency, self.input_density, at)


def _check_columns(frequency, output_density, gain):
    if not (frequency.shape == output_density.shape == gain.shape) \
            or frequency.ndim != 1:
        raise ValueError("columns differ in length")
    if len(frequency) < 10:
        raise ValueError(f"{len(frequency)} frequency points, too few for a "
                         f"spectrum")
    for name, values in (("frequency", frequency),
                         ("output noise density", output_density),
                         ("gain", gain)):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} holds a non-finite value")
        if np.any(values <= 0):
            index = int(np.flatnonzero(values <= 0)[0])
            raise ValueError(f"{name} is {values[index]:g} at "
                             f"{frequency[index]:g} Hz, not positive (a "
                             f"spectrum with no noise source reads zero)")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency does not rise at every point")


def input_noise(frequency, output_density, gain):
    """Input-referred rms noise over the output's own noise bandwidth.

    output_density is the noise at the output in V/rtHz, gain the magnitude
    of the transfer from the input source to the output. The DC gain A0 is
    the gain at the lowest frequency, the rms is sqrt(integral of the
    output density squared) / A0, and the noise bandwidth is the integral
    of gain squared over A0 squared.
    """
    frequency      = np.asarray(frequency, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    gain           = np.asarray(gain, dtype=float)
    _check_columns(frequency, output_density, gain)

    # DC gain
    dc_gain = gain[0]
    drift = abs(gain[1] / dc_gain - 1)
    if drift > FLAT_TOLERANCE:
        raise ValueError(f"gain changes by {drift * 100:.3g} % between "
                         f"{frequency[0]:g} and {frequency[1]:g} Hz, so the "
                         f"band does not start at DC")

    # noise bandwidth
    gain_power = (gain / dc_gain) ** 2
    bandwidth  = band_integral(frequency, gain_power)
    last_decade = frequency >= frequency[-1] / 10
    if np.count_nonzero(last_decade) >= 2:
        tail = band_integral(frequency[last_decade], gain_power[last_decade])
        if tail > ROLL_OFF_SHARE * bandwidth:
            raise ValueError(f"the last decade holds {tail / bandwidth:.1%} "
                             f"of the noise bandwidth, so the gain has not "
                             f"rolled off within the band")

    output_power = band_integral(frequency, output_density ** 2)
    return InputNoise(rms=math.sqrt(output_power) / dc_gain,
                      bandwidth=bandwidth, gain=dc_gain,
                      output_power=output_power, frequency=frequency,
                      input_density=output_density / gain)


def file_noise(path, frequency="frequency", output="onoise_spectrum",
               gain="gain"):
    table = waves.read(path, (frequency, output, gain))
    try:
        return input_noise(table[frequency], table[output], table[gain])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


# ---------------------------------------------------------------------------
# Parts of each device
# ---------------------------------------------------------------------------

def read_parts(path):
    """ngspice's integrated output noise, total and for each device.

    The file is a `print all` of the noise summary plot. Returns the total
    in V rms and a dict of each device's total, keyed by device name.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split(" = ")
        if len(fields) != 2:
            raise ValueError(f"{path}: line {line_number} is not "
                             f"'name = value'")
        name, token = fields[0].strip(), fields[1].strip()
        if not waves.NUMBER.fullmatch(token):
            raise ValueError(f"{path}: line {line_number} holds {token!r}, "
                             f"which is not a number")
        values[name] = float(token)
    if "onoise_total" not in values:
        raise ValueError(f"{path}: no onoise_total")

    # A device's own total is named onoise_total.DEVICE, and each of its
    # generators one more segment on (.id, .1overf). The kit's BSIM4 devices
    # join the names with dots, resistors and simpler models with underscores.
    devices = {}
    for name, value in values.items():
        if not re.match(r"onoise_total[._].", name):
            continue
        parent = re.sub(r"[._][^._]+$", "", name)
        if parent != "onoise_total" and parent in values:
            continue
        devices[name[len("onoise_total") + 1:]] = value
    return values["onoise_total"], devices


def mos_share(devices, total):
    """Share of the output noise power made by the kit's transistors."""
    if not (math.isfinite(total) and total > 0):
        raise ValueError(f"onoise_total is {total:g}, not positive")
    mos = [value for device, value in devices.items()
           if MOS_DEVICE.fullmatch(device.rsplit(".", 1)[-1])]
    if not mos:
        raise ValueError("no transistor of the kit among the noise sources")
    return sum(value ** 2 for value in mos) / total ** 2


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def write_input_spectrum(path, noise):
    with open(path, "w", encoding="ascii") as stream:
        stream.write("frequency_hz,input_noise_nv_rthz\n")
        for frequency, density in zip(noise.frequency, noise.input_density):
            stream.write(f"{frequency:.6e},{density * 1e9:.6g}\n")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fumtrim.noise",
        description="Input-referred noise over the output's own noise "
                    "bandwidth, from a .noise spectrum.")
    parser.add_argument("spectrum", help="wrdata file with frequency, "
                                         "onoise_spectrum and gain")
    parser.add_argument("--parts", help="print all of the noise summary "
                                        "plot, for each device's share")
    parser.add_argument("--csv", help="input-referred spectrum to write")
    options = parser.parse_args(argv)

    try:
        noise = file_noise(options.spectrum)
        densities = [noise.density_at(at) for at in REPORTED_DENSITIES]
        share = None
        if options.parts:
            total, devices = read_parts(options.parts)
            integral = math.sqrt(noise.output_power)
            if abs(integral / total - 1) > TOTAL_TOLERANCE:
                raise ValueError(f"{options.parts}: onoise_total "
                                 f"{total:.6g} V differs from the "
                                 f"spectrum's integral {integral:.6g} V")
            share = mos_share(devices, total)
    except ValueError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    if options.csv:
        write_input_spectrum(options.csv, noise)

    print("input noise from .noise, an estimate: ngspice has no periodic "
          "noise analysis")
    print(f"noise_uv_rms = {noise.rms * 1e6:.4f}")
    print(f"noise_bw_hz = {noise.bandwidth:.5g}")
    print(f"noise_gain = {noise.gain:.5g}")
    print(f"noise_density_10hz_nv = {densities[0] * 1e9:.5g}")
    print(f"noise_density_10khz_nv = {densities[1] * 1e9:.5g}")
    if share is not None:
        print(f"noise_mos_share_pct = {share * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
