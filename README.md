# Tabnix

Tabnix is a 10-bit, 2 MS/s fully differential SAR ADC for the I or Q baseband of a 2.4 GHz
low-IF receiver, on IHP SG13G2 with sg13_lv devices only. It runs from the 1.2 V core supply
(1.08 to 1.32 V, -40 to 85 C), takes a 28 MHz conversion clock (14 clocks a conversion) and a
1.0 V reference, and has a 2.0 V differential full scale (1 LSB = 1.953 mV). Each side samples its
input on the top plate of a split binary cap_cmim array through a bootstrapped switch. Inverters
from the reference drive the bottom plates, and a StrongARM comparator decides. Dummy devices
matched to the comparator's input pair are cross-coupled from each input to the opposite drain, so
that the comparator's kickback onto the floating top plates is cancelled over corners.

```
 vinp --100R--[bootstrap]--+-- topp --------------+
                           |                      |      +------------+       +---------------+
                      [cdac P]<-- 17 bp_driver    +----->| comparator |------>| inverters, SR |--> cmp
                           |      (from vref)     +----->| + MN1, MN2 |------>| latch, clkc   |
 vinn --100R--[bootstrap]--+-- topn --------------+      +-----^------+       | gate          |
                           |                                   |  clkc        +-------+-------+
                      [cdac N]<-- 17 bp_driver                 +----------------------+
                                                                                      ^ clk, cen
 clk 28 MHz --> sar_ctrl (SystemVerilog) --> smp, cen, sp[8:0], sn[8:0] --> kit buffers
                         |
                         +--> dout[9:0], dvalid
```

## Results

Every figure below is from the CI run of 2026-12-26 on a clean clone (commit 1e91d85, `.ci/run`,
which runs `signoff run` on each configuration in `signoff/`). The comparator, the
bootstrapped switch and the CDAC array are drawn and simulated as extracted from their layouts
(capacitance); the bottom-plate drivers, their pre-drivers and the bare latch are schematics.
Model figures come from the real-number model, whose parameters the model bench simulates at the
same corner and mismatch sample; logic figures from sar_ctrl's bench and its routed netlist.
Verdicts: `signoff/comparator.toml`, `signoff/bootstrap.toml` and `signoff/cdac.toml` SIGNOFF
PASS; `signoff/tabnix.toml` SIGNOFF OPEN, not signed off: five rows stand unmet in
`signoff/pending` with their best figures, each with three recorded attempts.
"Worst" is over the corners tt, ss_cold, ss_hot and ff_hot unless a corner is named.

