Gilrung current bench: supply and reference current at midscale
* ----------------------------------------------------------------------------
* current.sp    Whole DAC, current at code 128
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
* Code 128, test mode off.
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
* the run took 82 s with Sparse 1.3 and 24 s with KLU, which printed
* the same figures at every corner.
.option klu

.control
save v(out) i(vdd) i(vref)
tran 5n 20u 0 20n

* idle current from a transient
* An operating point alone can leave a latch undecided, so the current is
* averaged over the end of a transient that started from the code.
let ivdd = 1
let ivref = 1
let outv = -1
meas tran ivdd avg i(vdd) from=15u to=20u
meas tran ivref avg i(vref) from=15u to=20u
meas tran outv avg v(out) from=15u to=20u
if (outv lt 0.55) or (outv gt 0.65)
  echo "current_error: output is not at midscale"
  quit 1
end
let vddua = -ivdd*1e6
let vrefua = -ivref*1e6
let total = vddua + vrefua
echo "ivdd_ua = $&vddua"
echo "ivref_ua = $&vrefua"
echo "itotal_ua = $&total"
.endc
.end
