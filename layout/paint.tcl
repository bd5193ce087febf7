# paint: drawing helpers of the layout scripts

# Snap to the 5 nm grid, paint a box, a centred cut or pad, a port label
proc snap {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc via {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc pin {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
}
