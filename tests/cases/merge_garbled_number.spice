* merge_garbled_number.spice    A finger width that is not a number
.subckt cell a b g
X0 a g b b sg13_lv_nmos w=1u l=0.13u
X1 a g b b sg13_lv_nmos w=1.0x l=0.13u
.ends cell
