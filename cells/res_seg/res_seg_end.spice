* res_seg_end: end of a serpentine, a dummy segment with both heads on the substrate
.subckt res_seg_end SUB
x1 SUB SUB SUB res_seg
.ends
