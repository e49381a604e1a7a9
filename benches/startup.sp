startup: whole modulator after a 100 ns supply ramp
* ------------------------------------------------------------------------------
* startup.sp  whole modulator power-up, input at vcm
* ------------------------------------------------------------------------------
.include $ROOT/circuits/loop_filter.sp
.include $ROOT/circuits/quantizer.sp
.include $ROOT/circuits/feedback.sp
.include $ROOT/circuits/stork_delta.sp

.param vcm=0.65 vrefp=0.75 vrefn=0.55 period=3.125n ramp=100n

* ------------------------------------------------------------------------------
* Supply, references and bias, ramped together
* ------------------------------------------------------------------------------
vdd     vdd     0 pwl(0 0 {ramp} {vdd})
vsupcm  cmsrc   0 pwl(0 0 {ramp} {vcm})
rcm     cmsrc   vcm 10
vsupp   refpsrc 0 pwl(0 0 {ramp} {vrefp})
rrefp   refpsrc vrefp 10
vsupn   refnsrc 0 pwl(0 0 {ramp} {vrefn})
rrefn   refnsrc vrefn 10
ibias   vdd     ibias pwl(0 0 {ramp} 20u)

* ------------------------------------------------------------------------------
* Clock from a driver on the same supply, input at vcm
* ------------------------------------------------------------------------------
vphase  phase   0 pulse(0 1 {period/2} 40p 40p {period/2-40p} {period})
bclk    clksrc  0 v = v(vdd) * v(phase)
rclk    clksrc  clk 100
rinp    vcm     vinp 100
rinn    vcm     vinn 100

xdut vinp vinn clk vrefp vrefn vcm ibias t0 t1 t2 t3 t4 t5 t6 vdd 0 stork_delta

ct0 t0 0 10f
ct1 t1 0 10f
ct2 t2 0 10f
ct3 t3 0 10f
ct4 t4 0 10f
ct5 t5 0 10f
ct6 t6 0 10f

.save v(clk) v(xdut.ck) v(xdut.outp) v(xdut.outn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.save v(vcm) v(xdut.xref.x) v(vrefp) v(vrefn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.tran 10p 1.1u 0 100p uic

.control
run
wrdata startup.txt v(clk) v(xdut.ck) v(xdut.outp) v(xdut.outn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm) v(xdut.xref.x) v(vrefp) v(vrefn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
