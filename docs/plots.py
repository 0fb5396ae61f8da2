"""Datasheet plots from a sign-off run (python3 docs/plots.py [RUN_FOLDER])."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def table(path):
    """Rows of a CSV file as dictionaries of floats."""
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def kickback(spec):
    """Residue left at the next decision against the overdrive."""
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    cases = [
        ("kickback/tt_vcm_0.6", "neutralized, tt, 0.60 V", "o"),
        ("kickback/ff_hot_vcm_0.55", "neutralized, ff_hot, 0.55 V", "s"),
        ("kickback_bare/tt", "bare latch, tt, 0.60 V", "x"),
    ]
    for folder, label, marker in cases:
        rows = table(spec / folder / "kickback_table.csv")
        overdrive = [abs(row["overdrive_mv"]) for row in rows]
        residue = [max(row["residual_next_mv"], 1e-4) * 1e3 for row in rows]
        axes.loglog(overdrive, residue, marker, label=label, markersize=4)
    axes.axhline(50, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("overdrive at the decision (mV)")
    axes.set_ylabel("residue before next clkc (uV)")
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "kickback.png")


def levels(spec):
    """Departure of the eight codes from their fitted line at each corner."""
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        rows = table(spec / "convert" / corner / "convert_codes.csv")
        axes.plot([row["input_v"] for row in rows], [row["error_lsb"] for row in rows], "o-",
                  label=corner, markersize=4)
    axes.axhline(2, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-2, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("error from fitted line (LSB)")
    axes.set_ylim(-2.5, 2.5)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "levels.png")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parent / "build/signoff/tabnix"
    spec = run / "spec"
    print(f"plots: reading {spec}")
    kickback(spec)
    levels(spec)
    print(f"plots: wrote {HERE / 'kickback.png'} and {HERE / 'levels.png'}")


if __name__ == "__main__":
    main()
