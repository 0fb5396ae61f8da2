# trip_shift, attempt 2: the two driver states' hold impedance balanced

Row and cause: as in attempt 1.

Change: the drivers of bits 8 to 5 resized, without decoupling: the PMOS of bits 8 and 7 made
narrower; then all four at 1.75 and 2 times their size; then twice the size with a PMOS to NMOS
width ratio of 2 and an ideal reference.

Run: copies of the trip_shift deck at tt and ff_hot, comparator, switches and arrays extracted
(2026-12-26, outside signoff).

Figure (bit 8's shift, tt and ff_hot): narrower PMOS of bits 8 and 7, +0.244 mV at ff_hot;
1.75 times, -0.117 and +0.147 mV; twice, -0.147 and +0.064 mV; twice with ratio 2 and an ideal
vref, -0.269 and +0.039 mV. A stronger or rebalanced driver moves tt and ff_hot in opposite
directions, so no one balance meets 0.05 mV at both. Not kept.
