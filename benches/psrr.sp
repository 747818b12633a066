Gilrung psrr bench: VDD to out at 100 kHz, midscale
* ----------------------------------------------------------------------------
* psrr.sp    Whole DAC, supply rejection
* ----------------------------------------------------------------------------

.include netlist/gilrung.spice
.include benches/drivers.spice
.include build/seq/gilrung_seq.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd    vdd      0    dc {vdd} ac 1
vlv    vdd_lv   0    {vdd_lv}
vref   vref_src 0    1.2
rref   vref_src vref 10

* ----------------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------------
* Code 128, test mode off. VDD carries the AC stimulus.
vbit7  s7 0 {vdd_lv}
vbit6  s6 0 0
vbit5  s5 0 0
vbit4  s4 0 0
vbit3  s3 0 0
vbit2  s2 0 0
vbit1  s1 0 0
vbit0  s0 0 0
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

* KLU, chosen by measurement (Gilrung design notes, section 4.11): at ss_cold
* the run took 37 s with Sparse 1.3 and 13 s with KLU, which printed
* the same figures at every corner.
.option klu

.control
op

* latch states
let supply = v(vdd)
let worst = supply
foreach node u7 u6 u5 u4 u3 u2 u1 u0 ub7 ub6 ub5 ub4 ub3 ub2 ub1 ub0 d7 d6 d5 d4 d3 d2 d1 d0
  let rail = abs(v(xdut.$node) - supply/2) - 0.4*supply
  if rail lt worst
    let worst = rail
  end
end
if worst lt 0
  echo "latch_error: a gate line is more than 10 % of VDD from its rail"
  quit 1
end
if (v(out) lt 0.55) or (v(out) gt 0.65)
  echo "psrr_error: output is not at midscale"
  quit 1
end

ac dec 20 1k 10meg
let gain = 1
meas ac gain find vdb(out) at=100k
let rejection = -gain
echo "psrr_db = $&rejection"
.endc
.end
