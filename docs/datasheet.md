# Tabnix datasheet

Tabnix is a 10-bit, 2 MS/s fully differential SAR ADC for the I or Q baseband of a 2.4 GHz low-IF
receiver, on IHP SG13G2 (sg13_lv devices). It samples on the top plates of two split binary
cap_cmim arrays through bootstrapped switches and converts in ten decisions of a StrongARM
comparator whose kickback is cancelled by cross-coupled dummies matched to its input pair. Its
control logic, `sar_ctrl`, is synthesisable SystemVerilog hardened with the kit's standard cells.

In this edition the comparator, the bootstrapped switch and the CDAC array are drawn (Magic, DRC
and LVS clean), and every transistor figure simulates them as extracted from their layouts
(capacitance); the bottom-plate drivers, their pre-drivers and the bare latch are schematics.
Linearity and spectra come from a real-number model whose parameters are simulated at the same
corner and mismatch sample; the control logic's figures come from its routed netlist. Every
figure below is from the CI run on a clean clone of 2026-12-26 (commit 1e91d85, `.ci/run`,
`signoff run` on each configuration), unless another run is named.

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.2 V (1.08 to 1.32 V) |
| reference vref | 1.0 V from the bench, 10 ohm source |
| temperature | -40 to 85 C |
| conversion clock | 28 MHz, 14 clocks a conversion (2 MS/s) |
| full scale | 2.0 V differential peak to peak nominal, 1 LSB = 1.953 mV; measured 1.889 to 1.905 V (below) |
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

`sar_ctrl` in `rtl/sar_ctrl.sv` has 26 flip-flops. The 19 result flops (one a half pair of
each bit, and the last bit) are clocked through ten of the kit's clock gates (`sg13g2_lgcp_1`,
`rtl/clock_gate.sv`) only at the clock falls where they may change. Clock numbers count from 0
to 13.

| edge | event |
|---|---|
| rise of 13 | dvalid rises and dout holds the result; the DAC returns to its reset pattern with both switches open |
| fall of 13 | smp rises, both switches track for three clocks |
| rise of 0 | dvalid falls |
| fall of 0 | the DAC flops clear, while smp holds the DAC at its reset pattern |
| fall of 2 | smp falls and cen rises, the plates hold 17.9 ns before the first decision |
| rise of 3 to 12 | one decision; clkc falls by itself once the outputs part |
| fall of 3 to 11 | cmp is taken into one flop of a half pair, which moves that half capacitor |
| fall of 12 | the last bit is taken and cen falls |

Every DAC control comes from a flop gated by `dvalid | smp`, two flops that never change at the
same edge, so no DAC gate sees two inputs change at once (`tests/test_sar_ctrl_edges.py`).

| port | direction | function |
|---|---|---|
| clk, rst_n | in | clock and asynchronous reset, active low |
| cmp | in | comparator decision |
| smp, cen | out | sampling and decision windows |
| sp[8:0], sn[8:0] | out | DAC moves for each decision direction |
| dout[9:0] | out | result, valid while dvalid is high |
| dvalid | out | high for one clock after each conversion, never after reset alone |

## Performance

The main figures; the table after them gives every row.

