# ota: residue amplifier

set pitch 2.0
set fingers 26
set pattern [string repeat ABBA 6]AB
set swapped [string map {A B B A} $pattern]

source [file join [file dirname [info script]] paint.tcl]

# Riser x positions, p side left and n side right
set last_x [expr {($fingers + 1) * $pitch}]
set risers_left {outp sp psp tail inp vbn vbp vss vdd}
set risers_right {outn sn psn tail inn cmc vbpc vss vdd}
proc riser_x {net side} {
    global risers_left risers_right last_x
    if {$side eq "left"} { return [expr {-1.6 - 0.9 * [lsearch $risers_left $net]}] }
    return [expr {$last_x + 1.6 + 0.9 * [lsearch $risers_right $net]}]
}
proc side_of {net} {
    global risers_left
    return [expr {[lsearch $risers_left $net] >= 0 ? "left" : "right"}]
}
set reach {}

# Remember how far down and up each riser must run
proc touch {net side y} {
    global reach
    set key $net/$side
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] low high
        dict set reach $key [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set reach $key [list $y $y]
    }
}

# Run a Metal3 line from x to a net's riser and drop a Via3 there
proc to_riser {net side x y} {
    set rx [riser_x $net $side]
    rect m3 [expr {min($x, $rx) - 0.2}] [expr {$y - 0.1}] [expr {max($x, $rx) + 0.2}] [expr {$y + 0.1}]
    via via3 $rx $y 0.2 0.2
    touch $net $side $y
}

# Draw one row: fingers per pattern letter, tracks over the diffusion, gate bars above or below
#   spec: letter -> {cell gate_side source drain gate}; reach: half length of the generator's
#   Metal2 strips, which keep the outer Via2 inside them
proc row {y w l reach spec pattern tracks} {
    global pitch fingers last_x
    set hd [expr {$w / 2.0}]
    set strip [expr {$l / 2.0 + 0.19}]
    set span [expr {$reach - 0.15}]
    set count [llength $tracks]
    set track_y {}
    for {set k 0} {$k < $count} {incr k} {
        dict set track_y [lindex $tracks $k] [expr {$y - $span + 2.0 * $span * $k / ($count - 1)}]
    }

    # Place the fingers and drop their strips onto the tracks
    set letters D${pattern}D
    for {set k 0} {$k < [string length $letters]} {incr k} {
        set letter [string index $letters $k]
        lassign [dict get $spec $letter] cell side source drain
        set x [expr {$k * $pitch}]
        set origin [expr {$side eq "top" ? $y + 0.095 : $y - 0.095}]
        box values [snap $x]um [snap $origin]um [snap $x]um [snap $origin]um
        getcell $cell child 0 0
        if {$letter eq "D"} continue
        via via2 [expr {$x - $strip}] [dict get $track_y $source] 0.2 0.2
        via via2 [expr {$x + $strip}] [dict get $track_y $drain] 0.2 0.2
    }

    # Join each gate net's pads with a Metal2 bar that rises to Metal3 beside the end dummy
    foreach letter [lsort -unique [split $pattern ""]] {
        lassign [dict get $spec $letter] cell side source drain gate
        set sign [expr {$side eq "top" ? 1 : -1}]
        set bar_y [expr {$y + $sign * ($hd + 0.33)}]
        set gate_side [side_of $gate]
        set end_x [expr {$gate_side eq "left" ? 0.95 : $last_x - 0.95}]
        rect m2 [expr {min(0.8, $end_x - 0.15)}] [expr {$bar_y - 0.15}] [expr {max($last_x - 0.8, $end_x + 0.15)}] [expr {$bar_y + 0.15}]
        via via2 $end_x $bar_y 0.2 0.2
        to_riser $gate $gate_side $end_x $bar_y
    }

    # Run every track to its riser, both risers for the tail
    dict for {net ty} $track_y {
        set sides [expr {$net eq "tail" ? {left right} : [list [side_of $net]]}]
        foreach side $sides {
            set end_x [expr {$side eq "left" ? $pitch - $strip : $last_x - $pitch + $strip}]
            rect m3 [expr {$pitch - $strip - 0.2}] [expr {$ty - 0.1}] [expr {$last_x - $pitch + $strip + 0.2}] [expr {$ty + 0.1}]
            to_riser $net $side $end_x $ty
        }
    }

    # Short each end dummy's terminals together on Metal1, and widen its lone gate pad on Metal2
    set half [expr {$l / 2.0 + 0.34}]
    foreach x [list 0.0 $last_x] {
        rect m1 [expr {$x - $half}] [expr {$y - $hd}] [expr {$x + $half}] [expr {$y + $hd + 0.35}]
        rect m2 [expr {$x - 0.13}] [expr {$y + $hd + 0.08}] [expr {$x + 0.13}] [expr {$y + $hd + 0.7}]
    }
}

