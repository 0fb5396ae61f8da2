# Design review status

The design review of the plan found twelve faults (R1 to R12), a second reading found one more
(S1), the review of the converter as built found seven (R13 to R19), and the review of the
converter as drawn and modelled found five (R20 to R24). The findings, their failing cases and
the fixes are in the design review document. This page gives, for each finding, the run that
shows it and its present state. Figures come from the CI run of 2026-12-26 on a clean clone
(commit 1e91d85, `signoff run signoff/tabnix.toml`, verdict SIGNOFF OPEN; the same figures as the
run of commit 066d990), with the
comparator, the bootstrapped switches and both arrays extracted from their layouts and the
drivers on their schematics, at the corner named; model figures from the model bench at ss_cold
and ss_hot over 3 samples each; logic figures from the logic and flow benches; other runs are
named where they are used.

| # | Finding | Shown by | Figure | State |
|---|---|---|---|---|
| R1 | First clkc before the switch opened | `convert`: project row `hold_margin`, from each switch's gate falling below both its channel terminals to the next clkc rise, every conversion and both switches, at least 10 ns | 16.80 ns worst (ss_hot); 16.83 to 17.04 ns at the other corners | met |
| R2 | DAC reset with the switch closed | DAC reset at the rise of clock 13 with both switches open (`rtl/sar_ctrl.sv`); project rows `stress_convert` (`convert`, every device of the analog top) and `stress_bootstrap` (`bootstrap`), at most 1.32 V but the switch's gate to bulk while on (`tests/test_stress.py`) | convert 1.249 and 1.269 V at ss, 1.330 V at tt, 1.433 V at ff_hot (outp, M4 drain, over vdd at the clkc rise); bootstrap 1.127 to 1.229 V, 1.350 V at ff_hot (Mb1) | open at tt and ff_hot: listed in `signoff/pending`, records in `docs/attempts/` |
| R3 | Residue adding into later decisions | `kickback`: project row `residual_next`, the residue just before the next decision, every overdrive, at most 0.05 mV; M11 precharges the common source. `model`: project row `kick_dnl`, DNL of the model with the measured residue alone on ideal arrays, at most 0.2 LSB; `tests/test_model.py`: 0.3 mV a decision against its overdrive gives DNL -1 LSB with missing codes | residue 0.009 mV at tt, 0.030 to 0.043 mV at ss, 0.0551 mV at ff_hot, vcm 0.55 V; kick_dnl 0.035 to 0.054 LSB | residue open at ff_hot (listed in `signoff/pending` with three attempts); its effect on DNL met |
| R4 | Kickback read while the reset was under way | `kickback`: the decision instant is the outputs 50 % apart; residue read T/2 later and just before the next clkc; a decision that never parts fails the run (`tests/test_kickback.py`). `decision`: project row `clkc_off`, outputs parted to clkc falling, at most 1.5 ns | clkc falls 0.29 ns (ff_hot) to 0.69 ns (ss_cold) after the outputs part | met |
| R5 | Kickback bench stopped at 100 mV | `kickback`: 1, 10, 100 mV, 0.3, 0.6, 0.9 V of both signs, three decisions each, at vcm 0.55, 0.60 and 0.65 V; table of every decision in `kickback_table.csv` | worst overdrive 0.9 V at every corner | done |
| R6 | Model without the top-plate parasitic | `dac_weights`: steps on the loaded plate with the held charge; project row `parasitic`, `p_pct` at most 6 %. The model applies the steps that its own array deck measures on the loaded plates, so the parasitic is in every step; the arrays are drawn and extracted (`signoff/cdac.toml`), so the parasitic of their wiring is extracted, not estimated | 4.82 % (ss_cold) to 5.76 % (ff_hot), 5.25 % at tt; in the model 4.77 to 4.81 % at ss | met with the drawn arrays (open at 6.30 % with the schematic's estimated wire loads) |
| R7 | DNL from the -1 dBFS record | `model`: a coherent code-density record of 2^18 conversions, 3 % beyond the measured full scale, arcsine-corrected, end codes out (`tabnix/density.py`, `tests/test_density.py`); the -1 dBFS record gives only SNDR and SFDR; project row `dnl_typical`, the same at tt on nominal devices | DNL 0.090 to 0.408 LSB (ss_hot, sample 3), INL 0.183 to 0.357 LSB, no missing code; 0.116 LSB at tt | met |
| R8 | SR latch loading the outputs | kit inverter on each comparator output (`spice/cmp_logic.spice`); `decision`: project row `hysteresis`, at most 0.2 mV | 0.016 mV worst (ss_hot, 0.60 V), to the search's 19.5 uV step | met |
| R9 | Decision bench without the trip point | `decision`: the trip point is found first by bisection with each held previous decision, then trip plus and minus 1 mV of both signs, polarity checked; project row `offset_sigma` over 10 mismatch samples | t_dec 0.42 ns (ff_hot) to 1.24 ns (ss_cold), limit 5 ns; offset sigma 3.07 mV over the 10 samples, limit 2.5 mV (2.23 mV over the earlier draw of the same seeds; 2.69 mV over 30 seeds of the model's trip deck; 2.91 mV over 40 samples of the decision bench, `make comparator_runs` of 2026-12-26); three attempts (a longer pair, a larger latch with dip and din parted, its PMOS doubled) in `docs/attempts/offset_sigma-1.md` to `-3.md` | decision time met; offset sigma open, out of reach within the 6 % parasitic and the noise: listed in `signoff/pending` |
| R10 | Noise at a chance operating point | `noise`: latch nodes held at their mid-integration levels from a transient of the same deck; a transient-fallback operating point fails the run (`tests/test_noise.py`) | 0.221 mV at tt, vcm 0.55 V, limit 0.5 mV (0.346 mV with the dummies' drawn junctions, R23) | met |
| R11 | Logic power budget | `flow`: post-route power from a gate-level run of eight conversions with the routed parasitics; sar_ctrl has 26 flip-flops (`tests/test_logic_size.py`, Yosys), the 19 result flops on ten kit clock gates | 52.61 uW (plan 30 uW; 76.8 uW before the clock gates); power in all 73.44 uW, limit 100 uW | row and goal met; the plan's budget not met (datasheet) |
| R12 | CI time | one transient a run; the bare latch at tt only; short block decks for the model, the trip-shift deck beside the others; the configurations run at once; rows ordered so that the longest runs start first; the array's planted fault aimed at one model run (project row `dnl_typical`); the decision sweep a make target (`make decision_sweep`); bench times in the datasheet | CI 28 min 54 s on 8 cores (CI run of 2026-12-26, commit 066d990): the converter's rows 1495 s, its two faults 204 s; 35 min 36 s before the fault was aimed at one model run and the sweep moved (commit 79484b1) | within 30 minutes, by 66 s |
| S1 | One averaged step a bit | `dac_weights` prints `step_p8` to `step_p0` and `step_n8` to `step_n0`, each measured in its own direction (`tests/test_weights.py`); the model's array deck measures both directions and `model/tabnix_model.sv` applies `step_p[k]` when sp[k] is set and `step_n[k]` when sn[k] is (`tests/test_model.py`: a short P step of bit 8 moves only codes decided P higher) | bit 8: 243.26 mV at tt, equal both ways on the nominal netlist | done |
| R13 | DAC controls decoded from the binary count | `rtl/sar_ctrl.sv`: one flop a half pair (`p_higher`, `n_higher`), gated by `dvalid` or `smp`, two flops that never change at the same edge; `tests/test_sar_ctrl_edges.py` (Icarus) checks every clock edge; `flow`: project row `clkc_pulses`, the routed netlist in Icarus with OpenSTA's SDF at typical and slow, no change of sp or sn while clkc is high | 26 flip-flops; 0 failures over 39 conversions; 0 changes while clkc is high | met |
| R14 | First conversion after power-up thrown away | `convert`: project row `first_conversion`, the first code's distance from the same level converted later, at most 1 LSB; the bootstrap bench's first track opens 36 ns after the supply ramp, as in the converter; project row `first_sample`, the track error at the end of the first track, at most 0.195 mV | first code 41 at tt, 0 LSB from the same level later at every corner; first track's error 0.0009 mV worst (ff_hot) | met |
| R15 | Offset read as zero by symmetry | `convert`: project row `levels_mismatch` over 3 fixed-seed mismatch samples at tt, each printing `gain` and `offset_lsb` | offset 0.50, 0.13 and 0.25 LSB, gain 1.0501 to 1.0515, line error 0.31 to 0.45 LSB over the 3 samples | reported |
| R16 | Decision bench unlike the converter's decision | `decision` (benches/decision_search.inc): both plates sampled through the bootstrapped switches and floating from half a clock before the decision; the held bit set by a decision on the tracking plates; trip points by bisection after held 1 and held 0; then 1 mV of both signs after both held bits. `make decision_sweep` (outside CI, for its time): 1 uV to 100 mV against the held bit at tt | t_dec at 1 mV 1.24 ns worst (ss_cold); 0.365 ns at 100 mV to 0.933 ns at 1 uV at tt, about 49 ps for each factor of e (make decision_sweep, 2026-12-26) | met |
| R17 | No row guards the neutralization | `kickback`: project row `kickback_peak`, the peak differential plate excursion within 3 ns of clkc at 1 and 10 mV, at most 0.98 mV | 0.291 mV worst (ff_hot, vcm 0.65 V); at tt, 0.60 V, 0.254 mV neutralized against 0.842 mV bare and 1.385 mV same-side, extracted (datasheet); with MN1 and MN2 on their own side (planted fault of the comparator configuration) its short deck reads 2.21 mV at ff_hot and fails | met; fault caught |
| R18 | Full scale is not 2.0 V | `convert` prints the gain; the datasheet gives the measured full scale and LSB at each corner beside the nominal ones | full scale 1.896 V (ff_hot) to 1.913 V (ss), LSB 1.852 to 1.868 mV; -1 dBFS at 0.891 V fits | done |
| R19 | Over-range input overstresses a driver | `convert` adds a conversion at 1.02 of full scale (project row `over_range`, code 1023) followed by a track back to -7/8 of full scale, whose stress counts in `stress_convert`; drivers of bits 8 to 5 at twice their settling size | code 1023 at every corner; worst bit-8 to bit-5 bottom plate -0.240 V at tt on the schematic (convert, tt, before the layouts); the converter's worst terminal difference is now the comparator's outp (R2) | mended |
| R20 | Common-mode kick turned differential by the drivers, in no model figure | `trip_shift` (benches/trip_shift.sp): the whole analog top with its arrays, 34 drivers, pre-drivers and vref through 10 ohm; the comparator's trip on the floating plates by bisection with the reset pattern and with each of bits 8 to 5 moved either way, and all four together (the shifts add); project row `trip_shift`, at most 0.05 mV (0.1 LSB of the DNL budget over the four shifts that add at a major transition). The model runs the same deck and adds each shift to every decision after its bit has moved (`tests/test_model.py`). Drivers of bits 8 to 5 four times stronger and 30 pF of cap_cmim on vref | 0.067 mV at tt, 0.084 mV at ss_cold, 0.057 mV at ss_hot, 0.092 mV at ff_hot (0.508 mV at ff_hot before the mend); the model with them: DNL 0.090 to 0.408 LSB, SNDR 57.7 to 61.0 dB. Levels at -3.5 to +3.5 LSB converted on transistors give codes 508 to 515, one code apart, at tt and ss_cold, and the model gives the same codes (the convert deck with those eight levels, outside signoff, 2026-12-26): the 2 LSB wide codes 511 and 512 that the review saw with the earlier drivers are gone | row open: listed in `signoff/pending` with three attempts; model done |
| R21 | Neutralization not shown under mismatch | project row `kickback_peak_mismatch`, the peak over the 10 samples of kickback_mismatch; `make comparator_runs`: the peak with MN1 and MN2 at 0.9 to 1.1 of their width at tt and ff_hot, and the sizing sweep; MN1 and MN2 now 8 fingers of 0.75 um, sized for the worst of 1 and 10 mV | 0.255 to 0.316 mV over the samples (tt); at 0.9 to 1.1 of the width 0.271 to 0.281 mV at tt and 0.313 to 0.354 mV at ff_hot (docs/comparator_runs.md, 2026-12-26); worst peak at the corners 0.291 mV against 0.551 mV with the earlier width | met |
| R22 | Switch judged without its worst corner and without its well | ss_hot in `signoff/bootstrap.toml`; project rows `switch_ron` and `first_sample` at every corner; the kit's isolbox at the drawn size in every deck that simulates the switch (`spice/bootstrap_wells.spice`, two lines of the analog top, the model's kickback deck), listed in the tool row | bootstrap configuration SIGNOFF PASS, ron 129.2 ohm at ss_hot; switch_ron 129.5 ohm worst (ss_hot), first_sample 0.0009 mV worst (ff_hot) | done |
| R23 | Extracted comparator carries undrawn junctions | the .ext file read: Magic gives a device shorted by design one source/drain terminal, and ext2spice fills the missing side of one finger a net with the net's Metal1 area; no drawing avoids it, so a tool row in `signoff/pending`; stand-in `make comparator_runs`: noise, decision and kickback at tt with the dummies' drawn junctions | as = 21.1 um2, ps = 179 um on one finger of MN1 and of MN2 against 0.40 um2 and 3.3 um drawn; with the drawn junctions at tt: noise 0.346 mV (0.221), t_dec 0.538 ns (0.612), offset 0.360 mV (0.029), peak 0.257 mV (0.254) | open (tool row), stand-in figures in the datasheet |
| R24 | The bare latch is not the same latch | `sa_latch` holds M11 and Meq, and the comparator is sa_latch with MN1 and MN2; `kickback_bare` has no estimated loads; the datasheet's table of neutralized, bare and same-side from `make comparator_runs`, schematic beside extracted | tt, 0.60 V: peak 0.276, 1.133 and 1.854 mV on the schematic, 0.254, 0.842 and 1.385 mV extracted (neutralized, bare, same-side); residue 0.005 mV (schematic) and 0.008 mV (extracted) in all three | done |
