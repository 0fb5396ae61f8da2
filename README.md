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

Every figure below is from `signoff run signoff/tabnix.toml` on the schematic, with estimated wire
loads and sar_ctrl in d_cosim. No block is drawn yet, so no figure comes from an extracted layout.
Rows that are not met are listed in `signoff/pending` with their best figure.

Run: `signoff run signoff/tabnix.toml` of 2026-12-25, verdict SIGNOFF OPEN (not signed off). Every
figure is from the schematic; "worst" is over the corners tt, ss_cold, ss_hot and ff_hot unless a
corner is named.

| row | limit | figure | where |
|---|---|---|---|
| levels_typical: eight DC levels, largest error from their fitted line | at most 2 LSB | 0.405 LSB | tt |
| levels: the same at every corner | at most 3 LSB | 0.583 LSB | ff_hot |
| power_analog: supply and reference power | at most 100 uW | 13.69 uW | tt |
| kickback: residue T/2 after each decision | at most 0.6 mV | 0.0315 mV | ff_hot, vcm 0.55 V |
| kickback_mismatch: the same over 10 mismatch samples | at most 0.6 mV | 0.00192 mV | tt |
| decision_time at 1 mV overdrive | at most 5 ns | 0.765 ns | ss_cold, vcm 0.55 V |
| noise, input-referred, .noise estimate | at most 0.5 mV | 0.230 mV | tt |
| clkc_off (project row): outputs parted to clkc falling | at most 1.5 ns | 0.66 ns | ss_cold |
| hold_margin (project row) | at least 10 ns | 17.06 ns | ss_hot |
| hysteresis (project row) | at most 0.2 mV | 0.0073 mV | ff_hot |
| offset_sigma (project row), 10 samples | at most 2.5 mV | 1.53 mV | tt |
| parasitic (project row) | at most 6 % | 5.29 % | ff_hot |
| kickback_bare (stretch, no neutralization) | at most 0.6 mV | 0.0241 mV | tt |
| stress_convert (project row) | at most 1.32 V | 1.400 V, not met | ff_hot |
| stress_bootstrap (project row) | at most 1.32 V | 1.354 V, not met | ff_hot |
| residual_next (project row) | at most 0.05 mV | 0.0604 mV, not met | ff_hot, vcm 0.55 V |

At tt the converter gives codes 43, 177, 311, 445, 578, 712, 846 and 980 for the eight levels from
-7/8 to +7/8 of full scale (gain 1.045 from the top-plate parasitic). The rows of the model, the
logic bench and the flow are not built yet and stand in `signoff/pending` with the three rows not
met. Tables by corner: `docs/results.md`; datasheet: `docs/datasheet.md`; review status:
`docs/design-review.md`.

## Setting up and running

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, xschem,
Magic, Verilator, Yosys, Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the
project's sign-off command. `make plots` also needs Matplotlib and KLayout's Python module.
Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN passed
everything except the items in `signoff/pending`.

Build the netlists and the d_cosim library, then convert the eight DC levels at typical and print
the codes:

```
make run
```

Run the measurements' tests and the whole sign-off, as CI does:

```
make test
```

`.ci/run` installs what CI needs and calls `make test`. Outside CI, `make crossings` runs the
shortest block benches at the crossings of the operating ranges and writes `docs/crossings.md`,
and `make plots` writes the datasheet's plots and `docs/results.md` from the last sign-off run.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: `bootstrap`, `cdac` (written by `cdac_gen.py`), `bp_driver`, `comparator` with `sa_latch` |
| `layout/` | Magic Tcl scripts that draw the comparator and the bootstrapped switch (and the isolated-well test cell), with their make rules |
| `spice/` | `tabnix_analog.spice`, the analog top, and `cmp_logic.spice`, the comparator's kit-cell logic |
| `rtl/` | `sar_ctrl.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks of the block benches |
| `tabnix/` | Python measurements, the `convert` command and the crossings run (`make crossings`) |
| `tests/` | pytest cases, their inputs (`cases/`) and the planted faults (`faults/`) |
| `signoff/` | the sign-off configurations (converter, comparator, bootstrap), the locked limits and the open items |
| `docs/` | datasheet, results, crossings, review status, design failures and the records of attempts on unmet rows |
| `doc/` | the design review of the plan |
