Comparator trip point, trip shift and decision time on the CDAC top plates
.include $ROOT/spice/cmp_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* tight reltol: the default leaves about 0.5 mV of numerical scatter in the trip point
.option reltol=1e-5
.param vcm=0.6
.param period=35.714n
.param edge=100p

* differential inputs of the eight decisions (V)
.param d1=0.05 d2=0 d3=-0.05 d4=0 d5=0.05 d6=0 d7=-0.05 d8=0

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* conversion clock, first rise at one period
Vclk clksrc 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
Rclk clksrc clkin 100
Xclk clkb clkin vdd 0 sg13g2_buf_2
Vcen censrc 0 {vdd}
Rcen censrc cen 100

* inputs change at each clock fall, before decision k at k periods
Vinp srcp 0 pwl(0 {vcm+d1/2}
+ {1.5*period} {vcm+d1/2} {1.5*period+edge} {vcm+d2/2}
+ {2.5*period} {vcm+d2/2} {2.5*period+edge} {vcm+d3/2}
+ {3.5*period} {vcm+d3/2} {3.5*period+edge} {vcm+d4/2}
+ {4.5*period} {vcm+d4/2} {4.5*period+edge} {vcm+d5/2}
+ {5.5*period} {vcm+d5/2} {5.5*period+edge} {vcm+d6/2}
+ {6.5*period} {vcm+d6/2} {6.5*period+edge} {vcm+d7/2}
+ {7.5*period} {vcm+d7/2} {7.5*period+edge} {vcm+d8/2})
Vinn srcn 0 pwl(0 {vcm-d1/2}
+ {1.5*period} {vcm-d1/2} {1.5*period+edge} {vcm-d2/2}
+ {2.5*period} {vcm-d2/2} {2.5*period+edge} {vcm-d3/2}
+ {3.5*period} {vcm-d3/2} {3.5*period+edge} {vcm-d4/2}
+ {4.5*period} {vcm-d4/2} {4.5*period+edge} {vcm-d5/2}
+ {5.5*period} {vcm-d5/2} {5.5*period+edge} {vcm-d6/2}
+ {6.5*period} {vcm-d6/2} {6.5*period+edge} {vcm-d7/2}
+ {7.5*period} {vcm-d7/2} {7.5*period+edge} {vcm-d8/2})
Rinp srcp topp 100
Rinn srcn topn 100

* top-plate load: both arrays at their reset pattern
Xdacp topp vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 vref 0 cdac
Xdacn topn vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 vref 0 cdac

* comparator and its logic
Xcmp topp topn clkc outp outn vdd 0 comparator
Xlogic outp outn clkb cen clkc cmp valid vdd 0 cmp_logic

.control
set T = 35.714e-9

* find both trip points by bisection, four decisions a run:
* +50 mV sets the held bit to 1, test; -50 mV sets it to 0, test
let lo1 = -0.03
let hi1 = 0.03
let lo0 = -0.03
let hi0 = 0.03
let step = 0
while step < 13
  let x1 = (lo1 + hi1)/2
  let x0 = (lo0 + hi0)/2
  alterparam d2 = $&x1
  alterparam d4 = $&x0
  reset
  tran 100p 160.7n
  meas tran c2 find v(cmp) at=88.8n
  meas tran c4 find v(cmp) at=159.7n
  let b2 = c2 gt v(vdd)[0]/2
  let b4 = c4 gt v(vdd)[0]/2
  set b2 = "$&b2"
  set b4 = "$&b4"
  setplot const
  destroy all
  let b2 = $b2
  let b4 = $b4
  if b2 > 0.5
    let hi1 = x1
  else
    let lo1 = x1
  end
  if b4 > 0.5
    let hi0 = x0
  else
    let lo0 = x0
  end
  let step = step + 1
end
let trip1 = (lo1 + hi1)/2
let trip0 = (lo0 + hi0)/2
let offset = 500*(trip1 + trip0)
let hyst = 1000*abs(trip1 - trip0)
let trip1mv = 1000*trip1
let trip0mv = 1000*trip0
echo "trip_held1_mv = $&trip1mv"
echo "trip_held0_mv = $&trip0mv"
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hyst"

* decide at 1 mV beyond each trip point, both signs, both held bits
let e2 = trip1 + 0.001
let e4 = trip1 - 0.001
let e6 = trip0 + 0.001
let e8 = trip0 - 0.001
alterparam d2 = $&e2
alterparam d4 = $&e4
alterparam d6 = $&e6
alterparam d8 = $&e8
reset
tran 50p 303.6n 0 50p
let half = v(vdd)[0]/2
let diffo = v(outp) - v(outn)
let apart = abs(diffo)
let worst = 0
let slowest = 0
let bad = 0
foreach k 2 4 6 8
  let start = $k*$T - 2e-9
  let stop = ($k + 0.5)*$T
  meas tran held$k find v(cmp) at=$&stop
  let want = 1
  if $k = 4
    let want = 0
  end
  if $k = 8
    let want = 0
  end
  let dec = 0
  let level = -half
  if held$k > half
    let dec = 1
    let level = half
  end
  if dec ne want
    let bad = 1
  end
  let parts = (time gt start + 1e-9) & (time lt stop) & (apart gt half)
  let tfirst = vecmin(time + (1 - parts))
  let tdec = $T/2
  if tfirst < stop
    meas tran tclk$k when v(clkc)=$&half rise=1 from=$&start
    meas tran tpart$k when diffo=$&level cross=1 from=$&start
    let tdec = tpart$k - tclk$k
    let tp = tpart$k
    meas tran toff$k when v(clkc)=$&half fall=1 from=$&tp
    let toff = toff$k - tpart$k
    if toff > slowest
      let slowest = toff
    end
  else
    let bad = 1
  end
  if tdec > worst
    let worst = tdec
  end
  let tdecns = 1e9*tdec
  echo "t_dec_{$k}_ns = $&tdecns"
  echo "decision_$k = $&dec"
end
* a wrong or missing decision prints half a period for both times, so both rows fail
let tdns = 1e9*worst
let offns = 1e9*slowest
if bad = 1
  let tdns = 1e9*$T/2
  let offns = 1e9*$T/2
end
echo "clkc_off_ns = $&offns"
echo "t_dec_ns = $&tdns"
.endc
.end
