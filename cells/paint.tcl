proc rect {type x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $type
}

# label on the metal1 already drawn under it
proc pin {name index x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c metal1
    port make $index
}
