tarrival: quantizer t outputs after the clk edge
* ------------------------------------------------------------------------------
* tarrival.sp  arrival of t at the encoder after clk
* ------------------------------------------------------------------------------
.include $ROOT/circuits/quantizer.sp

.param vcm=0.65 vrefp=0.75 vrefn=0.55 period=3.125n

* The encoder's input buffer (sg13g2_buf_2 A pin, 2.8 fF at the fast corner) and
* about 50 um of Metal2 between the comparators and the encoder.
.param c_pin=3f c_wire=10f

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vsupp   refpsrc 0       {vrefp}
rrefp   refpsrc vrefp   10
vsupn   refnsrc 0       {vrefn}
rrefn   refnsrc vrefn   10
ibias   vdd     ibias   20u
xbias   ibias   vbn     vbp   vbnc  vbpc  vdd  0  bias

* ------------------------------------------------------------------------------
* Clock through its source resistance
* ------------------------------------------------------------------------------
vclk    clksrc  0       pulse(0 {vdd} {period/2} 40p 40p {period/2-40p} {period})
rclk    clksrc  clk     100
xclock  clk     ck      ckd   vdd   0  clock_tree

* ------------------------------------------------------------------------------
* Input, one level a sampling edge, changed half a period ahead of it
* ------------------------------------------------------------------------------
* Three cycles at -193 mV, two full-scale swings that switch all seven outputs
* together, then each threshold k from 1 to 7 crossed up and down with 7 mV of
* overdrive, and two cycles at -193 mV.
vinp    inpsrc  0       pwl(
+     0.000n 0.553500
+     3.125n 0.553500
+     3.175n 0.553500
+     6.250n 0.553500
+     6.300n 0.553500
+     9.375n 0.553500
+     9.425n 0.746500
+    12.500n 0.746500
+    12.550n 0.553500
+    15.625n 0.553500
+    15.675n 0.746500
+    18.750n 0.746500
+    18.800n 0.553500
+    21.875n 0.553500
+    21.925n 0.567786
+    25.000n 0.567786
+    25.050n 0.560786
+    28.125n 0.560786
+    28.175n 0.596357
+    31.250n 0.596357
+    31.300n 0.589357
+    34.375n 0.589357
+    34.425n 0.624929
+    37.500n 0.624929
+    37.550n 0.617929
+    40.625n 0.617929
+    40.675n 0.653500
+    43.750n 0.653500
+    43.800n 0.646500
+    46.875n 0.646500
+    46.925n 0.682071
+    50.000n 0.682071
+    50.050n 0.675071
+    53.125n 0.675071
+    53.175n 0.710643
+    56.250n 0.710643
+    56.300n 0.703643
+    59.375n 0.703643
+    59.425n 0.739214
+    62.500n 0.739214
+    62.550n 0.732214
+    65.625n 0.732214
+    65.675n 0.553500
+    68.750n 0.553500
+    68.800n 0.553500
+ )
vinn    innsrc  0       pwl(
+     0.000n 0.746500
+     3.125n 0.746500
+     3.175n 0.746500
+     6.250n 0.746500
+     6.300n 0.746500
+     9.375n 0.746500
+     9.425n 0.553500
+    12.500n 0.553500
+    12.550n 0.746500
+    15.625n 0.746500
+    15.675n 0.553500
+    18.750n 0.553500
+    18.800n 0.746500
+    21.875n 0.746500
+    21.925n 0.732214
+    25.000n 0.732214
+    25.050n 0.739214
+    28.125n 0.739214
+    28.175n 0.703643
+    31.250n 0.703643
+    31.300n 0.710643
+    34.375n 0.710643
+    34.425n 0.675071
+    37.500n 0.675071
+    37.550n 0.682071
+    40.625n 0.682071
+    40.675n 0.646500
+    43.750n 0.646500
+    43.800n 0.653500
+    46.875n 0.653500
+    46.925n 0.617929
+    50.000n 0.617929
+    50.050n 0.624929
+    53.125n 0.624929
+    53.175n 0.589357
+    56.250n 0.589357
+    56.300n 0.596357
+    59.375n 0.596357
+    59.425n 0.560786
+    62.500n 0.560786
+    62.550n 0.567786
+    65.625n 0.567786
+    65.675n 0.746500
+    68.750n 0.746500
+    68.800n 0.746500
+ )
rinp    inpsrc  inp     200
rinn    innsrc  inn     200

xquant  inp inn vrefp vrefn ck ckd
+       d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6
+       t0 t1 t2 t3 t4 t5 t6 vbn vdd 0 quantizer

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* DAC data lines as in the flash testbench, clock wires as in the top level
cwck    ck      0  10f
cwckd   ckd     0  10f
cwvbn   vbn     0  5f
cd0     d0      0  25f
cdb0    db0     0  25f
cdf0    df0     0  12f
cdfb0   dfb0    0  12f
cd1     d1      0  25f
cdb1    db1     0  25f
cdf1    df1     0  12f
cdfb1   dfb1    0  12f
cd2     d2      0  25f
cdb2    db2     0  25f
cdf2    df2     0  12f
cdfb2   dfb2    0  12f
cd3     d3      0  25f
cdb3    db3     0  25f
cdf3    df3     0  12f
cdfb3   dfb3    0  12f
cd4     d4      0  25f
cdb4    db4     0  25f
cdf4    df4     0  12f
cdfb4   dfb4    0  12f
cd5     d5      0  25f
cdb5    db5     0  25f
cdf5    df5     0  12f
cdfb5   dfb5    0  12f
cd6     d6      0  25f
cdb6    db6     0  25f
cdf6    df6     0  12f
cdfb6   dfb6    0  12f

* encoder pins
ct0     t0      0  {c_pin + c_wire}
ct1     t1      0  {c_pin + c_wire}
ct2     t2      0  {c_pin + c_wire}
ct3     t3      0  {c_pin + c_wire}
ct4     t4      0  {c_pin + c_wire}
ct5     t5      0  {c_pin + c_wire}
ct6     t6      0  {c_pin + c_wire}

.save v(clk) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)

.control
tran 5p 73.4375n
wrdata tarrival.txt v(clk) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
