# trip_shift, attempt 3: stronger drivers with the reference decoupled

Row and cause: as in attempt 1.

Change: the drivers of bits 8 to 5 at four times their size again (sixteen times the settling
size; bit 8 wn 16 um, wp 48 um, 32 fingers), bit 4's driver at wn 0.3 um, wp 0.6 um and bit 3's
PMOS at 0.3 um, and the 30 pF of attempt 1 on vref. Larger pre-drivers (8x, 4x and 2x cells for
bits 8, 7 and 6) were tried first and dropped: the faster DAC reset kicked bit 4's bottom plate
below ground, 1.382 V from drain to gate of its least-size PMOS (convert, tt).

Run: `signoff sim signoff/tabnix.toml trip_shift` at each corner, comparator, switches and arrays
extracted (2026-12-26); convert at tt on the same netlist.

Figure: 0.0668 mV at tt, 0.0843 mV at ss_cold, 0.0566 mV at ss_hot and 0.1004 mV at ff_hot
(0.508 mV before). The model carries the measured shifts, and its DNL at ss_hot over two samples
is 0.160 to 0.193 LSB with them. convert at tt: the same codes, largest terminal difference
1.330 V (the comparator's outp, as before), power 20.83 uW. Kept; the row stays open.
