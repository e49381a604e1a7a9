quant flash bench
* ------------------------------------------------------------------------------
* quant_flash.sp  flash quantizer thresholds and thermometer code
* ------------------------------------------------------------------------------

.include $ROOT/circuits/quantizer.sp

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vddq     vddq  0  {vdd}
vddk     vddk  0  {vdd}
vrefp    vrefp 0  0.75
vrefn    vrefn 0  0.55
ibias    vddq  vbn 10u
xmbias   vbn   vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ------------------------------------------------------------------------------
* Clock from a 100 Ohm source
* ------------------------------------------------------------------------------

vclk     clks  0  pulse(0 {vdd} 1n 40p 40p 1.5225n 3.125n)
rclk     clks  clk 100
xclock   clk   ck  ckd vddk 0 clock_tree

* ------------------------------------------------------------------------------
* Staircase from -0.193 V to +0.193 V in 14.3 mV steps, one a cycle, each step
* 7 mV or more away from every threshold
* ------------------------------------------------------------------------------

vinp     vinps 0  pwl(
+    0.000n 0.553571
+    8.815n 0.553571
+    8.865n 0.560714
+   11.940n 0.560714
+   11.990n 0.567857
+   15.065n 0.567857
+   15.115n 0.575000
+   18.190n 0.575000
+   18.240n 0.582143
+   21.315n 0.582143
+   21.365n 0.589286
+   24.440n 0.589286
+   24.490n 0.596429
+   27.565n 0.596429
+   27.615n 0.603571
+   30.690n 0.603571
+   30.740n 0.610714
+   33.815n 0.610714
+   33.865n 0.617857
+   36.940n 0.617857
+   36.990n 0.625000
+   40.065n 0.625000
+   40.115n 0.632143
+   43.190n 0.632143
+   43.240n 0.639286
+   46.315n 0.639286
+   46.365n 0.646429
+   49.440n 0.646429
+   49.490n 0.653571
+   52.565n 0.653571
+   52.615n 0.660714
+   55.690n 0.660714
+   55.740n 0.667857
+   58.815n 0.667857
+   58.865n 0.675000
+   61.940n 0.675000
+   61.990n 0.682143
+   65.065n 0.682143
+   65.115n 0.689286
+   68.190n 0.689286
+   68.240n 0.696429
+   71.315n 0.696429
+   71.365n 0.703571
+   74.440n 0.703571
+   74.490n 0.710714
+   77.565n 0.710714
+   77.615n 0.717857
+   80.690n 0.717857
+   80.740n 0.725000
+   83.815n 0.725000
+   83.865n 0.732143
+   86.940n 0.732143
+   86.990n 0.739286
+   90.065n 0.739286
+   90.115n 0.746429
+ )
vinn     vinns 0  pwl(
+    0.000n 0.746429
+    8.815n 0.746429
+    8.865n 0.739286
+   11.940n 0.739286
+   11.990n 0.732143
+   15.065n 0.732143
+   15.115n 0.725000
+   18.190n 0.725000
+   18.240n 0.717857
+   21.315n 0.717857
+   21.365n 0.710714
+   24.440n 0.710714
+   24.490n 0.703571
+   27.565n 0.703571
+   27.615n 0.696429
+   30.690n 0.696429
+   30.740n 0.689286
+   33.815n 0.689286
+   33.865n 0.682143
+   36.940n 0.682143
+   36.990n 0.675000
+   40.065n 0.675000
+   40.115n 0.667857
+   43.190n 0.667857
+   43.240n 0.660714
+   46.315n 0.660714
+   46.365n 0.653571
+   49.440n 0.653571
+   49.490n 0.646429
+   52.565n 0.646429
+   52.615n 0.639286
+   55.690n 0.639286
+   55.740n 0.632143
+   58.815n 0.632143
+   58.865n 0.625000
+   61.940n 0.625000
+   61.990n 0.617857
+   65.065n 0.617857
+   65.115n 0.610714
+   68.190n 0.610714
+   68.240n 0.603571
+   71.315n 0.603571
+   71.365n 0.596429
+   74.440n 0.596429
+   74.490n 0.589286
+   77.565n 0.589286
+   77.615n 0.582143
+   80.690n 0.582143
+   80.740n 0.575000
+   83.815n 0.575000
+   83.865n 0.567857
+   86.940n 0.567857
+   86.990n 0.560714
+   90.065n 0.560714
+   90.115n 0.553571
+ )
rinp     vinps inp  200
rinn     vinns inn  200

xquant   inp inn vrefp vrefn ck ckd d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6 t0 t1 t2 t3 t4 t5 t6 vbn vddq 0 quantizer

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

