dc: whole modulator, DC input
* ------------------------------------------------------------------------------
* dc.sp  whole modulator with a DC input
* ------------------------------------------------------------------------------
.include $ROOT/circuits/loop_filter.sp
.include $ROOT/circuits/quantizer.sp
.include $ROOT/circuits/feedback.sp
.include $ROOT/circuits/stork_delta.sp

.param vcm=0.65 vrefp=0.75 vrefn=0.55 period=3.125n
.param dc_fs=0.5 full_scale=0.5

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vsupcm  cmsrc 0     {vcm}
rcm     cmsrc vcm   10
vsupp   refpsrc 0   {vrefp}
rrefp   refpsrc vrefp 10
vsupn   refnsrc 0   {vrefn}
rrefn   refnsrc vrefn 10
ibias   vdd   ibias 20u

* ------------------------------------------------------------------------------
* Clock and input, through their source resistances
* ------------------------------------------------------------------------------
vclk    clksrc 0 pulse(0 {vdd} {period/2} 40p 40p {period/2-40p} {period})
rclk    clksrc clk 100
vinp    inpsrc 0 {vcm + dc_fs*full_scale/2}
vinn    innsrc 0 {vcm - dc_fs*full_scale/2}
rinp    inpsrc vinp 100
rinn    innsrc vinn 100

xdut vinp vinn clk vrefp vrefn vcm ibias t0 t1 t2 t3 t4 t5 t6 vdd 0 stork_delta

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------
ct0 t0 0 10f
ct1 t1 0 10f
ct2 t2 0 10f
ct3 t3 0 10f
ct4 t4 0 10f
ct5 t5 0 10f
ct6 t6 0 10f

* Start every comparator resolved at d low, so that every DAC unit has one
* switch on at the operating point.
.ic v(xdut.xquant.xcmp1.md)=1.0 v(xdut.xquant.xcmp1.mb)=0
.ic v(xdut.xquant.xcmp2.md)=1.0 v(xdut.xquant.xcmp2.mb)=0
.ic v(xdut.xquant.xcmp3.md)=1.0 v(xdut.xquant.xcmp3.mb)=0
.ic v(xdut.xquant.xcmp4.md)=1.0 v(xdut.xquant.xcmp4.mb)=0
.ic v(xdut.xquant.xcmp5.md)=1.0 v(xdut.xquant.xcmp5.mb)=0
.ic v(xdut.xquant.xcmp6.md)=1.0 v(xdut.xquant.xcmp6.mb)=0
.ic v(xdut.xquant.xcmp7.md)=1.0 v(xdut.xquant.xcmp7.mb)=0

.save v(clk) v(xdut.ck) v(xdut.outp) v(xdut.outn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.tran 10p 770n 0 100p

.control
run
wrdata modulator.txt v(clk) v(xdut.ck) v(xdut.outp) v(xdut.outn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
