# CDAC array layout

# One side's array: 512 cap_cmim units of 1.8 x 1.8 um in 32 columns and 16 rows, and a
# ring of dummy units with both plates on vss. Which place holds which net comes from
# layout/cdac_units.tcl, written by xschem/cdac_gen.py with the schematic.
#
# Top plate: a TopMetal1 strip along each row over the units' contacts, joined by a
# TopMetal1 bar at each side. A strip lies over its own units and the empty gaps between
# columns, never over a bottom-plate line.
# Bottom plates: each unit's Metal5 plate has a tab to the north holding a via4 0.81 um
# from the capacitor (MIM.i) and a via3 under it, onto a Metal3 lane of its net; a column
# has one lane for each net in it. The lanes run south under the ring to Metal4 buses
# along the bottom edge, where the drivers will sit.
# Shield: a Metal4 sheet on vss under each column covers its lanes, with a hole about each
# via. Without it Magic's extraction coupled each lane to the strips through the gaps
# between plates, about 3 aF a strip edge, so that a net's share grew with the length of
# its lane and not with its units (bit 2 and bit 0 took 0.03 fF a unit more than bit 8).
# Sides: a 3 um vss strip of Metal5 stands 0.3 um beside each outer column, as a plate
# stands beside an inner one, and a 3.5 um vss sheet of Metal4 beyond it lies under the
# strips, so that no lane has bare TopMetal1 within Magic's 8 um side halo; the bars stand
# beyond both, 8.1 um from the outer plates. A bar 3.3 um from the outer plates gave the
# outer columns 12 aF a unit more top-plate coupling than the inner ones, and without the
# Metal4 sheet an outer column's lane took 72 aF more than an inner one's.

units microns
snap internal
drc off
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout cdac_units.tcl]
load cdac -silent

# dimensions (um)
set pitch_x 3.30  ;# unit pitch: 3.0 um plate and 0.3 um gap (M5.e: 0.24 um)
set pitch_y 3.80  ;# 3.5 um plate with its tab, and 0.3 um gap
set cap 0.90      ;# half the capacitor's side, 1.8 um as in the schematic
set cc 0.70       ;# half the top-plate contact (MIM enclosure 0.2 um)
set plate 1.50    ;# plate beyond the centre: 0.6 um about the capacitor (MIM.c)
set tab 2.00      ;# plate's north edge, holding the via4
set via_y 1.81    ;# via4 centre: its edge 0.81 um from the capacitor (MIM.i)
set strip 0.82    ;# half the TopMetal1 strip, 1.64 um (TM1.a)
set lane 0.20     ;# Metal3 lane
set lane_pitch 0.62 ;# 0.38 um of sheet over each lane and 0.24 um between (wide sheet)
set sheet 1.40    ;# half the Metal4 sheet under a column
set pad_x 0.15    ;# Metal4 pad about the via stack: 0.3 x 0.5 um (M4.d: 0.144 um2)
set pad_lo 0.35   ;# pad below the via's centre
set pad_hi 0.15   ;# pad above it: 0.05 um beyond the via (V4.c1)
set hole 0.24     ;# sheet to pad (M4.e beside a wide sheet)
set side_strip 3.0  ;# vss Metal5 beside the outer columns
set side_m4 3.50  ;# vss Metal4 beyond the side strip: covers the outer lanes' halo
set bar_gap 4.80  ;# side strip to bar: the bar 8.1 um from the outer plates, beyond the halo
set reach5 2.45   ;# ring's Metal5 beyond a dummy's centre, outward: holds its TopVia1
set reach6 2.77   ;# ring's TopMetal1 beyond it: 0.32 um about the TopVia1 (TV1.d)
set via5_at 2.135 ;# TopVia1 centre, 1.12 um from the contact (1.117 um)
set bus 0.30      ;# Metal4 bus
set bus_pitch 0.60

set metals {}

