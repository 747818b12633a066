* ----------------------------------------------------------------------------
* gilrung_buffer.spice    Two-stage Miller output buffer
* ----------------------------------------------------------------------------

.subckt gilrung_buffer inp inn out vbp sleep vdd vss

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* Two bias units, 10 uA typical. vdsat 0.21 V at ss, 2.7 V, 125 C, where
* code 255 leaves it 0.85 V.
xtail        tail  vbp  vdd   vdd   sg13_hv_pmos w=24u l=1u ng=4

* The pair's well is tied to tail. Its threshold then stays near 0.5 to
* 0.8 V, so the tail keeps its headroom at code 255.
* gm 77 uS typical, 40 um2 each for 0.7 mV sigma of threshold
xinput_n     mirror  inn  tail  tail  sg13_hv_pmos w=40u l=1u ng=4
xinput_p     first   inp  tail  tail  sg13_hv_pmos w=40u l=1u ng=4

* Kept near threshold so that the pair stays saturated with 0.225 V in at
* ff_hot. 64 um2 each for 0.9 mV sigma.
xmirror_in   mirror  mirror  vss  vss  sg13_hv_nmos w=32u l=2u ng=4
xmirror_out  first   mirror  vss  vss  sg13_hv_nmos w=32u l=2u ng=4

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* W/L 1600 holds vdsat at 0.147 V at ff_hot, below the 0.225 V output at
* code 48. Its gate sits within 60 mV of mirror, which keeps the systematic
* offset under 1 mV.
xdriver      out  first  vss  vss  sg13_hv_nmos w=800u l=0.5u ng=40
* Twenty bias units, 100 uA typical
xsource      out  vbp    vdd  vdd  sg13_hv_pmos w=240u l=1u ng=40

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* 2.5 pF typical. Slew is the tail over this, about 2.7 V/us at ss_cold.
* 1.3 kohm typical, above 1/gm of xdriver, so the zero lies in the left half
xnull        first  comp  vss  rppd w=2u l=10u b=0
xmiller      comp   out   cap_cmim w=41u l=41u

* ----------------------------------------------------------------------------
* Sleep clamps
* ----------------------------------------------------------------------------
* With vbp at VDD the tail and xsource are off. first is pulled low so that
* xdriver stays off, and out is held at VSS for the regulator.
xclamp_first first  sleep  vss  vss  sg13_hv_nmos w=1u l=0.45u
xclamp_out   out    sleep  vss  vss  sg13_hv_nmos w=40u l=0.45u ng=4

.ends gilrung_buffer
