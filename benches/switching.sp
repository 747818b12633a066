Gilrung switching bench: through current of every leg on code steps
* ----------------------------------------------------------------------------
* switching.sp    Whole DAC, current through both switches of a leg
* ----------------------------------------------------------------------------

.include netlist/gilrung.spice
.include benches/drivers.spice
.include build/seq/gilrung_seq.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vdd    vdd      0    {vdd}
vlv    vdd_lv   0    {vdd_lv}
vref   vref_src 0    1.2
rref   vref_src vref 10

* ----------------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------------
* Codes 0, 255, 0, 127, 128, 127, 48 and 255, one every 200 ns, so that
* every leg turns on and off at least twice, alone and with others.

vbit7  s7 0 pwl(0 0 200n 0 200.2n {vdd_lv} 400n {vdd_lv} 400.2n 0 800n 0 800.2n {vdd_lv} 1000n {vdd_lv} 1000.2n 0 1400n 0 1400.2n {vdd_lv})
vbit6  s6 0 pwl(0 0 200n 0 200.2n {vdd_lv} 400n {vdd_lv} 400.2n 0 600n 0 600.2n {vdd_lv} 800n {vdd_lv} 800.2n 0 1000n 0 1000.2n {vdd_lv} 1200n {vdd_lv} 1200.2n 0 1400n 0 1400.2n {vdd_lv})
vbit5  s5 0 pwl(0 0 200n 0 200.2n {vdd_lv} 400n {vdd_lv} 400.2n 0 600n 0 600.2n {vdd_lv} 800n {vdd_lv} 800.2n 0 1000n 0 1000.2n {vdd_lv})
vbit4  s4 0 pwl(0 0 200n 0 200.2n {vdd_lv} 400n {vdd_lv} 400.2n 0 600n 0 600.2n {vdd_lv} 800n {vdd_lv} 800.2n 0 1000n 0 1000.2n {vdd_lv})
vbit3  s3 0 pwl(0 0 200n 0 200.2n {vdd_lv} 400n {vdd_lv} 400.2n 0 600n 0 600.2n {vdd_lv} 800n {vdd_lv} 800.2n 0 1000n 0 1000.2n {vdd_lv} 1200n {vdd_lv} 1200.2n 0 1400n 0 1400.2n {vdd_lv})
vbit2  s2 0 pwl(0 0 200n 0 200.2n {vdd_lv} 400n {vdd_lv} 400.2n 0 600n 0 600.2n {vdd_lv} 800n {vdd_lv} 800.2n 0 1000n 0 1000.2n {vdd_lv} 1200n {vdd_lv} 1200.2n 0 1400n 0 1400.2n {vdd_lv})
vbit1  s1 0 pwl(0 0 200n 0 200.2n {vdd_lv} 400n {vdd_lv} 400.2n 0 600n 0 600.2n {vdd_lv} 800n {vdd_lv} 800.2n 0 1000n 0 1000.2n {vdd_lv} 1200n {vdd_lv} 1200.2n 0 1400n 0 1400.2n {vdd_lv})
vbit0  s0 0 pwl(0 0 200n 0 200.2n {vdd_lv} 400n {vdd_lv} 400.2n 0 600n 0 600.2n {vdd_lv} 800n {vdd_lv} 800.2n 0 1000n 0 1000.2n {vdd_lv} 1200n {vdd_lv} 1200.2n 0 1400n 0 1400.2n {vdd_lv})
vten   st 0 0
vsel   ssel 0 0
vpd    spd  0 0
vclk   sclk 0 0
vrst   srst 0 {vdd_lv}

xdrivers s7 s6 s5 s4 s3 s2 s1 s0 st ssel spd sclk srst
+ c7 c6 c5 c4 c3 c2 c1 c0 ten tsel tpd clk rstn vdd_lv 0 gilrung_drivers

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------

xdut vdd vdd_lv 0 vref c7 c6 c5 c4 c3 c2 c1 c0 ten tsel tpd clk rstn done out pad gilrung
cload out 0 10p
rtest pad 0 10meg
ctest pad 0 20p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The switches are probed by the names that the finger merge gives the
* extracted ladder's devices (model, drain, gate, source and bulk nets). The
* through current of a leg is the smaller of its up-switch channel current
* (NMOS and PMOS) and its down-switch channel current, at each instant, so
* it is only large while both switches conduct. A leg that conducted fully
* on both sides would pass about 40 mA. The charge is the through current's
* integral over the 50 ns after a code edge, the largest of the seven.

* KLU, chosen by measurement (Gilrung design notes, section 4.11): at ss_cold
* the run took 341 s with Sparse 1.3 and 71 s with KLU, which printed
* the same figures at every corner.
.option klu

