* ----------------------------------------------------------------------------
* gilrung_ladder.spice    Binary R-2R ladder with VREF/VSS switches
* ----------------------------------------------------------------------------

.subckt gilrung_ladder vref vdac u7 u6 u5 u4 u3 u2 u1 u0 ub7 ub6 ub5 ub4 ub3 ub2 ub1 ub0
+ d7 d6 d5 d4 d3 d2 d1 d0 vdd vss

* Termination-leg correction in um, added to the length of each of the two
* termination units (86.7 ohm per um at typical sheet), and copied into the
* layout script. It cannot cancel the switch resistance error, only trim its
* code dependence. The schematic sweep puts the least DNL at the MSB
* transition, where mismatch dominates, at 0.2 um. Its worst DNL over all
* codes falls further up to 6.7 um, but only by moving code 128 by up to
* 0.038 LSB, so that value is not taken.
.param termination_dl = 0.2

* ----------------------------------------------------------------------------
* Series units (R)
* ----------------------------------------------------------------------------
* Every unit is 3u x 180u (540 um2), set by the mismatch share of the DNL budget.

xseries1  n1    n0    vss  rppd w=3u l=180u b=0
xseries2  n2    n1    vss  rppd w=3u l=180u b=0
xseries3  n3    n2    vss  rppd w=3u l=180u b=0
xseries4  n4    n3    vss  rppd w=3u l=180u b=0
xseries5  n5    n4    vss  rppd w=3u l=180u b=0
xseries6  n6    n5    vss  rppd w=3u l=180u b=0
xseries7  vdac  n6    vss  rppd w=3u l=180u b=0

* ----------------------------------------------------------------------------
* Bit legs (2R)
* ----------------------------------------------------------------------------

xleg7a    vdac  mid7  vss  rppd w=3u l=180u b=0
xleg7b    mid7  sw7   vss  rppd w=3u l=180u b=0
xleg6a    n6    mid6  vss  rppd w=3u l=180u b=0
xleg6b    mid6  sw6   vss  rppd w=3u l=180u b=0
xleg5a    n5    mid5  vss  rppd w=3u l=180u b=0
xleg5b    mid5  sw5   vss  rppd w=3u l=180u b=0
xleg4a    n4    mid4  vss  rppd w=3u l=180u b=0
xleg4b    mid4  sw4   vss  rppd w=3u l=180u b=0
xleg3a    n3    mid3  vss  rppd w=3u l=180u b=0
xleg3b    mid3  sw3   vss  rppd w=3u l=180u b=0
xleg2a    n2    mid2  vss  rppd w=3u l=180u b=0
xleg2b    mid2  sw2   vss  rppd w=3u l=180u b=0
xleg1a    n1    mid1  vss  rppd w=3u l=180u b=0
xleg1b    mid1  sw1   vss  rppd w=3u l=180u b=0
xleg0a    n0    mid0  vss  rppd w=3u l=180u b=0
xleg0b    mid0  sw0   vss  rppd w=3u l=180u b=0

* ----------------------------------------------------------------------------
* Termination leg (2R)
* ----------------------------------------------------------------------------

xterma    n0       midterm  vss  rppd w=3u l={(180+termination_dl)*1e-6} b=0
xtermb    midterm  swterm   vss  rppd w=3u l={(180+termination_dl)*1e-6} b=0

* always-on switch, a copy of a leg's VSS switch so the leg and termination match
xtermn    swterm  vdd  vss  vss  sg13_hv_nmos w=160u l=0.45u ng=16

* ----------------------------------------------------------------------------
* Dummies
* ----------------------------------------------------------------------------
* Both ends tied to VSS so they carry no current. They only keep the end units
* of the row in a matched surrounding.

xdummy1   vss  vss  vss  rppd w=3u l=180u b=0
xdummy2   vss  vss  vss  rppd w=3u l=180u b=0
xdummy3   vss  vss  vss  rppd w=3u l=180u b=0
xdummy4   vss  vss  vss  rppd w=3u l=180u b=0

