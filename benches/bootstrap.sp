Bootstrapped switches from power-up on the CDAC top plates
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcm=0.6
.param period=500n
.param track=107n
.param first=46n
.param edge=100p

* supplies ramp up from zero, so every capacitor starts discharged
Vdd vdd 0 pwl(0 0 10n {vdd})
Vddp vddp 0 pwl(0 0 10n {vdd})
Vddn vddn 0 pwl(0 0 10n {vdd})
Vref vref 0 pwl(0 0 10n {vref})

* sampling clock: tracks 107 ns of each 500 ns; the first track opens 36 ns
* after the supply ramp, as it does in the converter
Vsmp smpin 0 pulse(0 {vdd} {first} {edge} {edge} {track-edge} {period})
Xsmp1 smpa smpin vdd 0 sg13g2_buf_2
Xsmp2 smpk smpa vdd 0 sg13g2_buf_8

* input levels of P, one a conversion; each track starts 10 mV off and
* steps onto the level at 30 ns for the on-resistance
Vinp srcp 0 pwl(0 0 10n 1.09 76n 1.09 76.1n 1.1
+ 544n 1.1 544.1n 0.11 576n 0.11 576.1n 0.1
+ 1044n 0.1 1044.1n 1.09 1076n 1.09 1076.1n 1.1
+ 1544n 1.1 1544.1n 0.36 1576n 0.36 1576.1n 0.35
+ 2044n 0.35 2044.1n 0.84 2076n 0.84 2076.1n 0.85
+ 2544n 0.85 2544.1n 0.59 2576n 0.59 2576.1n 0.6
+ 3044n 0.6 3044.1n 0.235 3076n 0.235 3076.1n 0.225
+ 3544n 0.225 3544.1n 0.965 3576n 0.965 3576.1n 0.975
+ 4044n 0.975 4044.1n 0.485 4076n 0.485 4076.1n 0.475
+ 4544n 0.475 4544.1n 0.715 4576n 0.715 4576.1n 0.725)
Binn srcn 0 v = time < 10n ? (2*vcm - 1.09)*time/10n : 2*vcm - v(srcp)
Rinp srcp vinp 100
Rinn srcn vinn 100

* switches, each with the other input on its dummy; ammeters on the plates
Xbootp vinp outp vinn smpk vddp 0 bootstrap
Xbootn vinn outn vinp smpk vddn 0 bootstrap
* each isolated p-well's two junctions, which Magic does not extract
.include $ROOT/spice/bootstrap_wells.spice
Vmp outp topp 0
Vmn outn topn 0

* top-plate load: both arrays at their reset pattern, comparator in reset
Xdacp topp vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 vref 0 cdac
Xdacn topn vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 vref 0 cdac
Vclk clkc 0 0
Xcmp topp topn clkc cmpp cmpn vdd 0 comparator

.control
set filetype=ascii
save v(srcp) v(srcn) v(vinp) v(vinn) v(outp) v(outn) v(topp) v(topn) v(smpk) v(vddp) v(vddn)
+ i(vmp) i(vmn) i(vddp) i(vddn)
+ v(xbootp.gate) v(xbootp.cp) v(xbootp.cn) v(xbootp.z) v(xbootp.smpb) v(xbootp.zb)
+ v(xbootn.gate) v(xbootn.cp) v(xbootn.cn) v(xbootn.z) v(xbootn.smpb) v(xbootn.zb)
tran 20p 5.05u 0 1n

* node voltages of both switches for the terminal-stress measurement
write stress.raw v(vinp) v(vinn) v(outp) v(outn) v(smpk) v(vddp) v(vddn)
+ v(xbootp.gate) v(xbootp.cp) v(xbootp.cn) v(xbootp.z) v(xbootp.smpb) v(xbootp.zb)
+ v(xbootn.gate) v(xbootn.cp) v(xbootn.cn) v(xbootn.z) v(xbootn.smpb) v(xbootn.zb)

* per conversion: on-resistance after the 10 mV step, tracking error, droop
let vdsp = v(vinp) - v(outp)
let vdsn = v(vinn) - v(outn)
let errp = v(topp) - v(srcp)
let errn = v(topn) - v(srcn)
let ron = 0
let err = 0
let err85 = 0
let droop = 0
let first = 0
let k = 0
while k < 10
  let t0 = 46e-9 + k*500e-9
  let ta = t0 + 30.4e-9
  let t85 = t0 + 85e-9
  let tend = t0 + 107e-9
  let th1 = tend + 20e-9
  let th2 = tend + 380e-9
  meas tran dsp find vdsp at=$&ta
  meas tran dsn find vdsn at=$&ta
  meas tran ip find i(vmp) at=$&ta
  meas tran in find i(vmn) at=$&ta
  meas tran ep find errp at=$&tend
  meas tran en find errn at=$&tend
  meas tran e85p find errp at=$&t85
  meas tran e85n find errn at=$&t85
  meas tran h1p find v(topp) at=$&th1
  meas tran h2p find v(topp) at=$&th2
  meas tran h1n find v(topn) at=$&th1
  meas tran h2n find v(topn) at=$&th2
  let rp = dsp/ip
  let rn = dsn/in
  let r = (rp + rn + abs(rp - rn))/2
  let ron = (ron + r + abs(ron - r))/2
  let e = (abs(ep) + abs(en) + abs(abs(ep) - abs(en)))/2*1e3
  let e85 = (abs(e85p) + abs(e85n) + abs(abs(e85p) - abs(e85n)))/2*1e3
  let dp = abs(h2p - h1p)*1e3
  let dn = abs(h2n - h1n)*1e3
  let d = (dp + dn + abs(dp - dn))/2
  if k < 0.5
    let first = e
  else
    let err = (err + e + abs(err - e))/2
    let err85 = (err85 + e85 + abs(err85 - e85))/2
  end
  let droop = (droop + d + abs(droop - d))/2
  let k = k + 1
end

* supply power of each switch over five steady conversions
meas tran iddp avg i(vddp) from=1.046u to=3.546u
meas tran iddn avg i(vddn) from=1.046u to=3.546u
let ibig = (abs(iddp) + abs(iddn) + abs(abs(iddp) - abs(iddn)))/2
let power = ibig*v(vddp)[length(v(vddp))-1]*1e6

echo "ron_ohm = $&ron"
echo "track_err_mv = $&err"
echo "track_err_85ns_mv = $&err85"
echo "droop_mv = $&droop"
echo "first_sample_err_mv = $&first"
echo "power_uw = $&power"
.endc
.end