.control
save v(vref) i(vref)
+ @n.xdut.xladder.xhv_nmos_sw0_u0_vref_vss.nsg13_hv_nmos[ids] @n.xdut.xladder.xhv_pmos_sw0_ub0_vref_vref.nsg13_hv_pmos[ids]
+ @n.xdut.xladder.xhv_nmos_sw0_d0_vss_vss.nsg13_hv_nmos[ids]
+ @n.xdut.xladder.xhv_nmos_sw1_u1_vref_vss.nsg13_hv_nmos[ids] @n.xdut.xladder.xhv_pmos_sw1_ub1_vref_vref.nsg13_hv_pmos[ids]
+ @n.xdut.xladder.xhv_nmos_sw1_d1_vss_vss.nsg13_hv_nmos[ids]
+ @n.xdut.xladder.xhv_nmos_sw2_u2_vref_vss.nsg13_hv_nmos[ids] @n.xdut.xladder.xhv_pmos_sw2_ub2_vref_vref.nsg13_hv_pmos[ids]
+ @n.xdut.xladder.xhv_nmos_sw2_d2_vss_vss.nsg13_hv_nmos[ids]
+ @n.xdut.xladder.xhv_nmos_sw3_u3_vref_vss.nsg13_hv_nmos[ids] @n.xdut.xladder.xhv_pmos_sw3_ub3_vref_vref.nsg13_hv_pmos[ids]
+ @n.xdut.xladder.xhv_nmos_sw3_d3_vss_vss.nsg13_hv_nmos[ids]
+ @n.xdut.xladder.xhv_nmos_sw4_u4_vref_vss.nsg13_hv_nmos[ids] @n.xdut.xladder.xhv_pmos_sw4_ub4_vref_vref.nsg13_hv_pmos[ids]
+ @n.xdut.xladder.xhv_nmos_sw4_d4_vss_vss.nsg13_hv_nmos[ids]
+ @n.xdut.xladder.xhv_nmos_sw5_u5_vref_vss.nsg13_hv_nmos[ids] @n.xdut.xladder.xhv_pmos_sw5_ub5_vref_vref.nsg13_hv_pmos[ids]
+ @n.xdut.xladder.xhv_nmos_sw5_d5_vss_vss.nsg13_hv_nmos[ids]
+ @n.xdut.xladder.xhv_nmos_sw6_u6_vref_vss.nsg13_hv_nmos[ids] @n.xdut.xladder.xhv_pmos_sw6_ub6_vref_vref.nsg13_hv_pmos[ids]
+ @n.xdut.xladder.xhv_nmos_sw6_d6_vss_vss.nsg13_hv_nmos[ids]
+ @n.xdut.xladder.xhv_nmos_sw7_u7_vref_vss.nsg13_hv_nmos[ids] @n.xdut.xladder.xhv_pmos_sw7_ub7_vref_vref.nsg13_hv_pmos[ids]
+ @n.xdut.xladder.xhv_nmos_sw7_d7_vss_vss.nsg13_hv_nmos[ids]
tran 0.1n 1.6u 0 1n

let worst_peak = 0
let worst_charge = 0
let worst_leg = -1
foreach leg 0 1 2 3 4 5 6 7
  let up = abs(@n.xdut.xladder.xhv_nmos_sw{$leg}_u{$leg}_vref_vss.nsg13_hv_nmos[ids])
  let up = up + abs(@n.xdut.xladder.xhv_pmos_sw{$leg}_ub{$leg}_vref_vref.nsg13_hv_pmos[ids])
  let down = abs(@n.xdut.xladder.xhv_nmos_sw{$leg}_d{$leg}_vss_vss.nsg13_hv_nmos[ids])
  let through = up*(up lt down) + down*(up ge down)
  meas tran peak max through from=100n to=1.6u
  let charge = 0
  foreach edge 200 400 600 800 1000 1200 1400
    let t0 = $edge*1e-9
    let t1 = t0 + 50e-9
    meas tran step_charge integ through from=$&t0 to=$&t1
    if step_charge gt charge
      let charge = step_charge
    end
  end
  let peak_ua = peak*1e6
  let charge_fc = charge*1e15
  echo "leg $leg: through_peak_ua = $&peak_ua, through_charge_fc = $&charge_fc"
  if peak gt worst_peak
    let worst_peak = peak
    let worst_leg = $leg
  end
  if charge gt worst_charge
    let worst_charge = charge
  end
end
let peak_ua = worst_peak*1e6
let charge_fc = worst_charge*1e15
echo "through_peak_ua = $&peak_ua"
echo "through_charge_fc = $&charge_fc"
echo "through_worst_leg = $&worst_leg"
.endc
.end
