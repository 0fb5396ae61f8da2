# Design failures

## CDAC weights bench

- The first operating point of the dac_weights deck failed (gmin and source stepping, then the
  transient fallback hit 'timestep too small'). Cause: with the switches open the top plates float,
  and with them closed the boot capacitors' charge is unknown, so no DC solution is well posed
  (it failed at ss_cold even with the switches closed). Fix: the run starts discharged (uic), as
  at power-up, and a warm-up cycle charges the boot capacitors before the first measured sample.

## Comparator noise bench

- The .noise analysis stopped with 'no data saved for Noise analysis'. Cause: a .save list limited
  the saved vectors, and the noise outputs were not on it. Fix: the noise deck saves everything.
- The second set of held levels was not applied after the first held operating point. Cause: the
  levels were vectors of the transient's plot, which the control script no longer saw once the
  operating point had made its own plot. Fix: the levels are kept as string variables.

## Bootstrapped switch

- The first plan (gate discharged to vss through a cascode, all NMOS bulks on vss) put up to 2.4 V
  across drain and bulk of the discharge device and from cp to the gate at the sampling edge. Cause:
  those devices join the boosted nodes to vss. Fix: the boosted nodes form an island (PMOS wells on
  cp, NMOS in an isolated p-well on cn) and the gate is discharged onto cn, then cn to vss.
- With one coupling capacitor kicking z at track start, cn fell to -0.22 V, the gate stayed low and
  the switch never closed. Cause: the kick pulled the whole floating island down with z. Fix: a
  latch in the island, kicked from smp and smpb through equal capacitors, so the island sees no net
  charge.
- cn went to -0.22 V at track start even with the latch. Cause: the gate took its first charge from
  Cb while Mb2 was already off and M11 not yet on. Fix: Cn, 0.39 pF from cn to vss.
- Delay inverters for Mb2 and the smpb node rang up to 0.1 V beyond the rails at ff_hot (1.43 V
  and 1.39 V across a device). Cause: fast edges from the kit buffer coupled through Cgd into small
  nodes. Fix: delay inverters removed, Mb2 driven from smpb, and Cs (31 fF) on smpb.

## Converter top and control

- The convert deck's operating point failed (gmin and source stepping, then the transient
  fallback). Cause: the floating top plates together with the comparator latch and the cell
  latches of the comparator logic. Fix: the deck powers up from zero with `uic` and ramped supplies,
  which is also the first conversion after power-up.
- The result strobe rose at the first clock after reset, before any conversion, and a reader took
  a zero code. Cause: dvalid decoded only the clock count, which reset one clock before its end.
  Fix: dvalid also needs moved[0], which only a finished conversion sets.
- The PMOS of the bit-8 low-half driver saw 1.33 V from drain to gate at tt. Cause: its gate swung
  to vdd from a kit inverter on vdd while a DAC move kicked its drain to -0.13 V. Fix: the 34
  pre-drivers run from vref, so the gate swings to the PMOS source.

## Comparator and its logic

- The decision bench found a trip shift of 0.8 mV between the two held bits in one mismatch sample,
  and decisions near the trip point that did not follow the input monotonically. Cause: ngspice's
  default reltol (1e-3) lets the integrated dip/din difference carry errors worth about 0.5 mV at
  the input. Fix: reltol=1e-5 in the decision and kickback decks; the trip shift is now within the
  bisection's 7 uV step, and reltol=1e-6 moves the trip point by less than 10 uV.
- The kickback deck's operating point failed with the sampling switches open. Cause: floating top
  plates and uncharged boot capacitors have no well-posed DC solution. Fix: the deck starts from
  uic, and a first slot of seven clocks, without decisions, charges the boot capacitors.
