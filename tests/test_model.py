"""The model's fits, its block decks' readers, and the model converter with known parameters."""

import math

import numpy as np
import pytest

from tabnix import density, model, model_decks
from tabnix.kickback import Decision

LSB = 2.0 / 1024


def needs_model():
    if not model.MODEL.is_file():
        pytest.fail(f"{model.MODEL} is missing: run make model first")


# --- fits ----------------------------------------------------------------------------------------

def test_parasitic_round_trip():
    assert model.parasitic_of(model.ideal_steps(1.0, 0.057), 1.0) == pytest.approx(0.057, abs=1e-12)
    assert model.ideal_steps(1.0)[8] == pytest.approx(0.5)
    assert model.ideal_steps(1.0)[0] == pytest.approx(LSB)


def test_sampling_fit_known_answer():
    levels = [-1.0, -0.5, 0.0, 0.5, 1.0]
    held = [0.001 + 0.998 * x + 0.002 * x**3 for x in levels]
    lag = [0.47e-9 + 0.03e-9 * x * x for x in levels]
    h, lag0, lag2 = model.fit_sampling(levels, held, lag)
    assert h == pytest.approx([0.001, 0.998, 0.0, 0.002], abs=1e-9)
    assert lag0 == pytest.approx(0.47e-9, rel=1e-6)
    assert lag2 == pytest.approx(0.03e-9, rel=1e-6)
    with pytest.raises(ValueError):
        model.fit_sampling(levels[:3], held[:3], lag[:3])


def decision(overdrive_mv, next_mv):
    return Decision(0.0, 0.0, overdrive_mv, abs(next_mv), abs(next_mv), 0.0, next_mv)


def test_kickback_table_from_the_trip_point():
    table = model.kickback_table([decision(1.5, -0.01), decision(-0.5, 0.02)], offset=0.5e-3)
    assert table[0] == pytest.approx((1.0e-3, -0.01e-3))
    assert table[1] == pytest.approx((-1.0e-3, 0.02e-3))
    with pytest.raises(ValueError):
        model.kickback_table([decision(1.5, -0.01), decision(2.5, 0.02)], offset=0.0)
    with pytest.raises(ValueError):
        model.kickback_table([decision(0.5, -0.01), decision(-1.0, 0.0)], offset=0.5e-3)


def test_ktc_noise_of_the_plates():
    # 512 units of 5.47 fF, no parasitic, 300.15 K: sqrt(2 kT / 2.801 pF) = 54.4 uV
    assert model.ktc_sigma(model.ideal_steps(1.0), 1.0, 27.0) == pytest.approx(54.4e-6, rel=0.01)
    # a 10 % parasitic raises the capacitance and lowers the noise
    assert model.ktc_sigma(model.ideal_steps(1.0, 0.1), 1.0, 27.0) == pytest.approx(54.4e-6 / math.sqrt(1.1), rel=0.01)


def test_parameters_text_names_each_step_and_entry():
    parameters = model.Parameters(step_p=model.ideal_steps(1.0), step_n=model.ideal_steps(1.0, 0.01),
                                  table=[(1e-3, 2e-6), (-1e-3, -3e-6)])
    text = parameters.text()
    assert "step_p8 5.000000000e-01" in text
    assert "step_n8 4.950495050e-01" in text
    assert "table_od_1 -1.000000000e-03" in text
    assert "table_res_1 -3.000000000e-06" in text
    assert parameters.full_scale_peak() == pytest.approx(511 / 512)


# --- readers of the block decks ------------------------------------------------------------------