cd0      d0     0  25f
cdb0     db0    0  25f
cdf0     df0    0  12f
cdfb0    dfb0   0  12f
ct0      t0     0  10f
cd1      d1     0  25f
cdb1     db1    0  25f
cdf1     df1    0  12f
cdfb1    dfb1   0  12f
ct1      t1     0  10f
cd2      d2     0  25f
cdb2     db2    0  25f
cdf2     df2    0  12f
cdfb2    dfb2   0  12f
ct2      t2     0  10f
cd3      d3     0  25f
cdb3     db3    0  25f
cdf3     df3    0  12f
cdfb3    dfb3   0  12f
ct3      t3     0  10f
cd4      d4     0  25f
cdb4     db4    0  25f
cdf4     df4    0  12f
cdfb4    dfb4   0  12f
ct4      t4     0  10f
cd5      d5     0  25f
cdb5     db5    0  25f
cdf5     df5    0  12f
cdfb5    dfb5   0  12f
ct5      t5     0  10f
cd6      d6     0  25f
cdb6     db6    0  25f
cdf6     df6    0  12f
cdfb6    dfb6   0  12f
ct6      t6     0  10f

.save v(vddq) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) i(vddq) i(vddk) i(vrefp)

.control
tran 10p 95.250n
let supply = v(vddq)[0]
let half = supply / 2

* ------------------------------------------------------------------------------
* Ones in t0..t6 on every step, read before the next decision
* ------------------------------------------------------------------------------

let count_errors = 0
let ones = 0
meas tran s0t0 find v(t0) at=9.850n
if s0t0 > half
  let ones = ones + 1
end
meas tran s0t1 find v(t1) at=9.850n
if s0t1 > half
  let ones = ones + 1
end
meas tran s0t2 find v(t2) at=9.850n
if s0t2 > half
  let ones = ones + 1
end
meas tran s0t3 find v(t3) at=9.850n
if s0t3 > half
  let ones = ones + 1
end
meas tran s0t4 find v(t4) at=9.850n
if s0t4 > half
  let ones = ones + 1
end
meas tran s0t5 find v(t5) at=9.850n
if s0t5 > half
  let ones = ones + 1
end
meas tran s0t6 find v(t6) at=9.850n
if s0t6 > half
  let ones = ones + 1
end
if ones <> 0
  let count_errors = count_errors + 1
  echo "step -192.86 mV: $&ones ones, 0 expected"
end
let ones = 0
meas tran s1t0 find v(t0) at=12.975n
if s1t0 > half
  let ones = ones + 1
end
meas tran s1t1 find v(t1) at=12.975n
if s1t1 > half
  let ones = ones + 1
end
meas tran s1t2 find v(t2) at=12.975n
if s1t2 > half
  let ones = ones + 1
end
meas tran s1t3 find v(t3) at=12.975n
if s1t3 > half
  let ones = ones + 1
end
meas tran s1t4 find v(t4) at=12.975n
if s1t4 > half
  let ones = ones + 1
end
meas tran s1t5 find v(t5) at=12.975n
if s1t5 > half
  let ones = ones + 1
end
meas tran s1t6 find v(t6) at=12.975n
if s1t6 > half
  let ones = ones + 1
end
if ones <> 0
  let count_errors = count_errors + 1
  echo "step -178.57 mV: $&ones ones, 0 expected"
end
let ones = 0
meas tran s2t0 find v(t0) at=16.100n
if s2t0 > half
  let ones = ones + 1
end
meas tran s2t1 find v(t1) at=16.100n
if s2t1 > half
  let ones = ones + 1
end
meas tran s2t2 find v(t2) at=16.100n
if s2t2 > half
  let ones = ones + 1
end
meas tran s2t3 find v(t3) at=16.100n
if s2t3 > half
  let ones = ones + 1
end
meas tran s2t4 find v(t4) at=16.100n
if s2t4 > half
  let ones = ones + 1
end
meas tran s2t5 find v(t5) at=16.100n
if s2t5 > half
  let ones = ones + 1
end
meas tran s2t6 find v(t6) at=16.100n
if s2t6 > half
  let ones = ones + 1
end
if ones <> 1
  let count_errors = count_errors + 1
  echo "step -164.29 mV: $&ones ones, 1 expected"
end
let ones = 0
meas tran s3t0 find v(t0) at=19.225n
if s3t0 > half
  let ones = ones + 1
end
meas tran s3t1 find v(t1) at=19.225n
if s3t1 > half
  let ones = ones + 1
end
meas tran s3t2 find v(t2) at=19.225n
if s3t2 > half
  let ones = ones + 1
