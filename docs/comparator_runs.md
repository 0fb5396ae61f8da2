# Comparator runs outside the sign-off

Written by `make comparator_runs` (tabnix/cmp_runs.py) on 2026-12-26. Each table names its
decks; a table missing here was not run.

## Kickback peak against the dummies' width

comparator_peak deck (signoff/comparator.toml) at vcm 0.6 V, schematic comparator,
MN1 and MN2 scaled in width from the schematic's size (w=6u l=0.4u ng=8), fingers kept;
peak within 3 ns of clkc, the larger of the two signs at each overdrive (mV).

| corner | scale | peak_1mv_mv | peak_10mv_mv | worst_mv |
|---|---|---|---|---|
| tt | 0.9 | 0.2598 | 0.2708 | 0.2708 |
| tt | 0.95 | 0.2166 | 0.2733 | 0.2733 |
| tt | 1 | 0.1737 | 0.2758 | 0.2758 |
| tt | 1.05 | 0.1407 | 0.2783 | 0.2783 |
| tt | 1.1 | 0.1118 | 0.2808 | 0.2808 |
| ff_hot | 0.9 | 0.3535 | 0.3102 | 0.3535 |
| ff_hot | 0.95 | 0.2880 | 0.3132 | 0.3132 |
| ff_hot | 1 | 0.2244 | 0.3160 | 0.3160 |
| ff_hot | 1.05 | 0.1767 | 0.3191 | 0.3191 |
| ff_hot | 1.1 | 0.1401 | 0.3222 | 0.3222 |

## Sizing the dummies

The same deck and measure, run once to choose the size, from the earlier 8 x 1 um
(`python3 -m tabnix.cmp_runs sweep --scales 0.5,0.6,0.65,0.7,0.75,1`, 2026-12-26);
the schematic's size is now 0.75 of it.

| corner | scale | mn_width_um | peak_1mv_mv | peak_10mv_mv | worst_mv |
|---|---|---|---|---|---|
| tt | 0.5 | 4 | 0.4664 | 0.2886 | 0.4664 |
| tt | 0.6 | 4.8 | 0.3474 | 0.2658 | 0.3474 |
| tt | 0.65 | 5.2 | 0.2888 | 0.2692 | 0.2888 |
| tt | 0.7 | 5.6 | 0.2310 | 0.2725 | 0.2725 |
| tt | 0.75 | 6 | 0.1737 | 0.2758 | 0.2758 |
| tt | 1 | 8 | 0.1143 | 0.3826 | 0.3826 |
| ff_hot | 0.5 | 4 | 0.6712 | 0.4111 | 0.6712 |
| ff_hot | 0.6 | 4.8 | 0.4866 | 0.3044 | 0.4866 |
| ff_hot | 0.65 | 5.2 | 0.3976 | 0.3083 | 0.3976 |
| ff_hot | 0.7 | 5.6 | 0.3097 | 0.3123 | 0.3123 |
| ff_hot | 0.75 | 6 | 0.2244 | 0.3160 | 0.3160 |
| ff_hot | 1 | 8 | 0.2081 | 0.5507 | 0.5507 |

## Neutralized, bare and same-side

kickback deck (signoff/tabnix.toml) at tt, vcm 0.6 V. Bare: sa_latch, the comparator
without MN1 and MN2 (schematic: the kickback_bare deck; extracted: the extracted
comparator with the dummies' devices deleted, their wiring kept). Same-side: the
dummies_own_side fault applied to a copy of the tree. Extracted: Magic, capacitance,
with Magic's junctions on dip and din (design review, third round, R23).

| wiring | netlist | peak_mv | residual_mv | residual_next_mv | run |
|---|---|---|---|---|---|
| neutralized | schematic | 0.2758 | 0.00506 | 0.00552 | build/comparator/compare/neutral_sch/spec/kickback/tt_vcm_0.6 |
| neutralized | extracted | 0.2545 | 0.00833 | 0.00876 | build/comparator/compare/neutral_ext/spec/kickback/tt_vcm_0.6 |
| bare | schematic | 1.1325 | 0.00500 | 0.00542 | build/comparator/compare/bare_sch/spec/kickback_bare/tt_vcm_0.6 |
| bare | extracted | 0.8418 | 0.00832 | 0.00870 | build/comparator/compare/bare_ext |
| same-side | schematic | 1.8540 | 0.00509 | 0.00556 | build/comparator/compare/same_sch/spec/kickback/tt_vcm_0.6 |
| same-side | extracted | 1.3853 | 0.00841 | 0.00880 | build/comparator/compare/same_ext/spec/kickback/tt_vcm_0.6 |

## Offset over more samples

decision deck (signoff/tabnix.toml) at tt, vcm 0.6 V, comparator, switches and arrays
extracted, over fixed-seed mismatch samples: the first 10 are the samples of the
row offset_sigma, which takes their sigma; ten samples estimate it to about a quarter.

| samples | mean_mv | sigma_mv |
|---|---|---|
| 1 to 10 | -0.643 | 3.069 |
| 1 to 40 | 0.309 | 2.909 |

## Extracted comparator with the drawn junctions

The benches at tt on the extracted comparator as Magic gives it, and rerun with the
shorted dummies' source junctions set to the drawn diffusion (tool row
comparator-dummy-junctions in signoff/pending).

| bench | at | figure | magic_junctions | drawn_junctions |
|---|---|---|---|---|
| noise | vcm=0.55 | vn_rms_mv | 0.22119 | 0.34556 |
| decision | vcm=0.6 | t_dec_ns | 0.6116 | 0.5379 |
| decision | vcm=0.6 | offset_mv | 0.029062 | 0.36042 |
| decision | vcm=0.6 | hysteresis_mv | 0.0042994 | 0.004083 |
| decision | vcm=0.6 | clkc_off_ns | 0.4131 | 0.4077 |
| kickback | vcm=0.6 | peak_mv | 0.25448 | 0.25712 |
| kickback | vcm=0.6 | residual_mv | 0.00833 | 0.00833 |
| kickback | vcm=0.6 | residual_next_mv | 0.00876 | 0.00871 |
