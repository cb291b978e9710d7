source [file join [file dirname [file dirname [file normalize [info script]]]] finger.tcl]

draw_leaf inv_pair {draw_inv_pair $rules $cell_params}
cd [file join $cell_out mag]
save inv_pair
cd [file join $cell_out gds]
gds write inv_pair
