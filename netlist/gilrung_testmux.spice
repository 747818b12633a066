* ----------------------------------------------------------------------------
* gilrung_testmux.spice    Test path from the output to the pad
* ----------------------------------------------------------------------------

.subckt gilrung_testmux out pad en enb vdd vss

* transmission gate
* Both drains sit on mid, where ng=2 shares one diffusion, so the gate's
* junction leakage reaches the pad through the smallest area.
* gate 0.14 to 0.97 kohm, worst at 1.195 V, ss, 2.7 V, 125 C
* l 0.6 um cuts off leakage at ff, 125 C from 0.59 to 0.15 nA
xswn mid en  out vss sg13_hv_nmos w=10u l=0.6u ng=2
* helps only near 1.2 V, kept small for its nwell leakage
xswp mid enb out vdd sg13_hv_pmos w=5u  l=0.4u ng=2

* isolation resistor
* 18 squares, 4.7 kohm typical, holds the path at 4.3 to 6.2 kohm
xiso mid pad vss rppd w=2u l=36u b=0

.ends gilrung_testmux
