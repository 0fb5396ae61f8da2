# trip_shift, attempt 1: the reference decoupled on chip

Row: trip_shift, the comparator's trip shift from moving one of bits 8 to 5 either way, on
floating plates with the whole analog top, at most 0.05 mV at every corner (0.1 LSB of the DNL
budget shared by the four shifts that can add at a major transition). With the drivers of bits 8
to 5 at four times their settling size and vref through 10 ohm with no decoupling: 0.080 mV at
tt, 0.052 mV at ss_cold, 0.087 mV at ss_hot, 0.508 mV at ff_hot (bit 8, the P direction).

Cause: at each clkc rise the comparator kicks both plates by 12 to 23 mV in common mode (-22.6 mV
at ff_hot). The halves held by the drivers' NMOS return it more slowly than those held by their
PMOS from vref, so the plates part by up to 1 mV while the comparator integrates; the sign and
size follow the bits moved.

Change: two cap_cmim of 100 x 100 um (30 pF) from vref to vss inside the analog top, so that the
PMOS-held halves return the kick to a still reference.

Run: copies of the trip_shift deck at ff_hot, comparator, switches and arrays extracted
(2026-12-26, outside signoff).

Figure: bit 8's shift at ff_hot 0.508 mV before, 0.873 mV after: the 10 ohm had been offsetting
a part of the drivers' imbalance. Not kept alone.
