set rules [dict create \
    grid          0.005 \
    contact       0.17 \
    diff_surround 0.06 \
    cont_to_gate  0.10 \
    poly_ext      0.20 \
    poly_over_pc  0.08 \
    diff_space    0.30 \
    tap_space     0.27 \
    diff_to_tap   0.40 \
    tap_surround  0.12 \
    tap_height    0.48 \
    pc_to_diff    0.30 \
    pc_to_mcon    0.05 \
    well_surround 0.40 \
    well_space    2.00 \
    ndiff_to_well 0.60 \
    ptap_to_ntap  0.76 \
    li_ext        0.08 \
    m1_surround   0.06 \
]

proc on_grid {rules value} {
    set grid [dict get $rules grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {type x0 y0 x1 y1} {
    global rules
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {on_grid $rules $value}]
    paint $type
}

proc pin {name index x0 y0 x1 y1} {
    global rules
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {on_grid $rules $value}]
    label $name c metal1
    port make $index
}

# magic keeps the abutment box in internal units
proc abutment_box {width height} {
    global rules
    box values 0 0 [on_grid $rules $width] [on_grid $rules $height]
    units internal
    property FIXED_BBOX [box values]
    units microns
}

# heights shared by every cell of a finger row
proc row_frame {rules row_wn row_wp} {
    # a thinner p+ strip gets a stepped thick-oxide layer from magic, notched where cells meet
    set tap_height [dict get $rules tap_height]
    set vss0 [expr {[dict get $rules tap_space] / 2.0}]
    set vss1 [expr {$vss0 + $tap_height}]
    set nmos_top [expr {$vss1 + [dict get $rules diff_to_tap] + $row_wn}]
    set pc [expr {$nmos_top + [dict get $rules pc_to_diff]}]
    set mcon [expr {$pc + [dict get $rules contact] + [dict get $rules pc_to_mcon]}]
    set pmos_bottom [expr {max($mcon + [dict get $rules contact] + [dict get $rules pc_to_diff],
        $nmos_top + [dict get $rules ndiff_to_well] + [dict get $rules well_surround])}]
    set vdd0 [expr {$pmos_bottom + $row_wp + [dict get $rules diff_to_tap]}]
    set vdd1 [expr {$vdd0 + $tap_height}]
    return [dict create vss [list $vss0 $vss1] nmos_top $nmos_top pc $pc mcon $mcon \
        pmos_bottom $pmos_bottom well_bottom [expr {$pmos_bottom - [dict get $rules well_surround]}] \
        vdd [list $vdd0 $vdd1] height [expr {$vdd1 + [dict get $rules well_surround]}]]
}

# tap strip with its li1 and met1 rail
proc tap_strip {rules diff cont y0 x0 x1} {
    set contact [dict get $rules contact]
    set surround [dict get $rules tap_surround]
    set m1_surround [dict get $rules m1_surround]
    set y1 [expr {$y0 + [dict get $rules tap_height]}]
    set c0 [expr {($y0 + $y1 - $contact) / 2.0}]
    set c1 [expr {$c0 + $contact}]
    rect $diff $x0 $y0 $x1 $y1
    rect $cont [expr {$x0 + $surround}] $c0 [expr {$x1 - $surround}] $c1
    rect locali $x0 $c0 $x1 $c1
    rect viali [expr {$x0 + $surround}] $c0 [expr {$x1 - $surround}] $c1
    set rail [list $x0 [expr {$c0 - $m1_surround}] $x1 [expr {$c1 + $m1_surround}]]
    rect metal1 {*}$rail
    return $rail
}

# vss strip at the bottom, vdd strip and n-well at the top, all to the side edges
# the well overhangs the sides by its tap surround, so a lone cell is clean and neighbours merge
proc row_rails {rules frame width} {
    set vss [tap_strip $rules mvpsd mvpsc [lindex [dict get $frame vss] 0] 0 $width]
    set vdd [tap_strip $rules mvnsd mvnsc [lindex [dict get $frame vdd] 0] 0 $width]
    set overhang [dict get $rules well_surround]
    rect nwell -$overhang [dict get $frame well_bottom] [expr {$width + $overhang}] [dict get $frame height]
    return [dict create vss $vss vdd $vdd]
}

proc finger_width {rules l} {
    set column [expr {[dict get $rules diff_surround] + [dict get $rules contact] + [dict get $rules cont_to_gate]}]
    return [expr {[dict get $rules diff_space] + 2 * $column + $l}]
}