end
meas tran s3t3 find v(t3) at=19.225n
if s3t3 > half
  let ones = ones + 1
end
meas tran s3t4 find v(t4) at=19.225n
if s3t4 > half
  let ones = ones + 1
end
meas tran s3t5 find v(t5) at=19.225n
if s3t5 > half
  let ones = ones + 1
end
meas tran s3t6 find v(t6) at=19.225n
if s3t6 > half
  let ones = ones + 1
end
if ones <> 1
  let count_errors = count_errors + 1
  echo "step -150.00 mV: $&ones ones, 1 expected"
end
let ones = 0
meas tran s4t0 find v(t0) at=22.350n
if s4t0 > half
  let ones = ones + 1
end
meas tran s4t1 find v(t1) at=22.350n
if s4t1 > half
  let ones = ones + 1
end
meas tran s4t2 find v(t2) at=22.350n
if s4t2 > half
  let ones = ones + 1
end
meas tran s4t3 find v(t3) at=22.350n
if s4t3 > half
  let ones = ones + 1
end
meas tran s4t4 find v(t4) at=22.350n
if s4t4 > half
  let ones = ones + 1
end
meas tran s4t5 find v(t5) at=22.350n
if s4t5 > half
  let ones = ones + 1
end
meas tran s4t6 find v(t6) at=22.350n
if s4t6 > half
  let ones = ones + 1
end
if ones <> 1
  let count_errors = count_errors + 1
  echo "step -135.71 mV: $&ones ones, 1 expected"
end
let ones = 0
meas tran s5t0 find v(t0) at=25.475n
if s5t0 > half
  let ones = ones + 1
end
meas tran s5t1 find v(t1) at=25.475n
if s5t1 > half
  let ones = ones + 1
end
meas tran s5t2 find v(t2) at=25.475n
if s5t2 > half
  let ones = ones + 1
end
meas tran s5t3 find v(t3) at=25.475n
if s5t3 > half
  let ones = ones + 1
end
meas tran s5t4 find v(t4) at=25.475n
if s5t4 > half
  let ones = ones + 1
end
meas tran s5t5 find v(t5) at=25.475n
if s5t5 > half
  let ones = ones + 1
end
meas tran s5t6 find v(t6) at=25.475n
if s5t6 > half
  let ones = ones + 1
end
if ones <> 1
  let count_errors = count_errors + 1
  echo "step -121.43 mV: $&ones ones, 1 expected"
end
let ones = 0
meas tran s6t0 find v(t0) at=28.600n
if s6t0 > half
  let ones = ones + 1
end
meas tran s6t1 find v(t1) at=28.600n
if s6t1 > half
  let ones = ones + 1
end
meas tran s6t2 find v(t2) at=28.600n
if s6t2 > half
  let ones = ones + 1
end
meas tran s6t3 find v(t3) at=28.600n
if s6t3 > half
  let ones = ones + 1
end
meas tran s6t4 find v(t4) at=28.600n
if s6t4 > half
  let ones = ones + 1
end
meas tran s6t5 find v(t5) at=28.600n
if s6t5 > half
  let ones = ones + 1
end
meas tran s6t6 find v(t6) at=28.600n
if s6t6 > half
  let ones = ones + 1
end
if ones <> 2
  let count_errors = count_errors + 1
  echo "step -107.14 mV: $&ones ones, 2 expected"
end
let ones = 0
meas tran s7t0 find v(t0) at=31.725n
if s7t0 > half
  let ones = ones + 1
end
meas tran s7t1 find v(t1) at=31.725n
if s7t1 > half
  let ones = ones + 1
end
meas tran s7t2 find v(t2) at=31.725n
if s7t2 > half
  let ones = ones + 1
end
meas tran s7t3 find v(t3) at=31.725n
if s7t3 > half
  let ones = ones + 1
end
meas tran s7t4 find v(t4) at=31.725n
if s7t4 > half
  let ones = ones + 1
end
meas tran s7t5 find v(t5) at=31.725n
if s7t5 > half
  let ones = ones + 1
end
meas tran s7t6 find v(t6) at=31.725n
if s7t6 > half
  let ones = ones + 1
end
if ones <> 2
  let count_errors = count_errors + 1
  echo "step -92.86 mV: $&ones ones, 2 expected"
end
let ones = 0
meas tran s8t0 find v(t0) at=34.850n
if s8t0 > half
  let ones = ones + 1
end
meas tran s8t1 find v(t1) at=34.850n
if s8t1 > half
  let ones = ones + 1