# paint a rectangle; metal with a net is kept for the margin report
proc rect {layer x1 y1 x2 y2 {net ""}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    if {$net ne ""} {lappend ::metals [list $layer $net $x1 $y1 $x2 $y2]}
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# --- grid -----------------------------------------------------------------------------------

# grid place to drawn centre; the ring's columns stand beyond the side strips and bars
set cx0 [expr {-($cols - 1) * $pitch_x / 2.0}]
set cy0 [expr {-($rows - 1) * $pitch_y / 2.0}]
set side [expr {$cx0 - $plate - 0.30}]
set bar_out [expr {$side - $side_strip - $bar_gap}]
set bar_in [expr {$bar_out - 1.64}]
set xw [expr {$bar_in - 1.66 - $strip}]
proc at_x {c} {
    if {$c < 0} {return $::xw}
    if {$c >= $::cols} {return [expr {-$::xw}]}
    return [expr {$::cx0 + $c * $::pitch_x}]
}
proc at_y {r} {return [expr {$::cy0 + $r * $::pitch_y}]}
set xe [at_x $cols]
set yb [at_y -1]
set yt [at_y $rows]

# --- the nets of each column, one lane each -------------------------------------------------

set order {bh8 bh7 bh6 bh5 bh4 bh3 bh2 bh1 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 b0}
set nets_in [dict create]
foreach u $units {
    lassign $u name c r bottom top
    if {$top ne "top" || $bottom eq "vss"} continue
    if {[lsearch $order $bottom] < 0} {error "unknown net $bottom at $c $r"}
    dict lappend nets_in $c $bottom
}
proc lane_x {c net} {
    set nets {}
    foreach n $::order {if {$n in [dict get $::nets_in $c]} {lappend nets $n}}
    set i [lsearch $nets $net]
    return [expr {[at_x $c] + ($i - ([llength $nets] - 1) / 2.0) * $::lane_pitch}]
}

# --- units ----------------------------------------------------------------------------------

# capacitors and contacts, plates, and each column's sheet
foreach u $units {
    lassign $u name c r bottom top
    set x [at_x $c]
    set y [at_y $r]
    rect mimcap [expr {$x - $cap}] [expr {$y - $cap}] [expr {$x + $cap}] [expr {$y + $cap}]
    rect mimcc [expr {$x - $cc}] [expr {$y - $cc}] [expr {$x + $cc}] [expr {$y + $cc}]
    if {$top ne "top"} continue
    rect metal5 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $plate}] [expr {$y + $tab}] $bottom
}
set sheet_lo [expr {$yb + $via_y - 0.25}]
set sheet_hi [expr {[at_y [expr {$rows - 1}]] + $pitch_y - $plate + 0.5}]
for {set c 0} {$c < $cols} {incr c} {
    set x [at_x $c]
    rect metal4 [expr {$x - $sheet}] $sheet_lo [expr {$x + $sheet}] $sheet_hi vss
    # onto the ring's Metal5, as far from its capacitor as a tab's via
    square via4 $x [expr {$yb + $via_y}] 0.20
}

# each unit's via stack through a hole in its column's sheet; a vss unit lands on the sheet
# lanes: {net x} -> northmost via
set lanes [dict create]
foreach u $units {
    lassign $u name c r bottom top
    if {$top ne "top"} continue
    set x [at_x $c]
    set y [expr {[at_y $r] + $via_y}]
    if {$bottom eq "vss"} {
        square via4 $x $y 0.20
        continue
    }
    set lx [lane_x $c $bottom]
    # a hole that would leave less than 0.2 um of sheet beside it runs out to the edge (M4.a)
    set hw [expr {$pad_x + $hole}]
    set a [expr {$lx - $hw}]
    set b [expr {$lx + $hw}]
    if {$a - ($x - $sheet) < 0.2} {set a [expr {min($a, $x - $sheet - 0.01)}]}
    if {($x + $sheet) - $b < 0.2} {set b [expr {max($b, $x + $sheet + 0.01)}]}
    box ${a}um [expr {$y - $pad_lo - $hole}]um ${b}um [expr {$y + $pad_hi + $hole}]um
    erase metal4
    rect metal4 [expr {$lx - $pad_x}] [expr {$y - $pad_lo}] [expr {$lx + $pad_x}] [expr {$y + $pad_hi}] $bottom
    square via4 $lx $y 0.20
    square via3 $lx $y 0.20
    set key [list $bottom $lx]
    if {![dict exists $lanes $key] || [dict get $lanes $key] < $y} {dict set lanes $key $y}
}

# --- the ring: Metal5 and TopMetal1 bands over the dummies, a TopVia1 outward at each -------

set w5 [expr {$xw - $reach5}]
set e5 [expr {$xe + $reach5}]
set s5 [expr {$yb - $reach5}]
set n5 [expr {$yt + $reach5}]
rect metal5 $w5 $s5 $e5 [expr {$yb + $tab}] vss
rect metal5 $w5 [expr {$yt - $plate}] $e5 $n5 vss
rect metal5 $w5 $s5 [expr {$xw + $plate}] $n5 vss
rect metal5 [expr {$xe - $plate}] $s5 $e5 $n5 vss
# the side strips beside the outer columns
rect metal5 [expr {$side - $side_strip}] $s5 $side $n5 vss
rect metal5 [expr {-$side}] $s5 [expr {-$side + $side_strip}] $n5 vss
# and the Metal4 sheets beyond them, each onto the ring's Metal5 south of the array
set m4_in [expr {$side - $side_strip}]
foreach {a b} [list [expr {$m4_in - $side_m4}] $m4_in [expr {-$m4_in}] [expr {-$m4_in + $side_m4}]] {
    rect metal4 $a $sheet_lo $b $sheet_hi vss
    square via4 [expr {($a + $b) / 2.0}] [expr {$yb + $via_y}] 0.20
}
set w6 [expr {$xw - $reach6}]
set e6 [expr {$xe + $reach6}]
set s6 [expr {$yb - $reach6}]
set n6 [expr {$yt + $reach6}]
rect metal6 $w6 $s6 $e6 [expr {$yb + $strip}]
rect metal6 $w6 [expr {$yt - $strip}] $e6 $n6
rect metal6 $w6 $s6 [expr {$xw + $strip}] $n6
rect metal6 [expr {$xe - $strip}] $s6 $e6 $n6
foreach u $units {
    lassign $u name c r bottom top
    if {$top eq "top"} continue
    set x [at_x $c]
    set y [at_y $r]
    if {$r < 0} {
        square via5 $x [expr {$y - $via5_at}] 0.62
    } elseif {$r >= $rows} {
        square via5 $x [expr {$y + $via5_at}] 0.62
    } elseif {$c < 0} {
        square via5 [expr {$x - $via5_at}] $y 0.62
    } else {
        square via5 [expr {$x + $via5_at}] $y 0.62
    }
}

