* ----------------------------------------------------------------------------
* gilrung_power.spice    Logic-supply detector and sleep control
* ----------------------------------------------------------------------------

.subckt gilrung_power vdd_lv asleep lv_low sleep sleep_b vdd vss

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
* det sits at VDD while VDD_LV is absent and falls once xsense outruns the
* load. The release threshold lies where xsense, near its threshold voltage,
* carries the load current, so it falls with temperature: 0.54 V at ff, 2.7 V,
* 125 C and 0.88 V at ss, 3.6 V, -40 C.

xsense    det     vdd_lv  vss   vss   sg13_hv_nmos w=1u   l=17u   ng=1  ; sets the release threshold near 0.7 V
xload     det     vss     vdd   vdd   sg13_hv_pmos w=0.3u l=400u  ng=1  ; 0.074 uA at ff_hot, 0.12 uA at ff, -40 C

* The load alone cannot follow a 1 us VDD ramp, so xlift carries det up with
* VDD. Its bottom plate is on vdd, where its substrate capacitance does no harm.
xlift     det     vdd     cap_cmim w=26u l=26u                        ; 1 pF, keeps det above 0.95 VDD on the ramp

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------

xdetn     detb    det     vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1  ; low trip point, detb falls early on a ramp
xdetp     detb    det     vdd   vdd   sg13_hv_pmos w=0.5u l=0.4u  ng=1
xlown     lv_low  detb    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xlowp     lv_low  detb    vdd   vdd   sg13_hv_pmos w=4u   l=0.4u  ng=1  ; 11 reset gates, full level from VDD = 1 V

* ----------------------------------------------------------------------------
* Sleep
* ----------------------------------------------------------------------------

xnorna    sleep_b asleep  vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xnornb    sleep_b lv_low  vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xnornc    sleep_b det     vss   vss   sg13_hv_nmos w=4u   l=0.45u ng=1  ; det leads lv_low on a ramp
xnorpa    norp    asleep  vdd   vdd   sg13_hv_pmos w=4u   l=0.4u  ng=1  ; series pair, twice the width
xnorpb    sleep_b lv_low  norp  vdd   sg13_hv_pmos w=4u   l=0.4u  ng=1
xsleepn   sleep   sleep_b vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1  ; four clamp gates
xsleepp   sleep   sleep_b vdd   vdd   sg13_hv_pmos w=4u   l=0.4u  ng=1

.ends gilrung_power
