# Bootstrapped sampling switch layout

# One cell for both switches: a row of devices in their wells, metal3 tracks below it for sources
# and drains and above it for gates, the MIM capacitors on top; metal2 and metal4 run vertically.
units microns
snap internal
drc off
load bootstrap -silent

set metals {}
set ntype {}
set ties {}

# paint a rectangle and keep metal for the margin report
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
    if {[string match metal* $layer]} {
        lappend ::metals [list $layer $x1 $y1 $x2 $y2]
    }
}

# draw a via square with both metals around it
proc via {cut below above x y {size 0.26} {metal 0.30}} {
    set h [expr {$metal / 2.0}]
    rect $below [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $above [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set h [expr {$size / 2.0}]
    box [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    paint $cut
}

# draw a vertical and a horizontal wire of width w
proc vwire {layer x y1 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}
proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

# place a kit device with its origin at x y; return its own box and pin labels
proc place {device name x y args} {
    box $x $y $x $y
    magic::gencell sg13g2::$device $name {*}$args
    set child [instance list celldef $name]
    load $child
    select top cell
    set own [box values]
    set found {}
    foreach label {D S D0 S1 G} {
        if {![catch {findlabel $label}]} {
            set b [box values]
            dict set found $label [list [lindex $b 0] [lindex $b 1]]
        }
    }
    load bootstrap
    select cell $name
    move to [expr {$x + [lindex $own 0]}] [expr {$y + [lindex $own 1]}]
    select clear
    return [list $own $found]
}

# order the tracks of both channels
# z runs beside smpb and zb beside smp, whose edges kick them the same way as Cz and Czb; a
# gap (+) parts them from nets that hold still. cp runs beside nets of the island, which rise
# with it and take no charge from the boost; gate runs away from vin, whose steps in hold
# would couple into it. vout (the CDAC top plate) has the upper channel's first track, nearest
# the row and over M0 and Mdum only, while vin and vinx go down, so that no vout drop runs
# beside a vin or vinx drop: with all three down, 9 um long at finger pitch, Magic extracted
# 11.8 fF vin-vout and 12.7 fF vinx-vout; with vout up, 2.0 fF each.
set lower {z smpb vdd + zb + vin vinx gate cp cn vss}
set upper {vout z smpb cn + zb smp gate cp vss}
set pitch 0.9
set gap 0.6
proc track_y {list net} {
    set y 0
    foreach name $list {
        if {$name eq $net} { return $y }
        set y [expr {$y + ($name eq "+" ? $::gap : $::pitch)}]
    }
    error "no track for $net"
}
proc lower_y {net} { expr {-5.5 - [track_y $::lower $net]} }
proc upper_y {net} { expr {5.5 + [track_y $::upper $net]} }
set reach [dict create]
proc reach {channel net x} {
    dict lappend ::reach "$channel $net" $x
}

# drop a pin at x y to its net's track
proc to_lower {net x y} {
    via via1 metal1 metal2 $x $y
    vwire metal2 $x $y [lower_y $net]
    via via2 metal2 metal3 $x [lower_y $net]
    reach lower $net $x
}
proc to_upper {net x y} {
    via via1 metal1 metal2 $x $y
    vwire metal2 $x $y [upper_y $net]
    via via2 metal2 metal3 $x [upper_y $net]
    reach upper $net $x
}

# draw one transistor and drop its pins
# Source and drain go down to the lower channel, but those named in up go to the upper
# channel from a via on the finger's top end. side moves the gate's drop to a via beside the
# gate strip's left or right end, away from fingers that go up.
proc transistor {device name x w l nf drain gate source {up {}} {side {}}} {
    lassign [place $device $name $x 0 w $w l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1 \
                 viagate 0 viasrc 0 viadrn 0] own found
    set first [expr {$nf == 1 ? "D" : "D0"}]
    set second [expr {$nf == 1 ? "S" : "S1"}]
    lassign [dict get $found $first] x0 yd
    set step [expr {[lindex [dict get $found $second] 0] - $x0}]
    # the vias of two nets that both go down are staggered
    set stagger [expr {$drain ni $up && $source ni $up ? 0.45 : 0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x + $x0 + $k * $step}]
        set net [expr {$k % 2 ? $source : $drain}]
        if {$net in $up} {
            # the finger's metal1 ends 0.07 um inside the diffusion
            to_upper $net $xc [expr {$yd + $w / 2.0 - 0.22}]
            continue
        }
        set yp [expr {$yd - $w / 2.0 - 0.3 - ($k % 2) * $stagger}]
        vwire metal1 $xc [expr {$yd - $w / 2.0 + 0.1}] $yp 0.16
        to_lower $net $xc $yp
    }
    lassign [dict get $found G] xg yg
    set xg [expr {$x + $xg}]
    if {$side ne ""} {
        # the strip runs from the first finger to the last; leave it on metal1 0.5 um out
        set end [expr {$x + $x0 + ($side eq "left" ? 0 : $nf * $step)}]
        set xg [expr {$end + ($side eq "left" ? -0.5 : 0.5)}]
        hwire metal1 $yg $end $xg 0.16
    }
    vwire metal1 $xg $yg [expr {$yg + 0.3}] 0.3
    to_upper $gate $xg [expr {$yg + 0.3}]
    if {[string match *nmos $device]} {
        lappend ::ntype [list [expr {$x + [lindex $own 0]}] [expr {$yd - $w / 2.0}] \
                             [expr {$x + [lindex $own 2]}] [expr {$yd + $w / 2.0}]]
    }
    return [expr {$x + [lindex $own 2]}]
}

# draw a row of transistors from x; return the row's right end
proc row {x devices} {
    set right $x
    foreach device $devices {
        lassign $device kind name w l nf drain gate source up side
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.5}]
        set right [transistor $kind $name [expr {$right + 1.2 + $half}] $w $l $nf $drain $gate $source \
                       $up $side]
    }
    return $right
}

