* merge_garbled_nets.spice    A MOS with three nets
.subckt cell a b g
X0 a g b sg13_lv_pmos w=1u l=0.13u
.ends cell