# source and drain columns, li1 and met1 over them
proc device_columns {rules diff cont y0 w l} {
    set contact [dict get $rules contact]
    set surround [dict get $rules diff_surround]
    set to_gate [dict get $rules cont_to_gate]
    set li_ext [dict get $rules li_ext]
    set m1_surround [dict get $rules m1_surround]
    set x0 [expr {[dict get $rules diff_space] / 2.0}]
    set source [list [expr {$x0 + $surround}] [expr {$x0 + $surround + $contact}]]
    set gate [expr {$x0 + $surround + $contact + $to_gate}]
    set drain [list [expr {$gate + $l + $to_gate}] [expr {$gate + $l + $to_gate + $contact}]]
    set x1 [expr {[lindex $drain 1] + $surround}]
    set y1 [expr {$y0 + $w}]

    rect $diff $x0 $y0 $x1 $y1
    set metal {}
    foreach column [list $source $drain] {
        lassign $column a b
        rect $cont $a [expr {$y0 + $surround}] $b [expr {$y1 - $surround}]
        rect locali $a [expr {$y0 + $surround - $li_ext}] $b [expr {$y1 - $surround + $li_ext}]
        rect viali $a [expr {$y0 + $surround}] $b [expr {$y1 - $surround}]
        set bar [list [expr {$a - $m1_surround / 2}] [expr {$y0 + $surround - $m1_surround}] \
            [expr {$b + $m1_surround / 2}] [expr {$y1 - $surround + $m1_surround}]]
        rect metal1 {*}$bar
        lappend metal $bar
    }
    lassign $metal source_metal drain_metal
    return [dict create gate $gate y0 $y0 y1 $y1 source $source drain $drain \
        source_metal $source_metal drain_metal $drain_metal]
}

# gate contact on the row's gate line, returns its met1 pad
proc gate_contact {rules frame xg l} {
    set contact [dict get $rules contact]
    set m1_surround [dict get $rules m1_surround]
    set li_ext [dict get $rules li_ext]
    set half [expr {$contact / 2.0}]
    set xc [on_grid $rules [expr {$xg + $l / 2.0}]]
    set pc [dict get $frame pc]
    set mcon [dict get $frame mcon]
    rect pc [expr {$xc - $half}] $pc [expr {$xc + $half}] [expr {$pc + $contact}]
    rect locali [expr {$xc - $half - $li_ext}] $pc [expr {$xc + $half + $li_ext}] [expr {$mcon + $contact}]
    rect viali [expr {$xc - $half}] $mcon [expr {$xc + $half}] [expr {$mcon + $contact}]
    set pad [list [expr {$xc - $half - $m1_surround}] [expr {$mcon - $m1_surround}] \
        [expr {$xc + $half + $m1_surround}] [expr {$mcon + $contact + $m1_surround}]]
    rect metal1 {*}$pad
    return $pad
}

proc row_widths {params} {
    return [list [dict get $params row_wn] [dict get $params row_wp]]
}

proc draw_inv_pair {rules params} {
    set wn [dict get $params wn]
    set wp [dict get $params wp]
    set l [dict get $params l]
    set frame [row_frame $rules {*}[row_widths $params]]
    set width [finger_width $rules $l]
    set poly_ext [dict get $rules poly_ext]

    # devices on either side of the gate line
    set nmos [device_columns $rules mvndiff mvndc [expr {[dict get $frame nmos_top] - $wn}] $wn $l]
    set pmos [device_columns $rules mvpdiff mvpdc [dict get $frame pmos_bottom] $wp $l]
    set rails [row_rails $rules $frame $width]

    # common gate
    set xg [dict get $nmos gate]
    set x1 [expr {$xg + $l}]
    rect poly $xg [expr {[dict get $nmos y0] - $poly_ext}] $x1 [dict get $nmos y0]
    rect mvnfet $xg [dict get $nmos y0] $x1 [dict get $nmos y1]
    rect poly $xg [dict get $nmos y1] $x1 [dict get $pmos y0]
    rect mvpfet $xg [dict get $pmos y0] $x1 [dict get $pmos y1]
    rect poly $xg [dict get $pmos y1] $x1 [expr {[dict get $pmos y1] + $poly_ext}]
    set in_pad [gate_contact $rules $frame $xg $l]

    # drains joined on met1
    set out_bar [list {*}[lrange [dict get $nmos drain_metal] 0 1] {*}[lrange [dict get $pmos drain_metal] 2 3]]
    rect metal1 {*}$out_bar

    set pins [dict create IN $in_pad OUT $out_bar VDDI [dict get $pmos source_metal] \
        VSSI [dict get $nmos source_metal] VDD [dict get $rails vdd] VSS [dict get $rails vss]]
    set index 0
    dict for {name area} $pins {
        pin $name [incr index] {*}$area
    }
    abutment_box $width [dict get $frame height]
    return [dict create width $width height [dict get $frame height] pins $pins]
}

