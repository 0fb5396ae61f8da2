# Comparator layout

# Three rows of kit transistors, gates vertical, each finger 1 um wide. Every source or
# drain contact runs on a Metal1 stripe to a horizontal Metal2 track of its net; the
# gates of a device join on a poly bar and run the other way on one Metal1 stub. Metal3
# verticals join the tracks of one net. Row 1 is the input array with the neutralization
# dummies, row 2 the latch's NMOS, row 3 its PMOS in an n-well. Mirrored about x = 0 with
# the sides swapped (inp-inn, dip-din, outp-outn), the drawing is the same but for M11 at
# the east end and where the input tracks cross at the centre, so each net sees its
# partner's wiring. The inputs are the CDAC top plates, so their wiring is kept small:
# each input gate is one contact under a small Metal1 pad, and runs on Metal2 to tracks on
# Metal3, which has the least capacitance per um of the low metals (Magic's extraction of a
# 0.2 um line beside another 1.2 um away: 67 aF/um in all, 81 on Metal2, 90 on Metal1).
# Magic finds one source/drain terminal on a device whose source and drain are one net
# (MN1, MN2, the end dummies): it reports that side's junction, and ext2spice gives the
# missing side of one finger the area and perimeter of the net's Metal1 (21.1 um2 and
# 179 um on dip and on din), and 0 on the others. dip and din must carry the same Metal1,
# or the comparator gains an offset (8 mV seen); the drawn junctions are simulated outside
# the sign-off.

set root [file normalize [file join [file dirname [info script]] ..]]

# dimensions (um)
set stripe 0.26   ;# Metal1 over a contact column
set track 0.30    ;# signal track on Metal2, vertical on Metal3
set rail 0.50     ;# vdd and vss tracks: wide Metal2
set space 0.30    ;# between tracks: above the 0.24 of a wide line
set gap 0.50      ;# between devices of a row: room for a gate stub
set unit_gap 0.34 ;# between units of the input array
set input_l 0.40  ;# gate length of the input array (M1, M2, MN1, MN2, end dummies), as drawn in the schematics
set dummy_w 0.75  ;# finger width of MN1 and MN2: the schematic's w over ng
set gate_track 0.20 ;# input gate track on Metal3: the narrowest
set gate_split 2.80 ;# between the near and the far input gate level, centre to centre
set cut 0.20      ;# via as Magic draws it (0.19 cut)
set ring 0.30     ;# tie ring: diffusion width
set overhang 0.12 ;# Metal2 beyond the last via of a track