end
meas tran s8t2 find v(t2) at=34.850n
if s8t2 > half
  let ones = ones + 1
end
meas tran s8t3 find v(t3) at=34.850n
if s8t3 > half
  let ones = ones + 1
end
meas tran s8t4 find v(t4) at=34.850n
if s8t4 > half
  let ones = ones + 1
end
meas tran s8t5 find v(t5) at=34.850n
if s8t5 > half
  let ones = ones + 1
end
meas tran s8t6 find v(t6) at=34.850n
if s8t6 > half
  let ones = ones + 1
end
if ones <> 2
  let count_errors = count_errors + 1
  echo "step -78.57 mV: $&ones ones, 2 expected"
end
let ones = 0
meas tran s9t0 find v(t0) at=37.975n
if s9t0 > half
  let ones = ones + 1
end
meas tran s9t1 find v(t1) at=37.975n
if s9t1 > half
  let ones = ones + 1
end
meas tran s9t2 find v(t2) at=37.975n
if s9t2 > half
  let ones = ones + 1
end
meas tran s9t3 find v(t3) at=37.975n
if s9t3 > half
  let ones = ones + 1
end
meas tran s9t4 find v(t4) at=37.975n
if s9t4 > half
  let ones = ones + 1
end
meas tran s9t5 find v(t5) at=37.975n
if s9t5 > half
  let ones = ones + 1
end
meas tran s9t6 find v(t6) at=37.975n
if s9t6 > half
  let ones = ones + 1
end
if ones <> 2
  let count_errors = count_errors + 1
  echo "step -64.29 mV: $&ones ones, 2 expected"
end
let ones = 0
meas tran s10t0 find v(t0) at=41.100n
if s10t0 > half
  let ones = ones + 1
end
meas tran s10t1 find v(t1) at=41.100n
if s10t1 > half
  let ones = ones + 1
end
meas tran s10t2 find v(t2) at=41.100n
if s10t2 > half
  let ones = ones + 1
end
meas tran s10t3 find v(t3) at=41.100n
if s10t3 > half
  let ones = ones + 1
end
meas tran s10t4 find v(t4) at=41.100n
if s10t4 > half
  let ones = ones + 1
end
meas tran s10t5 find v(t5) at=41.100n
if s10t5 > half
  let ones = ones + 1
end
meas tran s10t6 find v(t6) at=41.100n
if s10t6 > half
  let ones = ones + 1
end
if ones <> 3
  let count_errors = count_errors + 1
  echo "step -50.00 mV: $&ones ones, 3 expected"
end
let ones = 0
meas tran s11t0 find v(t0) at=44.225n
if s11t0 > half
  let ones = ones + 1
end
meas tran s11t1 find v(t1) at=44.225n
if s11t1 > half
  let ones = ones + 1
end
meas tran s11t2 find v(t2) at=44.225n
if s11t2 > half
  let ones = ones + 1
end
meas tran s11t3 find v(t3) at=44.225n
if s11t3 > half
  let ones = ones + 1
end
meas tran s11t4 find v(t4) at=44.225n
if s11t4 > half
  let ones = ones + 1
end
meas tran s11t5 find v(t5) at=44.225n
if s11t5 > half
  let ones = ones + 1
end
meas tran s11t6 find v(t6) at=44.225n
if s11t6 > half
  let ones = ones + 1
end
if ones <> 3
  let count_errors = count_errors + 1
  echo "step -35.71 mV: $&ones ones, 3 expected"
end
let ones = 0
meas tran s12t0 find v(t0) at=47.350n
if s12t0 > half
  let ones = ones + 1
end
meas tran s12t1 find v(t1) at=47.350n
if s12t1 > half
  let ones = ones + 1
end
meas tran s12t2 find v(t2) at=47.350n
if s12t2 > half
  let ones = ones + 1
end
meas tran s12t3 find v(t3) at=47.350n
if s12t3 > half
  let ones = ones + 1
end
meas tran s12t4 find v(t4) at=47.350n
if s12t4 > half
  let ones = ones + 1
end
meas tran s12t5 find v(t5) at=47.350n
if s12t5 > half
  let ones = ones + 1
end
meas tran s12t6 find v(t6) at=47.350n
if s12t6 > half
  let ones = ones + 1
end
if ones <> 3
  let count_errors = count_errors + 1
  echo "step -21.43 mV: $&ones ones, 3 expected"
end
let ones = 0
meas tran s13t0 find v(t0) at=50.475n
if s13t0 > half
  let ones = ones + 1
end
meas tran s13t1 find v(t1) at=50.475n
if s13t1 > half
  let ones = ones + 1
