"""Convert bench measurements on synthetic records."""

import numpy as np
import pytest

from tabnix import convert

VDD = 1.2


def record(codes, valid_at, length=400e-9, step=0.1e-9):
    """dvalid pulses at valid_at, dout holding each code from 1 ns before its strobe."""
    time = np.arange(0, length, step)
    waves = {"dvalid": np.zeros_like(time)}
    for bit in range(10):
        waves[f"dout{bit}"] = np.zeros_like(time)
    for code, when in zip(codes, valid_at):
        waves["dvalid"][(time >= when) & (time < when + 20e-9)] = VDD
        hold = time >= when - 1e-9
        for bit in range(10):
            waves[f"dout{bit}"][hold] = VDD * ((code >> bit) & 1)
    return time, waves


def test_codes_read_with_msb_and_lsb_in_place():
    time, waves = record([0b1000000001, 37, 960], [50e-9, 150e-9, 250e-9])
    _, codes = convert.codes_at_valid(time, waves, VDD)
    assert codes == [513, 37, 960]


def test_code_cut_by_record_fails():
    time, waves = record([100, 200], [50e-9, 396e-9])
    with pytest.raises(ValueError, match="cut off"):
        convert.codes_at_valid(time, waves, VDD)


def test_undecided_dout_fails():
    time, waves = record([5], [50e-9])
    waves["dout3"][:] = VDD / 2
    with pytest.raises(ValueError, match="dout3"):
        convert.codes_at_valid(time, waves, VDD)


def switch_record(off_p, off_n, clock_at=100e-9, smp_fall=80e-9):
    """Gates falling below their inputs at off_p and off_n; clkc rising at clock_at."""
    time = np.arange(0, 150e-9, 0.05e-9)
    waves = {
        "smp": np.where(time < smp_fall, VDD, 0.0),
        "clkc": np.where(time < clock_at, 0.0, VDD),
        "inp": np.full_like(time, 0.9),
        "topp": np.full_like(time, 0.9),
        "inn": np.full_like(time, 0.3),
        "topn": np.full_like(time, 0.3),
    }
    waves["gatep"] = np.where(time < off_p, 2.0, 0.0)
    waves["gaten"] = np.where(time < off_n, 1.4, 0.0)
    return time, waves


@pytest.mark.parametrize("off_p, off_n", [(82e-9, 85e-9), (85e-9, 82e-9)])
def test_hold_margin_takes_the_later_switch(off_p, off_n):
    time, waves = switch_record(off_p, off_n)
    margins = convert.hold_margins(time, waves, VDD)
    assert min(margins) == pytest.approx(15e-9, abs=0.1e-9)
    assert max(margins) == pytest.approx(18e-9, abs=0.1e-9)


def test_switch_still_on_at_decision_fails():
    time, waves = switch_record(82e-9, 120e-9)
    with pytest.raises(ValueError, match="still on"):
        convert.hold_margins(time, waves, VDD)


def test_hold_margin_uses_the_gate_against_its_own_input():
    # the gate sits above vss but below the input: that is off
    time, waves = switch_record(82e-9, 82e-9)
    waves["gatep"] = np.where(time < 82e-9, 2.0, 0.85)
    margins = convert.hold_margins(time, waves, VDD)
    assert min(margins) == pytest.approx(18e-9, abs=0.1e-9)


def test_power_has_the_supply_sign_and_scale():
    time = np.linspace(0, 1e-6, 1001)
    drawn = np.full_like(time, -10e-6)
    reference = np.where(time < 0.5e-6, -4e-6, 0.0)
    power = convert.average_power(time, [drawn, reference], [1.2, 1.0], 0.0, 1e-6)
    assert power == pytest.approx(12e-6 + 2e-6, rel=1e-3)


def test_power_window_outside_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        convert.average_power(time, [time], [1.2], 0.5e-6, 2e-6)


def test_missing_conversion_fails():
    strobes = [convert.rise_time(convert.CLOCKS * (index + 1)) for index in range(9)]
    time, waves = record([100] * 9, strobes, length=convert.stop_time())
    with pytest.raises(ValueError, match="9 results for 10"):
        convert.measure(time, waves, VDD, 1.0)


def test_conversion_order_first_levels_then_over_range():
    inputs = convert.conversions()
    assert inputs[0] == inputs[1] == convert.LEVELS[0]
    assert inputs[1:-1] == convert.LEVELS
    assert inputs[-1] > 1


def test_inputs_step_only_while_tracking():
    points = [float(value) for value in convert.input_pwl(+1).split()]
    times = points[0::2]
    assert times == sorted(times)
    for when in times[1:]:
        # within 10 ns of the fall of clock 13, which opens the track window
        into = (when - convert.FIRST_RISE_S) % (convert.CLOCKS * convert.PERIOD_S)
        assert convert.PERIOD_S / 2 <= into <= convert.PERIOD_S / 2 + 10e-9


@pytest.mark.parametrize("first, level", [(40, 43), (43, 40)])
def test_first_conversion_is_split_from_its_level(first, level):
    codes = [first, level, 177, 311, 445, 578, 712, 846, 980, 1023]
    got_first, levels, over = convert.split_codes(codes)
    assert (got_first, levels[0], over) == (first, level, 1023)
    assert len(levels) == len(convert.LEVELS)


def test_split_codes_needs_every_conversion():
    with pytest.raises(ValueError, match="9 results for 10"):
        convert.split_codes([1] * 9)
