source [file join [file dirname [file dirname [file normalize [info script]]]] finger.tcl]

set leaf [draw_leaf switch_p {draw_switch $rules $cell_params p}]
draw_leaf switch_p_row3 {row_of_three switch_p $leaf {D G S} {B}}
cd [file join $cell_out mag]
save switch_p_row3
cd [file join $cell_out gds]
gds write switch_p_row3