end
meas tran s13t2 find v(t2) at=50.475n
if s13t2 > half
  let ones = ones + 1
end
meas tran s13t3 find v(t3) at=50.475n
if s13t3 > half
  let ones = ones + 1
end
meas tran s13t4 find v(t4) at=50.475n
if s13t4 > half
  let ones = ones + 1
end
meas tran s13t5 find v(t5) at=50.475n
if s13t5 > half
  let ones = ones + 1
end
meas tran s13t6 find v(t6) at=50.475n
if s13t6 > half
  let ones = ones + 1
end
if ones <> 3
  let count_errors = count_errors + 1
  echo "step -7.14 mV: $&ones ones, 3 expected"
end
let ones = 0
meas tran s14t0 find v(t0) at=53.600n
if s14t0 > half
  let ones = ones + 1
end
meas tran s14t1 find v(t1) at=53.600n
if s14t1 > half
  let ones = ones + 1
end
meas tran s14t2 find v(t2) at=53.600n
if s14t2 > half
  let ones = ones + 1
end
meas tran s14t3 find v(t3) at=53.600n
if s14t3 > half
  let ones = ones + 1
end
meas tran s14t4 find v(t4) at=53.600n
if s14t4 > half
  let ones = ones + 1
end
meas tran s14t5 find v(t5) at=53.600n
if s14t5 > half
  let ones = ones + 1
end
meas tran s14t6 find v(t6) at=53.600n
if s14t6 > half
  let ones = ones + 1
end
if ones <> 4
  let count_errors = count_errors + 1
  echo "step +7.14 mV: $&ones ones, 4 expected"
end
let ones = 0
meas tran s15t0 find v(t0) at=56.725n
if s15t0 > half
  let ones = ones + 1
end
meas tran s15t1 find v(t1) at=56.725n
if s15t1 > half
  let ones = ones + 1
end
meas tran s15t2 find v(t2) at=56.725n
if s15t2 > half
  let ones = ones + 1
end
meas tran s15t3 find v(t3) at=56.725n
if s15t3 > half
  let ones = ones + 1
end
meas tran s15t4 find v(t4) at=56.725n
if s15t4 > half
  let ones = ones + 1
end
meas tran s15t5 find v(t5) at=56.725n
if s15t5 > half
  let ones = ones + 1
end
meas tran s15t6 find v(t6) at=56.725n
if s15t6 > half
  let ones = ones + 1
end
if ones <> 4
  let count_errors = count_errors + 1
  echo "step +21.43 mV: $&ones ones, 4 expected"
end
let ones = 0
meas tran s16t0 find v(t0) at=59.850n
if s16t0 > half
  let ones = ones + 1
end
meas tran s16t1 find v(t1) at=59.850n
if s16t1 > half
  let ones = ones + 1
end
meas tran s16t2 find v(t2) at=59.850n
if s16t2 > half
  let ones = ones + 1
end
meas tran s16t3 find v(t3) at=59.850n
if s16t3 > half
  let ones = ones + 1
end
meas tran s16t4 find v(t4) at=59.850n
if s16t4 > half
  let ones = ones + 1
end
meas tran s16t5 find v(t5) at=59.850n
if s16t5 > half
  let ones = ones + 1
end
meas tran s16t6 find v(t6) at=59.850n
if s16t6 > half
  let ones = ones + 1
end
if ones <> 4
  let count_errors = count_errors + 1
  echo "step +35.71 mV: $&ones ones, 4 expected"
end
let ones = 0
meas tran s17t0 find v(t0) at=62.975n
if s17t0 > half
  let ones = ones + 1
end
meas tran s17t1 find v(t1) at=62.975n
if s17t1 > half
  let ones = ones + 1
end
meas tran s17t2 find v(t2) at=62.975n
if s17t2 > half
  let ones = ones + 1
end
meas tran s17t3 find v(t3) at=62.975n
if s17t3 > half
  let ones = ones + 1
end
meas tran s17t4 find v(t4) at=62.975n
if s17t4 > half
  let ones = ones + 1
end
meas tran s17t5 find v(t5) at=62.975n
if s17t5 > half
  let ones = ones + 1
end
meas tran s17t6 find v(t6) at=62.975n
if s17t6 > half
  let ones = ones + 1
end
if ones <> 4
  let count_errors = count_errors + 1
  echo "step +50.00 mV: $&ones ones, 4 expected"
end
let ones = 0
meas tran s18t0 find v(t0) at=66.100n
if s18t0 > half
  let ones = ones + 1
end
meas tran s18t1 find v(t1) at=66.100n
if s18t1 > half
  let ones = ones + 1
