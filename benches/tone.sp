tone: whole modulator, -6 dBFS at 2.5 MHz
* ------------------------------------------------------------------------------
* tone.sp  whole modulator with a -6 dBFS tone
* ------------------------------------------------------------------------------
.include $ROOT/circuits/loop_filter.sp
.include $ROOT/circuits/quantizer.sp
.include $ROOT/circuits/feedback.sp
.include $ROOT/circuits/stork_delta.sp

.param vcm=0.65 vrefp=0.75 vrefn=0.55 period=3.125n
.param amplitude=0.25 frequency=2.5meg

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
vinp    inpsrc 0 sin({vcm} {amplitude/2} {frequency})
vinn    innsrc 0 sin({vcm} {-amplitude/2} {frequency})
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
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.save i(vdd) i(vsupcm) i(vsupp) i(vsupn) v(vdd) v(ibias)
.tran 10p 945n 0 100p

.control
run
let supply = -(v(vdd) * i(vdd) + 0.65 * i(vsupcm) + 0.75 * i(vsupp) + 0.55 * i(vsupn))
let biasing = (v(vdd) - v(ibias)) * 20e-6
let total = supply + biasing
meas tran power_w avg total from=137.5n to=937.5n
let power_mw = power_w * 1000
echo "power_mw = $&power_mw"
wrdata states.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
wrdata modulator.txt v(clk) v(xdut.ck) v(xdut.outp) v(xdut.outn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
