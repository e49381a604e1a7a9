model thresholds: seven comparators with the ladder, clock tree and DAC loads
* ------------------------------------------------------------------------------
* thresholds.sp  one decision of every comparator at its own input level
* ------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/feedback.sp

.param vcm=0.65 vrefp=0.75 vrefn=0.55 period=3.125n first_edge=0.1n
@LEVELS@

* ------------------------------------------------------------------------------
* Supply, references, bias and clock
* ------------------------------------------------------------------------------
vdd     vdd     0 {vdd}
vrp     vrefp   0 {vrefp}
vrn     vrefn   0 {vrefn}
ibias   vdd     ibias 20u
vclk    clksrc  0 pulse(0 {vdd} {first_edge} 40p 40p {period/2-40p} {period})
rclk    clksrc  clk 100

xbias   ibias vbn vbp vbnc vbpc vdd 0 bias
xclock  clk ck ckd vdd 0 clock_tree
xref    vrefp vrefn vcmn vcmn vcmn vcmn vbdac vbcdac vbfast vbcfast vbn vdd 0 dac_ref
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 0 ladder

* ------------------------------------------------------------------------------
* Comparators on the quantizer's taps, each with its own input
* ------------------------------------------------------------------------------
* Comparator k sees the differential level level_k through the summer's output
* impedance. Its tap pair repeats that of the quantizer, (2k - 8)/7 of
* vrefp - vrefn, so a change of the quantizer's wiring must be made here too.
vinp1 inp1s 0 {vcm+level1/2}
vinn1 inn1s 0 {vcm-level1/2}
vinp2 inp2s 0 {vcm+level2/2}
vinn2 inn2s 0 {vcm-level2/2}
vinp3 inp3s 0 {vcm+level3/2}
vinn3 inn3s 0 {vcm-level3/2}
vinp4 inp4s 0 {vcm+level4/2}
vinn4 inn4s 0 {vcm-level4/2}
vinp5 inp5s 0 {vcm+level5/2}
vinn5 inn5s 0 {vcm-level5/2}
vinp6 inp6s 0 {vcm+level6/2}
vinn6 inn6s 0 {vcm-level6/2}
vinp7 inp7s 0 {vcm+level7/2}
vinn7 inn7s 0 {vcm-level7/2}
rinp1 inp1s inp1 500
rinn1 inn1s inn1 500
rinp2 inp2s inp2 500
rinn2 inn2s inn2 500
rinp3 inp3s inp3 500
rinn3 inn3s inn3 500
rinp4 inp4s inp4 500
rinn4 inn4s inn4 500
rinp5 inp5s inp5 500
rinn5 inn5s inn5 500
rinp6 inp6s inp6 500
rinn6 inn6s inn6 500
rinp7 inp7s inp7 500
rinn7 inn7s inn7 500

xcmp1 inp1 inn1 tap1  tap13 ck ckd d0 db0 df0 dfb0 t0 vbn vdd 0 comparator
xcmp2 inp2 inn2 tap3  tap11 ck ckd d1 db1 df1 dfb1 t1 vbn vdd 0 comparator
xcmp3 inp3 inn3 tap5  tap9  ck ckd d2 db2 df2 dfb2 t2 vbn vdd 0 comparator
xcmp4 inp4 inn4 tap7  tap7  ck ckd d3 db3 df3 dfb3 t3 vbn vdd 0 comparator
xcmp5 inp5 inn5 tap9  tap5  ck ckd d4 db4 df4 dfb4 t4 vbn vdd 0 comparator
xcmp6 inp6 inn6 tap11 tap3  ck ckd d5 db5 df5 dfb5 t5 vbn vdd 0 comparator
xcmp7 inp7 inn7 tap13 tap1  ck ckd d6 db6 df6 dfb6 t6 vbn vdd 0 comparator

* wire estimates of the quantizer
cwck    ck    0 5f
cwckd   ckd   0 5f
cwvbn   vbn   0 3f
cwtap1  tap1  0 2f
cwtap2  tap2  0 2f
cwtap3  tap3  0 2f
cwtap4  tap4  0 2f
cwtap5  tap5  0 2f
cwtap6  tap6  0 2f
cwtap7  tap7  0 2f
cwtap8  tap8  0 2f
cwtap9  tap9  0 2f
cwtap10 tap10 0 2f
cwtap11 tap11 0 2f
cwtap12 tap12 0 2f
cwtap13 tap13 0 2f

* ------------------------------------------------------------------------------
* Both DACs on the decisions, outputs held at vcm
* ------------------------------------------------------------------------------
xfeedback vcmn vcmn vcmn vcmn d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6
+       vbdac vbcdac vbfast vbcfast 0 feedback
vcmsrc  vcmn    0 {vcm}

ct0 t0 0 10f
ct1 t1 0 10f
ct2 t2 0 10f
ct3 t3 0 10f
ct4 t4 0 10f
ct5 t5 0 10f
ct6 t6 0 10f

* Every comparator starts resolved at d low.
.ic v(xcmp1.md)={vdd} v(xcmp1.mb)=0
.ic v(xcmp2.md)={vdd} v(xcmp2.mb)=0
.ic v(xcmp3.md)={vdd} v(xcmp3.mb)=0
.ic v(xcmp4.md)={vdd} v(xcmp4.mb)=0
.ic v(xcmp5.md)={vdd} v(xcmp5.mb)=0
.ic v(xcmp6.md)={vdd} v(xcmp6.mb)=0
.ic v(xcmp7.md)={vdd} v(xcmp7.mb)=0

* The latch outputs are read while ck is still high. A rising d follows ob.
.save v(clk)
+ v(xcmp1.oa) v(xcmp1.ob) v(xcmp2.oa) v(xcmp2.ob) v(xcmp3.oa) v(xcmp3.ob) v(xcmp4.oa) v(xcmp4.ob)
+ v(xcmp5.oa) v(xcmp5.ob) v(xcmp6.oa) v(xcmp6.ob) v(xcmp7.oa) v(xcmp7.ob)

.control
tran 10p 1.15n
let decision1 = v(xcmp1.ob) - v(xcmp1.oa)
let decision2 = v(xcmp2.ob) - v(xcmp2.oa)
let decision3 = v(xcmp3.ob) - v(xcmp3.oa)
let decision4 = v(xcmp4.ob) - v(xcmp4.oa)
let decision5 = v(xcmp5.ob) - v(xcmp5.oa)
let decision6 = v(xcmp6.ob) - v(xcmp6.oa)
let decision7 = v(xcmp7.ob) - v(xcmp7.oa)
wrdata @RECORD@ v(clk) decision1 decision2 decision3 decision4 decision5 decision6 decision7
.endc
.end