end
meas tran s18t2 find v(t2) at=66.100n
if s18t2 > half
  let ones = ones + 1
end
meas tran s18t3 find v(t3) at=66.100n
if s18t3 > half
  let ones = ones + 1
end
meas tran s18t4 find v(t4) at=66.100n
if s18t4 > half
  let ones = ones + 1
end
meas tran s18t5 find v(t5) at=66.100n
if s18t5 > half
  let ones = ones + 1
end
meas tran s18t6 find v(t6) at=66.100n
if s18t6 > half
  let ones = ones + 1
end
if ones <> 5
  let count_errors = count_errors + 1
  echo "step +64.29 mV: $&ones ones, 5 expected"
end
let ones = 0
meas tran s19t0 find v(t0) at=69.225n
if s19t0 > half
  let ones = ones + 1
end
meas tran s19t1 find v(t1) at=69.225n
if s19t1 > half
  let ones = ones + 1
end
meas tran s19t2 find v(t2) at=69.225n
if s19t2 > half
  let ones = ones + 1
end
meas tran s19t3 find v(t3) at=69.225n
if s19t3 > half
  let ones = ones + 1
end
meas tran s19t4 find v(t4) at=69.225n
if s19t4 > half
  let ones = ones + 1
end
meas tran s19t5 find v(t5) at=69.225n
if s19t5 > half
  let ones = ones + 1
end
meas tran s19t6 find v(t6) at=69.225n
if s19t6 > half
  let ones = ones + 1
end
if ones <> 5
  let count_errors = count_errors + 1
  echo "step +78.57 mV: $&ones ones, 5 expected"
end
let ones = 0
meas tran s20t0 find v(t0) at=72.350n
if s20t0 > half
  let ones = ones + 1
end
meas tran s20t1 find v(t1) at=72.350n
if s20t1 > half
  let ones = ones + 1
end
meas tran s20t2 find v(t2) at=72.350n
if s20t2 > half
  let ones = ones + 1
end
meas tran s20t3 find v(t3) at=72.350n
if s20t3 > half
  let ones = ones + 1
end
meas tran s20t4 find v(t4) at=72.350n
if s20t4 > half
  let ones = ones + 1
end
meas tran s20t5 find v(t5) at=72.350n
if s20t5 > half
  let ones = ones + 1
end
meas tran s20t6 find v(t6) at=72.350n
if s20t6 > half
  let ones = ones + 1
end
if ones <> 5
  let count_errors = count_errors + 1
  echo "step +92.86 mV: $&ones ones, 5 expected"
end
let ones = 0
meas tran s21t0 find v(t0) at=75.475n
if s21t0 > half
  let ones = ones + 1
end
meas tran s21t1 find v(t1) at=75.475n
if s21t1 > half
  let ones = ones + 1
end
meas tran s21t2 find v(t2) at=75.475n
if s21t2 > half
  let ones = ones + 1
end
meas tran s21t3 find v(t3) at=75.475n
if s21t3 > half
  let ones = ones + 1
end
meas tran s21t4 find v(t4) at=75.475n
if s21t4 > half
  let ones = ones + 1
end
meas tran s21t5 find v(t5) at=75.475n
if s21t5 > half
  let ones = ones + 1
end
meas tran s21t6 find v(t6) at=75.475n
if s21t6 > half
  let ones = ones + 1
end
if ones <> 5
  let count_errors = count_errors + 1
  echo "step +107.14 mV: $&ones ones, 5 expected"
end
let ones = 0
meas tran s22t0 find v(t0) at=78.600n
if s22t0 > half
  let ones = ones + 1
end
meas tran s22t1 find v(t1) at=78.600n
if s22t1 > half
  let ones = ones + 1
end
meas tran s22t2 find v(t2) at=78.600n
if s22t2 > half
  let ones = ones + 1
end
meas tran s22t3 find v(t3) at=78.600n
if s22t3 > half
  let ones = ones + 1
end
meas tran s22t4 find v(t4) at=78.600n
if s22t4 > half
  let ones = ones + 1
end
meas tran s22t5 find v(t5) at=78.600n
if s22t5 > half
  let ones = ones + 1
end
meas tran s22t6 find v(t6) at=78.600n
if s22t6 > half
  let ones = ones + 1
end
if ones <> 6
  let count_errors = count_errors + 1
  echo "step +121.43 mV: $&ones ones, 6 expected"
end
let ones = 0
meas tran s23t0 find v(t0) at=81.725n
if s23t0 > half
  let ones = ones + 1
end
meas tran s23t1 find v(t1) at=81.725n
if s23t1 > half
  let ones = ones + 1
