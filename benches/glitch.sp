glitch charge of the main DAC, cancellation driven and tied off
* ------------------------------------------------------------------------------
* glitch.sp  glitch charge, cancellation driven against tied off
* ------------------------------------------------------------------------------
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/clock_tree.sp
.include $ROOT/circuits/ladder.sp
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/quantizer.sp
.include $ROOT/circuits/dac_ref.sp
.include $ROOT/circuits/dac_fast.sp
.include $ROOT/circuits/feedback.sp

.param vcm=0.65 vrefp=0.75 vrefn=0.55 period=3.125n first=0.5n ramp=50p

* quantizer input levels, half the differential value, mid-way between thresholds
.param h0={-7/14*(vrefp-vrefn)} h1={-5/14*(vrefp-vrefn)} h3={-1/14*(vrefp-vrefn)}
.param h4={1/14*(vrefp-vrefn)}  h7={7/14*(vrefp-vrefn)}

* ------------------------------------------------------------------------------
* Drive half: bias, clock tree, reference and quantizer
* ------------------------------------------------------------------------------

* Both arrays get a half of their own from the same sources, so that their
* switches see the same edges and their glitches do not meet on a shared line.
.subckt drive inpsrc innsrc clksrc vrefp vrefn vcm
+ d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+ df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6
+ vbdac vbcdac vbfast vbcfast vdd vss
ibias   vdd     ibias 20u
rclk    clksrc  clk   100
rinp    inpsrc  inp   500
rinn    innsrc  inn   500

xbias   ibias vbn vbp vbnc vbpc vdd vss bias
xclock  clk ck ckd vdd vss clock_tree
xref    vrefp vrefn vcm vcm vcm vcm vbdac vbcdac vbfast vbcfast vbn vdd vss dac_ref
xquant  inp inn vrefp vrefn ck ckd
+       d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6
+       t0 t1 t2 t3 t4 t5 t6 vbn vdd vss quantizer

ct0     t0      vss   10f
ct1     t1      vss   10f
ct2     t2      vss   10f
ct3     t3      vss   10f
ct4     t4      vss   10f
ct5     t5      vss   10f
ct6     t6      vss   10f
.ends drive

* ------------------------------------------------------------------------------
* Feedback DACs with the cancellation gates tied off
* ------------------------------------------------------------------------------

* The same arrays and route loads as the feedback parent, with every cp and cn
* of the main array on vss.
.subckt feedback_tied mainp mainn fastp fastn d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+ df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6 vbn vbc vbnf vbcf vcm vss
xmain   mainp mainn d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       vss vss vss vss vss vss vss vss vss vss vss vss vss vss vbn vbc vss dac_main
xfast   fastp fastn df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6
+       dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6 df0 df1 df2 df3 df4 df5 df6 vbnf vbcf vss dac_fast

* cancellation gate loads
* The driven array hangs a cancellation gate and its cp or cn line on every d and
* db. Replicas with their channel on vcm, away from the outputs, and the 0.5 fF
* that the drawn array's cp or cn line extracts to give the drivers here the same load.
xloadd0  vcm d0  vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xloadd1  vcm d1  vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xloadd2  vcm d2  vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xloadd3  vcm d3  vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xloadd4  vcm d4  vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xloadd5  vcm d5  vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xloadd6  vcm d6  vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xloaddb0 vcm db0 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xloaddb1 vcm db1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xloaddb2 vcm db2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xloaddb3 vcm db3 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xloaddb4 vcm db4 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xloaddb5 vcm db5 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xloaddb6 vcm db6 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
cwcn0   d0      vss   0.5f
cwcn1   d1      vss   0.5f
cwcn2   d2      vss   0.5f
cwcn3   d3      vss   0.5f
cwcn4   d4      vss   0.5f
cwcn5   d5      vss   0.5f
cwcn6   d6      vss   0.5f
cwcp0   db0     vss   0.5f
cwcp1   db1     vss   0.5f
cwcp2   db2     vss   0.5f
cwcp3   db3     vss   0.5f
cwcp4   db4     vss   0.5f
cwcp5   db5     vss   0.5f
cwcp6   db6     vss   0.5f

