"""Datasheet plots from a sign-off run (python3 docs/plots.py [RUN_FOLDER])."""

import csv
import math
import os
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
    """Residue left at the next decision and peak excursion against the overdrive, at tt."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    cases = [
        ("kickback/tt_vcm_0.6", "neutralized, tt, 0.60 V", "o"),
        ("kickback/ff_hot_vcm_0.55", "neutralized, ff_hot, 0.55 V", "s"),
        ("kickback_bare/tt", "bare latch, tt, 0.60 V", "x"),
    ]
    for folder, label, marker in cases:
        rows = table(spec / folder / "kickback_table.csv")
        overdrive = [abs(row["overdrive_mv"]) for row in rows]
        residue = [max(row["residual_next_mv"], 1e-4) * 1e3 for row in rows]
        peak = [max(abs(row["peak_mv"]), 1e-4) for row in rows]
        left.loglog(overdrive, residue, marker, label=label, markersize=4)
        right.loglog(overdrive, peak, marker, label=label, markersize=4)
    left.axhline(50, color="grey", linestyle="--", linewidth=0.8)
    left.set_ylabel("residue before next clkc (uV)")
    right.axhline(0.98, color="grey", linestyle="--", linewidth=0.8)
    right.set_ylabel("peak within 3 ns of clkc (mV)")
    for axes in (left, right):
        axes.set_xlabel("overdrive at the decision (mV)")
        axes.grid(True, which="both", linewidth=0.3)
    left.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(HERE / "kickback.png")


def codes_of(path):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    return [int(line) for line in path.read_text().split()]


def spectrum(spec, run="model/ss_cold_sample_1"):
    """The model's output spectrum at the slow corner: -1 dBFS near Nyquist."""
    import numpy as np

    from tabnix import spectrum as measure

    codes = codes_of(spec / run / "sine.codes")
    found = measure.analyse(codes)
    power = measure.power_bins(np.asarray(codes, dtype=float))
    full_scale = (2**10 / 2) ** 2 / 2
    frequency = np.arange(len(power)) * 2.0 / len(codes)  # MHz at 2 MS/s
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-30) / full_scale), linewidth=0.5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS of the codes)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"model, {run.split('/')[1]}: SNDR {found.sndr_db:.1f} dB, SFDR {found.sfdr_dbc:.1f} dBc",
                   fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "spectrum.png")


def linearity(spec, run="model/ss_cold_sample_1"):
    """DNL and INL of the model's code-density record at the slow corner."""
    from tabnix import density

    found = density.analyse(codes_of(spec / run / "density.codes"))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    top.plot(range(len(found.dnl)), found.dnl, linewidth=0.5)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"model, {run.split('/')[1]}: DNL {found.dnl_lsb:.3f} LSB, INL {found.inl_lsb:.3f} LSB",
                  fontsize=8)
    bottom.plot(range(len(found.inl)), found.inl, linewidth=0.5)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "linearity.png")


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


def run_figures(path):
    """Figures a deck printed as 'name = number'."""
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            found[name] = float(value)
    return found


def decision(spec):
    """Decision time against ln(1/Vid) from the sweep bench at tt (make decision_sweep)."""
    printed = run_figures(HERE.parent / "build/signoff/tabnix.sim.decision_sweep/spec/decision_sweep/tt/run.log")
    runs = sorted(int(name.split("_")[1]) for name in printed if name.startswith("od_") and name.endswith("_mv"))
    if not runs:
        raise SystemExit("plots: the decision sweep printed no overdrive")
    overdrive = [printed[f"od_{run}_mv"] * 1e-3 for run in runs]
    tdec = [printed[f"t_dec_{run}_ns"] for run in runs]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot([math.log(1 / vid) for vid in overdrive], tdec, "o-", markersize=4, label="tt, 0.60 V, extracted")
    for vid, time in zip(overdrive, tdec):
        axes.annotate(f"{vid * 1e3:g} mV", (math.log(1 / vid), time), fontsize=6,
                      textcoords="offset points", xytext=(3, -8))
    axes.set_xlabel("ln(1/Vid), Vid in V beyond the trip point")
    axes.set_ylabel("decision time (ns)")
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "decision.png")


def layouts(root):
    """Pictures of the drawn blocks, rendered by KLayout with the kit's layer colours. The
    array's TopMetal1 is left out, so that the plates, lanes and sheets under its strips show."""
    import klayout.lay as lay

    colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for cell, height, hidden in (("comparator", 600, set()), ("bootstrap", 600, set()), ("cdac", 560, {(126, 0)})):
        gds = root / "build/layout" / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"plots: {gds} is missing (make layout)")
        view = lay.LayoutView()
        view.load_layout(str(gds), True)
        view.load_layer_props(str(colours))
        view.set_config("background-color", "#ffffff")
        layer = view.begin_layers()
        while not layer.at_end():
            node = layer.current()
            if (node.source_layer, node.source_datatype) in hidden:
                node.visible = False
            layer.next()
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(HERE / f"{cell}_layout.png"), 900, height)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parent / "build/signoff/tabnix"
    spec = run / "spec"
    print(f"plots: reading {spec}")
    sys.path.insert(0, str(HERE.parent))
    kickback(spec)
    levels(spec)
    decision(spec)
    spectrum(spec)
    linearity(spec)
    layouts(HERE.parent)
    print("plots: wrote kickback.png, levels.png, decision.png, spectrum.png, linearity.png, comparator_layout.png, "
          f"bootstrap_layout.png and cdac_layout.png in {HERE}")


if __name__ == "__main__":
    main()
