source [file join [file dirname [file dirname [file normalize [info script]]]] finger.tcl]

draw_leaf switch_p {draw_switch $rules $cell_params p}
cd [file join $cell_out mag]
save switch_p
cd [file join $cell_out gds]
gds write switch_p