* routes from the quantizer
cwd0    d0      vss   3f
cwd1    d1      vss   3f
cwd2    d2      vss   3f
cwd3    d3      vss   3f
cwd4    d4      vss   3f
cwd5    d5      vss   3f
cwd6    d6      vss   3f
cwdb0   db0     vss   3f
cwdb1   db1     vss   3f
cwdb2   db2     vss   3f
cwdb3   db3     vss   3f
cwdb4   db4     vss   3f
cwdb5   db5     vss   3f
cwdb6   db6     vss   3f
cwdf0   df0     vss   3f
cwdf1   df1     vss   3f
cwdf2   df2     vss   3f
cwdf3   df3     vss   3f
cwdf4   df4     vss   3f
cwdf5   df5     vss   3f
cwdf6   df6     vss   3f
cwdfb0  dfb0    vss   3f
cwdfb1  dfb1    vss   3f
cwdfb2  dfb2    vss   3f
cwdfb3  dfb3    vss   3f
cwdfb4  dfb4    vss   3f
cwdfb5  dfb5    vss   3f
cwdfb6  dfb6    vss   3f
.ends feedback_tied

* ------------------------------------------------------------------------------
* Supply, references and clock
* ------------------------------------------------------------------------------
vdd     vdd     0 {vdd}
vrp     vrefp   0 {vrefp}
vrn     vrefn   0 {vrefn}
vcmsrc  vcm     0 {vcm}
vclk    clksrc  0 pulse(0 {vdd} {first} 40p 40p {period/2-40p} {period})

* ------------------------------------------------------------------------------
* Code sequence 0 7 0 1 3 4 3
* ------------------------------------------------------------------------------

* Every latch starts at code 0 and the input already holds code 7, so the first
* clock edge makes the full-scale step. Each later level is applied at the clock
* fall ahead of the edge that decides it.
vinp    inpsrc  0 pwl(0 {vcm+h7}
+       {first+0.5*period} {vcm+h7} {first+0.5*period+ramp} {vcm+h0}
+       {first+1.5*period} {vcm+h0} {first+1.5*period+ramp} {vcm+h1}
+       {first+2.5*period} {vcm+h1} {first+2.5*period+ramp} {vcm+h3}
+       {first+3.5*period} {vcm+h3} {first+3.5*period+ramp} {vcm+h4}
+       {first+4.5*period} {vcm+h4} {first+4.5*period+ramp} {vcm+h3})
vinn    innsrc  0 pwl(0 {vcm-h7}
+       {first+0.5*period} {vcm-h7} {first+0.5*period+ramp} {vcm-h0}
+       {first+1.5*period} {vcm-h0} {first+1.5*period+ramp} {vcm-h1}
+       {first+2.5*period} {vcm-h1} {first+2.5*period+ramp} {vcm-h3}
+       {first+3.5*period} {vcm-h3} {first+3.5*period+ramp} {vcm-h4}
+       {first+4.5*period} {vcm-h4} {first+4.5*period+ramp} {vcm-h3})

* ------------------------------------------------------------------------------
* Cancellation driven
* ------------------------------------------------------------------------------
xdriven inpsrc innsrc clksrc vrefp vrefn vcm
+       d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6
+       vbn vbc vbnf vbcf vdd 0 drive
xfeedback drivenp drivenn vcm vcm
+       d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6
+       vbn vbc vbnf vbcf 0 feedback

* ------------------------------------------------------------------------------
* Cancellation tied off
* ------------------------------------------------------------------------------
xtied   inpsrc innsrc clksrc vrefp vrefn vcm
+       td0 td1 td2 td3 td4 td5 td6 tdb0 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6
+       tdf0 tdf1 tdf2 tdf3 tdf4 tdf5 tdf6 tdfb0 tdfb1 tdfb2 tdfb3 tdfb4 tdfb5 tdfb6
+       tvbn tvbc tvbnf tvbcf vdd 0 drive
xfeedtied tiedp tiedn vcm vcm
+       td0 td1 td2 td3 td4 td5 td6 tdb0 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6
+       tdf0 tdf1 tdf2 tdf3 tdf4 tdf5 tdf6 tdfb0 tdfb1 tdfb2 tdfb3 tdfb4 tdfb5 tdfb6
+       tvbn tvbc tvbnf tvbcf vcm 0 feedback_tied

