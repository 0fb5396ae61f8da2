CDAC array alone: bit 8 against the lower bits and one unit, and the top plate's parasitic
* Groups of bottom-plate nets carry a 1 V AC source in turn, the others AC ground. The top
* plate floats (1 Tohm to vcm), so its response is the group's share of the plate's whole
* capacitance. The array is linear, so one AC point at 1 MHz gives the ratios exactly.

.param vcm=0.6

Xdac top bh8 bh7 bh6 bh5 bh4 bh3 bh2 bh1 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 b0 0 cdac
Rtop top vt 1e12
Vt vt 0 {vcm}

* bottom plates held midway, as in conversion between the codes' extremes
Vbh8 bh8 0 dc {vref/2} ac 0
Vbh7 bh7 0 dc {vref/2} ac 0
Vbh6 bh6 0 dc {vref/2} ac 0
Vbh5 bh5 0 dc {vref/2} ac 0
Vbh4 bh4 0 dc {vref/2} ac 0
Vbh3 bh3 0 dc {vref/2} ac 0
Vbh2 bh2 0 dc {vref/2} ac 0
Vbh1 bh1 0 dc {vref/2} ac 0
Vbl8 bl8 0 dc {vref/2} ac 0
Vbl7 bl7 0 dc {vref/2} ac 0
Vbl6 bl6 0 dc {vref/2} ac 0
Vbl5 bl5 0 dc {vref/2} ac 0
Vbl4 bl4 0 dc {vref/2} ac 0
Vbl3 bl3 0 dc {vref/2} ac 0
Vbl2 bl2 0 dc {vref/2} ac 0
Vbl1 bl1 0 dc {vref/2} ac 0
Vb0 b0 0 dc {vref/2} ac 0

.control
* bit 8: both halves
alter @vbh8[acmag] = 1
alter @vbl8[acmag] = 1
ac lin 1 1e6 1e6
let h = mag(v(top))
set h8 = "$&h"
* the lower bits and bit 0
alter @vbh8[acmag] = 0
alter @vbl8[acmag] = 0
alter @vbh7[acmag] = 1
alter @vbh6[acmag] = 1
alter @vbh5[acmag] = 1
alter @vbh4[acmag] = 1
alter @vbh3[acmag] = 1
alter @vbh2[acmag] = 1
alter @vbh1[acmag] = 1
alter @vbl7[acmag] = 1
alter @vbl6[acmag] = 1
alter @vbl5[acmag] = 1
alter @vbl4[acmag] = 1
alter @vbl3[acmag] = 1
alter @vbl2[acmag] = 1
alter @vbl1[acmag] = 1
alter @vb0[acmag] = 1
ac lin 1 1e6 1e6
let h = mag(v(top))
set hlow = "$&h"
* all 511 switched units
alter @vbh8[acmag] = 1
alter @vbl8[acmag] = 1
ac lin 1 1e6 1e6
let h = mag(v(top))
set hall = "$&h"

* MSB transition: bit 8 against bits 7 to 0 and one unit, in units of the average
* switched unit (one LSB)
let unit = $hall / 511
let msb = ($h8 - $hlow) / unit - 1
* top-plate parasitic over the 512 units, as the converter's parasitic row counts it
let p = 100 * ((511 / 512) / $hall - 1)
echo "msb_dnl_lsb = $&msb"
echo "top_share_8 = $h8"
echo "p_pct = $&p"
.endc
.end
