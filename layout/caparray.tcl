# caparray: both capacitor sets, common centroid

set unit 12.86
set plate 14.06
set pitch_x [expr {$plate + 3.0}]
set pitch_y [expr {$plate + 1.0}]
set columns {Ap Bp Bn An An Bn Bp Ap}

source [file join [file dirname [info script]] paint.tcl]

# Return Cs or Cf for active column c, row j
proc kind_at {c j} {
    set flip [expr {($c >= 4) ^ ($j % 2 == 0)}]
    return [expr {$flip ? "Cf" : "Cs"}]
}

# Make the unit
drc off
set cell [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit]
load caparray
box values 0 0 0 0

# Place every unit of the 10 x 6 grid
for {set i 0} {$i < 10} {incr i} {
    for {set j 0} {$j < 6} {incr j} {
        set x [expr {$i * $pitch_x}]
        set y [expr {$j * $pitch_y}]
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        getcell $cell child 0 0
        if {$i == 0 || $i == 9 || $j == 0 || $j == 5} {
            identify D${i}_$j
        } else {
            set net [lindex $columns [expr {$i - 1}]]
            identify [kind_at [expr {$i - 1}] $j]${net}_${i}_$j
        }
    }
}

# Join the dummy ring on Metal5 and TopMetal1
set half [expr {$plate / 2.0}]
set pad [expr {$unit / 2.0 - 0.2}]
for {set i 0} {$i < 10} {incr i} {
    foreach j {0 5} {
        set x [expr {$i * $pitch_x}]
        set y [expr {$j * $pitch_y}]
        if {$i < 9} {
            rect m5 [expr {$x + $half - 0.1}] [expr {$y - $half}] [expr {$x + $pitch_x - $half + 0.1}] [expr {$y + $half}]
            rect m6 [expr {$x + $pad - 0.1}] [expr {$y - 2.0}] [expr {$x + $pitch_x - $pad + 0.1}] [expr {$y + 2.0}]
        }
    }
}
foreach i {0 9} {
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {$i * $pitch_x}]
        set y [expr {$j * $pitch_y}]
        rect m5 [expr {$x - $half}] [expr {$y + $half - 0.1}] [expr {$x + $half}] [expr {$y + $pitch_y - $half + 0.1}]
        rect m6 [expr {$x - 2.0}] [expr {$y + $pad - 0.1}] [expr {$x + 2.0}] [expr {$y + $pitch_y - $pad + 0.1}]
    }
}

# Tie the ring to the substrate in both lower corner channels
foreach i {0 8} {
    set x [expr {$i * $pitch_x + $pitch_x / 2.0}]
    set y 0.0
    via via5 $x [expr {$y + 0.8}] 0.62 0.62
    via via4 $x [expr {$y - 2.0}] 0.4 0.4
    via m4 $x [expr {$y - 2.0}] 0.8 0.8
    via via3 $x [expr {$y - 2.0}] 0.4 0.4
    via m3 $x [expr {$y - 2.0}] 0.8 0.8
    via via2 $x [expr {$y - 2.0}] 0.4 0.4
    via m2 $x [expr {$y - 2.0}] 0.8 0.8
    via via1 $x [expr {$y - 2.0}] 0.4 0.4
    via m1 $x [expr {$y - 2.0}] 1.2 1.2
    via ptap $x [expr {$y - 2.0}] 1.2 1.2
    via ptapc $x [expr {$y - 2.0}] 0.6 0.6
}
pin vss m5 [expr {$pitch_x / 2.0}] 5.0

# Bottom plates: a Metal5 tab into the channel and a Via4 onto that channel's Metal4 track
set top_edge [expr {5 * $pitch_y + $half}]
set bottom_edge [expr {-$half}]

# Return the x extent of a bus that reaches every column of net
proc bus_span {net margin} {
    global columns pitch_x half
    set found [lsearch -all $columns $net]
    set first [expr {([lindex $found 0] + 1) * $pitch_x}]
    set last [expr {([lindex $found end] + 1) * $pitch_x}]
    return [list [expr {$first - $half - $margin}] [expr {$last + $half + $margin}]]
}
set m3_bus {cs p cf p cs n cf n}
proc bus_y {set k step} {
    global top_edge bottom_edge
    if {$set eq "A"} { return [expr {$top_edge + 2.5 + $k * $step}] }
    return [expr {$bottom_edge - 2.5 - $k * $step}]
}