# tie a ring at x on its bottom side to a net's lower track
proc ring_tap {net x y} {
    via via1 metal1 metal2 $x $y
    vwire metal2 $x $y [lower_y $net]
    via via2 metal2 metal3 $x [lower_y $net]
    reach lower $net $x
}

# set the rings' heights
set ring_bottom -2.7
set ring_top 2.5

# join a net's two tracks at x
proc link {net x} {
    via via2 metal2 metal3 $x [lower_y $net]
    vwire metal2 $x [lower_y $net] [upper_y $net]
    via via2 metal2 metal3 $x [upper_y $net]
    reach lower $net $x
    reach upper $net $x
}

# The island latch (Mnz, Mnzb, Mpz, Mpzb) sits in the middle of the island, under Cz and Czb,
# so that z and zb stay short: their wiring loads the kicks that flip the latch.

# draw the island NMOS in the isolated p-well
# p-well on cn over deep n-well on cp; M11 1u, Mgc 4u in 2, Mnz and Mnzb 0.3u
set x0 0
set x3 [expr {$x0 + 1.5}]
set right [row $x3 {
    {sg13_lv_nmos m11 1 0.13 1 vin gate cn}
    {sg13_lv_nmos mgc 2 0.13 2 gate z cn}
    {sg13_lv_nmos mnz 0.3 0.13 1 z zb cn}
    {sg13_lv_nmos mnzb 0.3 0.13 1 zb z cn}
}]
box $x3 $ring_bottom [expr {$right + 1.2}] $ring_top
sg13g2::subconn_guard_draw
ring_tap cn [expr {$x3 + 0.6}] $ring_bottom
set d1 $x0
set d2 [expr {$right + 2.7}]
set e1 [expr {$ring_bottom - 1.5}]
set e2 [expr {$ring_top + 1.5}]
box $d1 $e1 $d2 $e2
sg13g2::deep_nwell_draw
puts [format "isolated well: deep n-well %.2f x %.2f um, the size a bench gives the kit's isolbox" \
    [expr {$d2 - $d1}] [expr {$e2 - $e1}]]
# widen the ring's overlap of the deep n-well
# The kit's generator leaves 0.365 um; nmosi.d asks 0.62 um.
foreach edge [list [list $d1 $e1 [expr {$d1 + 0.7}] $e2] [list [expr {$d2 - 0.7}] $e1 $d2 $e2] \
                  [list $d1 $e1 $d2 [expr {$e1 + 0.7}]] [list $d1 [expr {$e2 - 0.7}] $d2 $e2]] {
    box {*}$edge
    paint nwell
}
box [expr {$d1 + 0.7}] [expr {$e1 + 0.7}] [expr {$d2 - 0.7}] [expr {$e2 - 0.7}]
paint pwell
ring_tap cp [expr {$d1 - 0.03 + 0.6}] [expr {$e1 - 0.03}]

# link z and zb between the wells
link z [expr {$d2 + 1.0}]
link zb [expr {$d2 + 1.9}]

