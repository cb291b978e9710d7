source [file join [file dirname [file dirname [file normalize [info script]]]] finger.tcl]

set leaf [draw_leaf switch_n {draw_switch $rules $cell_params n}]
draw_leaf switch_n_row3 {row_of_three switch_n $leaf {D G S} {B}}
cd [file join $cell_out mag]
save switch_n_row3
cd [file join $cell_out gds]
gds write switch_n_row3
