* res_seg_row3: three res_seg joined into a serpentine
.subckt res_seg_row3 A B SUB
x1 A j1 SUB res_seg
x2 j2 j1 SUB res_seg
x3 j2 B SUB res_seg
.ends