proc snap {v} {return [expr {round($v / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {layer x y} {
    set h [expr {$::cut / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# --- devices ------------------------------------------------------------------------------

# one generated cell per kind and size: no gate contacts and no vias, those are drawn here
set made [dict create]
proc device_cell {kind nf l {w 1.0}} {
    if {![dict exists $::made $kind,$nf,$l,$w]} {
        set p [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
            [list w $w l $l nf $nf m 1 guard 0 topc 0 botc 0 doports 0 \
                 viasrc 0 viadrn 0 viagate 0]]
        dict set ::made $kind,$nf,$l,$w [magic::gencell_makecell sg13g2::sg13_lv_$kind {*}$p]
        load draft
    }
    return [dict get $::made $kind,$nf,$l,$w]
}

# width of nf fingers of length l: contact pitch l + 0.38, 0.15 beyond the end contacts
proc device_width {nf l} {return [expr {$nf * ($l + 0.38) + 0.30}]}

# A device centred at (x, y). nets: the net of each contact column, west to east; gate:
# the gate net; side: +1 for the gates to the north, -1 south. Records each contact in
# ::stripes and the gate stub in ::stubs as {x y net}. w: finger width, at most 1 um; a
# narrower device's fingers reach the bar of a 1 um one.
proc device {name kind nf l nets gate x y side {pad 0} {w 1.0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell [device_cell $kind $nf $l $w] child 0 0 parent [snap $x]um [snap $y]um
    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend ::stripes [list [expr {$x + ($k - $nf / 2.0) * $pitch}] $y [lindex $nets $k]]
    }
    # join the gates on a poly bar 0.18 beyond the diffusion, contacted along its length
    set first [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
    set last [expr {$x + ($nf - 0.5 - $nf / 2.0) * $pitch}]
    set half [expr {max($l / 2.0, 0.15)}]
    if {$w < 1.0} {
        for {set k 0} {$k < $nf} {incr k} {
            set xg [expr {$first + $k * $pitch}]
            set ya [expr {$y + $side * ($w / 2.0 + 0.05)}]
            set yb [expr {$y + $side * 0.70}]
            rect poly [expr {$xg - $l / 2.0}] [expr {min($ya, $yb)}] [expr {$xg + $l / 2.0}] [expr {max($ya, $yb)}]
        }
    }
    set y0 [expr {$y + $side * 0.68}]
    set y1 [expr {$y + $side * 0.98}]
    set yc [expr {($y0 + $y1) / 2.0}]
    rect poly [expr {$first - $half}] [expr {min($y0, $y1)}] [expr {$last + $half}] [expr {max($y0, $y1)}]
    if {$pad} {
        # one contact at the centre, under a Metal1 pad that holds a via1 above it:
        # 0.26 x 0.36 um, Metal1 area 0.09 um2 (M1.d)
        rect pc [expr {$x - 0.08}] [expr {$yc - 0.08}] [expr {$x + 0.08}] [expr {$yc + 0.08}]
        rect m1 [expr {$x - 0.13}] [expr {$yc - 0.18}] [expr {$x + 0.13}] [expr {$yc + 0.18}]
    } else {
        rect pc [expr {$first - $half + 0.07}] [expr {$yc - 0.08}] [expr {$last + $half - 0.07}] [expr {$yc + 0.08}]
        rect m1 [expr {$first - $half + 0.02}] [expr {$yc - 0.13}] [expr {$last + $half - 0.02}] [expr {$yc + 0.13}]
    }
    lappend ::stubs [list $x $yc $gate]
    lappend ::devices [list $name $kind $nf $l $x $y]
}

# Place a row of devices west to east, centred on x = 0, with gaps between them; returns
# the half width. Each entry: name kind nf l nets gate, and the finger width if not 1 um
proc row {entries y side spacing {pad 0}} {
    set total [expr {-$spacing}]
    foreach e $entries {
        set total [expr {$total + [device_width [lindex $e 2] [lindex $e 3]] + $spacing}]
    }
    set x [expr {-$total / 2.0}]
    foreach e $entries {
        lassign $e name kind nf l nets gate fw
        if {$fw eq ""} {set fw 1.0}
        set w [device_width $nf $l]
        device $name $kind $nf $l $nets $gate [expr {$x + $w / 2.0}] $y $side $pad $fw
        set x [expr {$x + $w + $spacing}]
    }
    return [expr {$total / 2.0}]
}

# --- tracks -------------------------------------------------------------------------------

# Stack tracks away from a row, from edge y in direction dir. A level is one net across
# the cell, or a pair {west east} split at x = 0. vss and vdd are rails. Records
# {net y width group side} in ::tracks and returns the far edge. gap: between tracks;
# width: of a signal track.
proc tracks {group levels y dir {gap 0.30} {width 0.30}} {
    set y [expr {$y + $dir * $::space}]
    foreach level $levels {
        set w [expr {[lindex $level 0] in {vss vdd} ? $::rail : $width}]
        set yc [expr {$y + $dir * $w / 2.0}]
        if {[llength $level] == 1} {
            lappend ::tracks [list $level $yc $w $group all]
        } else {
            lappend ::tracks [list [lindex $level 0] $yc $w $group W]
            lappend ::tracks [list [lindex $level 1] $yc $w $group E]
        }
        set y [expr {$y + $dir * ($w + $gap)}]
    }
    return [expr {$y - $dir * $gap}]
}

proc side_of {x} {return [expr {$x < 0 ? "W" : "E"}]}

# the track of net at x nearest to y among groups: {y group side}
proc track_at {net x y groups} {
    set best {}
    foreach t $::tracks {
        lassign $t n yt w g side
        if {$n eq $net && $g in $groups && $side in [list all [side_of $x]]} {
            if {$best eq {} || abs($yt - $y) < abs([lindex $best 0] - $y)} {set best [list $yt $g $side]}
        }
    }
    if {$best eq {}} {error "no track $net at $x in $groups"}
    return $best
}

# Run each stripe or stub from its device to its net's track, with a via onto it. The
# stripes of the nets in equal all run as far as the farthest of them, so that a pair
# carries the same Metal1 and crosses the same tracks.
proc connect {items groups {equal {}}} {
    set h [expr {$::stripe / 2.0}]
    set end [expr {$::track / 2.0}]
    set reach 0.0
    foreach s $items {
        lassign $s x y net
        if {$net in $equal} {
            set reach [expr {max($reach, abs([lindex [track_at $net $x $y $groups] 0] - $y))}]
        }
    }
    foreach s $items {
        lassign $s x y net
        lassign [track_at $net $x $y $groups] yt g side
        via via1 $x $yt
        set far $yt
        if {$net in $equal} {set far [expr {$y + ($yt > $y ? $reach : -$reach)}]}
        if {$yt > $y} {
            rect m1 [expr {$x - $h}] $y [expr {$x + $h}] [expr {$far + $end}]
        } else {
            rect m1 [expr {$x - $h}] [expr {$far - $end}] [expr {$x + $h}] $y
        }
        lappend ::ends [list $x $yt $g]
    }
}

# Tie ring of diffusion diff with a contact strip cont and Metal1 along each side
proc ring {x1 y1 x2 y2 diff cont} {
    set w $::ring
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect m1 [expr {$a + 0.02}] [expr {$b + 0.02}] [expr {$c - 0.02}] [expr {$d - 0.02}]
    }
    set h [expr {$w / 2.0}]
    rect $cont [expr {$x1 + $w + 0.1}] [expr {$y1 + $h - 0.08}] [expr {$x2 - $w - 0.1}] [expr {$y1 + $h + 0.08}]
    rect $cont [expr {$x1 + $w + 0.1}] [expr {$y2 - $h - 0.08}] [expr {$x2 - $w - 0.1}] [expr {$y2 - $h + 0.08}]
    rect $cont [expr {$x1 + $h - 0.08}] [expr {$y1 + $w + 0.1}] [expr {$x1 + $h + 0.08}] [expr {$y2 - $w - 0.1}]
    rect $cont [expr {$x2 - $h - 0.08}] [expr {$y1 + $w + 0.1}] [expr {$x2 - $h + 0.08}] [expr {$y2 - $w - 0.1}]
}

# --- draw ---------------------------------------------------------------------------------

load draft
set stripes {}
set stubs {}
set devices {}
set tracks {}
set ends {}
set gspans {}

# Row 1: input pair M1 (A) and M2 (B), 8 units of 2 fingers each, and the dummies MN1 (C,
# gate inp on din) and MN2 (D, gate inn on dip), 4 units each of fingers dummy_w wide. The west half is
# A B B A C D D C A B B A, in which A and B, and C and D, share one centroid; the east
# half is the west mirrored with the sides swapped. So every device's centroid is at the
# centre, and mirroring the row while swapping the sides leaves it as it is: MN1 sits
# among its neighbours as MN2 does, M1 as M2. End dummies (E) tied to the ring.
set unit {
    A {M1  {dip cs dip} inp}
    B {M2  {din cs din} inn}
    C {MN1 {din din din} inp}
    D {MN2 {dip dip dip} inn}
    E {ME  {vss vss vss} vss}
}
set west {A B B A C D D C A B B A}
set east [string map {A B B A C D D C} [lreverse $west]]
set pattern [concat E $west $east E]
set entries {}
foreach u $pattern {
    lassign [dict get $unit $u] name nets gate
    set fw [expr {$name in {MN1 MN2} ? $dummy_w : 1.0}]
    lappend entries [list $name nmos 2 $input_l $nets $gate $fw]
}
set y1 0.0
set half1 [row $entries $y1 -1 $unit_gap 1]
set row1 {}
set ties {}
foreach s $stripes {
    if {[lindex $s 2] eq "vss"} {lappend ties $s} else {lappend row1 $s}
}
set gate1 {}
set tie_gates {}
foreach s $stubs {
    if {[lindex $s 2] eq "vss"} {lappend tie_gates $s} else {lappend gate1 $s}
}

# input gate levels south of row 1, drawn by gate_tracks below: the near one under the
# poly bars, the far one gate_split below it, the two join tracks between them. The
# split is a balance measured with Magic's extraction: a wider one couples inp and inn
# less (counted twice in the plates' parasitic) but lengthens the far gate stubs.
set yL1 [expr {$y1 - 0.98 - $gate_track / 2.0}]
set yL2 [expr {$yL1 - $gate_split}]
set yJn [expr {$yL1 - $gate_split / 3.0}]
set yJp [expr {$yL1 - 2.0 * $gate_split / 3.0}]
set bottom1 [expr {$yL2 - $gate_track / 2.0}]
# source and drain tracks north of row 1; the last cs is shared with row 2
set top1 [tracks s1 {cs dip din cs} [expr {$y1 + 0.5}] 1]

# Row 2: latch NMOS, M3 on the outn side (west), M4 mirrored east, the tail between
set top2 [tracks s2 {vss {dip din} {outn outp}} $top1 1]
set y2 [expr {$top2 + $space + 0.5}]
set stripes {}
set stubs {}
set half2 [row {
    {M3    nmos 4 0.2  {outn dip outn dip outn} outp}
    {Mtail nmos 4 0.13 {cs vss cs vss cs} clk}
    {M4    nmos 4 0.2  {outp din outp din outp} outn}
} $y2 1 $gap]
set row2 $stripes
set gate2 $stubs
set top2g [tracks g2 {clk outp outn clk} [expr {$y2 + 0.98}] 1]

# p+ ring about rows 1 and 2, tied to vss
set px [expr {$half1 + 1.2}]
set pb [expr {$bottom1 - 0.6}]
set pt [expr {$top2g + 0.6}]
ring [expr {-$px}] [expr {$pb - $ring}] $px [expr {$pt + $ring}] psd psc

# Row 3: latch PMOS in an n-well, mirrored about x = 0: M9 M8 M5 on the outn side, the
# equalizer on the centre line, M6 M7 M10 east, the common-source precharge M11 at the
# east end, clear of the split tracks
set ny0 [expr {$pt + $ring + 1.5}]
set top3g [tracks g3 {clk outn outp clk} [expr {$ny0 + $ring + 0.6 - $space}] 1]
set y3 [expr {$top3g + 0.98}]
set stripes {}
set stubs {}
set half3 [row {
    {M9  pmos 1 0.13 {dip vdd} clk}
    {M8  pmos 1 0.13 {outn vdd} clk}
    {M5  pmos 4 0.15 {outn vdd outn vdd outn} outp}
    {Meq pmos 1 0.13 {outn outp} clk}
    {M6  pmos 4 0.15 {outp vdd outp vdd outp} outn}
    {M7  pmos 1 0.13 {vdd outp} clk}
    {M10 pmos 1 0.13 {vdd din} clk}
} $y3 -1 $gap]
set x11 [expr {$half3 + $gap + [device_width 1 0.13] / 2.0}]
device M11 pmos 1 0.13 {cs vdd} clk $x11 $y3 -1
set half3 [expr {$x11 + [device_width 1 0.13] / 2.0}]
set row3 $stripes
set gate3 $stubs
set top3 [tracks s3 {{outn outp} {dip din} cs vdd} [expr {$y3 + 0.5}] 1]

# n+ ring about row 3, tied to vdd, in an n-well
set nx [expr {$half3 + 1.2}]
set nt [expr {$top3 + 0.6}]
ring [expr {-$nx}] $ny0 $nx [expr {$nt + $ring}] nsd nsc
rect nwell [expr {-$nx - 0.4}] [expr {$ny0 - 0.4}] [expr {$nx + 0.4}] [expr {$nt + $ring + 0.4}]

# stripes and stubs to their tracks, pairs alike
connect $row1 s1 {dip din}
connect $row2 {s2 s1}
connect $gate2 g2 {outp outn}
connect $row3 s3
connect $gate3 g3 {outp outn}

# end dummies: gates down to the ring, sources and drains on a bar out to its side
foreach s $tie_gates {
    lassign $s x y
    rect m1 [expr {$x - $stripe / 2.0}] [expr {$pb - $ring / 2.0}] [expr {$x + $stripe / 2.0}] $y
}
foreach s $ties {
    lassign $s x y
    set bar [expr {$y + 0.85}]
    rect m1 [expr {$x - $stripe / 2.0}] $y [expr {$x + $stripe / 2.0}] [expr {$bar + 0.13}]
    if {$x < 0} {
        rect m1 [expr {-$px + 0.02}] [expr {$bar - 0.13}] [expr {$x + $stripe / 2.0}] [expr {$bar + 0.13}]
    } else {
        rect m1 [expr {$x - $stripe / 2.0}] [expr {$bar - 0.13}] [expr {$px - 0.02}] [expr {$bar + 0.13}]
    }
}

# Gate tracks of row 1, on Metal3. Two levels split at x = 0: the near one holds inp west
# and inn east, the far one inn west and inp east, so that each net lands half its gates on
# each. A gate runs from its pad on a Metal2 stub to its level. A net's two halves join on
# a short track of its own (inn at yJn, inp at yJp) between its innermost near and far
# gates; the stubs of those four gates all reach the lower join level, so that each net's
# stub crosses the partner's join once and both nets carry the same Metal2. The two join
# tracks at different heights are the one place where the drawing is not mirrored.
proc innermost {xs} {
    set best [lindex $xs 0]
    foreach x $xs {if {abs($x) < abs($best)} {set best $x}}
    return $best
}
proc gate_tracks {gates} {
    global yL1 yL2 yJp yJn gate_track
    set e [expr {$gate_track / 2.0}]
    # Metal2 and Metal3 beyond a via's centre: 0.05 um beyond the cut at the ends (V2.c1)
    set ov 0.16
    foreach net {inp inn} {
        set nearx($net) {}
        set farx($net) {}
    }
    foreach g $gates {
        lassign $g x y net
        if {($net eq "inp") == ($x < 0)} {lappend nearx($net) $x} else {lappend farx($net) $x}
    }
    set low [expr {min($yJp, $yJn)}]
    foreach net {inp inn} {
        set jy [expr {$net eq "inp" ? $yJp : $yJn}]
        set ni [innermost $nearx($net)]
        set fi [innermost $farx($net)]
        set join($net) [list $ni $fi]
        rect m3 [expr {min($ni, $fi) - $ov}] [expr {$jy - $e}] [expr {max($ni, $fi) + $ov}] [expr {$jy + $e}]
        via via2 $ni $jy
        via via2 $fi $jy
        set nx [lsort -real $nearx($net)]
        set fx [lsort -real $farx($net)]
        lappend ::gspans [list $net $yL1 $gate_track [expr {[lindex $nx 0] - $ov}] [expr {[lindex $nx end] + $ov}]]
        lappend ::gspans [list $net $yL2 $gate_track [expr {[lindex $fx 0] - $ov}] [expr {[lindex $fx end] + $ov}]]
    }
    foreach s $::gspans {
        lassign $s net y w a b
        rect m3 $a [expr {$y - $w / 2.0}] $b [expr {$y + $w / 2.0}]
    }
    foreach g $gates {
        lassign $g x y net
        set yt [expr {($net eq "inp") == ($x < 0) ? $yL1 : $yL2}]
        via via1 $x $y
        via via2 $x $yt
        set bot $yt
        if {$x in $join($net)} {set bot [expr {min($yt, $low)}]}
        # a stub at least 0.72 um long: Metal2 area 0.144 um2 (M2.d)
        set hi [expr {$y + $ov}]
        set lo [expr {min($bot - $ov, $hi - 0.72)}]
        rect m2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
    }
}

gate_tracks $gate1

# Metal3 verticals join the tracks of one net: mirrored pairs, and cs on the centre line.
# A vertical lands on the tracks of its net on its own side and on the full ones.
set verticals {
    cs 0.0  clk -2.0  clk 2.0  outn -4.0  outp 4.0  dip -6.0  din 6.0
}
foreach {net x} $verticals {
    set ys {}
    foreach t $tracks {
        lassign $t n y w g side
        if {$n eq $net && $side in [list all [side_of $x]]} {
            lappend ys $y
            via via2 $x $y
            lappend ends [list $x $y $g]
        }
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - $track / 2.0}] [expr {[lindex $ys 0] - 0.15}] \
        [expr {$x + $track / 2.0}] [expr {[lindex $ys end] + 0.15}]
}

# Metal2 tracks, mirrored: a split level spans the landings on it either side, stopping
# short of the centre; the rails reach across the ring with a via on each side
set reach [dict create]
foreach e $ends {
    lassign $e x ey eg
    if {![dict exists $reach $eg] || abs($x) > [dict get $reach $eg]} {dict set reach $eg [expr {abs($x)}]}
}
set spans {}
foreach t $tracks {
    lassign $t net y w g side
    set far 0.0
    set near 1e9
    foreach e $ends {
        lassign $e x ey eg
        if {$eg eq $g && $ey == $y} {
            set far [expr {max($far, abs($x))}]
            set near [expr {min($near, abs($x))}]
        }
    }
    # a full track runs its group's width, so that partners see alike; the outputs stay
    # short
    if {$side eq "all" && $net ni {outp outn}} {set far [dict get $reach $g]}
    if {$net eq "vss"} {set far $px}
    if {$net eq "vdd"} {set far $nx}
    # a narrow track holds its vias by the ends: 0.05 um there (V1.c1)
    set far [expr {$far + ($w < $track ? 0.16 : $overhang)}]
    # at least 0.5 um long: Metal2 area 0.144 um2 (M2.d)
    set near [expr {min($near - ($w < $track ? 0.16 : $overhang), $far - 0.5)}]
    switch $side {
        all {lappend spans [list $net $y $w [expr {-$far}] $far]}
        W   {lappend spans [list $net $y $w [expr {-$far}] [expr {-$near}]]}
        E   {lappend spans [list $net $y $w $near $far]}
    }
}
foreach s $spans {
    lassign $s net y w a b
    rect m2 $a [expr {$y - $w / 2.0}] $b [expr {$y + $w / 2.0}]
}
foreach t $tracks {
    lassign $t net y
    if {$net eq "vss"} {set x [expr {$px - $ring / 2.0}]} elseif {$net eq "vdd"} {set x [expr {$nx - $ring / 2.0}]} else continue
    via via1 [expr {-$x}] $y
    via via1 $x $y
}

# --- one flat cell with its ports ---------------------------------------------------------

flatten comparator
load comparator
set i 0
foreach net {inp inn clk outp outn vdd vss} {
    incr i
    set layer m2
    set found $spans
    if {$net in {inp inn}} {
        set layer m3
        set found $gspans
    }
    foreach s $found {
        lassign $s n y w a b
        if {$n eq $net && $b - $a > 2.0} {
            box [snap $a]um [snap [expr {$y - 0.1}]]um [snap [expr {$a + 0.4}]]um [snap [expr {$y + 0.1}]]um
            label $net c $layer
            port make $i
            break
        }
    }
}

# --- margins from the drawn coordinates ---------------------------------------------------

# LU.b: the farthest point of any NMOS diffusion (outside the n-well) from the p+ ring,
# whose inner edges bound rows 1 and 2
set inner [expr {$px - $ring}]
set far 0.0
foreach d $devices {
    lassign $d name kind nf l x y
    if {$kind ne "nmos"} continue
    set hw [expr {[device_width $nf $l] / 2.0}]
    foreach dx [list [expr {-$hw}] 0 $hw] {
        foreach dy {-0.5 0.5} {
            set u [expr {$x + $dx}]
            set v [expr {$y + $dy}]
            set far [expr {max($far, min($u + $inner, $inner - $u, $v - $pb, $pt - $v))}]
        }
    }
}
puts [format "margin LU.b: farthest N+ diffusion outside the n-well from a substrate tie %.2f um (rule: at most 20 um)" $far]

# wide lines: the Metal2 rails against every Metal2 track beside them; the widest Metal1
# is a 0.26 um stripe or ring side, so the Metal1 wide-line rule does not apply
set least 1e9
foreach s $spans {
    lassign $s net y w a b
    if {$w <= 0.39} continue
    foreach o $spans {
        lassign $o n2 y2 w2 a2 b2
        if {$o eq $s || $b2 <= $a || $a2 >= $b} continue
        set least [expr {min($least, abs($y2 - $y) - ($w + $w2) / 2.0)}]
    }
}
puts [format "margin wide line: least space beside Metal2 wider than 0.39 um %.2f um (rule: at least 0.24 um); widest Metal1 %.2f um, none wider than 0.3 um (rule there: 0.22 um)" $least $stripe]

# --- write --------------------------------------------------------------------------------

file mkdir [file join $root build layout]
gds write [file join $root build layout comparator.gds]
quit -noprompt
