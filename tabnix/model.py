"""The real-number model: block decks at the run's corner and sample, the model's
parameters fitted from them, and the model converter's spectrum and code density.

Blocks simulated here, each a short deck in tabnix.model_decks or benches/noise.sp:
  arrays     each half pair's step in both directions, the held value over the
             input (rising and falling approach: the pedestal and the track lag),
             and the hold feedthrough; switches, drivers and comparator as in conversion
  kickback   the signed residue on the floating plates just before the next decision,
             one decision at each of six overdrives
  trip       the comparator's trip point climbing and coming down (offset, trip shift),
             a coarse then a fine staircase
  noise      the comparator's input-referred noise, the noise bench's estimate from .noise
  bit shifts the trip_shift bench's deck (benches/trip_shift.sp): the comparator's trip
             with each of bits 8 to 5 moved either way against the reset pattern, on the
             whole analog top with its drivers and the reference through 10 ohm
Then sar_ctrl around model/tabnix_model.sv (Verilator, built by make) converts:
  a coherent 8192-point sine at -1 dBFS of the nominal 2.0 V full scale near Nyquist
  (sndr_db, sfdr_dbc, enob), a coherent 2^18-point sine 3 % over the measured full scale
  for the code density (dnl_lsb, inl_lsb), and the same density record with the kickback
  residue alone on ideal arrays (kick_dnl_lsb).
"""

import argparse
import math
import os
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tabnix import density, model_decks, noise, spectrum, trip_shift
from tabnix.kickback import decisions
from tabnix.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "obj_dir" / "model_top"
BOLTZMANN = 1.380649e-23
# one drawn unit: cap_cmim 1.8 x 1.8 um (5.15 fF) and 0.32 fF from its plate to the
# top strips (Magic, layout/cdac.tcl)
UNIT_F = 5.47e-15
UNITS = 512
NOMINAL_PEAK_V = 1.0  # differential peak of the nominal 2.0 V full scale
SINE_POINTS = 8192
SINE_CYCLES = 4091  # coprime with 8192: 998.8 kHz at 2 MS/s, near Nyquist
SINE_DBFS = -1.0
DENSITY_POINTS = 2**18
DENSITY_CYCLES = 20011  # prime: 152.7 kHz
DENSITY_OVER = 1.03
# trip staircases: 12 steps of 2.2 mV, then 24 of 0.11 mV about the coarse trip
TRIP_COARSE = (0.024, 12)
TRIP_FINE = (0.0025, 24)


@dataclass
class Parameters:
    """The model's parameters, named as in model/tabnix_model.sv (V, s)."""
    step_p: list
    step_n: list
    h: list = field(default_factory=lambda: [0.0, 1.0, 0.0, 0.0])
    lag0: float = 0.0
    lag2: float = 0.0
    feedthrough: float = 0.0
    offset: float = 0.0
    trip_shift: float = 0.0
    shift_p: list = field(default_factory=lambda: [0.0] * 9)  # trip shift while bit k is moved by sp
    shift_n: list = field(default_factory=lambda: [0.0] * 9)  # and by sn
    sigma_cmp: float = 0.0
    sigma_ktc: float = 0.0
    kick_scale: float = 1.0
    table: list = field(default_factory=list)  # (overdrive V, residue V)
    seed: int = 1

    def text(self):
        lines = [f"step_p{k} {value:.9e}" for k, value in enumerate(self.step_p)]
        lines += [f"step_n{k} {value:.9e}" for k, value in enumerate(self.step_n)]
        lines += [f"h{k} {value:.9e}" for k, value in enumerate(self.h)]
        lines += [f"shift_p{k} {value:.9e}" for k, value in enumerate(self.shift_p)]
        lines += [f"shift_n{k} {value:.9e}" for k, value in enumerate(self.shift_n)]
        for name in ("lag0", "lag2", "feedthrough", "offset", "trip_shift", "sigma_cmp", "sigma_ktc", "kick_scale"):
            lines.append(f"{name} {getattr(self, name):.9e}")
        for index, (overdrive, residue) in enumerate(self.table):
            lines.append(f"table_od_{index} {overdrive:.9e}")
            lines.append(f"table_res_{index} {residue:.9e}")
        lines.append(f"seed {self.seed}")
        return "\n".join(lines) + "\n"

    def full_scale_peak(self):
        """The differential input at which the codes saturate: the sum of one direction's steps."""
        return max(sum(self.step_p), sum(self.step_n))


def ideal_steps(vref, parasitic=0.0):
    """Steps of bit 0..8 of an array with top-plate parasitic p: vref*2^k/(512*(1+p))"""
    return [vref * 2**bit / (UNITS * (1 + parasitic)) for bit in range(9)]


def parasitic_of(steps, vref):
    """Top-plate parasitic over the array from the sum of one direction's steps"""
    ideal = sum(ideal_steps(vref))
    return ideal / sum(steps) - 1


