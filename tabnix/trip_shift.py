"""Comparator trip shift caused by moving bits 8 to 5, from the trip_shift deck."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from tabnix.waves import crossings, read_wrdata, value_at

PERIOD_S = 1 / 28e6
LINES = ("sp8", "sn8", "sp7", "sn7", "sp6", "sn6", "sp5", "sn5")
VECTORS = ("topp", "topn", "clkc", "cmp", "outp", "outn") + LINES
BEFORE_S = 0.2e-9
READ_AFTER = 0.45  # periods after clkc rises: the result latch holds the decision
# the single moves, named as the model's parameters, and the combined case
SINGLES = ("p8", "n8", "p7", "n7", "p6", "n6", "p5", "n5")
COMBINED = ("p8", "p7", "p6", "p5")
# decisions on the wrong side of a block's trip by more than this are a fault, not scatter
OVERLAP_V = 50e-6


@dataclass
class Trip:
    trip_v: float  # plate difference at the trip: the middle of the bracket
    below_v: float  # highest plate difference decided N higher
    above_v: float  # lowest plate difference decided P higher
    count: int


def pattern_of(levels, vdd):
    """The moved bits, as sorted names like ('p5', 'p8'), from the DAC lines' levels."""
    moved = []
    for line in LINES:
        level = levels[line]
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise ValueError(f"{line} is at {level:.3f} V during a decision")
        if level > vdd / 2:
            moved.append(line[1] + line[2:])
    return tuple(sorted(moved))


def decisions(time, waves, vdd, period_s=PERIOD_S):
    """(plate difference 0.2 ns before clkc, P higher, moved bits) for every clkc rise.

    A decision whose outputs never part (vdd/2 apart) within half a period fails.
    """
    rises = crossings(time, waves["clkc"], vdd / 2)
    if len(rises) == 0:
        raise ValueError("clkc never rises")
    plate = waves["topp"] - waves["topn"]
    apart = np.abs(waves["outp"] - waves["outn"])
    found = []
    for rise in rises:
        if rise - BEFORE_S < time[0] or rise + READ_AFTER * period_s > time[-1]:
            raise ValueError(f"the decision at {rise * 1e9:.2f} ns is cut off by the record")
        window = (time >= rise) & (time <= rise + period_s / 2)
        if not np.any(apart[window] > vdd / 2):
            raise ValueError(f"the outputs never part after clkc at {rise * 1e9:.2f} ns")
        before = float(value_at(time, plate, rise - BEFORE_S))
        decided = float(value_at(time, waves["cmp"], rise + READ_AFTER * period_s)) > vdd / 2
        levels = {line: float(value_at(time, waves[line], rise)) for line in LINES}
        found.append((before, decided, pattern_of(levels, vdd)))
    return found


def trips(found):
    """Each pattern's trip point, bracketed by its decisions.

    A pattern whose decisions all fall on one side never bracketed its trip, and one
    whose decisions cross over by more than OVERLAP_V decides against the plates:
    both raise ValueError.
    """
    by_pattern = {}
    for plate, decided, pattern in found:
        by_pattern.setdefault(pattern, []).append((plate, decided))
    result = {}
    for pattern, entries in by_pattern.items():
        name = "+".join(pattern) or "reset"
        below = [plate for plate, decided in entries if not decided]
        above = [plate for plate, decided in entries if decided]
        if not below or not above:
            side = "P higher" if not below else "N higher"
            raise ValueError(f"the search with {name} never brackets its trip: all {len(entries)} decisions {side}")
        low, high = max(below), min(above)
        if low - high > OVERLAP_V:
            raise ValueError(f"with {name} the decisions cross over by {(low - high) * 1e3:.4f} mV: "
                             "P higher below N higher")
        result[pattern] = Trip((low + high) / 2, low, high, len(entries))
    return result


def shifts(found):
    """Trip shift of each single move and of the combined case against the reset pattern (V)."""
    table = trips(found)
    if () not in table:
        raise ValueError("no decision with the reset pattern")
    reset = table[()].trip_v
    result = {}
    for name in SINGLES:
        if (name,) not in table:
            raise ValueError(f"no decision with {name} moved alone")
        result[name] = table[(name,)].trip_v - reset
    combined = tuple(sorted(COMBINED))
    if combined not in table:
        raise ValueError(f"no decision with {'+'.join(COMBINED)} moved")
    result["combined"] = table[combined].trip_v - reset
    return result, table


def measure(path, vdd):
    """Shifts (V) and trip brackets from a trip_shift deck's wrdata file."""
    time, waves = read_wrdata(path, list(VECTORS))
    return shifts(decisions(time, waves, vdd))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default="trip_shift.dat")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    try:
        found, table = measure(os.path.join(folder, args.data), vdd)
    except ValueError as error:
        print(f"trip_shift: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "trip_shift_trips.csv"), "w") as out:
        out.write("pattern,trip_mv,below_mv,above_mv,decisions\n")
        for pattern, trip in table.items():
            out.write(f"{'+'.join(pattern) or 'reset'},{trip.trip_v * 1e3:.5f},{trip.below_v * 1e3:.5f},"
                      f"{trip.above_v * 1e3:.5f},{trip.count}\n")
    worst = max(abs(found[name]) for name in SINGLES)
    bracket = max(trip.above_v - trip.below_v for trip in table.values())
    print(f"trip_shift_mv = {worst * 1e3:.4f}")
    for name in SINGLES:
        print(f"shift_{name}_mv = {found[name] * 1e3:.4f}")
    total = sum(found[name] for name in COMBINED)
    print(f"shift_p8765_mv = {found['combined'] * 1e3:.4f}")
    print(f"shift_sum_mv = {total * 1e3:.4f}")
    print(f"additivity_err_mv = {(found['combined'] - total) * 1e3:.4f}")
    print(f"reset_trip_mv = {table[()].trip_v * 1e3:.4f}")
    print(f"bracket_mv = {bracket * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
