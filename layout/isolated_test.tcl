# Isolated p-well test cell

# One sg13_lv_nmos in a p-well over deep n-well; ports d g s, b (the well), nw (the deep n-well), vss.
units microns
snap internal
drc off
load isolated_test -silent

# place a kit device with its origin at x y
proc place {device name x y args} {
    box $x $y $x $y
    magic::gencell sg13g2::$device $name {*}$args
    set child [instance list celldef $name]
    load $child
    select top cell
    set own [box values]
    load isolated_test
    select cell $name
    move to [expr {$x + [lindex $own 0]}] [expr {$y + [lindex $own 1]}]
    select clear
}

# label a net on metal1 at x y
proc port_label {name x y} {
    box [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    paint metal1
    label $name c metal1
}

# draw the NMOS with its p+ guard ring, which ties the isolated well
place sg13_lv_nmos mn 4 3.5 w 1 l 0.13 nf 1 guard 1 viagate 0 viasrc 0 viadrn 0

# draw the deep n-well, its n-well ring and n+ tie
box 1 0.5 7 6.5
sg13g2::deep_nwell_draw
# widen the ring's overlap of the deep n-well
# The kit's generator leaves 0.365 um; nmosi.d asks 0.62 um.
foreach edge {{1 0.5 1.7 6.5} {6.3 0.5 7 6.5} {1 0.5 7 1.2} {1 5.8 7 6.5}} {
    box {*}$edge
    paint nwell
}
box 1.7 1.2 6.3 5.8
paint pwell

# draw the substrate tie ring outside
box -1.5 -1.5 9.5 8.5
sg13g2::subconn_guard_draw

# widen both gate contacts' metal1 to its least area (M1.d)
foreach y {2.78 4.22} {
    box 3.7 [expr {$y - 0.08}] 4.3 [expr {$y + 0.08}]
    paint metal1
}

# label the ports
port_label d 3.745 3.5
port_label s 4.255 3.5
port_label g 4 4.22
port_label b 4 2.41
port_label nw 0.97 3.5
port_label vss -1.5 3.5
gds write build/layout/isolated_test.gds
quit -noprompt