# draw the island PMOS in an n-well on cp
# Mpz and Mpzb 0.3u, Mb3 1u, Mb1 2u
set x2 [expr {$d2 + 3.3}]
set right [row $x2 {
    {sg13_lv_pmos mpzb 0.3 0.13 1 zb z cp}
    {sg13_lv_pmos mpz 0.3 0.13 1 z zb cp}
    {sg13_lv_pmos mb3 1 0.13 1 gate z cp}
    {sg13_lv_pmos mb1 2 0.13 1 vdd gate cp}
}]
box $x2 $ring_bottom [expr {$right + 1.2}] $ring_top
sg13g2::nwell_draw
ring_tap cp [expr {$x2 + 0.6}] $ring_bottom

# link the gate beside the switch
link gate [expr {$right + 2.4}]

# draw the NMOS on the substrate (vss)
# M0, Mdum: 14u/0.13u in 7 fingers, as in the schematic; Mb2 0.5u; Mi1n 1u
# vout goes up and vin, vinx down. The gates drop beside the ends that face each other, next to
# vin and vinx fingers rather than vout ones, mirrored so that vin-vout and vinx-vout stay alike
# (Mdum cancels M0's feedthrough in hold).
set x1 [expr {$right + 4.2}]
set right [row $x1 {
    {sg13_lv_nmos m0 2 0.13 7 vout gate vin vout right}
    {sg13_lv_nmos mdum 2 0.13 7 vinx vss vout vout left}
    {sg13_lv_nmos mb2 0.5 0.13 1 cn smpb vss}
    {sg13_lv_nmos mi1n 1 0.13 1 smpb smp vss}
}]
box $x1 $ring_bottom [expr {$right + 1.2}] $ring_top
sg13g2::subconn_guard_draw
foreach side [list [list $x1 $ring_bottom $x1 $ring_top] [list [expr {$right + 1.2}] $ring_bottom [expr {$right + 1.2}] $ring_top] \
                  [list $x1 $ring_bottom [expr {$right + 1.2}] $ring_bottom] [list $x1 $ring_top [expr {$right + 1.2}] $ring_top]] {
    lappend ties $side
}
ring_tap vss [expr {$x1 + 0.6}] $ring_bottom

# draw the inverter PMOS in an n-well on vdd
# Mi1p 2u
set x4 [expr {$right + 4.2}]
set right [row $x4 {{sg13_lv_pmos mi1p 2 0.13 1 smpb smp vdd}}]
box $x4 $ring_bottom [expr {$right + 1.2}] $ring_top
sg13g2::nwell_draw
ring_tap vdd [expr {$x4 + 0.6}] $ring_bottom
set row_right [expr {$right + 2.2}]

# draw the MIM capacitors above the upper channel
# name, side, top plate net, bottom plate net
# Cs 4.5u, then Cz and Czb 6u over the island's wells, then Cb 30u (1.35 pF boot) and Cn 16u,
# as in the schematic
set cap_bottom [expr {[upper_y [lindex $upper end]] + 4.0}]
set cx [expr {($d2 + $x2) / 2.0 - 14.4}]
set first_cap [expr {$cx + 2.0}]
set caps_top $cap_bottom
foreach cap {{cs 4.5 smpb vss} {cz 6 smpb z} {czb 6 smp zb} {cb 30 cp cn} {cn 16 cn vss}} {
    lassign $cap name side top bottom
    set h [expr {$side / 2.0}]
    set cx [expr {$cx + $h + 0.6 + 2.0}]
    set cy [expr {$cap_bottom + $h + 0.6}]
    place cap_cmim $name $cx $cy w $side l $side
    lappend metals [list metal5 [expr {$cx - $h - 0.6}] [expr {$cy - $h - 0.6}] [expr {$cx + $h + 0.6}] [expr {$cy + $h + 0.6}]]
    # drop the bottom plate on metal5, then metal4
    set xb [expr {$cx - $h + 0.3}]
    set yb [expr {$cap_bottom - 0.9}]
    vwire metal5 $xb $cap_bottom $yb 0.6
    via via4 metal4 metal5 $xb $yb 0.26 0.5
    vwire metal4 $xb $yb [upper_y $bottom]
    via via3 metal3 metal4 $xb [upper_y $bottom]
    reach upper $bottom $xb
    # drop the top plate on TopMetal1, then TopVia1 and metal4
    set xt [expr {$cx + $h - 1.2}]
    set yt [expr {$cap_bottom - 1.5}]
    rect metal6 [expr {$cx - $h + 0.2}] [expr {$cy - $h + 0.2}] [expr {$cx + $h - 0.2}] [expr {$cy + $h - 0.2}]
    rect metal6 [expr {$xt - 1.0}] [expr {$yt - 0.8}] [expr {$xt + 1.0}] [expr {$cy - $h + 0.2}]
    via via5 metal5 metal6 $xt $yt 0.9 1.1
    via via4 metal4 metal5 $xt $yt 0.26 0.5
    vwire metal4 $xt $yt [upper_y $top]
    via via3 metal3 metal4 $xt [upper_y $top]
    reach upper $top $xt
    set cx [expr {$cx + $h + 0.6}]
    set caps_top [expr {max($caps_top, $cy + $h + 0.6)}]
}

