quant comparator bench
* ------------------------------------------------------------------------------
* quant_comparator.sp  one comparator with the clock tree and ladder
* ------------------------------------------------------------------------------

.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/clock_tree.sp
.include $ROOT/circuits/ladder.sp

.param voff=0

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vddc     vddc  0  {vdd}
vddk     vddk  0  {vdd}
vrefp    vrefp 0  0.75
vrefn    vrefn 0  0.55
ibias    vddc  vbn 10u
xmbias   vbn   vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ------------------------------------------------------------------------------
* Clock from a 100 Ohm source
* ------------------------------------------------------------------------------

vclk     clks  0  pulse(0 {vdd} 1n 40p 40p 1.5225n 3.125n)
rclk     clks  clk 100
xclock   clk   ck  ckd vddk 0 clock_tree

* clock inputs of the six other comparators
cckload  ck    0  30f
cckdload ckd   0  70f

* ------------------------------------------------------------------------------
* Input against threshold 4 of the ladder
* ------------------------------------------------------------------------------

xladder  vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 0 ladder

vinp     vinps 0  dc 0.65 ac 0.5 pwl(
+    0.000n {0.65+(-0.1)/2}
+    5.690n {0.65+(-0.1)/2}
+    5.740n {0.65+(voff+0.1)/2}
+    8.815n {0.65+(voff+0.1)/2}
+    8.865n {0.65+(voff-0.1)/2}
+   11.940n {0.65+(voff-0.1)/2}
+   11.990n {0.65+(voff+0.1)/2}
+   15.065n {0.65+(voff+0.1)/2}
+   15.115n {0.65+(voff-0.1)/2}
+   18.190n {0.65+(voff-0.1)/2}
+   18.240n {0.65+(voff+0.0057)/2}
+   21.315n {0.65+(voff+0.0057)/2}
+   21.365n {0.65+(voff-0.0057)/2}
+   24.440n {0.65+(voff-0.0057)/2}
+   24.490n {0.65+(voff+0.0057)/2}
+   27.565n {0.65+(voff+0.0057)/2}
+   27.615n {0.65+(voff-0.0057)/2}
+   30.690n {0.65+(voff-0.0057)/2}
+   30.740n {0.65+(voff+0.1)/2}
+   33.815n {0.65+(voff+0.1)/2}
+   33.865n {0.65+(voff-0.0057)/2}
+   36.940n {0.65+(voff-0.0057)/2}
+   36.990n {0.65+(voff+0.0057)/2}
+   40.065n {0.65+(voff+0.0057)/2}
+   40.115n {0.65+(voff-0.1)/2}
+   46.315n {0.65+(voff-0.1)/2}
+   46.365n {0.65+(-0.0305)/2}
+   47.875n {0.65+(-0.0305)/2}
+  141.625n {0.65+(0.0295)/2}
+ )
vinn     vinns 0  dc 0.65 ac -0.5 pwl(
+    0.000n {0.65-(-0.1)/2}
+    5.690n {0.65-(-0.1)/2}
+    5.740n {0.65-(voff+0.1)/2}
+    8.815n {0.65-(voff+0.1)/2}
+    8.865n {0.65-(voff-0.1)/2}
+   11.940n {0.65-(voff-0.1)/2}
+   11.990n {0.65-(voff+0.1)/2}
+   15.065n {0.65-(voff+0.1)/2}
+   15.115n {0.65-(voff-0.1)/2}
+   18.190n {0.65-(voff-0.1)/2}
+   18.240n {0.65-(voff+0.0057)/2}
+   21.315n {0.65-(voff+0.0057)/2}
+   21.365n {0.65-(voff-0.0057)/2}
+   24.440n {0.65-(voff-0.0057)/2}
+   24.490n {0.65-(voff+0.0057)/2}
+   27.565n {0.65-(voff+0.0057)/2}
+   27.615n {0.65-(voff-0.0057)/2}
+   30.690n {0.65-(voff-0.0057)/2}
+   30.740n {0.65-(voff+0.1)/2}
+   33.815n {0.65-(voff+0.1)/2}
+   33.865n {0.65-(voff-0.0057)/2}
+   36.940n {0.65-(voff-0.0057)/2}
+   36.990n {0.65-(voff+0.0057)/2}
+   40.065n {0.65-(voff+0.0057)/2}
+   40.115n {0.65-(voff-0.1)/2}
+   46.315n {0.65-(voff-0.1)/2}
+   46.365n {0.65-(-0.0305)/2}
+   47.875n {0.65-(-0.0305)/2}
+  141.625n {0.65-(0.0295)/2}
+ )
rinp     vinps inp  200
rinn     vinns inn  200

