source [file join [file dirname [file dirname [file normalize [info script]]]] finger.tcl]

set leaf [draw_leaf inv_pair {draw_inv_pair $rules $cell_params}]
draw_leaf inv_pair_row3 {row_of_three inv_pair $leaf {IN OUT VDDI VSSI} {VDD VSS}}
cd [file join $cell_out mag]
save inv_pair_row3
cd [file join $cell_out gds]
gds write inv_pair_row3