def synthetic_array(schedule, steps_p, steps_n, pedestal, lag, feedthrough):
    """The plate difference the array deck would show for known figures."""
    time = np.arange(0.0, schedule.stop, 0.05e-9)
    plate = np.zeros_like(time)
    for _, direction, bit, start in schedule.slots():
        inside = (time >= start) & (time < start + schedule.step)
        plate[inside] += -steps_p[bit] if direction == "p" else steps_n[bit]
    for level, sign, opened in schedule.ramps():
        inside = (time >= opened) & (time < opened + schedule.ramp_period - schedule.ramp_track)
        plate[inside] = level + pedestal(level) - sign * lag * schedule.slope
    last = schedule.levels[-1] + pedestal(schedule.levels[-1]) + lag * schedule.slope
    plate[(time >= schedule.ramps()[-1][2]) & (time < schedule.feed_step_at)] = last
    after = time >= schedule.feed_step_at
    plate[after] = last + feedthrough * (schedule.feed_to - schedule.levels[-1])
    return time, plate


def test_array_reader_known_answer():
    schedule = model_decks.ArraySchedule()
    steps_p = [0.95 * s for s in model.ideal_steps(1.0)]
    steps_n = [0.96 * s for s in model.ideal_steps(1.0)]
    time, plate = synthetic_array(schedule, steps_p, steps_n, lambda x: 0.002 * x * x, 0.5e-9, 1e-4)
    figures = model_decks.read_array(time, plate, schedule)
    assert figures.step_p == pytest.approx(steps_p, rel=1e-9)
    assert figures.step_n == pytest.approx(steps_n, rel=1e-9)
    assert figures.held == pytest.approx([x + 0.002 * x * x for x in schedule.levels], abs=1e-9)
    assert figures.lag == pytest.approx([0.5e-9] * 5, rel=1e-6)
    assert figures.feedthrough == pytest.approx(1e-4, rel=1e-3)


def test_array_reader_refuses_a_step_the_wrong_way():
    schedule = model_decks.ArraySchedule()
    steps_p = model.ideal_steps(1.0)
    steps_n = model.ideal_steps(1.0)
    steps_n[3] = -steps_n[3]
    time, plate = synthetic_array(schedule, steps_p, steps_n, lambda x: 0.0, 0.5e-9, 0.0)
    with pytest.raises(ValueError, match="bit 3"):
        model_decks.read_array(time, plate, schedule)


def synthetic_trips(trip_up, trip_down, centre, span, clocks, vdd=1.2):
    """clkc, cmp and inputs of the trip deck's staircase, deciding at the given trips"""
    period = model_decks.PERIOD
    levels = [centre - span / 2 + span * k / (clocks - 1) for k in range(clocks)]
    levels = levels + levels[::-1]
    time = np.arange(0.0, (len(levels) + 3) * period, 0.01e-9)
    clkc = np.zeros_like(time)
    cmp = np.zeros_like(time)
    diff = np.full_like(time, levels[0])
    state = 0
    for k, level in enumerate(levels):
        rise = (k + 2) * period
        diff[time >= rise - 0.5 * period] = level
        clkc[(time >= rise) & (time < rise + 0.5 * period)] = vdd
        trip = trip_up if k < clocks else trip_down
        state = 1 if level > trip else 0
        cmp[time >= rise + 0.2e-9] = vdd * state
    return time, {"inp": 0.6 + diff / 2, "inn": 0.6 - diff / 2, "clkc": clkc, "cmp": cmp}


def test_trip_reader_known_answer():
    time, waves = synthetic_trips(0.0031, 0.0029, 0.0, 0.024, 12)
    step = 0.024 / 11
    held0, held1 = model_decks.read_trips(time, waves, 1.2, 12)
    assert abs(held0 - 0.0031) <= step / 2 + 1e-12
    assert abs(held1 - 0.0029) <= step / 2 + 1e-12
    time, waves = synthetic_trips(0.0031, 0.0029, 0.003, 0.0025, 24)
    held0, held1 = model_decks.read_trips(time, waves, 1.2, 24)
    assert held0 - held1 == pytest.approx(0.0002, abs=0.0025 / 23)


def test_trip_reader_refuses_a_staircase_that_misses_the_trip():
    time, waves = synthetic_trips(0.05, 0.05, 0.0, 0.024, 12)
    with pytest.raises(ValueError, match="changes of decision"):
        model_decks.read_trips(time, waves, 1.2, 12)


# --- the model converter -------------------------------------------------------------------------