# one finger; nmos on the vss side of the gate line, pmos on the vdd side
proc draw_switch {rules params type} {
    set w [dict get $params w]
    set l [dict get $params l]
    set frame [row_frame $rules {*}[row_widths $params]]
    set width [finger_width $rules $l]
    set poly_ext [dict get $rules poly_ext]
    set pc_top [expr {[dict get $frame pc] + [dict get $rules contact] + [dict get $rules poly_over_pc]}]
    set pc_bottom [expr {[dict get $frame pc] - [dict get $rules poly_over_pc]}]
    set rails [row_rails $rules $frame $width]

    if {$type eq "n"} {
        set device [device_columns $rules mvndiff mvndc [expr {[dict get $frame nmos_top] - $w}] $w $l]
        set x0 [dict get $device gate]
        set x1 [expr {$x0 + $l}]
        rect poly $x0 [expr {[dict get $device y0] - $poly_ext}] $x1 [dict get $device y0]
        rect mvnfet $x0 [dict get $device y0] $x1 [dict get $device y1]
        rect poly $x0 [dict get $device y1] $x1 $pc_top
        set body [dict get $rails vss]
    } else {
        set device [device_columns $rules mvpdiff mvpdc [dict get $frame pmos_bottom] $w $l]
        set x0 [dict get $device gate]
        set x1 [expr {$x0 + $l}]
        rect poly $x0 $pc_bottom $x1 [dict get $device y0]
        rect mvpfet $x0 [dict get $device y0] $x1 [dict get $device y1]
        rect poly $x0 [dict get $device y1] $x1 [expr {[dict get $device y1] + $poly_ext}]
        set body [dict get $rails vdd]
    }
    set gate_pad [gate_contact $rules $frame $x0 $l]

    set pins [dict create D [dict get $device drain_metal] G $gate_pad S [dict get $device source_metal] B $body]
    set index 0
    dict for {name area} $pins {
        pin $name [incr index] {*}$area
    }
    abutment_box $width [dict get $frame height]
    return [dict create width $width height [dict get $frame height] pins $pins]
}

# vss strip stopped half of diff/tap.20 short of the outer edge, nothing else
proc draw_endcap {rules params} {
    set frame [row_frame $rules {*}[row_widths $params]]
    set width [endcap_width $rules]
    set end [expr {$width - [dict get $rules ptap_to_ntap] / 2.0}]
    set vss [tap_strip $rules mvpsd mvpsc [lindex [dict get $frame vss] 0] 0 $end]
    pin VSS 1 {*}$vss
    abutment_box $width [dict get $frame height]
    return [dict create width $width height [dict get $frame height] pins [dict create VSS $vss]]
}

# the neighbour's well overhang and half of the well spacing
proc endcap_width {rules} {
    return [expr {[dict get $rules well_surround] + [dict get $rules well_space] / 2.0}]
}

# copies at box pitch; caps take their inner edge against the row
proc place_row {cells} {
    set x 0
    set placed {}
    foreach {cell width flip} $cells {
        if {$flip} {
            getcell $cell child 0 0 parent [expr {$x + $width}] 0 transform h
        } else {
            getcell $cell child 0 0 parent $x 0
        }
        lappend placed $x
        set x [expr {$x + $width}]
    }
    return [list $x $placed]
}

# labels of the row on met1 over the leaf pins
proc row_pin {name index x area} {
    lassign $area x0 y0 x1 y1
    set area [list [expr {$x + $x0}] $y0 [expr {$x + $x1}] $y1]
    rect metal1 {*}$area
    pin $name $index {*}$area
}

# signal pins numbered by copy, rails labelled once along the row
proc row_of_three {cell leaf signals rails} {
    set width [dict get $leaf width]
    lassign [place_row [concat {*}[lrepeat 3 [list $cell $width 0]]]] total placed
    set index 0
    foreach x $placed copy {1 2 3} {
        foreach name $signals {
            row_pin $name$copy [incr index] $x [dict get $leaf pins $name]
        }
    }
    foreach name $rails {
        lassign [dict get $leaf pins $name] x0 y0 x1 y1
        row_pin $name [incr index] 0 [list $x0 $y0 $total $y1]
    }
    abutment_box $total [dict get $leaf height]
}

proc draw_leaf {name script} {
    cellname create $name
    load $name
    units microns
    snap internal
    return [uplevel 1 $script]
}
