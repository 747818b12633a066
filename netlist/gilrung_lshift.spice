* ----------------------------------------------------------------------------
* gilrung_lshift.spice    VDD_LV to VDD latching level shifter
* ----------------------------------------------------------------------------

.subckt gilrung_lshift in reset enable u ub d vdd vdd_lv vss

* ----------------------------------------------------------------------------
* Complement input
* ----------------------------------------------------------------------------

xinvn     inb   in    vss     vss     sg13_lv_nmos w=1u   l=0.13u ng=1  ; one pull-down gate of load
xinvp     inb   in    vdd_lv  vdd_lv  sg13_lv_pmos w=2u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* The pull-downs see only VDD_LV on the gate. At sf, VDD 3.6 V, VDD_LV 1.08 V
* and -40 C each sinks 2.6 times the current of the fully-on PMOS it fights
* (337 uA against 130 uA at half VDD), and 2.6 times at ss there too.

xpullx    x     in    vss   vss   sg13_hv_nmos w=10u  l=0.45u ng=2  ; 2.6x the PMOS at sf, 3.6 V / 1.08 V, -40 C
xpully    y     inb   vss   vss   sg13_hv_nmos w=10u  l=0.45u ng=2  ; matched to xpullx
xloadx    x     y     vdd   vdd   sg13_hv_pmos w=1u   l=1u    ng=1  ; long to lose the fight, 130 uA at sf, -40 C
xloady    y     x     vdd   vdd   sg13_hv_pmos w=1u   l=1u    ng=1  ; matched to xloadx

* Reset while VDD_LV is absent
* reset follows VDD up while VDD_LV is missing and pulls y, which u follows,
* so the latch comes up on its off side. It is wider and shorter than
* xloady, which it must overcome, and it is off whenever VDD_LV is up.
xreset    y     reset vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1

* ----------------------------------------------------------------------------
* Up switch lines
* ----------------------------------------------------------------------------
* u and ub follow y, but only once the down line has fallen below the
* threshold of its sense inverter (dlow high), so the up switch never turns
* on while the down switch conducts. Both drivers are weak, so the up switch
* opens and closes over about 3 ns. Its channel and its sw node then take
* their charge from VREF slowly enough that the 10 ohm source moves less than
* 25 mV, where 0.4 ns edges moved it by more than 100 mV.

xnuan     nu    y     nua   vss   sg13_hv_nmos w=2u   l=0.45u ng=1
xnubn     nua   dlow  vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1
xnuap     nu    y     vdd   vdd   sg13_hv_pmos w=1u   l=0.4u  ng=1
xnubp     nu    dlow  vdd   vdd   sg13_hv_pmos w=1u   l=0.4u  ng=1

xoutun    u     nu    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1  ; up NMOS off over 3 ns at ff, 125 C
xoutup    u     nu    vdd   vdd   sg13_hv_pmos w=1u   l=0.4u  ng=1  ; up NMOS on over several ns

xnubn2    nub   nu    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xnubp2    nub   nu    vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1

xoutbn    ub    nub   vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1  ; up PMOS on with the up NMOS
xoutbp    ub    nub   vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1  ; up PMOS off ahead of the up NMOS

* ----------------------------------------------------------------------------
* Down switch line
* ----------------------------------------------------------------------------
* d follows x, but rises only once u has fallen below the threshold of its
* sense inverter (ulow high), and only while enable is high. It falls fast,
* because the down switch must be off before y has risen and the up lines
* start to move. Its slow rise only discharges sw into VSS.
* enable low holds the down switch off. With VREF up and VDD below about
* 1 V an up PMOS conducts whatever its gate, which reaches only VDD, so a
* down switch turned on then would draw current from VREF.

xndan     nd    x      nda   vss   sg13_hv_nmos w=2u   l=0.45u ng=1
xndbn     nda   ulow   ndb   vss   sg13_hv_nmos w=2u   l=0.45u ng=1
xndcn     ndb   enable vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1
xndap     nd    x      vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1
xndbp     nd    ulow   vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1
xndcp     nd    enable vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1

xoutdn    d     nd    vss   vss   sg13_hv_nmos w=6u   l=0.45u ng=2  ; down NMOS off within about 1 ns
xoutdp    d     nd    vdd   vdd   sg13_hv_pmos w=1u   l=0.4u  ng=1

* ----------------------------------------------------------------------------
* Gate-line senses
* ----------------------------------------------------------------------------
* A strong NMOS against a weak, long PMOS pulls each threshold well below
* half VDD, so a line reads low only once its switch is nearly off.

xsenun    ulow  u     vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1
xsenup    ulow  u     vdd   vdd   sg13_hv_pmos w=0.5u l=2u    ng=1
xsendn    dlow  d     vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1
xsendp    dlow  d     vdd   vdd   sg13_hv_pmos w=0.5u l=2u    ng=1

.ends gilrung_lshift
