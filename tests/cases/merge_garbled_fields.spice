* merge_garbled_fields.spice    A capacitor with no value
.subckt cell a b
X0 a b a b sg13_hv_nmos w=1u l=0.45u
Cw0 a b
.ends cell
