source [file join [file dirname [file dirname [file normalize [info script]]]] finger.tcl]

draw_leaf switch_n {draw_switch $rules $cell_params n}
cd [file join $cell_out mag]
save switch_n
cd [file join $cell_out gds]
gds write switch_n
