# sw: every switch of the MDAC

set pitch 2.0
set bus_step 0.65

# Columns: name, NMOS and PMOS width (um), the two switched nets, NMOS and PMOS gate
set set_a {
    tAp1 4 8  tAp vcmi tA tAb
    tAp2 4 8  tAp vcmi tA tAb
    tAp3 4 8  tAp vcmi tA tAb
    tAn1 4 8  tAn vcmi tA tAb
    tAn2 4 8  tAn vcmi tA tAb
    tAn3 4 8  tAn vcmi tA tAb
    aAp  4 8  tAp sump aA aAb
    aAn  4 8  tAn sumn aA aAb
    sAp1 8 16 csAp outp sA sAb
    sAp2 8 16 csAp outp sA sAb
    sAp3 8 16 csAp outp sA sAb
    sAp4 8 16 csAp outp sA sAb
    sAp5 8 16 csAp outp sA sAb
    sAp6 8 16 csAp outp sA sAb
    sAn1 8 16 csAn outn sA sAb
    sAn2 8 16 csAn outn sA sAb
    sAn3 8 16 csAn outn sA sAb
    sAn4 8 16 csAn outn sA sAb
    sAn5 8 16 csAn outn sA sAb
    sAn6 8 16 csAn outn sA sAb
    fAp  8 16 cfAp outp fA fAb
    fAn  8 16 cfAn outn fA fAb
    pAp  2 4  csAp refp pA pAb
    pAn  2 4  csAn refn pA pAb
    mAp  2 4  csAp refn mA mAb
    mAn  2 4  csAn refp mA mAb
    zAp  8 16 csAp vcm zA zAb
    zAn  8 16 csAn vcm zA zAb
    kAt1 8 16 tAp tAn clrA clrAb
    kAt2 4 8  tAp tAn clrA clrAb
    kAs1 8 16 csAp csAn clrA clrAb
    kAs2 8 16 csAp csAn clrA clrAb
    kAs3 8 16 csAp csAn clrA clrAb
    kAf1 8 16 cfAp cfAn clrA clrAb
    kAf2 8 16 cfAp cfAn clrA clrAb
    kAf3 8 16 cfAp cfAn clrA clrAb
}
set middle {
    rsp  2 4  sump vcmi rst rstb
    rsn  2 4  sumn vcmi rst rstb
    rd   8 16 sump sumn rst rstb
    ro1  8 16 outp outn rst rstb
    ro2  8 16 outp outn rst rstb
    ro3  8 16 outp outn rst rstb
    cvp  2 4  cbp vinp cvin cvinb
    cvn  2 4  cbn vinn cvin cvinb
    cop  2 4  cbp outp cout coutb
    con  2 4  cbn outn cout coutb
}
set set_b {
    tBp1 4 8  tBp vcmi tB tBb
    tBp2 4 8  tBp vcmi tB tBb
    tBp3 4 8  tBp vcmi tB tBb
    tBn1 4 8  tBn vcmi tB tBb
    tBn2 4 8  tBn vcmi tB tBb
    tBn3 4 8  tBn vcmi tB tBb
    aBp  4 8  tBp sump aB aBb
    aBn  4 8  tBn sumn aB aBb
    sBp1 8 16 csBp outp sB sBb
    sBp2 8 16 csBp outp sB sBb
    sBp3 8 16 csBp outp sB sBb
    sBp4 8 16 csBp outp sB sBb
    sBp5 8 16 csBp outp sB sBb
    sBp6 8 16 csBp outp sB sBb
    sBn1 8 16 csBn outn sB sBb
    sBn2 8 16 csBn outn sB sBb
    sBn3 8 16 csBn outn sB sBb
    sBn4 8 16 csBn outn sB sBb
    sBn5 8 16 csBn outn sB sBb
    sBn6 8 16 csBn outn sB sBb
    fBp  8 16 cfBp outp fB fBb
    fBn  8 16 cfBn outn fB fBb
    pBp  2 4  csBp refp pB pBb
    pBn  2 4  csBn refn pB pBb
    mBp  2 4  csBp refn mB mBb
    mBn  2 4  csBn refp mB mBb
    zBp  8 16 csBp vcm zB zBb
    zBn  8 16 csBn vcm zB zBb
    kBt1 8 16 tBp tBn clrB clrBb
    kBt2 4 8  tBp tBn clrB clrBb
    kBs1 8 16 csBp csBn clrB clrBb
    kBs2 8 16 csBp csBn clrB clrBb
    kBs3 8 16 csBp csBn clrB clrBb
    kBf1 8 16 cfBp cfBn clrB clrBb
    kBf2 8 16 cfBp cfBn clrB clrBb
    kBf3 8 16 cfBp cfBn clrB clrBb
}

