# Tabnix datasheet

Tabnix is a 10-bit, 2 MS/s fully differential SAR ADC on IHP SG13G2 (sg13_lv devices). It samples
on the top plates of two split binary cap_cmim arrays through bootstrapped switches and converts in
ten decisions of a StrongARM comparator whose kickback is cancelled by cross-coupled dummies matched
to its input pair. This edition describes the schematic. No block is drawn yet, so every figure
comes from the schematic with estimated wire loads.

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.2 V (1.08 to 1.32 V) |
| reference vref | 1.0 V from the bench, 10 ohm source |
| temperature | -40 to 85 C |
| conversion clock | 28 MHz, 14 clocks a conversion (2 MS/s) |
| full scale | 2.0 V differential peak to peak, 1 LSB = 1.953 mV |
| input common mode | 0.60 V, 0.55 to 0.65 V |
| input source | 100 ohm each side |

## Pins of the analog top

`tabnix_analog` in `spice/tabnix_analog.spice`:

| pin | direction | function |
|---|---|---|
| vinp, vinn | in | differential input |
| clk | in | conversion clock |
| smp | in | sampling window, high while both switches track |
| cen | in | decision window |
| sp8 .. sp0 | in | bit k moved for a decision with P higher |
| sn8 .. sn0 | in | bit k moved for a decision with N higher |
| cmp | out | last decision, 1 when vinp was higher, held through the comparator reset |
| vref | supply | reference, feeds the 34 bottom-plate drivers and their pre-drivers |
| vdd, vss | supply | core supply and ground |

## Conversion control

`sar_ctrl` in `rtl/sar_ctrl.sv` has 26 flip-flops. Clock numbers count from 0 to 13.

| edge | event |
|---|---|
| rise of 13 | DAC returns to its reset pattern with both switches open; dout and dvalid update |
| fall of 13 | smp rises, both switches track for three clocks |
| fall of 2 | smp falls, the plates hold 17.9 ns before the first decision |
| rise of 3 to 12 | one decision; clkc falls by itself once the outputs part |
| fall of 3 to 11 | cmp is taken and one pair of half capacitors moves |
| fall of 12 | the last bit is taken |

| port | direction | function |
|---|---|---|
| clk, rst_n | in | clock and asynchronous reset, active low |
| cmp | in | comparator decision |
| smp, cen | out | sampling and decision windows |
| sp[8:0], sn[8:0] | out | DAC moves for each decision direction |
| dout[9:0] | out | result, valid while dvalid is high |
| dvalid | out | high for one clock after each conversion, never after reset alone |

## Performance

From `signoff run signoff/tabnix.toml` of 2026-12-25 (verdict SIGNOFF OPEN), on the schematic.
Worst over tt, ss_cold, ss_hot and ff_hot unless one corner is named.

| figure | limit | value | where |
|---|---|---|---|
| largest error of eight DC levels from their line | 2 LSB at tt, 3 LSB | 0.405 LSB; 0.583 LSB | tt; ff_hot |
| gain of the eight levels (top-plate parasitic) | | 1.041 to 1.048 | ss to ff_hot |
| supply and reference power | 100 uW at tt | 13.69 uW (16.02 uW at ff_hot) | tt |
| comparator decision time, 1 mV beyond the trip point | 5 ns | 0.765 ns | ss_cold |
| outputs parted to clkc falling (self-timed clock gate) | 1.5 ns | 0.66 ns | ss_cold |
| comparator input noise (.noise estimate) | 0.5 mV | 0.230 mV | tt |
| comparator offset sigma, 10 samples, no trim | 2.5 mV | 1.53 mV | tt |
| kickback residue T/2 after a decision | 0.6 mV | 0.0315 mV | ff_hot |
| kickback residue before the next decision | 0.05 mV | 0.0604 mV, not met | ff_hot |
| the same without neutralization (bare latch) | 0.6 mV | 0.0241 mV | tt |
| trip shift with the held decision | 0.2 mV | 0.0073 mV | ff_hot |
| top-plate parasitic | 6 % | 5.29 % | ff_hot |
| sampling switch off to first decision | at least 10 ns | 17.06 ns | ss_hot |
| switch on-resistance (bootstrap bench) | | 67.8 to 129.2 ohm | ff_hot to ss_cold |
| largest terminal difference, converting | 1.32 V | 1.400 V, not met | ff_hot |
| largest terminal difference, bootstrap | 1.32 V | 1.354 V, not met | ff_hot |

The three figures not met are in `signoff/pending` with their attempts in the design failures.

The tables by corner are in the results page, made by `make plots` from the last run.

![Departure of the eight levels from their fitted line at each corner](levels.png)

![Kickback residue left at the next decision against the overdrive](kickback.png)

## Budgets of the plan not met

| budget of the plan | value | run |
|---|---|---|
| bootstrap droop at most 0.1 LSB (0.195 mV) over 360 ns at ff_hot | 0.356 mV | bootstrap bench, ff_hot, signoff run of 2026-12-25 |
| comparator at most 150 fJ a decision | about 182 fJ at tt, and 142 fJ more in its kit-cell logic | a copy of the kickback deck at tt, vcm 0.6 V, with the comparator and its logic on their own supply sources: charge over 32 decisions from 0.5 to 3.2 us, run on 2026-12-25 outside signoff |

Both are design targets, not rows; no row depends on them directly. The droop is the leakage of
the off dummy at 85 C that also sets the unmet `residual_next` row.

## Bench run times

Measured in the sign-off run from the first to the last file written in each run folder, one
thread a run.

| bench | runs | seconds a run |
|---|---|---|
| convert | 4 | 785 to 859 |
| kickback | 22 | 162 to 246 |
| decision | 22 | 110 to 177 |
| dac_weights | 4 | 263 to 315 |
| kickback_bare | 1 | 136 |
| bootstrap | 4 | 9 to 11 |
| noise | 3 | 8 to 13 |

The whole specification check took 1568 s on 8 cores. The benches start in the order of the
specification's rows, so `convert` started 698 s into the run and set its end.