def fit_sampling(levels, held, lag):
    """Held difference as a cubic in the input difference, lag as lag0 + lag2*x^2"""
    x = np.asarray(levels, dtype=float)
    if len(x) < 4:
        raise ValueError("a cubic needs four levels")
    h = np.polynomial.polynomial.polyfit(x, np.asarray(held, dtype=float), 3)
    design = np.stack([np.ones_like(x), x * x], axis=1)
    (lag0, lag2), *_ = np.linalg.lstsq(design, np.asarray(lag, dtype=float), rcond=None)
    return [float(value) for value in h], float(lag0), float(lag2)


def kickback_table(found, offset):
    """(overdrive from the trip point, signed residue), both in V, one entry a decision"""
    table = []
    for entry in found:
        overdrive = entry.overdrive_mv * 1e-3 - offset
        if overdrive == 0:
            raise ValueError("a kickback decision exactly at the trip point")
        table.append((overdrive, entry.next_mv * 1e-3))
    if not any(od > 0 for od, _ in table) or not any(od < 0 for od, _ in table):
        raise ValueError("the kickback table needs overdrives of both signs")
    return table


def ktc_sigma(steps, vref, temp_c):
    """Differential kT/C noise of the two plates, each of 512 units plus the parasitic"""
    capacitance = UNITS * UNIT_F * (1 + parasitic_of(steps, vref))
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance)


# --- simulation ------------------------------------------------------------------------------------

def spiceinit(folder):
    """The kit's compiled models load from the run folder's start-up file; one thread a run."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        + "".join(f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))
    )


def simulate(folder, name, text):
    """Write deck name.sp in folder, run ngspice on it and return its log's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    began = clock.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in log_text.lower().replace("reltol", ""):
        raise RuntimeError(f"ngspice failed on {name} (exit {result.returncode}); see {folder / (name + '.log')}")
    print(f"model: {name} simulated in {clock.monotonic() - began:.0f} s", file=sys.stderr, flush=True)
    return log_text


def measure_arrays(folder, header, netlist):
    schedule = model_decks.ArraySchedule()
    simulate(folder, "model_array", model_decks.array_deck(header, netlist, schedule))
    time, waves = read_wrdata(Path(folder) / "model_array.dat", ["topp", "topn", "inp", "inn"])
    return model_decks.read_array(time, waves["topp"] - waves["topn"], schedule)


def measure_trips(folder, header, netlist, vdd):
    """(trip after a held 0, trip after a held 1) in V: a coarse staircase, then a fine one"""
    centre = 0.0
    for name, (span, clocks) in (("model_trip_coarse", TRIP_COARSE), ("model_trip_fine", TRIP_FINE)):
        text = model_decks.trip_deck(header, netlist, centre, span, clocks).replace("model_trip.dat", f"{name}.dat")
        simulate(folder, name, text)
        time, waves = read_wrdata(Path(folder) / f"{name}.dat", ["inp", "inn", "clkc", "cmp"])
        held0, held1 = model_decks.read_trips(time, waves, vdd, clocks)
        centre = (held0 + held1) / 2
    return held0, held1


def measure_kickback(folder, header, netlist, vdd):
    simulate(folder, "model_kickback", model_decks.kickback_deck(header, netlist))
    time, waves = read_wrdata(Path(folder) / "model_kickback.dat", ["topp", "topn", "outp", "outn", "clkc"])
    return decisions(time, waves, model_decks.PERIOD, vdd)


def simulate_bench(folder, name, header, netlist):
    """A bench's own deck, benches/NAME.sp, in a folder of its own under folder, with the
    run's header and netlist in place of those that signoff gives it"""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    where = Path(folder) / name
    simulate(where, "run", f"{title}\n.include {header}\n.include {netlist}\n{body}\n")
    return where


def measure_noise(folder, header, netlist):
    """The noise bench's estimate (V rms)"""
    where = simulate_bench(folder, "noise", header, netlist)
    vn_int, vn_latch, _, _ = noise.measure(where, "run.log")
    return math.hypot(vn_int, vn_latch)


def measure_bit_shifts(folder, header, netlist, vdd):
    """The trip_shift bench's shifts: (shift_p, shift_n) by bit 0..8, in V, bits 8 to 5
    measured and the others zero"""
    where = simulate_bench(folder, "trip_shift", header, netlist)
    found, _ = trip_shift.measure(where / "trip_shift.dat", vdd)
    shift_p, shift_n = [0.0] * 9, [0.0] * 9
    for name in trip_shift.SINGLES:
        (shift_p if name[0] == "p" else shift_n)[int(name[1:])] = found[name]
    return shift_p, shift_n