# Mirror set B's order about the middle
set columns [concat $set_a $middle]
set reversed {}
foreach {name wn wp left right gate gateb} $set_b {
    set reversed [concat [list $name $wn $wp $right $left $gate $gateb] $reversed]
}
set columns [concat $columns $reversed]
set count [expr {[llength $columns] / 7}]
set last_x [expr {($count - 1) * $pitch}]

set gate_buses {tA sA fA aA pA mA zA clrA rst cvin cout clrB zB mB pB aB fB sB tB}
set gateb_buses {tAb sAb fAb aAb pAb mAb zAb clrAb rstb cvinb coutb clrBb zBb mBb pBb aBb fBb sBb tBb}
# vcm runs between the summing-node and output buses: beside outp, sumn alone took 14.5 fF of it
set signal_buses {tAp tAn csAp csAn cfAp cfAn vinp vinn refp refn vcmi sump sumn vcm outp outn cbp cbn cfBn cfBp csBn csBp tBn tBp}

# Heights: gate buses, tap, NMOS (gate pads below), PMOS (gate pads above), tap, buses
set y_gate_bus 0.0
set y_ptap [expr {$y_gate_bus + [llength $gate_buses] * $bus_step + 0.5}]
set y_nmos [expr {$y_ptap + 1.1}]
set y_pmos_top [expr {$y_nmos + 8.0 + 2.0 + 16.0}]
set y_ntap [expr {$y_pmos_top + 1.0}]
set y_gateb_bus [expr {$y_ntap + 1.0}]
set y_signal_bus [expr {$y_gateb_bus + [llength $gateb_buses] * $bus_step + 0.4}]

source [file join [file dirname [info script]] paint.tcl]

proc bus_y {net} {
    global gate_buses gateb_buses signal_buses y_gate_bus y_gateb_bus y_signal_bus bus_step
    foreach {list base} [list $gate_buses $y_gate_bus $gateb_buses $y_gateb_bus $signal_buses $y_signal_bus] {
        set k [lsearch -exact $list $net]
        if {$k >= 0} { return [expr {$base + 0.3 + $k * $bus_step}] }
    }
    error "no bus for $net"
}

# Run a vertical Metal3 line from y to a net's bus and drop a Via3 onto it; remember the bus's
# extent, so that each bus spans only the columns that use it
set span [dict create]
proc to_bus {net x y} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
    set bus [bus_y $net]
    rect m3 [expr {$x - 0.1}] [expr {min($y, $bus) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $bus) + 0.15}]
    via via3 $x $bus 0.2 0.2
}

# Drop Via2s along a strip of the given span
proc strip_vias {x y0 y1} {
    set n [expr {max(1, int(($y1 - $y0) / 2.0))}]
    for {set k 0} {$k < $n} {incr k} {
        via via2 $x [expr {$y0 + ($y1 - $y0) * ($k + 0.5) / $n}] 0.2 0.2
    }
}

# Make the devices; gate pads stay on Metal1, since the generator's Metal2 gate pads at this
# length sit too close to its strips
drc off
foreach w {2 4 8} {
    set nmos($w) [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l 0.13 nf 1 topc 0 botc 1 viagate 0]
}
foreach w {4 8 16} {
    set pmos($w) [magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l 0.13 nf 1 topc 1 botc 0 viagate 0]
}
load sw
box values 0 0 0 0

