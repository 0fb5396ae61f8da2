"""The trip_shift deck's reader on synthetic waves."""

import numpy as np
import pytest

from tabnix import trip_shift

VDD = 1.2
PERIOD = trip_shift.PERIOD_S
PATTERNS = [()] + [(name,) for name in trip_shift.SINGLES] + [tuple(sorted(trip_shift.COMBINED))]


def bisection(trip, centre, span, count):
    """Plate differences that a bisection about centre would try for a comparator tripping at trip."""
    tried, level, step = [], centre, span / 4
    for _ in range(count):
        tried.append(level)
        level += -step if level > trip else step
        step /= 2
    return tried


def synthetic(trips, invert=(), count=8):
    """Waves of one block a pattern, each deciding P higher above its pattern's trip."""
    entries = []
    for pattern in PATTERNS:
        for plate in bisection(trips[pattern], 0.0, 0.004, count):
            decided = plate > trips[pattern]
            entries.append((plate, decided != (pattern in invert), pattern))
    step = 0.05e-9
    time = np.arange(0.0, (len(entries) + 2) * PERIOD, step)
    waves = {name: np.zeros_like(time) for name in trip_shift.VECTORS}
    waves["outp"][:] = VDD
    waves["outn"][:] = VDD
    for index, (plate, decided, pattern) in enumerate(entries):
        rise = (index + 1) * PERIOD
        clock = (time >= rise - 0.5 * PERIOD) & (time < rise + 0.5 * PERIOD)
        waves["topp"][clock] = 0.6 + plate / 2
        waves["topn"][clock] = 0.6 - plate / 2
        for line in trip_shift.LINES:
            waves[line][clock] = VDD if line[1:] in pattern else 0.0
        high = (time >= rise) & (time < rise + 0.3 * PERIOD)
        waves["clkc"][high] = VDD
        apart = (time >= rise + 1e-9) & (time < rise + 2e-9)
        waves["outn" if decided else "outp"][apart] = 0.0
        latched = (time >= rise + 1e-9) & (time < rise + PERIOD + 1e-9)
        waves["cmp"][latched] = VDD if decided else 0.0
    return time, waves


def known_trips():
    trips = {(): -0.3037e-3}
    for k, name in enumerate(trip_shift.SINGLES):
        trips[(name,)] = trips[()] + (0.0513e-3 * (k + 1) if name[0] == "p" else -0.0417e-3 * (k + 1))
    trips[tuple(sorted(trip_shift.COMBINED))] = trips[()] + sum(
        trips[(name,)] - trips[()] for name in trip_shift.COMBINED)
    return trips


def test_known_shifts_found_within_the_bracket():
    trips = known_trips()
    time, waves = synthetic(trips)
    found, table = trip_shift.shifts(trip_shift.decisions(time, waves, VDD))
    def half(pattern):
        return (table[pattern].above_v - table[pattern].below_v) / 2

    for name in trip_shift.SINGLES:
        assert 0 < half((name,)) < 10e-6
        assert found[name] == pytest.approx(trips[(name,)] - trips[()], abs=half((name,)) + half(()))
    combined = tuple(sorted(trip_shift.COMBINED))
    assert found["combined"] == pytest.approx(trips[combined] - trips[()], abs=half(combined) + half(()))
    assert table[()].trip_v == pytest.approx(-0.3037e-3, abs=half(()))


def test_a_pattern_deciding_against_the_plates_fails():
    trips = known_trips()
    time, waves = synthetic(trips, invert=[("n7",)])
    with pytest.raises(ValueError, match="n7"):
        trip_shift.shifts(trip_shift.decisions(time, waves, VDD))


def test_a_search_that_never_brackets_fails():
    trips = known_trips()
    trips[("p6",)] = trips[()] + 0.01  # beyond the search's reach
    time, waves = synthetic(trips)
    with pytest.raises(ValueError, match="never brackets"):
        trip_shift.shifts(trip_shift.decisions(time, waves, VDD))


def test_outputs_that_never_part_fail():
    time, waves = synthetic(known_trips())
    waves["outp"][:] = VDD
    waves["outn"][:] = VDD
    with pytest.raises(ValueError, match="never part"):
        trip_shift.decisions(time, waves, VDD)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        trip_shift.measure(tmp_path / "trip_shift.dat", VDD)
    assert trip_shift.main([str(tmp_path / "absent.dat"), "--vdd", "1.2"]) == 1