* ----------------------------------------------------------------------------
* Leg switches
* ----------------------------------------------------------------------------
* Each leg has three gate lines from its level shifter: u drives the up
* NMOS, ub the up PMOS, and d the down NMOS. The shifter moves u and ub
* together, so the charges that their gates couple into VREF cancel, and it
* moves d so that the down switch is off before the up switch turns on and
* the up switch is off before the down switch turns on.
* VREF switch: NMOS 320u carries most of the conductance at 1.2 V. Its PMOS
* sits in an n-well tied to VREF, not VDD, because with the well at VDD the
* body effect leaves it nearly off (9.7 kohm per 10 um at sf, 2.7 V).
* VSS switch: NMOS 160u, sized so the two switches of a leg stay within 5 ohm
* of each other at every corner. It has no PMOS: one near 0 V cannot
* conduct, and with VREF up and VDD at 0 every sw node sits at VREF through
* its up PMOS, where a PMOS with its gate at 0 would conduct from VREF to VSS
* (0.34 to 0.66 mA for the whole ladder, even with its well on VREF).

* bit 7
xup7n     sw7  u7   vref  vss   sg13_hv_nmos w=320u l=0.45u ng=32  ; 16.5 ohm with PMOS at ss, 2.7 V, 125 C
xup7p     sw7  ub7  vref  vref  sg13_hv_pmos w=240u l=0.4u  ng=24  ; 22 % of the conductance at ss, 125 C
xdown7n   sw7  d7   vss   vss   sg13_hv_nmos w=160u l=0.45u ng=16  ; 14.6 ohm at ss, 2.7 V, 125 C

* bit 6
xup6n     sw6  u6   vref  vss   sg13_hv_nmos w=320u l=0.45u ng=32
xup6p     sw6  ub6  vref  vref  sg13_hv_pmos w=240u l=0.4u  ng=24
xdown6n   sw6  d6   vss   vss   sg13_hv_nmos w=160u l=0.45u ng=16

* bit 5
xup5n     sw5  u5   vref  vss   sg13_hv_nmos w=320u l=0.45u ng=32
xup5p     sw5  ub5  vref  vref  sg13_hv_pmos w=240u l=0.4u  ng=24
xdown5n   sw5  d5   vss   vss   sg13_hv_nmos w=160u l=0.45u ng=16

* bit 4
xup4n     sw4  u4   vref  vss   sg13_hv_nmos w=320u l=0.45u ng=32
xup4p     sw4  ub4  vref  vref  sg13_hv_pmos w=240u l=0.4u  ng=24
xdown4n   sw4  d4   vss   vss   sg13_hv_nmos w=160u l=0.45u ng=16

* bit 3
xup3n     sw3  u3   vref  vss   sg13_hv_nmos w=320u l=0.45u ng=32
xup3p     sw3  ub3  vref  vref  sg13_hv_pmos w=240u l=0.4u  ng=24
xdown3n   sw3  d3   vss   vss   sg13_hv_nmos w=160u l=0.45u ng=16

* bit 2
xup2n     sw2  u2   vref  vss   sg13_hv_nmos w=320u l=0.45u ng=32
xup2p     sw2  ub2  vref  vref  sg13_hv_pmos w=240u l=0.4u  ng=24
xdown2n   sw2  d2   vss   vss   sg13_hv_nmos w=160u l=0.45u ng=16

* bit 1
xup1n     sw1  u1   vref  vss   sg13_hv_nmos w=320u l=0.45u ng=32
xup1p     sw1  ub1  vref  vref  sg13_hv_pmos w=240u l=0.4u  ng=24
xdown1n   sw1  d1   vss   vss   sg13_hv_nmos w=160u l=0.45u ng=16

* bit 0
xup0n     sw0  u0   vref  vss   sg13_hv_nmos w=320u l=0.45u ng=32
xup0p     sw0  ub0  vref  vref  sg13_hv_pmos w=240u l=0.4u  ng=24
xdown0n   sw0  d0   vss   vss   sg13_hv_nmos w=160u l=0.45u ng=16

.ends gilrung_ladder
