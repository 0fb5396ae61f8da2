"""CDAC bit steps, top-plate parasitic and held charge."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from tabnix.tables import number, read_rows

LSB_MV = 2000.0 / 1024
UNITS = 512
BITS = tuple(range(8, -1, -1))
DIRECTIONS = ("p", "n")
STEP_FIELDS = ("block", "input_v", "direction", "bit", "before_mv", "step_mv", "return_mv")
HELD_FIELDS = ("input_p_v", "held_p_v", "input_n_v", "held_n_v")


@dataclass
class Step:
    block: int
    input_v: float
    direction: str
    bit: int
    before_mv: float
    step_mv: float
    return_mv: float


def ideal_mv(bit, vref):
    """Differential step of bit k of an array with no parasitic"""
    return vref * 1e3 * 2**bit / UNITS


def read_steps(path):
    """Steps by block, each block holding every bit in both directions once"""
    blocks = {}
    for line, row in enumerate(read_rows(path, STEP_FIELDS), start=2):
        where = f"{path}:{line}"
        direction = row[2].strip()
        if direction not in DIRECTIONS:
            raise ValueError(f"{where}: direction {direction!r}")
        block = int(number(row[0], where))
        bit = int(number(row[3], where))
        if bit not in BITS:
            raise ValueError(f"{where}: bit {bit}")
        step = Step(block, number(row[1], where), direction, bit, *(number(text, where) for text in row[4:]))
        entries = blocks.setdefault(block, {})
        if (direction, bit) in entries:
            raise ValueError(f"{where}: bit {bit} direction {direction} twice in block {block}")
        entries[(direction, bit)] = step
    if not blocks:
        raise ValueError(f"{path} holds no steps")
    for block, entries in blocks.items():
        missing = [f"{direction}{bit}" for direction in DIRECTIONS for bit in BITS if (direction, bit) not in entries]
        if missing:
            raise ValueError(f"{path}: block {block} lacks {', '.join(missing)}")
    return blocks


def magnitudes(entries):
    """{(direction, bit): step in mV}, checking that each step moves the right way.

    A P step (P was higher) lowers the differential plate voltage and an N step
    raises it; a step of the wrong sign means swapped halves or drivers.
    """
    found = {}
    for (direction, bit), step in entries.items():
        sign = -1 if direction == "p" else 1
        if not step.step_mv * sign > 0:
            raise ValueError(f"step {direction}{bit} at {step.input_v:+.3f} V moved {step.step_mv:+.4f} mV, the wrong way")
        found[(direction, bit)] = abs(step.step_mv)
    return found


def parasitic(steps, vref):
    """Top-plate parasitic over the array, p = ideal/measured - 1 over the sum of the steps of one direction"""
    if not vref > 0:
        raise ValueError("vref must be positive")
    measured = sum(steps[bit] for bit in BITS)
    if not measured > 0:
        raise ValueError("the steps sum to nothing")
    return sum(ideal_mv(bit, vref) for bit in BITS) / measured - 1


def line_error(inputs, held):
    """Largest distance of held from the least-squares line through it, with the slope and intercept"""
    inputs, held = np.asarray(inputs, dtype=float), np.asarray(held, dtype=float)
    if len(inputs) < 3 or np.ptp(inputs) <= 0:
        raise ValueError("a line needs three points at different inputs")
    slope, intercept = np.polyfit(inputs, held, 1)
    return float(np.max(np.abs(held - (slope * inputs + intercept)))), float(slope), float(intercept)


def read_held(path, low=0.05, high=1.15, slack=0.02):
    """Inputs and held plate voltages of both sides, which must span low..high"""
    table = np.array([[number(text, f"{path}:{line}") for text in row]
                      for line, row in enumerate(read_rows(path, HELD_FIELDS), start=2)])
    if len(table) < 3:
        raise ValueError(f"{path}: {len(table)} held samples, at least 3 needed")
    inputs = np.concatenate([table[:, 0], table[:, 2]])
    if inputs.min() > low + slack or inputs.max() < high - slack:
        raise ValueError(f"{path}: inputs span {inputs.min():.3f}..{inputs.max():.3f} V, not {low}..{high} V")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", default="dac_weights_steps.csv")
    parser.add_argument("--table", default="dac_weights_table.csv")
    parser.add_argument("--vref", type=float, default=None)
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    if args.vref is not None:
        vref = args.vref
    elif "SIGNOFF_VREF" in os.environ:
        vref = float(os.environ["SIGNOFF_VREF"])
    else:
        raise SystemExit("weights: no vref (set SIGNOFF_VREF or --vref)")

    # steps and parasitic of every block and direction
    blocks = read_steps(os.path.join(folder, args.steps))
    print(f"weights: {len(blocks)} held inputs read", file=sys.stderr)
    worst_p, worst_return = -math.inf, 0.0
    middle = sorted(blocks, key=lambda block: next(iter(blocks[block].values())).input_v)[len(blocks) // 2]
    for block, entries in sorted(blocks.items()):
        steps = magnitudes(entries)
        for direction in DIRECTIONS:
            p = parasitic({bit: steps[(direction, bit)] for bit in BITS}, vref)
            worst_p = max(worst_p, p)
            held = next(iter(entries.values())).input_v
            print(f"weights: input {held:+.3f} V direction {direction}: p {p * 100:.3f} %", file=sys.stderr)
        worst_return = max(worst_return, max(abs(step.return_mv) for step in entries.values()))

    steps = magnitudes(blocks[middle])
    for direction in DIRECTIONS:
        for bit in BITS:
            print(f"step_{direction}{bit} = {steps[(direction, bit)] / LSB_MV:.5f}")
    print(f"p_pct = {worst_p * 100:.4f}")
    print(f"return_err_lsb = {worst_return / LSB_MV:.5f}")

    # held plate voltage against the input
    table = read_held(os.path.join(folder, args.table))
    error_p, _, _ = line_error(table[:, 0], table[:, 1])
    error_n, _, _ = line_error(table[:, 2], table[:, 3])
    error_d, gain, offset = line_error(table[:, 0] - table[:, 2], table[:, 1] - table[:, 3])
    print(f"held_nonlin_mv = {error_d * 1e3:.4f}")
    print(f"held_nonlin_se_mv = {max(error_p, error_n) * 1e3:.4f}")
    print(f"held_gain = {gain:.6f}")
    print(f"held_offset_mv = {offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"weights: {error}", file=sys.stderr)
        sys.exit(1)
