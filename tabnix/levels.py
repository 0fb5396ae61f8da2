"""Straight-line fit of DC levels converted back to back."""

import math
from dataclasses import dataclass

CODES = 1024
MID_CODE = CODES / 2 - 0.5


@dataclass
class LineFit:
    gain: float
    offset_lsb: float
    line_err_lsb: float
    errors_lsb: list


def fit_levels(inputs_v, codes, lsb_v):
    """Fit code = a + b * v / lsb by least squares and report the worst departure.

    gain is the fitted slope in codes per ideal LSB (1.0 for an ideal converter),
    offset_lsb the fitted code at 0 V less the ideal 511.5, and line_err_lsb the
    largest distance of any code from the line.
    """
    if lsb_v is None or not lsb_v > 0 or not math.isfinite(lsb_v):
        raise ValueError(f"LSB must be a positive number, got {lsb_v!r}")
    inputs = [float(value) for value in inputs_v]
    values = [float(code) for code in codes]
    if len(inputs) != len(values):
        raise ValueError(f"{len(inputs)} inputs but {len(values)} codes")
    if len(inputs) < 3:
        raise ValueError("a line through fewer than three levels says nothing")
    for value in inputs + values:
        if not math.isfinite(value):
            raise ValueError(f"non-finite value {value!r}")
    for code in values:
        if code != int(code) or not 0 <= code < CODES:
            raise ValueError(f"{code!r} is not a 10-bit code")

    scaled = [value / lsb_v for value in inputs]
    count = len(scaled)
    mean_x = sum(scaled) / count
    mean_y = sum(values) / count
    spread = sum((x - mean_x) ** 2 for x in scaled)
    if spread <= 1e-9 * count:
        raise ValueError("all levels are equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(scaled, values)) / spread
    intercept = mean_y - slope * mean_x
    errors = [y - (intercept + slope * x) for x, y in zip(scaled, values)]
    return LineFit(
        gain=slope,
        offset_lsb=intercept - MID_CODE,
        line_err_lsb=max(abs(error) for error in errors),
        errors_lsb=errors,
    )


def ideal_code(input_v, lsb_v):
    """Code of an ideal converter for a differential input."""
    return min(CODES - 1, max(0, math.floor(input_v / lsb_v) + CODES // 2))
