"""Tests of the eight-level line fit."""

import math

import pytest

from tabnix.levels import fit_levels, ideal_code

LSB = 2.0 / 1024
LEVELS = [sign * share for share in (7 / 8, 5 / 8, 3 / 8, 1 / 8) for sign in (1, -1)]


def test_ideal_converter_lies_on_the_line():
    codes = [ideal_code(level, LSB) for level in LEVELS]
    assert sorted(codes) == [64, 192, 320, 448, 576, 704, 832, 960]
    fit = fit_levels(LEVELS, codes, LSB)
    assert fit.gain == pytest.approx(1.0, abs=1e-9)
    assert fit.offset_lsb == pytest.approx(0.5, abs=1e-9)
    assert fit.line_err_lsb == pytest.approx(0.0, abs=1e-9)


def test_gain_and_offset_are_recovered():
    codes = [round(511.5 + 3 + 0.94 * level / LSB) for level in LEVELS]
    fit = fit_levels(LEVELS, codes, LSB)
    assert fit.gain == pytest.approx(0.94, abs=2e-3)
    assert fit.offset_lsb == pytest.approx(3.0, abs=0.6)


def test_one_bent_level_gives_its_error():
    inputs = [-0.875, -0.625, -0.375, -0.125, 0.125, 0.375, 0.625, 0.875]
    codes = [64, 192, 320, 448, 576, 704, 832, 960]
    codes[7] += 4
    fit = fit_levels(inputs, codes, LSB)
    # least squares spreads the bend, so the worst error is less than 4 and more than 2
    assert 2.0 < fit.line_err_lsb < 4.0
    assert fit.line_err_lsb == pytest.approx(max(abs(e) for e in fit.errors_lsb))
    assert fit.errors_lsb[7] > 0
    # the worst is found whichever end it lies at
    mirrored = fit_levels(inputs[::-1], codes[::-1], LSB)
    assert mirrored.line_err_lsb == pytest.approx(fit.line_err_lsb)


def test_inverted_polarity_gives_negative_gain():
    codes = [1023 - ideal_code(level, LSB) for level in LEVELS]
    assert fit_levels(LEVELS, codes, LSB).gain == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize(
    "inputs, codes, lsb",
    [
        ([0.1, 0.2], [500, 600], LSB),
        ([0.1, 0.2, 0.3], [500, 600], LSB),
        ([0.1, 0.2, 0.3], [500, 600, 1024], LSB),
        ([0.1, 0.2, 0.3], [500, 600.5, 700], LSB),
        ([0.1, math.nan, 0.3], [500, 600, 700], LSB),
        ([0.1, 0.1, 0.1], [500, 600, 700], LSB),
        ([0.1, 0.2, 0.3], [500, 600, 700], 0.0),
        ([0.1, 0.2, 0.3], [500, 600, 700], None),
    ],
)
def test_bad_input_fails(inputs, codes, lsb):
    with pytest.raises(ValueError):
        fit_levels(inputs, codes, lsb)
