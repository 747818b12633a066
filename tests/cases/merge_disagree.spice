* merge_disagree.spice    Two fingers of one device with different parameters
.subckt cell a b g
X0 a g b b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.45u pre_layout=0
X1 b g a b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.45u pre_layout=1
.ends cell