| figure | limit | value | where | basis |
|---|---|---|---|---|
| SNDR at -1 dBFS, 998.8 kHz | at least 56 dB | 57.70 dB (ENOB 9.29); 60.03 to 60.96 dB in the other five runs | ss_hot, sample 3 of 3 | model |
| SFDR at -1 dBFS (stretch) | at least 72 dBc | 73.6 dBc | ss_hot, sample 3 of 3 | model |
| DNL, code density of 2^18 conversions | at most 0.6 LSB | 0.408 LSB, no missing code; 0.116 LSB at tt | ss_hot, sample 3 of 3 | model |
| INL, the same record | | 0.357 LSB | ss_hot, sample 3 of 3 | model |
| DNL with the kickback residue alone (design review R3) | at most 0.2 LSB | 0.054 LSB | ss_hot | model |
| model against transistors, eight levels | at most 1 LSB | 1 LSB | ss_cold and ss_hot (0 at tt and ff_hot) | model and transistors |
| eight DC levels, largest error from their line | 2 LSB at tt, 3 LSB | 0.310 LSB at tt; 0.464 LSB | ss_cold | transistors |
| power: supply and reference of the analog top | | 20.83 uW (24.37 uW at ff_hot) | tt | transistors |
| power: control logic after route | at most 100 uW | 52.61 uW | typical Liberty | routed netlist |
| power in all (specification's goal) | at most 100 uW | 73.44 uW | tt | transistors and routed netlist |
| comparator decision time at 1 mV | at most 5 ns | 1.241 ns | ss_cold, 0.55 V | transistors |
| comparator input noise (.noise estimate) | at most 0.5 mV | 0.221 mV | tt, 0.55 V | transistors |
| comparator offset sigma, 10 samples, no trim | at most 2.5 mV (project row) | 3.07 mV, not met (three attempts recorded) | tt | transistors |
| kickback residue T/2 after a decision | at most 0.6 mV | 0.041 mV | ss_hot, 0.65 V | transistors |
| comparator trip shift from moving one of bits 8 to 5 | at most 0.05 mV (project row) | 0.092 mV, not met (0.057 to 0.084 mV at the other corners) | ff_hot | transistors |

Transistors: comparator, switches and arrays extracted, drivers schematic. Model: the real-number
model below, its parameters from block decks on the same netlists at the corner and sample named.
Sample 3 draws a comparator offset of 4.3 mV (ss_cold) and 5.2 mV (ss_hot), and at ss_hot the
model's noise estimate from the noise deck reads 0.59 mV for that sample against 0.17 mV for the
other two. That noise beside the 0.56 mV of quantization noise gives 57.7 dB, the SNDR measured. The noise deck holds the latch
nodes at the levels of a transient at zero input, which a 5 mV offset moves away from the
comparator's own trip point; how far that inflates the estimate was not measured.

Kickback with the neutralization, without it and with the dummies wired to their own side, at
one corner and common mode (tt, 0.60 V, the kickback deck, `make comparator_runs` of 2026-12-26,
tables in `docs/comparator_runs.md`). The bare latch is `sa_latch`, which is the comparator
without MN1 and MN2 and nothing else changed (M11 and Meq included); extracted, it is the
extracted comparator with the dummies' devices deleted and their wiring kept. Same-side is the
wiring of the comparator's planted fault, applied to a copy of the tree. Schematic rows have the
comparator and switches as schematics; extracted rows have them extracted.

| wiring | netlist | peak within 3 ns of clkc, 1 and 10 mV | residue T/2 after a decision | residue before the next decision |
|---|---|---|---|---|
| neutralized | schematic | 0.276 mV | 0.0051 mV | 0.0055 mV |
| neutralized | extracted | 0.254 mV | 0.0083 mV | 0.0088 mV |
| bare | schematic | 1.133 mV | 0.0050 mV | 0.0054 mV |
| bare | extracted | 0.842 mV | 0.0083 mV | 0.0087 mV |
| same-side | schematic | 1.854 mV | 0.0051 mV | 0.0056 mV |
| same-side | extracted | 1.385 mV | 0.0084 mV | 0.0088 mV |

The residue is the same in all three wirings, because the full reset returns the charge whatever
the wiring; the peak during the decision tells them apart. MN1 and MN2 are 8 fingers of
0.75/0.4 um, three quarters of half the input pair, sized for the worst of 1 and 10 mV of both
signs: at half the input pair the 10 mV peak was over-cancelled (0.383 mV at tt and 0.551 mV at
ff_hot, against 0.276 and 0.316 mV now, comparator_peak deck, schematic comparator). The kit
varies no overlap capacitance under mismatch, so the dummies' match is shown by their width: at
0.9 to 1.1 of it the worst peak is 0.271 to 0.281 mV at tt and 0.313 to 0.354 mV at ff_hot (same
make target and deck). Over the 10 mismatch samples of the kickback_mismatch row the peak is the
project row `kickback_peak_mismatch` (table below).

<!-- rows: the table below is generated by docs/results.py from the sign-off run; edit that, not the table -->

Every row of the specification and of the project's reviews, from the CI run of 2026-12-26 on a clean clone (commit 1e91d85). Basis: what
the figure's bench simulates. Status as signoff printed it, which calls every simulated
netlist that holds a schematic cell 'on the schematic'.

| row | limit | figure | where | basis | status |
|---|---|---|---|---|---|
| kickback: Residual differential kickback on the CDAC top plates, T/2 after each decision | at most 0.6 mV | 0.04064 mV | ss_hot vcm=0.65 | transistors: comparator, switches and arrays extracted | met on the schematic |
| kickback_mismatch: Residual kickback with mismatch between the input pair and its neutralization | at most 0.6 mV | 0.01024 mV | tt sample 7 | transistors: comparator, switches and arrays extracted | met on the schematic |
| kickback_stretch: Residual kickback, stretch | at most 0.3 mV | 0.04064 mV | ss_hot vcm=0.65 | transistors: comparator, switches and arrays extracted | met on the schematic (stretch) |
| decision_time: Decision time at 1 mV overdrive, at each input common mode the switching presents | at most 5 ns | 1.241 ns | ss_cold vcm=0.55 | transistors: comparator, switches and arrays extracted | met on the schematic |
| noise: Input-referred noise, a schematic estimate from .noise | at most 0.5 mV | 0.22119 mV | tt vcm=0.55 | transistors: comparator extracted, .noise estimate | met on the schematic |
| levels: Eight DC levels converted back to back: largest error from their fitted line | at most 2 LSB | 0.31 LSB | tt | transistors: comparator, switches and arrays extracted, drivers schematic | met on the schematic |
| levels: Eight DC levels converted back to back: largest error from their fitted line | at most 3 LSB | 0.464 LSB | ss_cold | transistors: comparator, switches and arrays extracted, drivers schematic | met on the schematic |
| model_agreement: Largest difference between the model's and the transistors' codes for the eight levels | at most 1 LSB | 1 LSB | ss_cold | transistors: comparator, switches and arrays extracted, drivers schematic | met on the schematic |
| power_analog: Supply and reference power of the transistor converter | at most 100 uW | 20.83 uW | tt | transistors: comparator, switches and arrays extracted, drivers schematic | met on the schematic |
| sndr: SNDR at -1 dBFS, on the model | at least 56 dB | 57.697 dB | ss_hot sample 3 | model, from block decks on extracted comparator, switches and arrays | met on the schematic |
| dnl: DNL, on the model | at most 0.6 LSB | 0.4078 LSB | ss_hot sample 3 | model, from block decks on extracted comparator, switches and arrays | met on the schematic |
| sfdr_stretch: SFDR at -1 dBFS, on the model, stretch | at least 72 dBc | 73.569 dBc | ss_hot sample 3 | model, from block decks on extracted comparator, switches and arrays | met on the schematic (stretch) |
| logic_bench: Failures of the self-checking bench of the conversion control around the model | at most 0  | 0  | tt | logic simulation (Verilator, Icarus) | met |
| logic_reset: Outputs still unknown after reset, in Icarus | at most 0  | 0  | tt | logic simulation (Verilator, Icarus) | met |
| setup_slack: Setup slack after route, kit's slow Liberty, 5 % derate | at least 0 ns | 11.242 ns | tt | routed netlist (OpenROAD, OpenSTA, Icarus with SDF) | met |
| hold_slack: Hold slack after route, kit's fast Liberty, 5 % derate | at least 0 ns | 0.1385 ns | tt | routed netlist (OpenROAD, OpenSTA, Icarus with SDF) | met |
| route_drc: Violations left by the router | at most 0  | 0  | tt | routed netlist (OpenROAD, OpenSTA, Icarus with SDF) | met |
| route_antenna: Antenna violations of the routed logic | at most 0  | 0  | tt | routed netlist (OpenROAD, OpenSTA, Icarus with SDF) | met |
| logic_power: Post-route logic power on the conversion workload | at most 100 uW | 52.605 uW | tt | routed netlist (OpenROAD, OpenSTA, Icarus with SDF) | met |
| dnl_typical: DNL of the model at typical, nominal devices | at most 0.6 LSB | 0.1158 LSB | tt | model, from block decks on extracted comparator, switches and arrays | met on the schematic |
| levels_mismatch: Eight DC levels over fixed-seed mismatch samples: largest error from their fitted line | at most 2 LSB | 0.452 LSB | tt sample 3 | transistors: comparator, switches and arrays extracted, drivers schematic | met on the schematic |
| trip_shift: Comparator trip shift from moving one of bits 8 to 5 either way, the largest, on floating plates | at most 0.05 mV | 0.0924 mV | ff_hot | transistors: comparator, switches and arrays extracted, drivers schematic | missed on the schematic |
| offset_sigma: Comparator offset, sigma over mismatch samples, reported without trim | at most 2.5 mV | 3.0689 mV | tt, sigma of 10 samples | transistors: comparator, switches and arrays extracted | missed on the schematic |
| hold_margin: Sampling switch off to the first clkc at the comparator, every conversion | at least 10 ns | 16.797 ns | ss_hot | transistors: comparator, switches and arrays extracted, drivers schematic | met on the schematic |
| first_conversion: First conversion after power-up against the same level converted later | at most 1 LSB | 0 LSB | tt | transistors: comparator, switches and arrays extracted, drivers schematic | met on the schematic |
| over_range: Code of a conversion at 1.02 of full scale, which must saturate | at least 1023  | 1023  | tt | transistors: comparator, switches and arrays extracted, drivers schematic | met on the schematic |
| kick_dnl: DNL of the model with the kickback residue alone on ideal arrays | at most 0.2 LSB | 0.0539 LSB | ss_hot sample 1 | model, from block decks on extracted comparator, switches and arrays | met on the schematic |
| clkc_pulses: Changes of any sp or sn while clkc is high, in the routed netlist simulated with its delays | at most 0  | 0  | tt | routed netlist (OpenROAD, OpenSTA, Icarus with SDF) | met |
| switch_ron: On-resistance of each sampling switch, the largest over the track, from 0.1 to 1.1 V in | at most 150 ohm | 129.51 ohm | ss_hot | transistors: switches and arrays extracted, with the isolated well's junctions added | met on the schematic |
| first_sample: Track error at the end of the first track after power-up | at most 0.195 mV | 0.00092028 mV | ff_hot | transistors: switches and arrays extracted, with the isolated well's junctions added | met on the schematic |
| parasitic: Top-plate parasitic over the array, comparator and switches on the plate | at most 6 % | 5.7628 % | ff_hot | transistors: comparator, switches and arrays extracted, drivers schematic | met on the schematic |
| stress_convert: Largest terminal difference of any switch or comparator device while converting | at most 1.32 V | 1.433 V | ff_hot | transistors: comparator, switches and arrays extracted, drivers schematic | missed on the schematic |
| stress_bootstrap: Largest terminal difference of any bootstrap device from power-up | at most 1.32 V | 1.3497 V | ff_hot | transistors: switches and arrays extracted, with the isolated well's junctions added | missed on the schematic |
| residual_next: Kickback residue on the plates just before the next decision, every overdrive | at most 0.05 mV | 0.05505 mV | ff_hot vcm=0.55 | transistors: comparator, switches and arrays extracted | missed on the schematic |
| kickback_peak: Peak differential excursion of the floating plates within 3 ns of clkc rising, at 1 and 10 mV of either sign | at most 0.98 mV | 0.29107 mV | ff_hot vcm=0.65 | transistors: comparator, switches and arrays extracted | met on the schematic |
| kickback_peak_mismatch: Peak excursion within 3 ns of clkc, 1 and 10 mV of either sign, over the 10 mismatch samples of kickback_mismatch | at most 0.98 mV | 0.31647 mV | tt sample 9 | transistors: comparator, switches and arrays extracted | met on the schematic |
| kickback_bare_peak: Peak plate excursion of the latch without neutralization, for the datasheet | at most 0.98 mV | 1.0326 mV | tt | transistors: bare latch schematic, switches and arrays extracted | missed on the schematic (stretch) |
| clkc_off: Outputs parted to clkc falling at the comparator, the self-timed clock gate | at most 1.5 ns | 0.6905 ns | ss_cold vcm=0.55 | transistors: comparator, switches and arrays extracted | met on the schematic |
| hysteresis: Trip point shift between the two held previous decisions | at most 0.2 mV | 0.016161 mV | ss_hot vcm=0.6 | transistors: comparator, switches and arrays extracted | met on the schematic |
| kickback_bare: Residual kickback of the latch without neutralization, for the datasheet | at most 0.6 mV | 0.00837 mV | tt | transistors: bare latch schematic, switches and arrays extracted | met on the schematic (stretch) |

<!-- end of the generated rows -->

The rows not met stand in `signoff/pending` with their best figure: stress_convert (1.433 V at
ff_hot, 1.330 V at tt), stress_bootstrap (1.350 V at ff_hot), residual_next (0.0551 mV at
ff_hot, 0.55 V) and trip_shift (0.092 mV at ff_hot), each with three attempts recorded in
`docs/attempts/`, and offset_sigma (3.07 mV over the 10 samples; 2.91 mV over 40 samples of the
same bench, `make comparator_runs` of 2026-12-26, so the earlier 2.23 mV came from a lucky
draw), also with three attempts: a longer input pair met it (2.01 mV) at the cost of the
integration gain (noise 0.43 mV, 2.9 mV with the drawn junctions); a larger latch NMOS with the
dip and din tracks parted read 2.94 mV and let the outputs fall to the inverters' threshold at
ff_hot; with the latch PMOS doubled as well it read 1.84 mV, but the model's noise deck failed
at one sample and CI ran past 30 minutes. The input pair's own 2.2 mV is the floor; a larger
pair needs room in the 6 % top-plate parasitic, which the array's 72 fF from its top plate to
vss could give. The parasitic row, open with the schematic's estimated wire loads, is met with
the drawn arrays. The tables by corner, the codes of the eight levels and the model's figures at
each run are in the results page, made by `make plots` from the run. The crossings page (run of
2026-12-25) predates the drawn arrays and the present drivers and was not rerun.

### Full scale and LSB

The top-plate parasitic divides every DAC step, so the measured full scale is the nominal 2.0 V
over the gain of the eight levels' line (convert, same run):

| corner | gain | full scale | LSB |
|---|---|---|---|
| nominal | 1 | 2.000 V | 1.953 mV |
| tt | 1.0506 | 1.904 V | 1.859 mV |
| ss_cold | 1.0455 | 1.913 V | 1.868 mV |
| ss_hot | 1.0454 | 1.913 V | 1.868 mV |
| ff_hot | 1.0547 | 1.896 V | 1.852 mV |

The specification's -1 dBFS stays 0.891 V peak, of the nominal 2.0 V; it fits inside the measured
range at every corner, whose smallest half is 0.948 V at ff_hot.

![Departure of the eight levels from their fitted line at each corner](levels.png)

![Kickback residue left at the next decision and peak excursion within 3 ns of clkc against the overdrive, neutralized and bare](kickback.png)

![Decision time against ln(1/Vid) at tt, 0.60 V](decision.png)

The decision time grows by about 49 ps for each factor of e less overdrive, from 0.365 ns at
100 mV to 0.933 ns at 1 uV (`make decision_sweep`, tt, comparator, switches and arrays
extracted, 2026-12-26; outside CI, whose time it would add to).

### Trip shift from the bottom-plate drivers

At each clkc rise the comparator's common source falls from vdd and kicks both top plates by 12
to 23 mV in common mode. The array halves held by the drivers' NMOS and those held by their PMOS
from vref return that kick at different rates, so the plates part while the comparator
integrates, and the trip point moves with the bits that have been moved. The trip_shift bench
simulates the whole analog top with its drivers, pre-drivers and vref through 10 ohm, and finds
the trip on the floating plates by bisection with the reset pattern and with each of bits 8 to 5
moved either way (same CI run):

| corner | largest shift | bit 8, P / N | with bits 8 to 5 moved by sp |
|---|---|---|---|
| tt | 0.067 mV | -0.067 / +0.067 mV | -0.147 mV |
| ss_cold | 0.084 mV | -0.084 / +0.064 mV | -0.166 mV |
| ss_hot | 0.057 mV | -0.057 / +0.050 mV | -0.138 mV |
| ff_hot | 0.092 mV | +0.084 / -0.092 mV | +0.129 mV |

With the drivers of bits 8 to 5 at a quarter of today's size and no decoupling, bit 8 alone
shifted the trip by 0.508 mV at ff_hot. The drivers of bits 8 to 5 are now sixteen times their
settling size and vref has 30 pF of cap_cmim on chip (two plates of 100 x 100 um). The project
row of at most 0.05 mV a shift (0.1 LSB of the DNL budget over the four shifts that add at a
major transition) is still missed: stronger drivers move tt and ff_hot in opposite directions
(attempts in `docs/attempts/trip_shift-1.md` to `-3.md`). The model carries each measured shift,
and the DNL and SNDR rows above are met with them. Eight levels from -3.5 to +3.5 LSB about
zero, converted on transistors at tt and at ss_cold, give codes 508 to 515, one code apart,
and the model gives the same codes (the convert deck with those levels, outside signoff,
2026-12-26).


## The real-number model

`model/tabnix_model.sv` is the analog top as real numbers, with `sar_ctrl` itself as the logic
(`model/model_top.sv`, built by Verilator). Its equations, each parameter fitted by
`python3 -m tabnix.model` from short block decks simulated at the run's corner and mismatch
sample (comparator, switches and arrays extracted):

| part | equation | from |
|---|---|---|
| sampling | vh = h0 + h1·vid + h2·vid² + h3·vid³ − (lag0 + lag2·vid²)·dvid/dt, plus kT/C noise of sqrt(2kT/C) | array deck: five levels from −1 to 1 V, each reached by a rising and a falling ramp of 2.8 V/us, half the -1 dBFS sine's largest slope |
| hold | the plate difference follows the input by feedthrough·(vid − vid at sampling) | array deck: a 2 V input step while the plates hold |
| arrays | vd = vh − Σ step_p[k]·sp[k] + Σ step_n[k]·sn[k], each step measured in its own direction (the top-plate parasitic is in every step) | array deck: each of the 18 half pairs stepped in turn on the loaded plates |
| comparator | cmp = (vd + kick − trip + noise > 0) at each clkc rise; trip = offset ± trip_shift/2 after a held 1 or 0, + Σ shift_p[k]·sp[k] + Σ shift_n[k]·sn[k] over bits 8 to 5; noise of the noise bench's estimate | trip deck (a staircase climbing and coming down, coarse then fine); the trip_shift bench's deck (the comparator's trip on the whole analog top with each of bits 8 to 5 moved either way); the noise bench's deck |
| kickback | after a decision of overdrive od, kick += residue(od), signed and cumulative until the next sample, linear in log od between measured points | kickback deck: one decision at ±1 mV, ±30 mV and ±0.6 V on floating plates sampled by both switches |

Capacitor and device mismatch come from the sample that signoff gives the run: every deck
includes its header. The model then converts a coherent 8192-point sine at −1 dBFS of the
nominal 2.0 V full scale at 998.8 kHz (4091 cycles), for SNDR, SFDR and ENOB, and a coherent
2^18-point sine 3 % beyond its measured full scale at 152.7 kHz (20011 cycles) for the code
density (end codes out, arcsine-corrected). A third record, on ideal arrays with the measured
parasitic and nothing but the kickback residue, gives `kick_dnl_lsb` (design review R3).
The convert bench runs the same array deck at its corner and converts the eight levels on the
model with noise, mismatch and the comparator's terms off; the largest code difference is
`model_diff_lsb`.

The bits' trip shifts come from the comparator's common-mode kick at each clkc rise (12 to 23 mV
on both plates), which the halves held by the drivers' NMOS return more slowly than those held by
their PMOS from vref: the plates part while the comparator integrates, by an amount whose sign
follows the bits moved. The trip_shift deck finds the trip point on the floating plates with the
reset pattern and with each of bits 8 to 5 moved either way, through the real drivers,
pre-drivers and the 10 ohm reference, and the model adds each shift to every decision after its
bit has moved. The shifts add: with bits 8 to 5 moved together the shift differs from the sum of
the single ones by 0.003 to 0.018 mV at every corner. What the model leaves out: the shifts of
bits 4 to 0 (not measured), the droop of the held plates, and the noise of the drivers and the
reference.

| figure at the slow corners, 3 samples each | ss_cold | ss_hot |
|---|---|---|
| SNDR (dB) | 60.03 to 60.96 | 57.70 to 60.77 |
| SFDR (dBc) | 75.18 to 84.23 | 73.57 to 82.66 |
| DNL (LSB) | 0.090 to 0.376 | 0.160 to 0.408 |
| INL (LSB) | 0.183 to 0.298 | 0.239 to 0.357 |
| top-plate parasitic from the steps (%) | 4.77 to 4.81 | 4.78 to 4.81 |
| comparator offset (mV) | 0.33 to 4.25 | 1.42 to 5.23 |
| comparator noise (mV rms) | 0.117 to 0.258 | 0.174 to 0.593 |
| largest kickback residue a decision (mV) | 0.023 to 0.025 | 0.029 to 0.032 |
| largest trip shift of bits 8 to 5 (mV) | 0.078 to 0.081 | 0.066 to 0.073 |

In every run sample 3 is the worst: its comparator offset is the largest, and at ss_hot its noise
estimate too (above). The trip shift between the held decisions stayed under the fine
staircase's 0.11 mV step in every run. A model run takes 215 to 258 s in CI, as long as its trip-shift deck, which runs beside the
other decks; the three records take a few seconds.

![The model's output spectrum at ss_cold, sample 1: -1 dBFS at 998.8 kHz](spectrum.png)

![DNL and INL of the model's code density at ss_cold, sample 1](linearity.png)


## Control logic

`benches/logic_tb.sv` runs `sar_ctrl` around the model (ideal parameters) in Verilator and checks
every code's bits against its input (the centre of each of the 1024 codes), inputs at ±1.05 and
±1.5 V (codes saturate), reset in each half of all 14 clocks, and the clock table above at every
edge: 218555 checks, 0 failures. `benches/reset_tb.sv` (Icarus) starts with
the comparator input unknown and finds 0 outputs unknown after reset over 181
checks. Both run as `python3 -m tabnix.logic`.

`flow/run.sh` hardens `sar_ctrl` with the kit's stock OpenROAD flow (sg13g2_stdcell, 28 MHz, 30 %
core utilisation; clock tree on clk alone, each clock gate driving its own flops), then times the
routed netlist with its parasitics in OpenSTA with a 5 % derate:

| figure | limit | value |
|---|---|---|
| setup slack, slow Liberty (1.08 V, 125 C) | at least 0 | 11.24 ns |
| hold slack, fast Liberty (1.32 V, -40 C) | at least 0 | 0.139 ns |
| router's violations left | 0 | 0 |
| antenna violations | 0 | 0 |
| post-route power, typical Liberty | at most 100 uW | 52.61 uW |
| changes of sp or sn while clkc is high, routed netlist with its delays | 0 | 0 |

The power is the routed netlist's at typical Liberty, with switching from an Icarus run of eight
conversions with a fixed-seed comparator pattern (VCD). The same netlist, simulated in Icarus with
the SDF that OpenSTA writes at typical and at slow, moves no sp or sn while clkc (clk and cen) is
high (design review R13).

## Layout

The three drawn blocks are Magic Tcl scripts (`layout/`) that make builds; DRC, LVS and
extraction pass in their own configurations (`signoff/comparator.toml`, `signoff/bootstrap.toml`
and `signoff/cdac.toml`, SIGNOFF PASS in the same CI run). Each script prints its margins from
the geometry it drew (CI log of the same run).

| block | area | LU.b: N+ to a substrate tie | least space beside a wide line |
|---|---|---|---|
| comparator | 1474 um2 | 5.08 um (at most 20) | 0.30 um beside Metal2 over 0.39 um (at least 0.24); no Metal1 over 0.3 um |
| bootstrap | 5857 um2 | 16.36 um (at most 20) | 2.50 um beside Metal4, 0.65 um beside Metal5 (at least 0.24); no Metal1 over 0.3 um, no Metal2 or Metal3 over 0.39 um |
| cdac (one array, used for both sides) | 10909 um2 (135.28 x 80.64 um) | no N+ in the array | 0.30 um beside Metal5 over 0.39 um, 0.24 um beside the Metal4 sheets (at least 0.24) |

![The comparator: input array with the dummies in common centroid, the latch NMOS and PMOS rows](comparator_layout.png)

![The bootstrapped switch: island devices in their wells, the switch, and the MIM capacitors](bootstrap_layout.png)

Each array is 512 cap_cmim units of 1.8 x 1.8 um in 32 columns of 16 at a pitch of 3.3 x 3.8 um,
inside a ring of 100 dummy units whose plates are on vss. The array's generator
(`xschem/cdac_gen.py`) places the units and writes both the schematic and the table that
`layout/cdac.tcl` draws from, so a slip in the assignment moves both views. Bits 8 to 6 take whole
columns in mirrored pairs, bits 5 to 2 sit in the four centre columns with each half mirrored
through the centre, and bits 1 and 0 and the ground dummy take the four centre places. The script
prints each half's unit count and the distance of its centroid from the centre: 0.000 um for
every half of bits 8 to 2, 2.516 um for the four single units. The top plate is a TopMetal1 strip
along each row, joined by a bar at each side 8.1 um from the outer plates. Each unit's bottom
plate drops to a Metal3 lane of its own net, under a vss Metal4 sheet that shields the lanes from
the top strips, and the lanes end on Metal4 buses at the bottom edge, where the drivers will sit.
Extracted (capacitance), each unit couples 0.32 fF from its own plate to the top strips, and the
top plate has 80 fF to ground in all, 2.84 % of the array at tt; bit 8 against the lower bits
plus one unit is off by 0.0015 LSB at worst (the array's configuration, row `msb_ratio`, at most
0.01 LSB, an AC deck on the extracted plate). The bottom-plate wiring is about 3 fF a unit on bits
8 to 6, against the 0.6 fF the schematic had estimated.

![One CDAC array: units in common centroid inside the dummy ring, bottom-plate buses at the lower edge](cdac_layout.png)

The bootstrap's isolated p-well cannot be checked by LVS or extracted (the tool row in
`signoff/pending`); every deck that simulates the switch adds the kit's isolbox at the drawn size
(`spice/bootstrap_wells.spice`, and two lines of the analog top).

Magic's extraction gives the comparator's shorted dummies junctions they do not have: a device
whose source and drain are one net gets one terminal, and ext2spice fills the missing side of one
finger a net with that net's whole Metal1 area and perimeter (as = 21.1 um2 and ps = 179 um on one
finger of MN1 and of MN2, against 0.40 um2 and 3.3 um drawn a finger). No drawing gives a device
shorted by design its second terminal, so the signed-off comparator rows carry these junctions on
dip and din, and a tool row in `signoff/pending` says so. `make comparator_runs` reruns the
comparator's benches at tt on the extracted netlist with each dummy finger's missing side set to
its drawn diffusion (2026-12-26):

| figure | as extracted | with the drawn junctions |
|---|---|---|
| input noise, vcm 0.55 V (.noise estimate) | 0.221 mV | 0.346 mV |
| decision time at 1 mV, vcm 0.6 V | 0.612 ns | 0.538 ns |
| offset, vcm 0.6 V | 0.029 mV | 0.360 mV |
| trip shift between held bits | 0.0043 mV | 0.0041 mV |
| outputs parted to clkc falling | 0.413 ns | 0.408 ns |
| kickback peak, vcm 0.6 V | 0.254 mV | 0.257 mV |
| residue T/2 after a decision | 0.0083 mV | 0.0083 mV |

The drawn junctions make the latch faster and noisier: without the false junctions the 13.0 fF
that extraction puts between dip and din halves the integration gain (1.96 to 1.02). Every figure
stays within its row.

## Budgets of the plan not met

| budget of the plan | value | run |
|---|---|---|
| bootstrap droop at most 0.1 LSB (0.195 mV) over 360 ns at ff_hot | 0.317 mV | bootstrap bench, ff_hot, switches and arrays extracted |
| comparator at most 150 fJ a decision | about 182 fJ at tt, and 142 fJ more in its kit-cell logic | a copy of the kickback deck at tt, vcm 0.6 V, comparator on its schematic, with the comparator and its logic on their own supply sources: charge over 32 decisions from 0.5 to 3.2 us, run on 2026-12-25 outside signoff; not rerun on the drawn comparator |
| control logic 30 uW | 52.61 uW after route: 15.1 uW in the seven ungated flops, 9.0 uW in the 19 gated ones, 8.5 uW in the ten clock gates, 10.5 uW in the clock tree and its inverters, 9.5 uW in the rest | flow bench; the split from OpenSTA's report of each instance in a run of the flow script outside CI, 2026-12-26 |

None is a row; the power in all, 73.44 uW, stays within the specification's 100 uW. The droop is
the leakage of the off dummy at 85 C that also sets the unmet `residual_next` row.

## Bench run times

Measured in the CI run of 2026-12-26 on a clean clone (commit 066d990) from the first to the last
file written in each run folder, one thread a run, 8 runs at a time (a model run starts its
trip-shift deck beside its other decks, two ngspice runs at once).

| bench | runs | seconds a run |
|---|---|---|
| convert (with the model's array deck at the nominal corners) | 7 | 442 to 560 |
| model | 7 | 215 to 258 |
| trip_shift | 4 | 175 to 200 |
| decision | 22 | 130 to 179 |
| kickback | 22 | 82 to 137 |
| flow | 1 | 83 |
| dac_weights | 4 | 58 to 68 |
| kickback_bare | 1 | 65 |
| bootstrap | 4 | 10 |
| noise | 3 | 7 to 8 |
| logic | 1 | 5 |

The converter's specification check took 1495 s and its two planted faults 204 s; the array's,
comparator's and bootstrap's configurations ran beside it. CI as a whole took 28 min 54 s on 8
cores (28 min 59 s for commit f4a838a, the same but for the order of the project rows). The CI
run of commit 1e91d85, the same circuits, took 29 min 11 s: the check 1511 s, the faults 203 s.
The run before (commit 79484b1) took 35 min 36 s: the array fault then reran the model at
both slow corners over three samples, four at a time, and the trip-shift deck ran after the
model's other decks. The fault is now aimed at the model's DNL at tt (project row `dnl_typical`),
the deck runs beside the others, and the decision sweep (293 s) is a make target.