# --- top plate: a strip along each row, a bar at each side ----------------------------------

for {set r 0} {$r < $rows} {incr r} {
    set y [at_y $r]
    rect metal6 $bar_in [expr {$y - $strip}] [expr {-$bar_in}] [expr {$y + $strip}]
}
set ylo [expr {[at_y 0] - $strip}]
set yhi [expr {[at_y [expr {$rows - 1}]] + $strip}]
rect metal6 $bar_in $ylo $bar_out $yhi
rect metal6 [expr {-$bar_out}] $ylo [expr {-$bar_in}] $yhi

# --- bottom-plate lanes and buses -----------------------------------------------------------

# one Metal4 bus a net along the bottom edge, in the order of the ports
set bus_top [expr {$s6 - 0.60}]
proc bus_y {net} {return [expr {$::bus_top - $::bus / 2.0 - [lsearch $::order $net] * $::bus_pitch}]}
set span [dict create]
dict for {key north} $lanes {
    lassign $key net x
    set y [bus_y $net]
    square via3 $x $y 0.20
    rect metal3 [expr {$x - $lane / 2.0}] [expr {$y - 0.15}] [expr {$x + $lane / 2.0}] [expr {$north + 0.15}]
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}
foreach net $order {
    lassign [dict get $span $net] a b
    set y [bus_y $net]
    rect metal4 [expr {$a - 0.25}] [expr {$y - $bus / 2.0}] [expr {$b + 0.25}] [expr {$y + $bus / 2.0}] $net
}

# --- ports: top on the west bar, vss on the ring, each bus at its west end ------------------

set i 0
foreach port {top bh8 bh7 bh6 bh5 bh4 bh3 bh2 bh1 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 b0 vss} {
    incr i
    if {$port eq "top"} {
        box ${bar_in}um ${ylo}um ${bar_out}um [expr {$ylo + 1.64}]um
        label top c metal6
    } elseif {$port eq "vss"} {
        box ${w5}um ${s5}um [expr {$w5 + 1.0}]um [expr {$s5 + 1.0}]um
        label vss c metal5
    } else {
        set a [lindex [dict get $span $port] 0]
        set y [bus_y $port]
        box [expr {$a - 0.25}]um [expr {$y - $bus / 2.0}]um [expr {$a + 0.25}]um [expr {$y + $bus / 2.0}]um
        label $port c metal4
    }
    port make $i
}

# --- report ---------------------------------------------------------------------------------

# unit count and centroid of each bottom-plate net inside the ring
set sums [dict create]
foreach u $units {
    lassign $u name c r bottom top
    if {$top ne "top"} continue
    if {![dict exists $sums $bottom]} {dict set sums $bottom {0 0.0 0.0}}
    lassign [dict get $sums $bottom] n sx sy
    dict set sums $bottom [list [incr n] [expr {$sx + [at_x $c]}] [expr {$sy + [at_y $r]}]]
}
foreach net [concat $order vss] {
    if {![dict exists $sums $net]} continue
    lassign [dict get $sums $net] n sx sy
    puts [format "unit %s: %d units, centroid %.3f um from the centre" $net $n [expr {hypot($sx / $n, $sy / $n)}]]
}
puts [format "ring: %d dummy units, both plates on vss" [llength [lsearch -all -index 4 $units vss]]]

puts "margin LU.b: no N+ diffusion in the array, nothing to tie (rule: at most 20 um)"
# least space between a Metal5 plate and another net's Metal5 (the sheets' holes are
# drawn 0.24 um about their pads)
set least 1e9
set plates [lsearch -all -inline -index 0 $metals metal5]
foreach a $plates {
    lassign $a - na ax1 ay1 ax2 ay2
    if {min($ax2 - $ax1, $ay2 - $ay1) <= 0.39} continue
    foreach b $plates {
        lassign $b - nb bx1 by1 bx2 by2
        if {$na eq $nb && $na eq "vss"} continue
        set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
        set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
        if {$dx > 1.0 || $dy > 1.0 || ($dx == 0 && $dy == 0)} continue
        set least [expr {min($least, hypot($dx, $dy))}]
    }
}
puts [format "margin wide line: least space beside Metal5 wider than 0.39 um %.2f um, beside the Metal4 sheets %.2f um (rule: at least 0.24 um); Metal3 lanes and Metal4 buses 0.2 and 0.3 um wide" $least $hole]

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "array: %.2f x %.2f um" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]

file mkdir [file join $root build layout]
gds write [file join $root build layout cdac.gds]
quit -noprompt
