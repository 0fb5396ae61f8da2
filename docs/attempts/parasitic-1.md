# parasitic, attempt 1: the switch's output routed away from its input

Row: parasitic, top-plate parasitic over the array, with the comparator and both switches on
the plate, at most 6 % (the plan's budget, for a DAC range of at least 0.94 V). On the
schematics 5.29 % at ff_hot; with the comparator and the switch extracted 7.28 % at ff_hot
(sign-off run of 2026-12-25 on the first layouts).

Cause: in the first bootstrap layout every source and drain column of M0 and Mdum dropped on
Metal2 to one channel, so the vout drops ran about 9 um beside the vin and vinx drops at finger
pitch: vin-vout 11.8 fF, vinx-vout 12.7 fF, vout-vss 2.5 fF, 28.2 fF of wiring on vout in all.

Change: vout taken up to its own track in the upper channel while vin and vinx go down, and the
gate drops of M0 and Mdum moved beside their vin and vinx fingers (layout/bootstrap.tcl).

Run: `signoff sim` of the dac_weights bench at ff_hot with only the bootstrap drawn (2026-12-25).

Figure: 7.3 fF of wiring on vout, vin-vout and vinx-vout equal at 1.99 fF; p 6.535 % before and
5.659 % after, with the comparator on its schematic. Kept.
