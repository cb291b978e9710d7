source $cell_paint

# the head ends 0.62 um inside the box, so that its resistor implant, 0.2 um
# beyond the head, stays 0.84 um from that of a facing row (rpm.2)
set rules [dict create \
    width          0.69 \
    head           2.16 \
    length_trim    0.08 \
    side_space     0.24 \
    end_space      0.62 \
    tap_space      0.48 \
    contact        0.17 \
    tap_surround   0.12 \
    mcon_inset     0.08 \
    m1_surround    0.06 \
]

# abutment box, given in the current units; Magic stores it in internal units
proc fixed_bbox {x0 y0 x1 y1} {
    property FIXED_BBOX [list $x0 $y0 $x1 $y1]
}

# resistor head with its mcon columns and met1 pad
proc head {rules x0 y0} {
    set width [dict get $rules width]
    set inset [dict get $rules mcon_inset]
    set surround [dict get $rules m1_surround]
    set x1 [expr {$x0 + $width}]
    set y1 [expr {$y0 + [dict get $rules head]}]
    rect xpc $x0 $y0 $x1 $y1
    rect viali [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    set pad [list [expr {$x0 + $inset - $surround}] [expr {$y0 + $inset - $surround}] \
        [expr {$x1 - $inset + $surround}] [expr {$y1 - $inset + $surround}]]
    rect metal1 {*}$pad
    return $pad
}

proc draw_res_seg {rules params} {
    set l [dict get $params l]
    set width [dict get $rules width]
    set contact [dict get $rules contact]
    set surround [dict get $rules tap_surround]
    set cell_width [expr {$width + 2*[dict get $rules side_space]}]

    # substrate tap and rail along the bottom edge
    set tap_top [expr {$contact + 2*$surround}]
    rect mvpsd 0 0 $cell_width $tap_top
    rect mvpsc $surround $surround [expr {$cell_width - $surround}] [expr {$tap_top - $surround}]
    rect locali 0 $surround $cell_width [expr {$tap_top - $surround}]
    rect viali $surround $surround [expr {$cell_width - $surround}] [expr {$tap_top - $surround}]
    set rail [list 0 [expr {$surround - [dict get $rules m1_surround]}] $cell_width [expr {$tap_top - $surround + [dict get $rules m1_surround]}]]
    rect metal1 {*}$rail

    # Magic extracts the body as drawn plus the two trims, as the kit's own drawing does
    set x0 [dict get $rules side_space]
    set y0 [expr {$tap_top + [dict get $rules tap_space]}]
    set bottom [head $rules $x0 $y0]
    set body_y0 [expr {$y0 + [dict get $rules head]}]
    set body_y1 [expr {$body_y0 + $l - 2*[dict get $rules length_trim]}]
    rect xhrpoly $x0 $body_y0 [expr {$x0 + $width}] $body_y1
    set top [head $rules $x0 $body_y1]

    set cell_height [expr {$body_y1 + [dict get $rules head] + [dict get $rules end_space]}]
    fixed_bbox 0 0 $cell_width $cell_height

    # ports
    pin A 1 {*}$top
    pin B 2 {*}$bottom
    pin SUB 3 {*}$rail
}

cellname create res_seg
load res_seg
units microns
snap internal
draw_res_seg $rules $cell_params
cd [file join $cell_out mag]
save res_seg
cd [file join $cell_out gds]
gds write res_seg
