"""Comparator runs outside the sign-off: dummy width, wiring and drawn junctions.

Four studies, each from decks that `signoff sim` composes and runs first; the first three
then rerun copies of those decks with the comparator changed:

- sweep: the kickback peak of the comparator_peak deck (schematic comparator) at 1 and
  10 mV of both signs, with MN1 and MN2 scaled in width, at tt and ff_hot;
- compare: the kickback deck at tt, vcm 0.6 V, neutralized, bare and same-side wiring,
  schematic beside extracted;
- junctions: noise, decision and kickback on the extracted comparator as Magic gives it
  and with the shorted dummies' junctions set to the drawn ones;
- offset: the decision bench's offset at tt over more mismatch samples than its row's ten,
  as signoff runs them, nothing changed.

Tables go to build/comparator/, and `report` gathers them into docs/comparator_runs.md.
"""

import argparse
import concurrent.futures
import csv
import datetime
import os
import re
import shutil
import statistics
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
OUT = os.path.join(ROOT, "build", "comparator")
DOC = os.path.join(ROOT, "docs", "comparator_runs.md")
# ngspice runs at once, one thread each: two unless --jobs says more
JOBS = 2
# reuse the run folders already in build/comparator (--keep), while designing
KEEP = False
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# drawn diffusion of a two-finger unit, per um of finger width: an end column 0.34 um
# wide, the shared middle column 0.38 um, half of it to each finger (the layout's
# device_width)
END_UM = 0.34
HALF_UM = 0.19


def log(text):
    print(f"cmp_runs: {text}", file=sys.stderr, flush=True)