def convert(folder, parameters, name, count, cycles, amplitude, input_offset=0.0):
    """Run the model converter and return its codes."""
    if not MODEL.is_file():
        raise FileNotFoundError(f"{MODEL}: run make first")
    folder = Path(folder)
    (folder / f"{name}.params").write_text(parameters.text())
    codes = folder / f"{name}.codes"
    codes.unlink(missing_ok=True)
    result = subprocess.run(
        [str(MODEL), f"+params={name}.params", f"+codes={name}.codes", f"+count={count}",
         f"+cycles={cycles}", f"+amplitude={amplitude:.9e}", f"+input_offset={input_offset:.9e}"],
        cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"the model failed on {name}: {result.stdout[-500:]} {result.stderr[-500:]}")
    values = spectrum.read_codes(codes)
    if len(values) != count:
        raise ValueError(f"{name}: {len(values)} codes for {count}")
    return values


def dc_codes(folder, parameters, levels):
    """The model's code for each DC input difference (V), one conversion each after a warm-up"""
    return [int(convert(folder, parameters, f"dc{index}", 1, 0, 0.0, level)[0]) for index, level in enumerate(levels)]


def fit(folder, header, netlist, vdd, vref, temp_c, seed):
    """Every block deck, then the model's parameters fitted from them."""
    # start the trip-shift deck, as long as the others together, beside them: two ngspice
    # runs at once, each in its own folder, halve the model's time when it runs alone
    with ThreadPoolExecutor(1) as beside:
        shifts = beside.submit(measure_bit_shifts, folder, header, netlist, vdd)
        arrays = measure_arrays(folder, header, netlist)
        held0, held1 = measure_trips(folder, header, netlist, vdd)
        offset = (held0 + held1) / 2
        found = measure_kickback(folder, header, netlist, vdd)
        sigma_cmp = measure_noise(folder, header, netlist)
        shift_p, shift_n = shifts.result()
    h, lag0, lag2 = fit_sampling(arrays.levels, arrays.held, arrays.lag)
    parameters = Parameters(
        step_p=arrays.step_p, step_n=arrays.step_n, h=h, lag0=lag0, lag2=lag2,
        feedthrough=arrays.feedthrough, offset=offset, trip_shift=held1 - held0,
        shift_p=shift_p, shift_n=shift_n, sigma_cmp=sigma_cmp, sigma_ktc=ktc_sigma(arrays.step_p, vref, temp_c),
        table=kickback_table(found, offset), seed=seed)
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0) + 1

    parameters = fit(folder, header, netlist, vdd, vref, temp_c, seed)
    p = parasitic_of(parameters.step_p, vref)
    print(f"model: p {p * 100:.3f} %, offset {parameters.offset * 1e3:.3f} mV, trip shift "
          f"{parameters.trip_shift * 1e3:.4f} mV, noise {parameters.sigma_cmp * 1e3:.4f} mV, "
          f"kT/C {parameters.sigma_ktc * 1e3:.4f} mV, lag {parameters.lag0 * 1e9:.3f} ns", file=sys.stderr)
    print("model: bit shifts (mV) " + ", ".join(
        f"{side}{bit} {values[bit] * 1e3:+.4f}" for bit in range(8, 4, -1)
        for side, values in (("p", parameters.shift_p), ("n", parameters.shift_n))), file=sys.stderr)

    amplitude = NOMINAL_PEAK_V * 10 ** (SINE_DBFS / 20)
    sine = spectrum.analyse(convert(folder, parameters, "sine", SINE_POINTS, SINE_CYCLES, amplitude), cycles=SINE_CYCLES)
    over = DENSITY_OVER * parameters.full_scale_peak()
    record = density.analyse(convert(folder, parameters, "density", DENSITY_POINTS, DENSITY_CYCLES, over, parameters.offset))

    # the kickback residue alone: ideal arrays with the measured parasitic, nothing else
    alone = Parameters(step_p=ideal_steps(vref, p), step_n=ideal_steps(vref, p), table=parameters.table, seed=seed)
    kick = density.analyse(convert(folder, alone, "kick_density", DENSITY_POINTS, DENSITY_CYCLES,
                                   DENSITY_OVER * alone.full_scale_peak()))

    print(f"sndr_db = {sine.sndr_db:.3f}")
    print(f"sfdr_dbc = {sine.sfdr_dbc:.3f}")
    print(f"enob = {sine.enob:.3f}")
    print(f"dnl_lsb = {record.dnl_lsb:.4f}")
    print(f"inl_lsb = {record.inl_lsb:.4f}")
    print(f"missing_codes = {record.missing_codes}")
    print(f"kick_dnl_lsb = {kick.dnl_lsb:.4f}")
    print(f"p_pct = {p * 100:.4f}")
    # rounded first, so that a shift below the staircase's step prints 0, not -0
    print(f"offset_mv = {round(parameters.offset * 1e3, 4) + 0.0:.4f}")
    print(f"trip_shift_mv = {round(parameters.trip_shift * 1e3, 5) + 0.0:.5f}")
    print(f"noise_mv = {parameters.sigma_cmp * 1e3:.5f}")
    print(f"worst_residue_mv = {max(abs(res) for _, res in parameters.table) * 1e3:.5f}")
    print(f"bit_shift_mv = {max(abs(value) for value in parameters.shift_p + parameters.shift_n) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
