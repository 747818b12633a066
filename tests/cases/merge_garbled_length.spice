* merge_garbled_length.spice    A MOS with no l
.subckt cell a b g
X0 a g b b sg13_hv_pmos w=1u
+ ad=1p pd=1u as=1p ps=1u
.ends cell