| row | limit | figure | where |
|---|---|---|---|
| sndr: SNDR at -1 dBFS, model | at least 56 dB | 57.70 dB | ss_hot, sample 3 of 3 |
| dnl: DNL, model | at most 0.6 LSB | 0.408 LSB | ss_hot, sample 3 of 3 |
| sfdr_stretch: SFDR at -1 dBFS, model (stretch) | at least 72 dBc | 73.57 dBc | ss_hot, sample 3 of 3 |
| model_agreement: model against transistors, eight levels | at most 1 LSB | 1 LSB | ss_cold and ss_hot |
| levels_typical: eight DC levels, largest error from their fitted line | at most 2 LSB | 0.310 LSB | tt |
| levels: the same at every corner | at most 3 LSB | 0.464 LSB | ss_cold |
| power_analog: supply and reference power | at most 100 uW | 20.83 uW | tt |
| logic_power: control logic after route | at most 100 uW | 52.61 uW | typical Liberty |
| goal power_total_uw: both | at most 100 uW | 73.44 uW | tt |
| kickback: residue T/2 after each decision | at most 0.6 mV | 0.0406 mV | ss_hot, vcm 0.65 V |
| kickback_mismatch: the same over 10 mismatch samples | at most 0.6 mV | 0.0102 mV | tt |
| decision_time at 1 mV overdrive | at most 5 ns | 1.241 ns | ss_cold, vcm 0.55 V |
| noise, input-referred, .noise estimate | at most 0.5 mV | 0.221 mV | tt |
| logic_bench: failures of sar_ctrl's bench around the model | 0 | 0 (218555 checks) | Verilator |
| logic_reset: outputs unknown after reset | 0 | 0 | Icarus |
| setup_slack, hold_slack: routed, 5 % derate | at least 0 | 11.24 ns slow, 0.139 ns fast | OpenSTA |
| route_drc, route_antenna | 0 | 0 and 0 | OpenROAD |
| dnl_typical (project row): DNL of the model at tt | at most 0.6 LSB | 0.116 LSB | tt |
| kick_dnl (project row): DNL with the kickback residue alone | at most 0.2 LSB | 0.054 LSB | ss_hot |
| clkc_pulses (project row): sp or sn moving while clkc is high, routed with delays | 0 | 0 | Icarus with SDF |
| hold_margin (project row) | at least 10 ns | 16.80 ns | ss_hot |
| first_conversion (project row) | at most 1 LSB | 0 LSB | every corner |
| over_range (project row): code at 1.02 of full scale | 1023 | 1023 | every corner |
| levels_mismatch (project row), 3 samples | at most 2 LSB | 0.452 LSB | tt |
| parasitic (project row): top-plate parasitic | at most 6 % | 5.763 % | ff_hot |
| switch_ron (project row): sampling switch on-resistance | at most 150 ohm | 129.5 ohm | ss_hot |
| first_sample (project row): first track's error | at most 0.195 mV | 0.0009 mV | ff_hot |
| clkc_off (project row): outputs parted to clkc falling | at most 1.5 ns | 0.691 ns | ss_cold |
| hysteresis (project row) | at most 0.2 mV | 0.016 mV | ss_hot |
| kickback_peak (project row), 1 and 10 mV | at most 0.98 mV | 0.291 mV | ff_hot, vcm 0.65 V |
| kickback_peak_mismatch (project row), 10 samples | at most 0.98 mV | 0.316 mV | tt |
| kickback_bare_peak (stretch, no neutralization) | at most 0.98 mV | 1.033 mV | tt |
| kickback_bare (stretch, no neutralization) | at most 0.6 mV | 0.0084 mV | tt |
| comparator's kickback_peak on its short deck | at most 0.98 mV | 0.170 mV | ff_hot (comparator configuration) |
| bootstrap's ron on its short deck | at most 150 ohm | 129.2 ohm | ss_hot (bootstrap configuration) |
| array's msb_ratio: bit 8 against the lower bits | at most 0.01 LSB | 0.0015 LSB | ff_hot (array configuration) |
| offset_sigma (project row), 10 samples | at most 2.5 mV | 3.07 mV, not met (three attempts recorded) | tt |
| trip_shift (project row): trip shift from moving one of bits 8 to 5 | at most 0.05 mV | 0.092 mV, not met | ff_hot (0.057 to 0.084 mV elsewhere) |
| stress_convert (project row) | at most 1.32 V | 1.433 V, not met | ff_hot (1.330 V at tt) |
| stress_bootstrap (project row) | at most 1.32 V | 1.350 V, not met | ff_hot |
| residual_next (project row) | at most 0.05 mV | 0.0551 mV, not met | ff_hot, vcm 0.55 V |

All five planted faults are caught: in the converter's configuration a unit left out of a bit-8
half by the array's generator (the model's DNL at tt, about 1 LSB) and bit 4 of sar_ctrl taken
one clock late (the logic bench); in the array's configuration one unit's via dropped to the
next bit's lane (LVS) and the same left-out unit (msb_ratio); in the comparator's configuration
the dummies wired to their own side (kickback peak) and a slip of the dummies' strap in the
layout (LVS). The decision time from 1 uV to 100 mV (0.365 to 0.933 ns at tt, run of 2026-12-26 on the same netlists) is run outside CI
by `make decision_sweep`.

