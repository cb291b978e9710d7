source [file join [file dirname [file dirname [file normalize [info script]]]] finger.tcl]

draw_leaf finger_endcap {draw_endcap $rules $cell_params}
cd [file join $cell_out mag]
save finger_endcap
cd [file join $cell_out gds]
gds write finger_endcap