xdut     inp inn t7 t7 ck ckd d db df dfb t vbn vddc 0 comparator

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

cd       d     0  25f
cdb      db    0  25f
cdf      df    0  12f
cdfb     dfb   0  12f
ct       t     0  10f

.save v(clk) v(ck) v(ckd) v(d) v(db) v(vddc) i(vddc) i(vddk) i(vinp) v(xdut.pa) v(xdut.pb) v(xdut.ia) v(xdut.ib) v(inp) v(inn)

.control
tran 10p 142.125n
let supply = v(vddc)[0]
let half = supply / 2

* ------------------------------------------------------------------------------
* Trip point from the ramp, 2 mV a cycle
* ------------------------------------------------------------------------------

meas tran tflip when v(d)=$&half rise=1 td=47.575n
let cycle = floor((tflip - 1.0e-9) / 3.125e-9) - 15
let offset = -0.0305 + (cycle - 0.5) * 0.002
let offset_mv = offset * 1000
echo "offset_mv = $&offset_mv"

* ------------------------------------------------------------------------------
* Steps around the trip point
* ------------------------------------------------------------------------------

alterparam voff = $&offset
reset
tran 10p 45.250n
let supply = v(vddc)[0]
let half = supply / 2
let errors = 0
let tbig = 0
let tsmall = 0
let skew = 0
let cross_low = 10
let cross_high = 0
let margin = 10

meas tran tc0 when v(clk)=$&half rise=1 td=6.950n
meas tran td0 when v(d)=$&half rise=1 td=6.950n
meas tran tb0 when v(db)=$&half fall=1 td=6.950n
meas tran vx0 find v(d) when v(d)=v(db) td=6.950n
meas tran tq0 when v(xdut.ib)=$&half fall=1 td=6.950n
meas tran tk0 when v(ckd)=$&half rise=1 td=6.950n
meas tran dv0 find v(d) at=9.650n
let tbig = max(tbig, td0 - tc0)
let skew = max(skew, abs(td0 - tb0))
let margin = min(margin, tk0 - tq0)
let cross_low = min(cross_low, vx0)
let cross_high = max(cross_high, vx0)
if dv0 < half
  let errors = errors + 1
end

meas tran tc1 when v(clk)=$&half rise=1 td=10.075n
meas tran td1 when v(d)=$&half fall=1 td=10.075n
meas tran tb1 when v(db)=$&half rise=1 td=10.075n
meas tran vx1 find v(d) when v(d)=v(db) td=10.075n
meas tran tq1 when v(xdut.ia)=$&half fall=1 td=10.075n
meas tran tk1 when v(ckd)=$&half rise=1 td=10.075n
meas tran dv1 find v(d) at=12.775n
let tbig = max(tbig, td1 - tc1)
let skew = max(skew, abs(td1 - tb1))
let margin = min(margin, tk1 - tq1)
let cross_low = min(cross_low, vx1)
let cross_high = max(cross_high, vx1)
if dv1 > half
  let errors = errors + 1
end

meas tran tc2 when v(clk)=$&half rise=1 td=13.200n
meas tran td2 when v(d)=$&half rise=1 td=13.200n
meas tran tb2 when v(db)=$&half fall=1 td=13.200n
meas tran vx2 find v(d) when v(d)=v(db) td=13.200n
meas tran tq2 when v(xdut.ib)=$&half fall=1 td=13.200n
meas tran tk2 when v(ckd)=$&half rise=1 td=13.200n
meas tran dv2 find v(d) at=15.900n
let tbig = max(tbig, td2 - tc2)
let skew = max(skew, abs(td2 - tb2))
let margin = min(margin, tk2 - tq2)
let cross_low = min(cross_low, vx2)
let cross_high = max(cross_high, vx2)
if dv2 < half
  let errors = errors + 1
end