# Draw a tap strip across the block with its own Metal1 and a stack up to the riser of net
proc tap {type contact net y} {
    global last_x
    set x0 -0.6
    set x1 [expr {$last_x + 0.6}]
    rect $type $x0 [expr {$y - 0.4}] $x1 [expr {$y + 0.4}]
    rect $contact $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    foreach side {left right} {
        set rx [riser_x $net $side]
        rect m1 [expr {min($x0, $rx) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $rx) + 0.2}] [expr {$y + 0.2}]
        via via1 $rx $y 0.26 0.26
        via m2 $rx $y 0.42 0.42
        via via2 $rx $y 0.26 0.26
        via m3 $rx $y 0.42 0.42
        via via3 $rx $y 0.26 0.26
        touch $net $side $y
    }
}

# Make the fingers
drc off
set input [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1.7 l 0.75 nf 1 topc 1 botc 0]
set input_b [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1.7 l 0.75 nf 1 topc 0 botc 1]
set tail [magic::gencell_makecell sg13g2::sg13_lv_nmos w 3 l 1 nf 1 topc 1 botc 0]
set tail_b [magic::gencell_makecell sg13g2::sg13_lv_nmos w 3 l 1 nf 1 topc 0 botc 1]
set cascode [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2 l 0.4 nf 1 topc 1 botc 0]
set load [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2.5 l 1 nf 1 topc 1 botc 0]
load ota
box values 0 0 0 0

# Place the rows
set y_tail 0.0
set y_lower 4.2
set y_upper 7.8
set y_cascode 14.0
set y_load 18.2
row $y_tail 3 1 1.47 [dict create A [list $tail top vss tail vbn] B [list $tail_b bottom vss tail cmc] D [list $tail top vss vss vss]] \
    $pattern {tail vss}
row $y_lower 1.7 0.75 0.82 [dict create A [list $input top tail sp inp] B [list $input_b bottom tail sn inn] D [list $input top vss vss vss]] \
    $swapped {sp tail sn}
row $y_upper 1.7 0.75 0.82 [dict create A [list $input top sp outp inp] B [list $input_b bottom sn outn inn] D [list $input top vss vss vss]] \
    $pattern {sp outp outn sn}
row $y_cascode 2 0.4 0.865 [dict create A [list $cascode top psp outp vbpc] B [list $cascode top psn outn vbpc] D [list $cascode top vdd vdd vdd]] \
    $swapped {psp outp outn psn}
row $y_load 2.5 1 1.22 [dict create A [list $load top vdd psp vbp] B [list $load top vdd psn vbp] D [list $load top vdd vdd vdd]] \
    $pattern {psp vdd psn}

# Tie the substrate and the well, and join the dummies to them
set y_ptap_low [expr {$y_tail - 3.0}]
set y_ptap_high [expr {$y_upper + 2.6}]
set y_ntap [expr {$y_load + 2.9}]
tap ptap ptapc vss $y_ptap_low
tap ptap ptapc vss $y_ptap_high
rect nwell -1.4 [expr {$y_cascode - 2.3}] [expr {$last_x + 1.4}] [expr {$y_ntap + 1.0}]
tap ntap ntapc vdd $y_ntap
foreach x [list 0.0 $last_x] {
    rect m1 [expr {$x - 0.3}] $y_ptap_low [expr {$x + 0.3}] $y_ptap_high
    rect m1 [expr {$x - 0.3}] $y_cascode [expr {$x + 0.3}] $y_ntap
}

# Draw the risers and label the ports
dict for {key extent} $reach {
    lassign [split $key /] net side
    lassign $extent low high
    set rx [riser_x $net $side]
    rect m4 [expr {$rx - 0.2}] [expr {$low - 0.3}] [expr {$rx + 0.2}] [expr {$high + 0.3}]
    if {$net in {inp inn outp outn cmc vbn vbp vbpc} || ($net in {vdd vss} && $side eq "left")} {
        pin $net m4 $rx [expr {$high + 0.1}]
    }
}

# Write the cell
select top cell
puts "ota: [box values]"
drc on
drc check
drc catchup
puts "ota: [drc list count total] Magic DRC errors"
foreach {why boxes} [drc listall why] { puts "ota: $why ([llength $boxes])" }
gds write ota.gds
quit -noprompt
