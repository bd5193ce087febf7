# cmfb: switched-capacitor common-mode feedback

set pitch 1.6
set y_nmos 0.0
set y_pmos 3.2
set bus_y0 6.2
set bus_step 0.7
set buses {outp ra1 rb1 vcm cmc vbcm rb2 ra2 outn}
set bus_x {-18.0 29.2}
set plate_y 15.0

# Columns left to right: gate phase, left strip net, right strip net
set columns {
    2 vbcm rb1
    2 vcm ra1
    1 outp ra1
    1 cmc rb1
    1 rb2 cmc
    1 ra2 outn
    2 ra2 vcm
    2 rb2 vbcm
}

source [file join [file dirname [info script]] paint.tcl]

proc bus_of {net} {
    global buses bus_y0 bus_step
    return [expr {$bus_y0 + $bus_step * [lsearch $buses $net]}]
}

# Run a Metal3 line from y down to a net's bus
proc drop {net x y} {
    set bus [bus_of $net]
    rect m3 [expr {$x - 0.1}] [expr {min($y, $bus) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $bus) + 0.15}]
    via via3 $x $bus 0.2 0.2
}

# Make the devices
drc off
set nmos_top [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0 viagate 0]
set nmos_bottom [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 0 botc 1 viagate 0]
set pmos_top [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 l 0.13 nf 1 topc 1 botc 0 viagate 0]
set pmos_bottom [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 l 0.13 nf 1 topc 0 botc 1 viagate 0]
set sense [magic::gencell_makecell sg13g2::cap_cmim w 8.1 l 8.1]
set refresh [magic::gencell_makecell sg13g2::cap_cmim w 8.06 l 8.06]
load cmfb
box values 0 0 0 0

# Place the gates: phi1 pads on top, phi2 pads below
set c 0
foreach {phase left right} $columns {
    set x [expr {$c * $pitch}]
    foreach {y top bottom} [list $y_nmos $nmos_top $nmos_bottom $y_pmos $pmos_top $pmos_bottom] {
        set cell [expr {$phase == 1 ? $top : $bottom}]
        set origin [expr {$phase == 1 ? $y + 0.095 : $y - 0.095}]
        box values [snap $x]um [snap $origin]um [snap $x]um [snap $origin]um
        getcell $cell child 0 0
        via via2 [expr {$x - 0.255}] $y 0.2 0.2
        via via2 [expr {$x + 0.255}] $y 0.2 0.2
    }

    # Widen the NMOS strips outward, which are below Metal2's minimum area
    rect m2 [expr {$x - 0.555}] [expr {$y_nmos - 0.22}] [expr {$x - 0.155}] [expr {$y_nmos + 0.22}]
    rect m2 [expr {$x + 0.155}] [expr {$y_nmos - 0.22}] [expr {$x + 0.555}] [expr {$y_nmos + 0.22}]
    drop $left [expr {$x - 0.255}] $y_nmos
    drop $right [expr {$x + 0.255}] $y_nmos
    incr c
}

# Join the gate pads of each phase with Metal1 bars along the pads. The generator's Metal2 gate
# pads sit too close to its strips at this length, so the gates stay on Metal1.
set last_x [expr {7 * $pitch}]
foreach {y half names} [list $y_nmos 0.25 {phi1 phi2} $y_pmos 0.5 {phi1b phi2b}] {
    set top_y [expr {$y + $half + 0.22}]
    set bottom_y [expr {$y - $half - 0.22}]
    rect m1 [expr {2 * $pitch - 0.3}] [expr {$top_y - 0.105}] [expr {5 * $pitch + 0.3}] [expr {$top_y + 0.105}]
    rect m1 -0.3 [expr {$bottom_y - 0.105}] [expr {$last_x + 0.3}] [expr {$bottom_y + 0.105}]
    pin [lindex $names 0] m1 [expr {2 * $pitch}] $top_y
    pin [lindex $names 1] m1 0.0 $bottom_y
}

# Tie the substrate below and the well above
rect ptap -0.6 -1.8 [expr {$last_x + 0.6}] -1.2
rect ptapc -0.3 -1.65 [expr {$last_x + 0.3}] -1.35
rect m1 -0.6 -1.7 [expr {$last_x + 0.6}] -1.3
pin vss m1 0.0 -1.5
rect nwell -1.2 1.5 [expr {$last_x + 1.2}] 5.6
rect ntap -0.6 4.6 [expr {$last_x + 0.6}] 5.2
rect ntapc -0.3 4.75 [expr {$last_x + 0.3}] 5.05
rect m1 -0.6 4.7 [expr {$last_x + 0.6}] 5.1
pin vdd m1 0.0 4.9

# Draw the buses
foreach net $buses {
    set y [bus_of $net]
    rect m4 [lindex $bus_x 0] [expr {$y - 0.15}] [lindex $bus_x 1] [expr {$y + 0.15}]
    if {$net in {outp outn vcm vbcm cmc}} {
        pin $net m4 [expr {[lindex $bus_x 0] + 0.3}] $y
    }
}

# Place each capacitor and bring both plates down to their buses
#   side: -1 on the left, 1 on the right, so the right side mirrors the left
set centre [expr {$last_x / 2.0}]
foreach {cell w offset top bottom side} [list \
        $sense 8.1 21.0 cmc outp -1 \
        $refresh 8.06 11.0 rb1 ra1 -1 \
        $refresh 8.06 11.0 rb2 ra2 1 \
        $sense 8.1 21.0 cmc outn 1] {
    set x [expr {$centre + $side * $offset}]
    set plate [expr {$w / 2.0 + 0.6}]
    set y [expr {$plate_y + $plate}]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0

    # Bottom plate: a Metal5 tab with a Via4 clear of the MIM
    set tab_x [expr {$x + $side * $w / 4.0}]
    rect m5 [expr {$tab_x - 0.5}] [expr {$plate_y - 1.0}] [expr {$tab_x + 0.5}] [expr {$plate_y + 0.1}]
    via via4 $tab_x [expr {$plate_y - 0.6}] 0.4 0.4
    via m4 $tab_x [expr {$plate_y - 0.6}] 0.6 0.6
    via via3 $tab_x [expr {$plate_y - 0.6}] 0.2 0.2
    drop $bottom $tab_x [expr {$plate_y - 0.6}]

    # Top plate: TopMetal1 off the plate to a Metal5 island, then down
    set top_x [expr {$x - $side * $w / 4.0}]
    rect m6 [expr {$top_x - 0.82}] [expr {$plate_y - 2.4}] [expr {$top_x + 0.82}] [expr {$y}]
    rect m5 [expr {$top_x - 0.8}] [expr {$plate_y - 2.2}] [expr {$top_x + 0.8}] [expr {$plate_y - 0.8}]
    via via5 $top_x [expr {$plate_y - 1.5}] 0.62 0.62
    via via4 $top_x [expr {$plate_y - 1.5}] 0.4 0.4
    via m4 $top_x [expr {$plate_y - 1.5}] 0.6 0.6
    via via3 $top_x [expr {$plate_y - 1.5}] 0.2 0.2
    drop $top $top_x [expr {$plate_y - 1.5}]
}

# Write the cell
select top cell
puts "cmfb: [box values]"
drc on
drc check
drc catchup
puts "cmfb: [drc list count total] Magic DRC errors"
foreach {why boxes} [drc listall why] { puts "cmfb: $why ([llength $boxes])" }
gds write cmfb.gds
quit -noprompt