meas tran tc3 when v(clk)=$&half rise=1 td=16.325n
meas tran td3 when v(d)=$&half fall=1 td=16.325n
meas tran tb3 when v(db)=$&half rise=1 td=16.325n
meas tran vx3 find v(d) when v(d)=v(db) td=16.325n
meas tran tq3 when v(xdut.ia)=$&half fall=1 td=16.325n
meas tran tk3 when v(ckd)=$&half rise=1 td=16.325n
meas tran dv3 find v(d) at=19.025n
let tbig = max(tbig, td3 - tc3)
let skew = max(skew, abs(td3 - tb3))
let margin = min(margin, tk3 - tq3)
let cross_low = min(cross_low, vx3)
let cross_high = max(cross_high, vx3)
if dv3 > half
  let errors = errors + 1
end

meas tran tc4 when v(clk)=$&half rise=1 td=19.450n
meas tran td4 when v(d)=$&half rise=1 td=19.450n
meas tran tb4 when v(db)=$&half fall=1 td=19.450n
meas tran vx4 find v(d) when v(d)=v(db) td=19.450n
meas tran tq4 when v(xdut.ib)=$&half fall=1 td=19.450n
meas tran tk4 when v(ckd)=$&half rise=1 td=19.450n
meas tran dv4 find v(d) at=22.150n
let tsmall = max(tsmall, td4 - tc4)
let skew = max(skew, abs(td4 - tb4))
let margin = min(margin, tk4 - tq4)
let cross_low = min(cross_low, vx4)
let cross_high = max(cross_high, vx4)
if dv4 < half
  let errors = errors + 1
end

meas tran tc5 when v(clk)=$&half rise=1 td=22.575n
meas tran td5 when v(d)=$&half fall=1 td=22.575n
meas tran tb5 when v(db)=$&half rise=1 td=22.575n
meas tran vx5 find v(d) when v(d)=v(db) td=22.575n
meas tran tq5 when v(xdut.ia)=$&half fall=1 td=22.575n
meas tran tk5 when v(ckd)=$&half rise=1 td=22.575n
meas tran dv5 find v(d) at=25.275n
let tsmall = max(tsmall, td5 - tc5)
let skew = max(skew, abs(td5 - tb5))
let margin = min(margin, tk5 - tq5)
let cross_low = min(cross_low, vx5)
let cross_high = max(cross_high, vx5)
if dv5 > half
  let errors = errors + 1
end

meas tran tc6 when v(clk)=$&half rise=1 td=25.700n
meas tran td6 when v(d)=$&half rise=1 td=25.700n
meas tran tb6 when v(db)=$&half fall=1 td=25.700n
meas tran vx6 find v(d) when v(d)=v(db) td=25.700n
meas tran tq6 when v(xdut.ib)=$&half fall=1 td=25.700n
meas tran tk6 when v(ckd)=$&half rise=1 td=25.700n
meas tran dv6 find v(d) at=28.400n
let tsmall = max(tsmall, td6 - tc6)
let skew = max(skew, abs(td6 - tb6))
let margin = min(margin, tk6 - tq6)
let cross_low = min(cross_low, vx6)
let cross_high = max(cross_high, vx6)
if dv6 < half
  let errors = errors + 1
end

meas tran tc7 when v(clk)=$&half rise=1 td=28.825n
meas tran td7 when v(d)=$&half fall=1 td=28.825n
meas tran tb7 when v(db)=$&half rise=1 td=28.825n
meas tran vx7 find v(d) when v(d)=v(db) td=28.825n
meas tran tq7 when v(xdut.ia)=$&half fall=1 td=28.825n
meas tran tk7 when v(ckd)=$&half rise=1 td=28.825n
meas tran dv7 find v(d) at=31.525n
let tsmall = max(tsmall, td7 - tc7)
let skew = max(skew, abs(td7 - tb7))
let margin = min(margin, tk7 - tq7)
let cross_low = min(cross_low, vx7)
let cross_high = max(cross_high, vx7)
if dv7 > half
  let errors = errors + 1
end

meas tran tc8 when v(clk)=$&half rise=1 td=31.950n
meas tran td8 when v(d)=$&half rise=1 td=31.950n
meas tran tb8 when v(db)=$&half fall=1 td=31.950n
meas tran vx8 find v(d) when v(d)=v(db) td=31.950n
meas tran tq8 when v(xdut.ib)=$&half fall=1 td=31.950n
meas tran tk8 when v(ckd)=$&half rise=1 td=31.950n
meas tran dv8 find v(d) at=34.650n
let tbig = max(tbig, td8 - tc8)
let skew = max(skew, abs(td8 - tb8))
let margin = min(margin, tk8 - tq8)
let cross_low = min(cross_low, vx8)
let cross_high = max(cross_high, vx8)
if dv8 < half
  let errors = errors + 1
