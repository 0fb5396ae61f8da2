Bootstrapped switch on one CDAC side: on-resistance from power-up at both ends of the input range
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcm=0.6
.param period=250n
.param track=107n
.param first=46n
.param edge=100p

* supply ramps up from zero, so the boot capacitor starts discharged
Vdd vdd 0 pwl(0 0 10n {vdd})
Vddb vddb 0 pwl(0 0 10n {vdd})
Vref vref 0 pwl(0 0 10n {vref})

* sampling clock through the kit buffers, as in the converter
Vsmp smpin 0 pulse(0 {vdd} {first} {edge} {edge} {track-edge} {period})
Xsmp1 smpa smpin vdd 0 sg13g2_buf_2
Xsmp2 smpk smpa vdd 0 sg13g2_buf_8

* input: each track starts 10 mV off and steps onto its level at 30 ns
* tracks: 1.1 V (first sample), 1.1 V, 0.1 V
Vin src 0 pwl(0 0 10n 1.09 76n 1.09 76.1n 1.1
+ 294n 1.1 294.1n 1.09 326n 1.09 326.1n 1.1
+ 544n 1.1 544.1n 0.11 576n 0.11 576.1n 0.1)
Binx vinx 0 v = time < 10n ? (2*vcm - 1.09)*time/10n : 2*vcm - v(src)
Rin src vin 100

* switch and its load: one CDAC side at its reset pattern
Xsw vin out vinx smpk vddb 0 bootstrap
Vm out top 0
* The isolated p-well's two junctions (p-well on cn to deep n-well on cp, deep n-well to the
* substrate), which Magic does not extract: the kit's isolbox at the drawn deep n-well's size,
* which layout/bootstrap.tcl prints
Xwell xsw.cn xsw.cp 0 isolbox l=14.15u w=8.2u

Xdac top vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 vref 0 cdac

.control
set filetype=ascii
save v(src) v(vin) v(out) v(top) i(vm)
tran 20p 800n 0 1n

* on-resistance 30.4 ns into each track, after the 10 mV step
* The first track opens 36 ns after the supply ramp, with the boot capacitor still charging.
let vds = v(vin) - v(out)
meas tran dfirst find vds at=76.4n
meas tran ifirst find i(vm) at=76.4n
meas tran dhi find vds at=326.4n
meas tran ihi find i(vm) at=326.4n
meas tran dlo find vds at=576.4n
meas tran ilo find i(vm) at=576.4n
let rhi = dhi/ihi
let rlo = dlo/ilo
let rfirst = dfirst/ifirst
let rlate = (rhi + rlo + abs(rhi - rlo))/2
let ron = (rlate + rfirst + abs(rlate - rfirst))/2

* tracking error 85 ns into the 1.1 V track
meas tran e85 find v(top) at=381n
let err85 = abs(e85 - 1.1)*1e3

echo "ron_ohm = $&ron"
echo "ron_first_ohm = $&rfirst"
echo "ron_high_ohm = $&rhi"
echo "ron_low_ohm = $&rlo"
echo "track_err_85ns_mv = $&err85"
.endc
.end