end
meas tran s23t2 find v(t2) at=81.725n
if s23t2 > half
  let ones = ones + 1
end
meas tran s23t3 find v(t3) at=81.725n
if s23t3 > half
  let ones = ones + 1
end
meas tran s23t4 find v(t4) at=81.725n
if s23t4 > half
  let ones = ones + 1
end
meas tran s23t5 find v(t5) at=81.725n
if s23t5 > half
  let ones = ones + 1
end
meas tran s23t6 find v(t6) at=81.725n
if s23t6 > half
  let ones = ones + 1
end
if ones <> 6
  let count_errors = count_errors + 1
  echo "step +135.71 mV: $&ones ones, 6 expected"
end
let ones = 0
meas tran s24t0 find v(t0) at=84.850n
if s24t0 > half
  let ones = ones + 1
end
meas tran s24t1 find v(t1) at=84.850n
if s24t1 > half
  let ones = ones + 1
end
meas tran s24t2 find v(t2) at=84.850n
if s24t2 > half
  let ones = ones + 1
end
meas tran s24t3 find v(t3) at=84.850n
if s24t3 > half
  let ones = ones + 1
end
meas tran s24t4 find v(t4) at=84.850n
if s24t4 > half
  let ones = ones + 1
end
meas tran s24t5 find v(t5) at=84.850n
if s24t5 > half
  let ones = ones + 1
end
meas tran s24t6 find v(t6) at=84.850n
if s24t6 > half
  let ones = ones + 1
end
if ones <> 6
  let count_errors = count_errors + 1
  echo "step +150.00 mV: $&ones ones, 6 expected"
end
let ones = 0
meas tran s25t0 find v(t0) at=87.975n
if s25t0 > half
  let ones = ones + 1
end
meas tran s25t1 find v(t1) at=87.975n
if s25t1 > half
  let ones = ones + 1
end
meas tran s25t2 find v(t2) at=87.975n
if s25t2 > half
  let ones = ones + 1
end
meas tran s25t3 find v(t3) at=87.975n
if s25t3 > half
  let ones = ones + 1
end
meas tran s25t4 find v(t4) at=87.975n
if s25t4 > half
  let ones = ones + 1
end
meas tran s25t5 find v(t5) at=87.975n
if s25t5 > half
  let ones = ones + 1
end
meas tran s25t6 find v(t6) at=87.975n
if s25t6 > half
  let ones = ones + 1
end
if ones <> 6
  let count_errors = count_errors + 1
  echo "step +164.29 mV: $&ones ones, 6 expected"
end
let ones = 0
meas tran s26t0 find v(t0) at=91.100n
if s26t0 > half
  let ones = ones + 1
end
meas tran s26t1 find v(t1) at=91.100n
if s26t1 > half
  let ones = ones + 1
end
meas tran s26t2 find v(t2) at=91.100n
if s26t2 > half
  let ones = ones + 1
end
meas tran s26t3 find v(t3) at=91.100n
if s26t3 > half
  let ones = ones + 1
end
meas tran s26t4 find v(t4) at=91.100n
if s26t4 > half
  let ones = ones + 1
end
meas tran s26t5 find v(t5) at=91.100n
if s26t5 > half
  let ones = ones + 1
end
meas tran s26t6 find v(t6) at=91.100n
if s26t6 > half
  let ones = ones + 1
end
if ones <> 7
  let count_errors = count_errors + 1
  echo "step +178.57 mV: $&ones ones, 7 expected"
end
let ones = 0
meas tran s27t0 find v(t0) at=94.225n
if s27t0 > half
  let ones = ones + 1
end
meas tran s27t1 find v(t1) at=94.225n
if s27t1 > half
  let ones = ones + 1
end
meas tran s27t2 find v(t2) at=94.225n
if s27t2 > half
  let ones = ones + 1
end
meas tran s27t3 find v(t3) at=94.225n
if s27t3 > half
  let ones = ones + 1
end
meas tran s27t4 find v(t4) at=94.225n
if s27t4 > half
  let ones = ones + 1
end
meas tran s27t5 find v(t5) at=94.225n
if s27t5 > half
  let ones = ones + 1
end
meas tran s27t6 find v(t6) at=94.225n
if s27t6 > half
  let ones = ones + 1
end
if ones <> 7
  let count_errors = count_errors + 1
  echo "step +192.86 mV: $&ones ones, 7 expected"
end

* ------------------------------------------------------------------------------
* Thresholds from the first rising step of each output, and their order
* ------------------------------------------------------------------------------

