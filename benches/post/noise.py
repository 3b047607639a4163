#!/usr/bin/env python3
# Input-referred noise from the three .noise runs

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from pfm_measure import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
DUTY = 0.25
BAND = (100e3, 10e6)


def spectrum(path, columns):
    """Frequency and columns of a wrdata spectrum; fails on a missing or short file."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[1] != columns + 1 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows")
    return data[:, 0], data[:, 1:]


def band_mean(frequency, density_squared):
    """Mean of a power density over the band, linear in frequency."""
    inside = (frequency >= BAND[0] * 0.999) & (frequency <= BAND[1] * 1.001)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("fewer than ten points in the band")
    f = frequency[inside]
    return float(np.trapezoid(density_squared[inside], f) / (f[-1] - f[0]))


def combine(frequency, resistor, comparator, sink, transfer, duty=DUTY):
    """Per-side densities squared of the three contributions, comparator referred through 1 + jwRC."""
    gain = 1.0 / np.abs(transfer)
    return {"r": resistor ** 2, "cmp": (comparator * gain) ** 2, "sink": duty * sink ** 2}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        print("noise: error: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 1
    try:
        frequency, ac = spectrum(os.path.join(folder, "noise_ac.txt"), 2)
        parts = []
        for name in ("front", "comparator", "sink"):
            f, density = spectrum(os.path.join(folder, f"noise_{name}.txt"), 1)
            if f.size != frequency.size or not np.allclose(f, frequency):
                raise MeasureError(f"noise_{name}.txt has another frequency grid")
            parts.append(density[:, 0])
        transfer = ac[:, 0] + 1j * ac[:, 1]
        contributions = combine(frequency, *parts, transfer)
        with open(os.path.join(folder, "run.log"), encoding="ascii", errors="replace") as handle:
            lines = [line for line in handle if line.startswith("r_front_ohm = ")]
        if len(lines) != 1:
            raise MeasureError("the run printed no single r_front_ohm line")
        resistance = float(lines[0].split("=")[1])
    except (MeasureError, ValueError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1

    # average each part over the band, differential = sqrt(2) x one side
    total = 0.0
    for name, density_squared in contributions.items():
        mean = band_mean(frequency, density_squared)
        total += mean
        print(f"vn_{name}_nv = {np.sqrt(2 * mean) * 1e9:.3f}")
    expected = np.sqrt(4 * BOLTZMANN * (float(temp) + 273.15) * resistance)
    print(f"rppd_noise_ratio = {np.sqrt(band_mean(frequency, parts[0] ** 2)) / expected:.4f}")
    print(f"vn_nv = {np.sqrt(2 * total) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
