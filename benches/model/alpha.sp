model alpha: quantizer driving the main DAC, full-scale step
* ------------------------------------------------------------------------------
* alpha.sp  main DAC current after the deciding clock edge
* ------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/quantizer.sp
.include @ROOT@/circuits/feedback.sp

.param vcm=0.65 vrefp=0.75 vrefn=0.55 period=3.125n first_edge=1n step_at=0.2n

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
xref    vrefp vrefn vg1p vg1n vgp vgn vbdac vbcdac vbfast vbcfast vbn vdd 0 dac_ref

* ------------------------------------------------------------------------------
* Quantizer input steps from code 0 to code 7 through the summer's impedance
* ------------------------------------------------------------------------------
vinp    inpsrc  0 pwl(0 {vcm-0.1} {step_at} {vcm-0.1} {step_at+50p} {vcm+0.1})
vinn    innsrc  0 pwl(0 {vcm+0.1} {step_at} {vcm+0.1} {step_at+50p} {vcm-0.1})
rinp    inpsrc  inp 500
rinn    innsrc  inn 500

xquant  inp inn vrefp vrefn ck ckd
+       d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6
+       t0 t1 t2 t3 t4 t5 t6 vbn vdd 0 quantizer

* ------------------------------------------------------------------------------
* Both DACs, virtual grounds held at vcm
* ------------------------------------------------------------------------------
xfeedback mainp mainn fastp fastn d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6
+       vbdac vbcdac vbfast vbcfast 0 feedback

vmp     mainp   vgmp 0
vmn     mainn   vgmn 0
rmp     vgmp    vcmn 50
rmn     vgmn    vcmn 50
cmp     vgmp    0 1p
cmn     vgmn    0 1p
vfp     fastp   vcmn 0
vfn     fastn   vcmn 0
vcmsrc  vcmn    0 {vcm}
vg1p    vg1p    0 {vcm}
vg1n    vg1n    0 {vcm}
vgp     vgp     0 {vcm}
vgn     vgn     0 {vcm}

ct0 t0 0 10f
ct1 t1 0 10f
ct2 t2 0 10f
ct3 t3 0 10f
ct4 t4 0 10f
ct5 t5 0 10f
ct6 t6 0 10f

* Every comparator starts resolved at d low, code 0.
.ic v(xquant.xcmp1.md)={vdd} v(xquant.xcmp1.mb)=0
.ic v(xquant.xcmp2.md)={vdd} v(xquant.xcmp2.mb)=0
.ic v(xquant.xcmp3.md)={vdd} v(xquant.xcmp3.mb)=0
.ic v(xquant.xcmp4.md)={vdd} v(xquant.xcmp4.mb)=0
.ic v(xquant.xcmp5.md)={vdd} v(xquant.xcmp5.mb)=0
.ic v(xquant.xcmp6.md)={vdd} v(xquant.xcmp6.mb)=0
.ic v(xquant.xcmp7.md)={vdd} v(xquant.xcmp7.mb)=0

.save v(clk) i(vmp) i(vmn)

.control
tran 5p 3.7n 0 10p
let idac = i(vmp) - i(vmn)
wrdata alpha.txt v(clk) idac
.endc
.end