At tt the converter gives codes 41, 175, 310, 444, 579, 713, 848 and 982 for the eight levels
from -7/8 to +7/8 of full scale, and the first conversion after power-up gives 41 too; the model
gives the same codes. The gain of 1.045 to 1.055 from the top-plate parasitic makes the measured
full scale 1.896 to 1.913 V (LSB 1.852 to 1.868 mV) against the nominal 2.0 V; the -1 dBFS input
of 0.891 V peak fits inside it. Tables by corner and the model at each run: `docs/results.md`;
datasheet: `docs/datasheet.md`; crossings of the ranges: `docs/crossings.md`; review status:
`docs/design-review.md`; the design review of the plan: `docs/design_review.rst`.

## Setting up and running

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, xschem,
Magic, Verilator, Yosys, Icarus Verilog, OpenROAD with OpenSTA and OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command.
`make plots` also needs Matplotlib and KLayout's Python module.
Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN passed
everything except the items in `signoff/pending`.

Build the netlists, the layouts and the d_cosim library, extract the drawn blocks, and convert
the eight DC levels at typical once, on transistors with the nominal devices:

```
make run
```

It takes about 8 minutes and reports each step as it goes (once a minute while ngspice runs). It
prints a table of the eight levels with their codes and each code's distance from the fitted line,
then the gain, offset, first and over-range codes, power, hold margin and the largest terminal
difference, and names every row of these figures that stands open in `signoff/pending`, with its
reason. It ends 0 once the simulation has run and every figure is there, and fails when a
simulation fails or a figure is missing. It judges no row: only `make test` signs off.

Run the measurements' tests and the whole sign-off, as CI does:

```
make test
```

`.ci/run` installs what CI needs and calls `make test`. Outside CI:

| command | what it runs |
|---|---|
| `make decision_sweep` | the decision time at overdrives from 1 uV to 100 mV at tt, the datasheet's curve |
| `make comparator_runs` | the dummies' width sweep, the neutralized, bare and same-side wirings, the comparator's benches with the dummies' drawn junctions, and the offset over 40 mismatch samples; tables in `docs/comparator_runs.md` |
| `make crossings` | the shortest block benches at the crossings of the operating ranges; `docs/crossings.md` |
| `make plots` | the datasheet's plots and `docs/results.md` from the last sign-off and sweep runs |

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: `bootstrap`, `cdac` (written by `cdac_gen.py`), `bp_driver`, `comparator` with `sa_latch` |
| `layout/` | Magic Tcl scripts that draw the comparator, the bootstrapped switch (and the isolated-well test cell) and the CDAC array (from the unit table that `cdac_gen.py` writes), with their make rules |
| `spice/` | `tabnix_analog.spice`, the analog top, and `cmp_logic.spice`, the comparator's kit-cell logic |
| `rtl/` | `sar_ctrl.sv`, its clock gate `clock_gate.sv` and its d_cosim wrapper |
| `model/` | the real-number model of the analog top (`tabnix_model.sv`) and the model converter around sar_ctrl (`model_top.sv`) |
| `flow/` | the OpenROAD flow of sar_ctrl: ORFS configuration, SDC, OpenSTA script, gate-level workload and `run.sh` |
| `benches/` | ngspice decks of the block benches, and the logic and reset benches of sar_ctrl |
| `tabnix/` | Python measurements (kickback, noise, weights, spectrum, code density, stress), the `convert`, `model` and `logic` commands and the crossings run (`make crossings`) |
| `tests/` | pytest cases, their inputs (`cases/`) and the planted faults (`faults/`) |
| `signoff/` | the sign-off configurations (converter, comparator, bootstrap, array), the locked limits and the open items |
| `docs/` | datasheet, the design review of the plan (`design_review.rst`) and its status page, results, crossings, design failures and the records of attempts on unmet rows |