* ------------------------------------------------------------------------------
* Virtual ground stand-ins
* ------------------------------------------------------------------------------
vsdp    drivenp sdp 0
rdp     sdp     vcm 50
cdp     sdp     0   1p
vsdn    drivenn sdn 0
rdn     sdn     vcm 50
cdn     sdn     0   1p
vstp    tiedp   stp 0
rtp     stp     vcm 50
ctp     stp     0   1p
vstn    tiedn   stn 0
rtn     stn     vcm 50
ctn     stn     0   1p

* ------------------------------------------------------------------------------
* Initial state, code 0
* ------------------------------------------------------------------------------
.ic v(xdriven.xquant.xcmp1.md)={vdd} v(xdriven.xquant.xcmp1.mb)=0
.ic v(xdriven.xquant.xcmp2.md)={vdd} v(xdriven.xquant.xcmp2.mb)=0
.ic v(xdriven.xquant.xcmp3.md)={vdd} v(xdriven.xquant.xcmp3.mb)=0
.ic v(xdriven.xquant.xcmp4.md)={vdd} v(xdriven.xquant.xcmp4.mb)=0
.ic v(xdriven.xquant.xcmp5.md)={vdd} v(xdriven.xquant.xcmp5.mb)=0
.ic v(xdriven.xquant.xcmp6.md)={vdd} v(xdriven.xquant.xcmp6.mb)=0
.ic v(xdriven.xquant.xcmp7.md)={vdd} v(xdriven.xquant.xcmp7.mb)=0
.ic v(xtied.xquant.xcmp1.md)={vdd} v(xtied.xquant.xcmp1.mb)=0
.ic v(xtied.xquant.xcmp2.md)={vdd} v(xtied.xquant.xcmp2.mb)=0
.ic v(xtied.xquant.xcmp3.md)={vdd} v(xtied.xquant.xcmp3.mb)=0
.ic v(xtied.xquant.xcmp4.md)={vdd} v(xtied.xquant.xcmp4.mb)=0
.ic v(xtied.xquant.xcmp5.md)={vdd} v(xtied.xquant.xcmp5.mb)=0
.ic v(xtied.xquant.xcmp6.md)={vdd} v(xtied.xquant.xcmp6.mb)=0
.ic v(xtied.xquant.xcmp7.md)={vdd} v(xtied.xquant.xcmp7.mb)=0

* The glitch charge follows the switch edges, which the project's reltol of 1e-3
* resolves too coarsely (a 10 ps step read the ratio 10% high at tt). reltol 1e-4
* with a 20 ps step stays within 1% of a 5 ps step at tt and fast_cold.
.options reltol=1e-4 trtol=7

* six decisions and the edge that closes the last one
.tran 2p {first+6*period+0.1n} 0 20p
.save v(xdriven.clk) i(vsdp) i(vsdn) i(vstp) i(vstn)
.save v(d0) v(db0) v(d1) v(db1) v(d2) v(db2) v(d3) v(db3) v(d4) v(db4) v(d5) v(db5) v(d6) v(db6)
.save v(td0) v(tdb0) v(td1) v(tdb1) v(td2) v(tdb2) v(td3) v(tdb3) v(td4) v(tdb4) v(td5) v(tdb5) v(td6) v(tdb6)

.control
run
let idriven = i(vsdp) - i(vsdn)
let itied = i(vstp) - i(vstn)
let gate0 = v(d0) - v(db0)
let gate1 = v(d1) - v(db1)
let gate2 = v(d2) - v(db2)
let gate3 = v(d3) - v(db3)
let gate4 = v(d4) - v(db4)
let gate5 = v(d5) - v(db5)
let gate6 = v(d6) - v(db6)
let tgate0 = v(td0) - v(tdb0)
let tgate1 = v(td1) - v(tdb1)
let tgate2 = v(td2) - v(tdb2)
let tgate3 = v(td3) - v(tdb3)
let tgate4 = v(td4) - v(tdb4)
let tgate5 = v(td5) - v(tdb5)
let tgate6 = v(td6) - v(tdb6)
wrdata glitch.txt v(xdriven.clk) idriven itied gate0 gate1 gate2 gate3 gate4 gate5 gate6 tgate0 tgate1 tgate2 tgate3 tgate4 tgate5 tgate6
.endc
.end