end

meas tran tc9 when v(clk)=$&half rise=1 td=35.075n
meas tran td9 when v(d)=$&half fall=1 td=35.075n
meas tran tb9 when v(db)=$&half rise=1 td=35.075n
meas tran vx9 find v(d) when v(d)=v(db) td=35.075n
meas tran tq9 when v(xdut.ia)=$&half fall=1 td=35.075n
meas tran tk9 when v(ckd)=$&half rise=1 td=35.075n
meas tran dv9 find v(d) at=37.775n
let tsmall = max(tsmall, td9 - tc9)
let skew = max(skew, abs(td9 - tb9))
let margin = min(margin, tk9 - tq9)
let cross_low = min(cross_low, vx9)
let cross_high = max(cross_high, vx9)
if dv9 > half
  let errors = errors + 1
end

meas tran tc10 when v(clk)=$&half rise=1 td=38.200n
meas tran td10 when v(d)=$&half rise=1 td=38.200n
meas tran tb10 when v(db)=$&half fall=1 td=38.200n
meas tran vx10 find v(d) when v(d)=v(db) td=38.200n
meas tran tq10 when v(xdut.ib)=$&half fall=1 td=38.200n
meas tran tk10 when v(ckd)=$&half rise=1 td=38.200n
meas tran dv10 find v(d) at=40.900n
let tsmall = max(tsmall, td10 - tc10)
let skew = max(skew, abs(td10 - tb10))
let margin = min(margin, tk10 - tq10)
let cross_low = min(cross_low, vx10)
let cross_high = max(cross_high, vx10)
if dv10 < half
  let errors = errors + 1
end

meas tran tc11 when v(clk)=$&half rise=1 td=41.325n
meas tran td11 when v(d)=$&half fall=1 td=41.325n
meas tran tb11 when v(db)=$&half rise=1 td=41.325n
meas tran vx11 find v(d) when v(d)=v(db) td=41.325n
meas tran tq11 when v(xdut.ia)=$&half fall=1 td=41.325n
meas tran tk11 when v(ckd)=$&half rise=1 td=41.325n
meas tran dv11 find v(d) at=44.025n
let tbig = max(tbig, td11 - tc11)
let skew = max(skew, abs(td11 - tb11))
let margin = min(margin, tk11 - tq11)
let cross_low = min(cross_low, vx11)
let cross_high = max(cross_high, vx11)
if dv11 > half
  let errors = errors + 1
end

* ------------------------------------------------------------------------------
* Power over the step cycles, both edges every cycle
* ------------------------------------------------------------------------------

meas tran icomp avg i(vddc) from=7.250n to=44.750n
meas tran iclock avg i(vddk) from=7.250n to=44.750n
let power_comp_uw = -icomp * supply * 1e6
let power_clock_uw = -iclock * supply * 1e6
let tcd_big_ns = tbig * 1e9
let tcd_small_ns = tsmall * 1e9
let skew_ps = skew * 1e12
let margin_ps = margin * 1e12
echo "tcd_big_ns = $&tcd_big_ns"
echo "tcd_small_ns = $&tcd_small_ns"
echo "decision_errors = $&errors"
echo "d_db_skew_ps = $&skew_ps"
echo "decision_margin_ps = $&margin_ps"
echo "cross_low_v = $&cross_low"
echo "cross_high_v = $&cross_high"
echo "power_comp_uw = $&power_comp_uw"
echo "power_clock_uw = $&power_clock_uw"

* ------------------------------------------------------------------------------
* Preamplifier gain, bandwidth and input capacitance
* ------------------------------------------------------------------------------

ac dec 20 1meg 20g
let gain = mag(v(xdut.pa) - v(xdut.pb))
meas ac gain_low find gain at=1meg
let edge3 = gain_low / sqrt(2)
meas ac f3db when gain=$&edge3 fall=1
let cin = -imag(i(vinp)) / (2 * pi * frequency * 0.5)
meas ac cin100 find cin at=100meg
let preamp_f3db_mhz = f3db / 1e6
let cin_ff = cin100 * 1e15
echo "preamp_gain = $&gain_low"
echo "preamp_f3db_mhz = $&preamp_f3db_mhz"
echo "cin_ff = $&cin_ff"
.endc
.end