let order_errors = 0
let worst_error = 0
let previous = -1
meas tran trip0 when v(t0)=$&half rise=1 td=7.450n
let step0 = floor((trip0 - 1.0e-9) / 3.125e-9) - 2
let threshold0 = -0.19285714285714287 + (step0 - 0.5) * 0.014285714285714287
let threshold0_mv = threshold0 * 1000
echo "threshold0_mv = $&threshold0_mv"
let worst_error = max(worst_error, abs(threshold0 - (-0.171429)) * 1000)
if threshold0 < previous
  let order_errors = order_errors + 1
end
let previous = threshold0
meas tran trip1 when v(t1)=$&half rise=1 td=7.450n
let step1 = floor((trip1 - 1.0e-9) / 3.125e-9) - 2
let threshold1 = -0.19285714285714287 + (step1 - 0.5) * 0.014285714285714287
let threshold1_mv = threshold1 * 1000
echo "threshold1_mv = $&threshold1_mv"
let worst_error = max(worst_error, abs(threshold1 - (-0.114286)) * 1000)
if threshold1 < previous
  let order_errors = order_errors + 1
end
let previous = threshold1
meas tran trip2 when v(t2)=$&half rise=1 td=7.450n
let step2 = floor((trip2 - 1.0e-9) / 3.125e-9) - 2
let threshold2 = -0.19285714285714287 + (step2 - 0.5) * 0.014285714285714287
let threshold2_mv = threshold2 * 1000
echo "threshold2_mv = $&threshold2_mv"
let worst_error = max(worst_error, abs(threshold2 - (-0.057143)) * 1000)
if threshold2 < previous
  let order_errors = order_errors + 1
end
let previous = threshold2
meas tran trip3 when v(t3)=$&half rise=1 td=7.450n
let step3 = floor((trip3 - 1.0e-9) / 3.125e-9) - 2
let threshold3 = -0.19285714285714287 + (step3 - 0.5) * 0.014285714285714287
let threshold3_mv = threshold3 * 1000
echo "threshold3_mv = $&threshold3_mv"
let worst_error = max(worst_error, abs(threshold3 - (0.000000)) * 1000)
if threshold3 < previous
  let order_errors = order_errors + 1
end
let previous = threshold3
meas tran trip4 when v(t4)=$&half rise=1 td=7.450n
let step4 = floor((trip4 - 1.0e-9) / 3.125e-9) - 2
let threshold4 = -0.19285714285714287 + (step4 - 0.5) * 0.014285714285714287
let threshold4_mv = threshold4 * 1000
echo "threshold4_mv = $&threshold4_mv"
let worst_error = max(worst_error, abs(threshold4 - (0.057143)) * 1000)
if threshold4 < previous
  let order_errors = order_errors + 1
end
let previous = threshold4
meas tran trip5 when v(t5)=$&half rise=1 td=7.450n
let step5 = floor((trip5 - 1.0e-9) / 3.125e-9) - 2
let threshold5 = -0.19285714285714287 + (step5 - 0.5) * 0.014285714285714287
let threshold5_mv = threshold5 * 1000
echo "threshold5_mv = $&threshold5_mv"
let worst_error = max(worst_error, abs(threshold5 - (0.114286)) * 1000)
if threshold5 < previous
  let order_errors = order_errors + 1
end
let previous = threshold5
meas tran trip6 when v(t6)=$&half rise=1 td=7.450n
let step6 = floor((trip6 - 1.0e-9) / 3.125e-9) - 2
let threshold6 = -0.19285714285714287 + (step6 - 0.5) * 0.014285714285714287
let threshold6_mv = threshold6 * 1000
echo "threshold6_mv = $&threshold6_mv"
let worst_error = max(worst_error, abs(threshold6 - (0.171429)) * 1000)
if threshold6 < previous
  let order_errors = order_errors + 1
end
let previous = threshold6
echo "count_errors = $&count_errors"
echo "order_errors = $&order_errors"
echo "threshold_error_mv = $&worst_error"

* ------------------------------------------------------------------------------
* Power with the staircase activity
* ------------------------------------------------------------------------------

meas tran iquant avg i(vddq) from=7.250n to=94.750n
meas tran iclock avg i(vddk) from=7.250n to=94.750n
meas tran iladder avg i(vrefp) from=7.250n to=94.750n
let power_quantizer_mw = -iquant * supply * 1e3
let power_clock_mw = -iclock * supply * 1e3
let ladder_ua = -iladder * 1e6
echo "power_quantizer_mw = $&power_quantizer_mw"
echo "power_clock_mw = $&power_clock_mw"
echo "ladder_ua = $&ladder_ua"
.endc
.end