# link the other nets left of the row
set xl [expr {$x0 - 1.0}]
foreach net {smpb vss cn cp} {
    link $net $xl
    set xl [expr {$xl - 0.9}]
}

# draw the substrate ring around the cell
set o1 [expr {min($xl, $first_cap) - 1.5}]
set o2 [expr {max($row_right, $cx) + 1.5}]
set q1 [expr {[lower_y vss] - 1.5}]
set q2 [expr {$caps_top + 1.5}]
box $o1 $q1 $o2 $q2
sg13g2::subconn_guard_draw
foreach side [list [list $o1 $q1 $o1 $q2] [list $o2 $q1 $o2 $q2] [list $o1 $q1 $o2 $q1] [list $o1 $q2 $o2 $q2]] {
    lappend ties $side
}
set xo [expr {$xl + 0.3}]
via via1 metal1 metal2 $xo $q1
vwire metal2 $xo $q1 [lower_y vss]
via via2 metal2 metal3 $xo [lower_y vss]
reach lower vss $xo

# draw the tracks, each from its leftmost to its rightmost reach
dict for {key xs} $reach {
    lassign $key channel net
    set y [${channel}_y $net]
    set width [expr {$net in {z zb} ? 0.2 : 0.3}]
    hwire metal3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $width
}

# label the ports on their tracks, at the left ends
foreach {net channel} {vin lower vout upper vinx lower vdd lower vss lower smp upper} {
    set y [${channel}_y $net]
    set x [expr {[tcl::mathfunc::min {*}[dict get $reach "$channel $net"]]}]
    box $x $y $x $y
    label $net c metal3
}

# report N+ to substrate tie (LU.b)
# Every NMOS diffusion counts, the isolated p-well's too, measured from its corners.
proc distance {x y r} {
    lassign $r x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0, $y - $y2)}]
    expr {hypot($dx, $dy)}
}
set worst 0
foreach r $ntype {
    lassign $r x1 y1 x2 y2
    foreach point [list [list $x1 $y1] [list $x1 $y2] [list $x2 $y1] [list $x2 $y2]] {
        set near 1e9
        foreach tie $ties {
            set near [expr {min($near, [distance {*}$point $tie])}]
        }
        set worst [expr {max($worst, $near)}]
    }
}
puts [format "margin: N+ to substrate tie, largest %.2f um (LU.b: at most 20 um)" $worst]

# report space beside wide lines
# Over the lines this script draws and the capacitor plates, at any run length.
proc gap {a b} {
    lassign $a l1 ax1 ay1 ax2 ay2
    lassign $b l2 bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
    if {hypot($dx, $dy) < 0.001} { return 1e9 }
    expr {hypot($dx, $dy)}
}
foreach {layer wide rule} {metal1 0.3 0.22 metal2 0.39 0.24 metal3 0.39 0.24 metal4 0.39 0.24 metal5 0.39 0.24} {
    set least 1e9
    foreach a $metals {
        if {[lindex $a 0] ne $layer} continue
        lassign $a - x1 y1 x2 y2
        if {min($x2 - $x1, $y2 - $y1) <= $wide + 0.001} continue
        foreach b $metals {
            if {[lindex $b 0] eq $layer} { set least [expr {min($least, [gap $a $b])}] }
        }
    }
    if {$least < 1e9} {
        puts [format "margin: space beside %s wider than %g um, least %.2f um (rule %g um)" $layer $wide $least $rule]
    } else {
        puts [format "margin: no %s line wider than %g um" $layer $wide]
    }
}

select top cell
puts "bootstrap: [box values]"
gds write build/layout/bootstrap.gds
quit -noprompt