def ideal(**extra):
    return model.Parameters(step_p=model.ideal_steps(1.0), step_n=model.ideal_steps(1.0), **extra)


def test_ideal_model_codes_at_code_centres(tmp_path):
    needs_model()
    codes = [0, 1, 255, 511, 512, 513, 1000, 1023]
    levels = [(code - 512 + 0.5) * LSB for code in codes]
    assert model.dc_codes(tmp_path, ideal(), levels) == codes
    # past full scale the code saturates
    assert model.dc_codes(tmp_path, ideal(), [1.05, -1.05]) == [1023, 0]


def test_each_direction_takes_its_own_step(tmp_path):
    needs_model()
    short = model.ideal_steps(1.0)
    short[8] -= 4 * LSB
    # just above mid-scale P is higher first: P's step of bit 8 acts, N's doesn't
    level = 0.3
    base = model.dc_codes(tmp_path, ideal(), [level, -level])
    p_short = model.dc_codes(tmp_path, model.Parameters(step_p=short, step_n=model.ideal_steps(1.0)), [level, -level])
    n_short = model.dc_codes(tmp_path, model.Parameters(step_p=model.ideal_steps(1.0), step_n=short), [level, -level])
    assert p_short[0] == base[0] + 4 and p_short[1] == base[1]
    assert n_short[1] == base[1] - 4 and n_short[0] == base[0]


def test_residue_of_0p3_mv_a_decision_gives_dnl_of_minus_one(tmp_path):
    needs_model()
    # 0.3 mV a decision against its overdrive adds up over nine decisions to about
    # 1.4 LSB at mid-scale: codes go missing there
    against = ideal(table=[(1e-3, -0.3e-3), (-1e-3, 0.3e-3)])
    codes = model.convert(tmp_path, against, "against", 2**18, model.DENSITY_CYCLES, 1.03 * against.full_scale_peak())
    record = density.analyse(codes)
    assert record.dnl_lsb == pytest.approx(1.0, abs=0.05)
    assert record.dnl[record.dnl_code] < 0
    assert record.missing_codes >= 1
    # without residue the same record is clean
    clean = density.analyse(model.convert(tmp_path, ideal(), "clean", 2**18, model.DENSITY_CYCLES,
                                          1.03 * ideal().full_scale_peak()))
    assert clean.dnl_lsb < 0.05


def test_model_refuses_an_unknown_parameter(tmp_path):
    needs_model()
    (tmp_path / "bad.params").write_text("step_p8 0.5\nnot_a_name 1\n")

    class Bad(model.Parameters):
        def text(self):
            return "step_p8 0.5\nnot_a_name 1\n"

    with pytest.raises(RuntimeError):
        model.convert(tmp_path, Bad(step_p=[], step_n=[]), "bad", 4, 1, 0.5)


def test_bit_shift_moves_the_codes_at_the_major_transition(tmp_path):
    needs_model()
    # 1 mV on the trip while bit 8 is moved by sp (and -1 mV by sn): every decision after
    # the first sees the input 1 mV nearer zero, so codes 511 and 512 widen by 0.51 LSB
    levels = [level * LSB for level in (-1.5, -0.5, 0.5, 1.5)]
    assert model.dc_codes(tmp_path, ideal(), levels) == [510, 511, 512, 513]
    shifted = ideal()
    shifted.shift_p[8], shifted.shift_n[8] = 1e-3, -1e-3
    assert model.dc_codes(tmp_path, shifted, levels) == [511, 511, 512, 512]
    # the first decision sees the reset pattern, so zero stays the 511/512 boundary
    assert model.dc_codes(tmp_path, shifted, [-0.2 * LSB, 0.2 * LSB]) == [511, 512]
    # bit 7's shift adds to bit 8's: above 3/4 of the range both are moved by sp
    both = ideal()
    both.shift_p[8], both.shift_p[7] = 1e-3, 1e-3
    level = (768 + 2 + 0.5 - 512) * LSB
    assert model.dc_codes(tmp_path, ideal(), [level]) == [770]
    assert model.dc_codes(tmp_path, both, [level]) == [769]
