* ----------------------------------------------------------------------------
* gilrung_bias.spice    Beta-multiplier current reference
* ----------------------------------------------------------------------------

.subckt gilrung_bias vbp sleep sleep_b vdd vss

* ----------------------------------------------------------------------------
* PMOS mirror
* ----------------------------------------------------------------------------
* The unit PMOS is w=12u l=1u ng=2, and it carries 5 uA (typical) with its gate
* on vbp. Every current source fed from vbp is a whole number of these units.
* vdsat 0.16 V typical, 0.22 V at ss, 2.7 V, 125 C
xmirror_ref  vbp   vbp  vdd  vdd  sg13_hv_pmos w=12u l=1u ng=2
xmirror_out  gate  vbp  vdd  vdd  sg13_hv_pmos w=12u l=1u ng=2

* ----------------------------------------------------------------------------
* NMOS pair and resistor
* ----------------------------------------------------------------------------
* Four copies of the unit set K = 4. The current follows 1/(mobility R^2), so
* it spans 3.9 uA (ss_cold) to 7.8 uA (ff_hot) per branch.
xunit        gate  gate  vss     vss  sg13_hv_nmos w=4u l=2u
xscaled1     vbp   gate  source  vss  sg13_hv_nmos w=4u l=2u
xscaled2     vbp   gate  source  vss  sg13_hv_nmos w=4u l=2u
xscaled3     vbp   gate  source  vss  sg13_hv_nmos w=4u l=2u
xscaled4     vbp   gate  source  vss  sg13_hv_nmos w=4u l=2u
* 22.5 kohm typical, sets 5 uA per branch
xdegen       source  vss  vss  rppd w=3u l=260u b=0

* ----------------------------------------------------------------------------
* Start-up leg
* ----------------------------------------------------------------------------
* The trickle stack holds sense high only while gate is low. Once the loop
* runs, xsense pulls sense to a few mV and xkick is off (20 pA at ff_hot).
* 400 um of channel keeps the trickle at 15 to 90 nA over the corners, and its
* gates sit on gate so that it weakens as the loop comes up.
xtrickle1    trickle1  gate  vdd       vdd  sg13_hv_pmos w=0.4u l=100u
xtrickle2    trickle2  gate  trickle1  vdd  sg13_hv_pmos w=0.4u l=100u
xtrickle3    trickle3  gate  trickle2  vdd  sg13_hv_pmos w=0.4u l=100u
xtrickle4    trickle4  gate  trickle3  vdd  sg13_hv_pmos w=0.4u l=100u
* Cuts the trickle in sleep. It drops about a threshold, from the stack's headroom.
* It sits at the sense end, so that the stack rests at VDD through its
* own channels in sleep. At the VDD end it left the stack nodes floating,
* and at ff_hot one sat at -2.3 V when the pad bench woke the macro.
xtrickle_cut sense     sleep trickle4  vdd  sg13_hv_pmos w=1u l=0.45u
* same as xunit, sinks 5 uA against at most 90 nA of trickle
xsense       sense  gate   vss  vss  sg13_hv_nmos w=4u l=2u
* pulls vbp down and so forces current into xunit while the loop is dead
xkick        vbp    sense  vss  vss  sg13_hv_nmos w=1u l=1u

* ----------------------------------------------------------------------------
* Sleep clamps
* ----------------------------------------------------------------------------
* vbp at VDD turns off every current source fed from it, and gate at VSS the
* NMOS pair. sense is held low as well, so xkick stays off and never fights
* the vbp clamp. On wake the trickle charges sense again and kicks the loop.
xclamp_vbp   vbp    sleep_b  vdd  vdd  sg13_hv_pmos w=4u l=0.45u
xclamp_gate  gate   sleep    vss  vss  sg13_hv_nmos w=1u l=0.45u
xclamp_sense sense  sleep    vss  vss  sg13_hv_nmos w=1u l=0.45u

.ends gilrung_bias
