* merge_garbled_parameter.spice    A MOS parameter with no name
.subckt cell a b g
X0 a g b b sg13_hv_nmos w=1u l=0.45u
X1 a g b b sg13_hv_nmos w=1u l=0.45u 0.4u
.ends cell
