source [file join [file dirname [file dirname [file normalize [info script]]]] finger.tcl]

set pair [draw_leaf inv_pair {draw_inv_pair $rules [dict get $cell_params inv_pair]}]
set header [draw_leaf switch_p {draw_switch $rules [dict get $cell_params switch_p] p}]
set footer [draw_leaf switch_n {draw_switch $rules [dict get $cell_params switch_n] n}]
set cap [draw_leaf finger_endcap {draw_endcap $rules [dict get $cell_params switch_n]}]

draw_leaf finger_row {
    lassign [place_row [list \
        finger_endcap [dict get $cap width] 1 \
        inv_pair [dict get $pair width] 0 \
        switch_p [dict get $header width] 0 \
        switch_n [dict get $footer width] 0 \
        finger_endcap [dict get $cap width] 0]] total placed
    lassign $placed - x_pair x_header x_footer x_cap

    # ports in the order of the schematic
    set index 0
    foreach name {IN OUT VDDI VSSI} {
        row_pin $name [incr index] $x_pair [dict get $pair pins $name]
    }
    foreach {leaf x role} [list $header $x_header HEADER $footer $x_footer FOOTER] {
        foreach name {D G S} {
            row_pin ${role}_$name [incr index] $x [dict get $leaf pins $name]
        }
    }
    foreach name {VDD VSS} {
        lassign [dict get $pair pins $name] - y0 - y1
        row_pin $name [incr index] $x_pair [list 0 $y0 [expr {$x_cap - $x_pair}] $y1]
    }
    abutment_box $total [dict get $pair height]
}
cd [file join $cell_out mag]
save finger_row
cd [file join $cell_out gds]
gds write finger_row
