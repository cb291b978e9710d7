set rules [dict create \
    contact       0.17 \
    diff_surround 0.06 \
    cont_to_gate  0.10 \
    poly_ext      0.20 \
    diff_to_tap   0.40 \
    tap_surround  0.12 \
    pc_to_diff    0.30 \
    pc_to_mcon    0.05 \
    well_surround 0.40 \
    ndiff_to_well 0.60 \
    li_ext        0.08 \
    m1_surround   0.06 \
    m1_width      0.30 \
]

proc rect {type x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $type
}

proc pin {name index x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c metal1
    port make $index
}

# source and drain columns, li1 and met1 over them
proc device_columns {rules diff cont x0 y0 w l} {
    set contact [dict get $rules contact]
    set surround [dict get $rules diff_surround]
    set to_gate [dict get $rules cont_to_gate]
    set li_ext [dict get $rules li_ext]
    set m1_surround [dict get $rules m1_surround]
    set source [list [expr {$x0 + $surround}] [expr {$x0 + $surround + $contact}]]
    set gate [expr {$x0 + $surround + $contact + $to_gate}]
    set drain [list [expr {$gate + $l + $to_gate}] [expr {$gate + $l + $to_gate + $contact}]]
    set x1 [expr {[lindex $drain 1] + $surround}]
    set y1 [expr {$y0 + $w}]

    rect $diff $x0 $y0 $x1 $y1
    foreach column [list $source $drain] {
        lassign $column a b
        rect $cont $a [expr {$y0 + $surround}] $b [expr {$y1 - $surround}]
        rect locali $a [expr {$y0 + $surround - $li_ext}] $b [expr {$y1 - $surround + $li_ext}]
        rect viali $a [expr {$y0 + $surround}] $b [expr {$y1 - $surround}]
        rect metal1 [expr {$a - $m1_surround/2}] [expr {$y0 + $surround - $m1_surround}] \
            [expr {$b + $m1_surround/2}] [expr {$y1 - $surround + $m1_surround}]
    }
    return [dict create gate $gate x1 $x1 y1 $y1 source $source drain $drain]
}

# tap strip with li1 and met1 rail
proc tap_strip {rules diff cont x0 y0 x1} {
    set contact [dict get $rules contact]
    set surround [dict get $rules tap_surround]
    set li_ext [dict get $rules li_ext]
    set m1_surround [dict get $rules m1_surround]
    set y1 [expr {$y0 + $contact + 2*$surround}]
    rect $diff $x0 $y0 $x1 $y1
    rect $cont [expr {$x0 + $surround}] [expr {$y0 + $surround}] [expr {$x1 - $surround}] [expr {$y1 - $surround}]
    rect locali [expr {$x0 + $surround - $li_ext}] [expr {$y0 + $surround}] \
        [expr {$x1 - $surround + $li_ext}] [expr {$y1 - $surround}]
    rect viali [expr {$x0 + $surround}] [expr {$y0 + $surround}] [expr {$x1 - $surround}] [expr {$y1 - $surround}]
    rect metal1 [expr {$x0 + $surround - $m1_surround}] [expr {$y0 + $surround - $m1_surround}] \
        [expr {$x1 - $surround + $m1_surround}] [expr {$y1 - $surround + $m1_surround}]
    return $y1
}

proc draw_inv_pair {rules params} {
    set wn [dict get $params wn]
    set wp [dict get $params wp]
    set l [dict get $params l]
    set contact [dict get $rules contact]
    set m1_surround [dict get $rules m1_surround]

    # vss tap, nmos
    set tap_top [tap_strip $rules mvpsd mvpsc 0 0 [expr {0.66 + $l}]]
    set yn [expr {$tap_top + [dict get $rules diff_to_tap]}]
    set nmos [device_columns $rules mvndiff mvndc 0 $yn $wn $l]

    # gate contact between the devices
    set ypc [expr {[dict get $nmos y1] + [dict get $rules pc_to_diff]}]
    set ymc [expr {$ypc + $contact + [dict get $rules pc_to_mcon]}]
    set yp [expr {$ymc + $contact + [dict get $rules pc_to_diff]}]
    set yp [expr {max($yp, [dict get $nmos y1] + [dict get $rules ndiff_to_well] + [dict get $rules well_surround])}]

    # pmos, vdd tap
    set pmos [device_columns $rules mvpdiff mvpdc 0 $yp $wp $l]
    set ytap [expr {[dict get $pmos y1] + [dict get $rules diff_to_tap]}]
    set top [tap_strip $rules mvnsd mvnsc 0 $ytap [dict get $pmos x1]]

    set width [dict get $pmos x1]
    set well_surround [dict get $rules well_surround]
    rect nwell -$well_surround [expr {$yp - $well_surround}] [expr {$width + $well_surround}] [expr {$top + $well_surround}]

    # common gate
    set xg [dict get $nmos gate]
    set poly_ext [dict get $rules poly_ext]
    rect poly $xg [expr {$yn - $poly_ext}] [expr {$xg + $l}] $yn
    rect mvnfet $xg $yn [expr {$xg + $l}] [dict get $nmos y1]
    rect poly $xg [dict get $nmos y1] [expr {$xg + $l}] $yp
    rect mvpfet $xg $yp [expr {$xg + $l}] [dict get $pmos y1]
    rect poly $xg [dict get $pmos y1] [expr {$xg + $l}] [expr {[dict get $pmos y1] + $poly_ext}]

    set xc [expr {$xg + $l/2.0}]
    set half [expr {$contact/2.0}]
    rect pc [expr {$xc - $half}] $ypc [expr {$xc + $half}] [expr {$ypc + $contact}]
    rect locali [expr {$xc - $half - [dict get $rules li_ext]}] $ypc \
        [expr {$xc + $half + [dict get $rules li_ext]}] [expr {$ymc + $contact}]
    rect viali [expr {$xc - $half}] $ymc [expr {$xc + $half}] [expr {$ymc + $contact}]
    set in_pad [list [expr {$xc - $half - $m1_surround}] [expr {$ymc - $m1_surround}] [expr {$xc + $half + $m1_surround}] [expr {$ymc + $contact + $m1_surround}]]
    rect metal1 {*}$in_pad

    # drains joined on met1
    lassign [dict get $nmos drain] a b
    set out_bar [list [expr {$a - $m1_surround/2}] [expr {$yn + [dict get $rules diff_surround] - $m1_surround}] \
        [expr {$b + $m1_surround/2}] [expr {[dict get $pmos y1] - [dict get $rules diff_surround] + $m1_surround}]]
    rect metal1 {*}$out_bar

    # ports
    pin IN 1 {*}$in_pad
    pin OUT 2 {*}$out_bar
    lassign [dict get $pmos source] a b
    pin VDDI 3 $a [expr {$yp + 0.1}] $b [expr {[dict get $pmos y1] - 0.1}]
    lassign [dict get $nmos source] a b
    pin VSSI 4 $a [expr {$yn + 0.1}] $b [expr {[dict get $nmos y1] - 0.1}]
    pin VDD 5 0.2 [expr {$ytap + 0.12}] [expr {$width - 0.2}] [expr {$top - 0.12}]
    pin VSS 6 0.2 0.12 [expr {$width - 0.2}] [expr {$tap_top - 0.12}]
}

cellname create inv_pair
load inv_pair
units microns
snap internal
draw_inv_pair $rules $cell_params
cd [file join $cell_out mag]
save inv_pair
cd [file join $cell_out gds]
gds write inv_pair