for {set c 0} {$c < 8} {incr c} {
    set i [expr {$c + 1}]
    set x [expr {$i * $pitch_x}]
    set net [lindex $columns $c]
    set set [string index $net 0]
    set side [string index $net 1]

    # Keep Cs left and Cf right in every column, so that the two An columns share a channel
    # with one track of each kind
    foreach {kind dir} {Cs -1 Cf 1} {
        set track_x [expr {$x + $dir * ($half + 0.7)}]
        set tab_y [expr {$dir < 0 ? 3.0 : -3.0}]
        set lower [string tolower $kind]
        set k [expr {($side eq "n" ? 2 : 0) + ($lower eq "cf" ? 1 : 0)}]
        set bus [bus_y $set $k 2.0]

        # Run the track from the active rows to its bus
        if {$set eq "A"} {
            rect m4 [expr {$track_x - 0.3}] [expr {$pitch_y - $half}] [expr {$track_x + 0.3}] [expr {$bus + 0.5}]
        } else {
            rect m4 [expr {$track_x - 0.3}] [expr {$bus - 0.5}] [expr {$track_x + 0.3}] [expr {4 * $pitch_y + $half}]
        }
        via via3 $track_x $bus 0.4 0.4

        for {set j 1} {$j <= 4} {incr j} {
            if {[kind_at $c $j] ne $kind} continue
            set y [expr {$j * $pitch_y + $tab_y}]
            set edge [expr {$x + $dir * $half}]
            set end [expr {$x + $dir * ($half + 1.1)}]
            rect m5 [expr {min($edge, $end)}] [expr {$y - 0.5}] [expr {max($edge, $end)}] [expr {$y + 0.5}]
            via via4 $track_x $y 0.4 0.4
        }
    }

    # Strap the top plates on TopMetal2 and drop onto each active unit
    set strap_bus [bus_y $set [expr {$side eq "n" ? 1 : 0}] 8.0]
    set strap_bus [expr {$set eq "A" ? $strap_bus + 8.0 : $strap_bus - 8.0}]
    if {$set eq "A"} {
        rect m7 [expr {$x - 1.5}] 0.0 [expr {$x + 1.5}] [expr {$strap_bus + 1.5}]
    } else {
        rect m7 [expr {$x - 1.5}] [expr {$strap_bus - 1.5}] [expr {$x + 1.5}] [expr {5 * $pitch_y}]
    }
    for {set j 1} {$j <= 4} {incr j} {
        via via6 $x [expr {$j * $pitch_y}] 1.9 3.86
    }
    via via6 $x $strap_bus 1.9 1.9
}

# Draw the buses and label them
foreach set {A B} {
    foreach {kind side} $m3_bus {
        set k [expr {($side eq "n" ? 2 : 0) + ($kind eq "cf" ? 1 : 0)}]
        set y [bus_y $set $k 2.0]
        set span [bus_span $set$side 2.0]
        rect m3 [lindex $span 0] [expr {$y - 0.5}] [lindex $span 1] [expr {$y + 0.5}]
        pin $kind$set$side m3 [expr {[lindex $span 0] + 0.5}] $y
    }
    foreach side {p n} {
        set y [bus_y $set [expr {$side eq "n" ? 1 : 0}] 8.0]
        set y [expr {$set eq "A" ? $y + 8.0 : $y - 8.0}]
        set span [bus_span $set$side 2.0]
        rect m6 [lindex $span 0] [expr {$y - 1.5}] [lindex $span 1] [expr {$y + 1.5}]
        pin t$set$side m6 [expr {[lindex $span 0] + 1.0}] $y
    }
}

# Write the cell
select top cell
puts "caparray: [box values]"
drc on
drc check
drc catchup
puts "caparray: [drc list count total] Magic DRC errors"
foreach {why boxes} [drc listall why] { puts "caparray: $why ([llength $boxes])" }
gds write caparray.gds
quit -noprompt