# Place every column and wire it
set c 0
foreach {name wn wp left right gate gateb} $columns {
    set x [expr {$c * $pitch}]

    # NMOS with its diffusion bottom on y_nmos; PMOS with its diffusion top on y_pmos_top
    set yn [expr {$y_nmos + $wn / 2.0}]
    set yp [expr {$y_pmos_top - $wp / 2.0}]
    box values [snap $x]um [snap [expr {$yn - 0.095}]]um [snap $x]um [snap [expr {$yn - 0.095}]]um
    getcell $nmos($wn) child 0 0
    identify N$name
    box values [snap $x]um [snap [expr {$yp + 0.095}]]um [snap $x]um [snap [expr {$yp + 0.095}]]um
    getcell $pmos($wp) child 0 0
    identify P$name

    # Join the strips of both devices and take them to the signal buses
    foreach {net sx} [list $left [expr {$x - 0.255}] $right [expr {$x + 0.255}]] {
        strip_vias $sx [expr {$yn - $wn / 2.0 + 0.4}] [expr {$yn + $wn / 2.0 - 0.4}]
        strip_vias $sx [expr {$yp - $wp / 2.0 + 0.4}] [expr {$yp + $wp / 2.0 - 0.4}]
        to_bus $net $sx [expr {$yn - $wn / 2.0 + 0.4}]
    }

    # NMOS gate: its pad below the diffusion, out to the right on Metal1, then down
    set pad_n [expr {$y_nmos - 0.22}]
    set pad_p [expr {$y_pmos_top + 0.22}]
    set gx [expr {$x + 1.0}]
    if {$gate eq "vss"} {
        rect m1 [expr {$x - 0.2}] $y_ptap [expr {$x + 0.2}] [expr {$pad_n + 0.105}]
    } else {
        rect m1 [expr {$x - 0.2}] [expr {$pad_n - 0.105}] [expr {$gx + 0.2}] [expr {$pad_n + 0.105}]
        via m1 $gx $pad_n 0.36 0.36
        via via1 $gx $pad_n 0.26 0.26
        via m2 $gx $pad_n 0.4 0.4
        via via2 $gx $pad_n 0.2 0.2
        to_bus $gate $gx $pad_n
    }

    # PMOS gate: its pad above the diffusion, out to the right, then up
    if {$gateb eq "vdd"} {
        rect m1 [expr {$x - 0.2}] [expr {$pad_p - 0.105}] [expr {$x + 0.2}] $y_ntap
    } else {
        rect m1 [expr {$x - 0.2}] [expr {$pad_p - 0.105}] [expr {$gx + 0.2}] [expr {$pad_p + 0.105}]
        via m1 $gx $pad_p 0.36 0.36
        via via1 $gx $pad_p 0.26 0.26
        via m2 $gx $pad_p 0.4 0.4
        via via2 $gx $pad_p 0.2 0.2
        to_bus $gateb $gx $pad_p
    }
    incr c
}

# Tie the substrate and the well
rect ptap -0.9 [expr {$y_ptap - 0.3}] [expr {$last_x + 0.9}] [expr {$y_ptap + 0.3}]
rect ptapc -0.6 [expr {$y_ptap - 0.15}] [expr {$last_x + 0.6}] [expr {$y_ptap + 0.15}]
rect m1 -0.9 [expr {$y_ptap - 0.2}] [expr {$last_x + 0.9}] [expr {$y_ptap + 0.2}]
pin vss m1 -0.5 $y_ptap
rect nwell -1.5 [expr {$y_nmos + 9.0}] [expr {$last_x + 1.5}] [expr {$y_ntap + 0.8}]
rect ntap -0.9 [expr {$y_ntap - 0.3}] [expr {$last_x + 0.9}] [expr {$y_ntap + 0.3}]
rect ntapc -0.6 [expr {$y_ntap - 0.15}] [expr {$last_x + 0.6}] [expr {$y_ntap + 0.15}]
rect m1 -0.9 [expr {$y_ntap - 0.2}] [expr {$last_x + 0.9}] [expr {$y_ntap + 0.2}]
pin vdd m1 -0.5 $y_ntap

# Draw the buses and label them at their left ends
foreach net [concat $gate_buses $gateb_buses $signal_buses] {
    set y [bus_y $net]
    lassign [dict get $span $net] low high
    rect m4 [expr {$low - 0.4}] [expr {$y - 0.15}] [expr {$high + 0.4}] [expr {$y + 0.15}]
    pin $net m4 [expr {$low - 0.2}] $y
}

# Write the cell
select top cell
puts "sw: [box values]"
drc on
drc check
drc catchup
puts "sw: [drc list count total] Magic DRC errors"
foreach {why boxes} [drc listall why] { puts "sw: $why ([llength $boxes])" }
gds write sw.gds
quit -noprompt
