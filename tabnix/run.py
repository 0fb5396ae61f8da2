"""Eight DC levels at one corner, as a user first runs the converter."""

import argparse
import os
import subprocess
import sys
import time as clock
import tomllib
from pathlib import Path

from tabnix import convert, model

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "tabnix.toml"
LIMITS = ROOT / "signoff" / "tabnix.limits.toml"
PENDING = ROOT / "signoff" / "pending"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
FIGURES = ("line_err_lsb", "gain", "offset_lsb", "power_uw", "hold_margin_ns", "stress_v",
           "first_diff_lsb", "over_code")


def say(text):
    print(f"run: {text}", flush=True)


def corner_of(name):
    """The named corner of the specification's limits file."""
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        if corner["name"] == name:
            return corner
    raise KeyError(f"no corner {name} in {LIMITS}")


def header_text(corner):
    """Kit models, temperature and supplies of one corner, nominal devices (no mismatch)."""
    models = Path(os.environ["PDK_ROOT"]) / MODELS
    sections = [
        ("cornerMOSlv.lib", f"mos_{corner['process']}"),
        ("cornerMOShv.lib", f"mos_{corner['process']}"),
        ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
        ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
        ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
        ("cornerDIO.lib", f"dio_{corner['process']}"),
    ]
    lines = [f"* corner {corner['name']}: {corner['vdd']} V, {corner['temp']} C"]
    lines += [f".lib {models / library} {section}" for library, section in sections]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def netlist_text(folder):
    """Drawn blocks as Magic extracts them, the others as their schematics."""
    settings = tomllib.loads(CONFIG.read_text())
    drawn = [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]
    cells = settings["library"]["cells"]
    extracted = folder / "extracted"
    say(f"extracting the drawn blocks ({', '.join(drawn)}) with signoff extract")
    result = subprocess.run(["signoff", "extract", str(CONFIG), *drawn, "--to", str(extracted)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise RuntimeError("signoff extract failed")
    parts = []
    for cell in cells:
        path = extracted / f"{cell}.spice" if cell in drawn else ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(path)
        parts.append(path.read_text())
    return "\n".join(parts)


def open_rows(names):
    """Rows of the converter's bench that stand open in signoff/pending, with their reasons."""
    rows = {}
    for text in (LIMITS.read_text(), CONFIG.read_text()):
        for row in tomllib.loads(text).get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if bench == "convert" and figure in names:
                rows[row["name"]] = figure
    found = []
    for line in PENDING.read_text().splitlines():
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == "tabnix" and parts[1] == "spec" and parts[2] in rows:
            found.append((parts[2], rows[parts[2]], reason.strip()))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=str(ROOT / "build" / "run"))
    args = parser.parse_args(argv)

    began = clock.monotonic()
    corner = corner_of(args.corner)
    folder = Path(args.folder).resolve() / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corner))
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text(folder))
    model.spiceinit(folder)

    say(f"converting a first conversion, eight levels from -7/8 to +7/8 of full scale and one at "
        f"1.02 of it, at {args.corner} on transistors (about 7 minutes)")
    figures = convert.run(folder, header, netlist, ROOT / "build/cosim/sar_ctrl_cosim.so",
                          corner["vdd"], corner["params"]["vref"], ROOT / "spice" / "cmp_logic.spice")
    fit = figures["fit"]

    print()
    print(f"{'level (FS)':>10} {'input (V)':>10} {'code':>5} {'from line (LSB)':>16}")
    for level, code, error in zip(convert.LEVELS, figures["codes"], fit.errors_lsb):
        print(f"{level:>10.3f} {level * convert.FULL_SCALE_V:>10.4f} {code:>5} {error:>16.3f}")
    print()
    print(f"gain {fit.gain:.4f}, offset {fit.offset_lsb:.2f} LSB, largest error from the line "
          f"{fit.line_err_lsb:.3f} LSB")
    print(f"first conversion after power-up: code {figures['first_code']} "
          f"({figures['first_diff_lsb']} LSB from the same level later); over range: code {figures['over_code']}")
    print(f"power from vdd and vref: {figures['power_uw']:.2f} uW; hold margin {figures['hold_margin_ns']:.2f} ns; "
          f"largest terminal difference {figures['stress_v']:.3f} V")

    values = {"line_err_lsb": fit.line_err_lsb, "gain": fit.gain, "offset_lsb": fit.offset_lsb}
    values.update({name: figures[name] for name in FIGURES if name in figures})
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise RuntimeError(f"no figure for {', '.join(missing)}")
    for row, figure, reason in open_rows(set(values)):
        print(f"open row {row} ({figure} = {values[figure]:.4g}), listed in signoff/pending: {reason}")
    say(f"done in {clock.monotonic() - began:.0f} s; only `make test` (signoff run) signs the converter off")
    return 0


if __name__ == "__main__":
    sys.exit(main())
