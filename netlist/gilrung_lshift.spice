* ----------------------------------------------------------------------------
* gilrung_lshift.spice    VDD_LV to VDD latching level shifter
* ----------------------------------------------------------------------------

.subckt gilrung_lshift in q qb vdd vdd_lv vss

* ----------------------------------------------------------------------------
* Complement input
* ----------------------------------------------------------------------------

xinvn     inb  in   vss     vss     sg13_lv_nmos w=1u  l=0.13u ng=1  ; one pull-down gate of load
xinvp     inb  in   vdd_lv  vdd_lv  sg13_lv_pmos w=2u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* The pull-downs see only VDD_LV on the gate. At sf, VDD 3.6 V, VDD_LV 1.08 V
* and -40 C each sinks 2.6 times the current of the fully-on PMOS it fights
* (337 uA against 130 uA at half VDD), and 2.6 times at ss there too.

xpullx    x    in   vss  vss  sg13_hv_nmos w=10u l=0.45u ng=2  ; 2.6x the PMOS at sf, 3.6 V / 1.08 V, -40 C
xpully    y    inb  vss  vss  sg13_hv_nmos w=10u l=0.45u ng=2  ; matched to xpullx
xloadx    x    y    vdd  vdd  sg13_hv_pmos w=1u  l=1u    ng=1  ; long to lose the fight, 130 uA at sf, -40 C
xloady    y    x    vdd  vdd  sg13_hv_pmos w=1u  l=1u    ng=1  ; matched to xloadx

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
* q is taken from y and qb from x, each through two inverters. The falling
* latch node leads and the rising one lags, so the output going low moves
* first and a leg opens its conducting switch before the other one closes.
* Taking q and qb from opposite sides with one inverter each would reverse
* that order and let both switches of a leg conduct from VREF to VSS, drawing
* about 50 mA from VREF against the 5 mA of gate feedthrough left here.

xdrvyn    yb   y    vss  vss  sg13_hv_nmos w=1u  l=0.45u ng=1  ; light load on the latch node
xdrvyp    yb   y    vdd  vdd  sg13_hv_pmos w=2u  l=0.4u  ng=1
xoutqn    q    yb   vss  vss  sg13_hv_nmos w=10u l=0.45u ng=2  ; fast fall into the switch gates of one leg
xoutqp    q    yb   vdd  vdd  sg13_hv_pmos w=10u l=0.4u  ng=2  ; slower rise keeps the break before the make

xdrvxn    xb   x    vss  vss  sg13_hv_nmos w=1u  l=0.45u ng=1
xdrvxp    xb   x    vdd  vdd  sg13_hv_pmos w=2u  l=0.4u  ng=1
xoutbn    qb   xb   vss  vss  sg13_hv_nmos w=10u l=0.45u ng=2
xoutbp    qb   xb   vdd  vdd  sg13_hv_pmos w=10u l=0.4u  ng=2

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------

xwire_inb  inb  vss  cparasitic c=3f
xwire_x    x    vss  cparasitic c=3f
xwire_y    y    vss  cparasitic c=3f
xwire_xb   xb   vss  cparasitic c=2f
xwire_yb   yb   vss  cparasitic c=2f

.ends gilrung_lshift
