* serpentine: three res_seg in series between the dummy segments of two res_seg_end
.subckt serpentine A B SUB
xl SUB SUB SUB res_seg
x1 A j1 SUB res_seg
x2 j2 j1 SUB res_seg
x3 j2 B SUB res_seg
xr SUB SUB SUB res_seg
.ends