def signoff_sim(config, bench, corner, out, schematic=False, at=None, root=ROOT, samples=0):
    """Run one bench through signoff at one corner, no samples unless asked; return its run folders.

    signoff exits non-zero when a row is missed, which the wiring comparison expects: a
    run counts as failed when it left no folder or, later, printed no figure.
    """
    folder = os.path.join(out, "spec", bench)
    if KEEP and os.path.isdir(folder):
        log(f"kept {folder}")
        return sorted(os.path.join(folder, name) for name in os.listdir(folder))
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples),
               "-j", str(JOBS), "--out", out]
    if schematic:
        command.append("--schematic")
    if at:
        command += ["--at", at]
    log(" ".join(command))
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    with open(out + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    runs = sorted(os.path.join(folder, name) for name in os.listdir(folder)) \
        if os.path.isdir(folder) else []
    if not runs or "Traceback" in result.stderr:
        raise RuntimeError(f"signoff sim {bench} at {corner} failed: see {out}.log")
    return runs


def figures(text):
    """The 'name = number' lines of a bench's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def supply(run_sp):
    with open(run_sp) as handle:
        match = re.search(r"^\.param vdd=([-+0-9.eE]+)", handle.read(), re.M)
    if not match:
        raise ValueError(f"no vdd in {run_sp}")
    return match.group(1)


def rerun(source, target, post=None, cells=None, deck=None):
    """Copy a signoff run folder, change its cells or deck, run ngspice and the post.

    cells and deck are functions from text to text. Returns the printed figures; a run
    whose ngspice or post fails raises.
    """
    if os.path.isdir(target):
        shutil.rmtree(target)
    os.makedirs(target)
    for name in ("run.sp", "cells.spice"):
        with open(os.path.join(source, name)) as handle:
            text = handle.read()
        change = {"run.sp": deck, "cells.spice": cells}[name]
        if change:
            text = change(text)
        with open(os.path.join(target, name), "w") as handle:
            handle.write(text)
    # signoff's start-up file: one thread, the kit's OSDI models
    spice_dir = os.path.join(source, "..", "..", "..", "spice")
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(spice_dir))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, env=env,
                         capture_output=True, text=True)
    with open(os.path.join(target, "run.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", run.stdout, re.M):
        raise RuntimeError(f"ngspice failed in {target}")
    found = figures(run.stdout)
    if post:
        env = dict(os.environ, SIGNOFF_DIR=target, SIGNOFF_VDD=supply(os.path.join(target, "run.sp")))
        result = subprocess.run(post, cwd=ROOT, env=env, capture_output=True, text=True, shell=True)
        with open(os.path.join(target, "post.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"{post} failed in {target}")
        found.update(figures(result.stdout))
    return found


def in_comparator(text, change):
    """Apply change(line) to every device line of the comparator subcircuit."""
    lines = text.splitlines(keepends=True)
    inside = False
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt comparator "):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            inside = False
        elif inside and line[:1] in "Xx":
            lines[index] = change(line)
    if not any(line.lower().startswith(".subckt comparator ") for line in lines):
        raise ValueError("no comparator subcircuit in the cells")
    return "".join(lines)


def is_dummy(fields):
    """A shorted dummy of the neutralization: drain and source on dip or din."""
    return len(fields) > 5 and fields[1] == fields[3] and fields[1] in ("dip", "din")


def scale_dummies(scale):
    """Scale the width of MN1 and MN2 in a schematic comparator."""
    def cells(text):
        found = []

        def change(line):
            if line.split()[0].upper() not in ("XMN1", "XMN2"):
                return line
            found.append(line)
            width = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
            return re.sub(r"\bw=[0-9.]+u", f"w={width * scale:.4f}u", line)
        out = in_comparator(text, change)
        if len(found) != 2:
            raise ValueError("MN1 and MN2 not found in the schematic comparator")
        return out
    return cells


def drop_dummies(text):
    """The extracted comparator without MN1 and MN2; their wiring stays."""
    removed = []

    def change(line):
        if is_dummy(line.split()):
            removed.append(line)
            return "* " + line
        return line
    out = in_comparator(text, change)
    if not removed:
        raise ValueError("no dummy in the extracted comparator")
    return out


def drawn_junctions(text):
    """Give each extracted shorted dummy finger the junction that the layout draws.

    Magic finds one source/drain terminal on a device whose source and drain are one
    net: it reports that side's area and perimeter as ad and pd, and ext2spice fills
    the missing side with the whole net's diffusion (once per net) or 0. Every finger of
    the two-finger units has one end column and half of the shared middle column, so
    the missing side is the one of the two that Magic did not report.
    """
    fixed = []

    def value(line, key):
        match = re.search(rf"\b{key}=([-+0-9.eE]+)([pu]?)", line)
        number = float(match.group(1))
        return number * {"p": 1e-12, "u": 1e-6, "": 1.0}[match.group(2)]

    def change(line):
        fields = line.split()
        if not is_dummy(fields):
            return line
        width = value(line, "w") * 1e6
        ad = value(line, "ad") * 1e12
        end, half = END_UM * width, HALF_UM * width
        if abs(ad - end) < 0.01 * end:
            area, perim = half, 2 * HALF_UM + width
        elif abs(ad - half) < 0.01 * half:
            area, perim = end, 2 * END_UM + 2 * width
        else:
            raise ValueError(f"unexpected drain area of a dummy: {line.strip()}")
        fixed.append(line)
        line = re.sub(r"\bas=\S+", f"as={area:.4f}p", line)
        return re.sub(r"\bps=\S+", f"ps={perim:.4f}u", line)
    out = in_comparator(text, change)
    if not fixed:
        raise ValueError("no dummy in the extracted comparator")
    return out


def od_deck(od1, od2):
    def deck(text):
        new, count = re.subn(r"^\.param od1=\S+ od2=\S+", f".param od1={od1} od2={od2}", text, flags=re.M)
        if count != 1:
            raise ValueError("the deck's overdrive line not found")
        return new
    return deck


def pool(jobs):
    """Run (key, function) pairs two at a time; return {key: result}."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as executor:
        futures = {executor.submit(function): key for key, function in jobs}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
            log(f"{futures[future]}: {results[futures[future]]}")
    return results


def write_csv(path, header, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    log(f"wrote {path}")


def sweep(scales, corners):
    """Kickback peak against the dummies' width, schematic comparator, comparator_peak deck."""
    rows = []
    for corner in corners:
        base = os.path.join(OUT, f"sweep_base_{corner}")
        (source,) = signoff_sim("signoff/comparator.toml", "comparator_peak", corner, base,
                                schematic=True)
        jobs = []
        for scale in scales:
            for od in (0.001, 0.01):
                target = os.path.join(OUT, "sweep", corner, f"x{scale:g}_od{od * 1e3:g}mV")
                jobs.append(((scale, od), lambda s=source, t=target, k=scale, o=od: rerun(
                    s, t, post="python3 -m tabnix.kickback", cells=scale_dummies(k),
                    deck=od_deck(o, -o))))
        found = pool(jobs)
        for scale in scales:
            small, large = found[(scale, 0.001)], found[(scale, 0.01)]
            rows.append([corner, f"{scale:g}", f"{small['peak_mv']:.4f}", f"{large['peak_mv']:.4f}",
                         f"{max(small['peak_mv'], large['peak_mv']):.4f}"])
    write_csv(os.path.join(OUT, "dummy_sweep.csv"),
              ["corner", "scale", "peak_1mv_mv", "peak_10mv_mv", "worst_mv"], rows)


def sameside_tree():
    """A copy of the tree under /tmp with the dummies_own_side fault applied and built."""
    tree = "/tmp/comparator/sameside"
    if os.path.isdir(tree):
        shutil.rmtree(tree)
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns(".git", "build"))
    patch = os.path.join(ROOT, "tests", "faults", "comparator_dummies_own_side.patch")
    subprocess.run(["patch", "-p1", "-i", patch], cwd=tree, check=True, capture_output=True)
    subprocess.run(["make", "netlists", "layout"], cwd=tree, check=True, capture_output=True)
    return tree


def compare():
    """Neutralized, bare and same-side at tt, vcm 0.6 V: schematic and extracted."""
    at = "vcm=0.6"
    out = os.path.join(OUT, "compare")
    tree = sameside_tree()
    jobs = [
        (("neutralized", "schematic"), lambda: signoff_sim(
            "signoff/tabnix.toml", "kickback", "tt", os.path.join(out, "neutral_sch"), True, at)),
        (("neutralized", "extracted"), lambda: signoff_sim(
            "signoff/tabnix.toml", "kickback", "tt", os.path.join(out, "neutral_ext"), False, at)),
        (("bare", "schematic"), lambda: signoff_sim(
            "signoff/tabnix.toml", "kickback_bare", "tt", os.path.join(out, "bare_sch"), True, at)),
        (("same-side", "schematic"), lambda: signoff_sim(
            "signoff/tabnix.toml", "kickback", "tt", os.path.join(out, "same_sch"), True, at, tree)),
        (("same-side", "extracted"), lambda: signoff_sim(
            "signoff/tabnix.toml", "kickback", "tt", os.path.join(out, "same_ext"), False, at, tree)),
    ]
    # signoff sim already runs two at a time: one after the other here
    found = {}
    for key, function in jobs:
        (run,) = function()
        with open(os.path.join(run, "post.log")) as handle:
            found[key] = figures(handle.read())
        if not {"peak_mv", "residual_mv", "residual_next_mv"} <= set(found[key]):
            raise RuntimeError(f"no kickback figures in {run}")
        found[key]["run"] = os.path.relpath(run, ROOT)
        log(f"{key}: {found[key]}")
    source = os.path.join(out, "neutral_ext", "spec", "kickback", "tt_vcm_0.6")
    target = os.path.join(out, "bare_ext")
    found[("bare", "extracted")] = rerun(source, target, post="python3 -m tabnix.kickback",
                                         cells=drop_dummies)
    found[("bare", "extracted")]["run"] = os.path.relpath(target, ROOT)
    rows = []
    for wiring in ("neutralized", "bare", "same-side"):
        for netlist in ("schematic", "extracted"):
            entry = found[(wiring, netlist)]
            rows.append([wiring, netlist, f"{entry['peak_mv']:.4f}", f"{entry['residual_mv']:.5f}",
                         f"{entry['residual_next_mv']:.5f}", entry["run"]])
    write_csv(os.path.join(OUT, "wiring_compare.csv"),
              ["wiring", "netlist", "peak_mv", "residual_mv", "residual_next_mv", "run"], rows)


def junctions():
    """Noise, decision and kickback at tt on the extracted comparator, Magic's and drawn junctions."""
    out = os.path.join(OUT, "junctions")
    benches = [
        ("noise", "vcm=0.55", "python3 -m tabnix.noise", ("vn_rms_mv",)),
        ("decision", "vcm=0.6", None, ("t_dec_ns", "offset_mv", "hysteresis_mv", "clkc_off_ns")),
        ("kickback", "vcm=0.6", "python3 -m tabnix.kickback", ("peak_mv", "residual_mv", "residual_next_mv")),
    ]
    rows = []
    for bench, at, post, names in benches:
        (source,) = signoff_sim("signoff/tabnix.toml", bench, "tt", os.path.join(out, bench), False, at)
        with open(os.path.join(source, "run.log")) as handle:
            magic = figures(handle.read())
        if post:
            with open(os.path.join(source, "post.log")) as handle:
                magic.update(figures(handle.read()))
        drawn = rerun(source, os.path.join(out, bench + "_drawn"), post=post, cells=drawn_junctions)
        for name in names:
            if name not in magic or name not in drawn:
                raise RuntimeError(f"{bench} printed no {name}")
            rows.append([bench, at, name, f"{magic[name]:.5g}", f"{drawn[name]:.5g}"])
    write_csv(os.path.join(OUT, "drawn_junctions.csv"),
              ["bench", "at", "figure", "magic_junctions", "drawn_junctions"], rows)


def offset(samples):
    """The decision bench's offset at tt, vcm 0.6 V, over more mismatch samples than its row's 10."""
    if samples < 10:
        raise ValueError(f"{samples} samples: the study needs at least the row's 10")
    out = os.path.join(OUT, "offset")
    runs = signoff_sim("signoff/tabnix.toml", "decision", "tt", out, False, "vcm=0.6", samples=samples)
    numbered = []
    for run in runs:
        match = re.search(r"_sample_(\d+)$", os.path.basename(run))
        if match:
            numbered.append((int(match.group(1)), run))
    values = []
    # in the order of the samples, whose first ten are the row's
    for _, run in sorted(numbered):
        with open(os.path.join(run, "run.log")) as handle:
            found = figures(handle.read())
        if "offset_mv" not in found:
            raise RuntimeError(f"no offset_mv in {run}")
        values.append(found["offset_mv"])
    if len(values) != samples:
        raise RuntimeError(f"{len(values)} offsets for {samples} samples")
    first = values[:10]
    rows = [["samples", "mean_mv", "sigma_mv"],
            [f"1 to {len(first)}", f"{statistics.mean(first):.3f}", f"{statistics.stdev(first):.3f}"],
            [f"1 to {samples}", f"{statistics.mean(values):.3f}", f"{statistics.stdev(values):.3f}"]]
    write_csv(os.path.join(OUT, "offset_samples.csv"), rows[0], rows[1:])


def read_csv(name):
    path = os.path.join(OUT, name)
    if not os.path.exists(path):
        return None
    with open(path) as handle:
        return list(csv.reader(handle))


def table(rows):
    lines = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    lines += ["| " + " | ".join(row) + " |" for row in rows[1:]]
    return "\n".join(lines)


def report():
    """docs/comparator_runs.md from the tables present in build/comparator/."""
    day = datetime.date.today().isoformat()
    parts = [
        "# Comparator runs outside the sign-off",
        "",
        f"Written by `make comparator_runs` (tabnix/cmp_runs.py) on {day}. Each table names its",
        "decks; a table missing here was not run.",
    ]
    size = "?"
    if read_csv("dummy_sweep.csv"):
        with open(os.path.join(ROOT, "build", "xschem", "comparator.spice")) as handle:
            size = re.search(r"^XMN1 .*?\b(w=\S+ l=\S+ ng=\S+)", handle.read(), re.M).group(1)
    # each table that was run: its file, its heading and the lines that say what it is
    sections = [
        ("dummy_sweep.csv", "Kickback peak against the dummies' width", [
            "comparator_peak deck (signoff/comparator.toml) at vcm 0.6 V, schematic comparator,",
            f"MN1 and MN2 scaled in width from the schematic's size ({size}), fingers kept;",
            "peak within 3 ns of clkc, the larger of the two signs at each overdrive (mV)."]),
        ("dummy_sizing.csv", "Sizing the dummies", [
            "The same deck and measure, run once to choose the size, from the earlier 8 x 1 um",
            "(`python3 -m tabnix.cmp_runs sweep --scales 0.5,0.6,0.65,0.7,0.75,1`, 2026-12-26);",
            "the schematic's size is now 0.75 of it."]),
        ("wiring_compare.csv", "Neutralized, bare and same-side", [
            "kickback deck (signoff/tabnix.toml) at tt, vcm 0.6 V. Bare: sa_latch, the comparator",
            "without MN1 and MN2 (schematic: the kickback_bare deck; extracted: the extracted",
            "comparator with the dummies' devices deleted, their wiring kept). Same-side: the",
            "dummies_own_side fault applied to a copy of the tree. Extracted: Magic, capacitance,",
            "with Magic's junctions on dip and din (design review, third round, R23)."]),
        ("offset_samples.csv", "Offset over more samples", [
            "decision deck (signoff/tabnix.toml) at tt, vcm 0.6 V, comparator, switches and arrays",
            "extracted, over fixed-seed mismatch samples: the first 10 are the samples of the",
            "row offset_sigma, which takes their sigma; ten samples estimate it to about a quarter."]),
        ("drawn_junctions.csv", "Extracted comparator with the drawn junctions", [
            "The benches at tt on the extracted comparator as Magic gives it, and rerun with the",
            "shorted dummies' source junctions set to the drawn diffusion (tool row",
            "comparator-dummy-junctions in signoff/pending)."]),
    ]
    for name, heading, lines in sections:
        rows = read_csv(name)
        if rows:
            parts += ["", f"## {heading}", ""] + lines + ["", table(rows)]
    with open(DOC, "w") as handle:
        handle.write("\n".join(parts) + "\n")
    log(f"wrote {DOC}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("study", choices=["sweep", "compare", "junctions", "offset", "report", "all"])
    parser.add_argument("--samples", type=int, default=40, help="mismatch samples of the offset study")
    parser.add_argument("--scales", default="0.9,0.95,1,1.05,1.1")
    parser.add_argument("--corners", default="tt,ff_hot")
    parser.add_argument("--keep", action="store_true", help="reuse the run folders already there")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    global KEEP, JOBS
    KEEP = args.keep
    JOBS = args.jobs
    if args.study in ("sweep", "all"):
        sweep([float(s) for s in args.scales.split(",")], args.corners.split(","))
    if args.study in ("compare", "all"):
        compare()
    if args.study in ("junctions", "all"):
        junctions()
    if args.study in ("offset", "all"):
        offset(args.samples)
    report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
