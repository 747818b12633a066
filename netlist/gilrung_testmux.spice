* ----------------------------------------------------------------------------
* gilrung_testmux.spice    Test paths from the output and the ladder to the pad
* ----------------------------------------------------------------------------

.subckt gilrung_testmux out vdac pad en enb tap vdd vss

* ----------------------------------------------------------------------------
* Output channel
* ----------------------------------------------------------------------------
* Both drains sit on mid, where ng=2 shares one diffusion, so the gate's
* junction leakage reaches the pad through the smallest area.
* gate 0.14 to 0.97 kohm, worst at 1.195 V, ss, 2.7 V, 125 C
* l 0.6 um cuts off leakage at ff, 125 C from 0.59 to 0.15 nA
xswn mid en  out vss sg13_hv_nmos w=10u l=0.6u ng=2
* helps only near 1.2 V, kept small for its nwell leakage
xswp mid enb out vdd sg13_hv_pmos w=5u  l=0.4u ng=2

* ----------------------------------------------------------------------------
* Ladder tap channel
* ----------------------------------------------------------------------------
* Sized as the output channel's NMOS, so the shared rppd sets both paths.
* It has no PMOS. With VREF up and VDD at 0 V, vdac sits near VREF and a
* PMOS with its gate at 0 V would pass it to mid, where the output channel's
* p+ in its VDD well conducts into the unpowered VDD (15 uA at tt).
xtapn mid tap  vdac vss  sg13_hv_nmos w=10u l=0.6u ng=2

* ----------------------------------------------------------------------------
* Isolation resistor
* ----------------------------------------------------------------------------
* 18 squares, 4.7 kohm typical, holds the path at 4.3 to 6.2 kohm
xiso mid pad vss rppd w=2u l=36u b=0

.ends gilrung_testmux
