model loops: amplifier gains, summer response, integrator steps and noise
* ------------------------------------------------------------------------------
* loops.sp  the modulator at a static code with its amplifier loops opened
* ------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/loop_filter.sp
.include @ROOT@/circuits/quantizer.sp
.include @ROOT@/circuits/feedback.sp

.param vcm=0.65 vrefp=0.75 vrefn=0.55
.param vin_dc=-0.0714286 vin_step=0.1 step_at=0.5n
.param rservo=100k

* ------------------------------------------------------------------------------
* Supply, references, bias and a stopped clock
* ------------------------------------------------------------------------------
vdd     vdd     0 {vdd}
vsupcm  cmsrc   0 {vcm}
rcm     cmsrc   vcm 10
vsupp   refpsrc 0 {vrefp}
rrefp   refpsrc vrefp 10
vsupn   refnsrc 0 {vrefn}
rrefn   refnsrc vrefn 10
ibias   vdd     ibias 20u
vclk    clksrc  0 0
rclk    clksrc  clk 100

xbias   ibias vbn vbp vbnc vbpc vdd 0 bias
xclock  clk ck ckd vdd 0 clock_tree

* ------------------------------------------------------------------------------
* Input at -1/7 FS, which code 3 balances, and a step for the integrators
* ------------------------------------------------------------------------------
* The source resistors are noiseless, so that the noise is the IP's own.
vinp    inpsrc  0 dc {vcm+vin_dc/2} ac 0
+       pwl(0 {vcm+vin_dc/2} {step_at} {vcm+vin_dc/2} {step_at+50p} {vcm+(vin_dc+vin_step)/2})
vinn    innsrc  0 dc {vcm-vin_dc/2}
+       pwl(0 {vcm-vin_dc/2} {step_at} {vcm-vin_dc/2} {step_at+50p} {vcm-(vin_dc+vin_step)/2})
rinp    inpsrc  vinp 100 noisy=0
rinn    innsrc  vinn 100 noisy=0

* ------------------------------------------------------------------------------
* Loop filter with both amplifier outputs brought out
* ------------------------------------------------------------------------------
xnet    vinp vinn vg1p vg1n x1p x1n v2p v2n x2p x2n 0 filter_network
xota1   vg1p vg1n o1p o1n vcm vbn vbp vdd 0 ota1
xota2   v2p  v2n  o2p o2n vcm vbn vbp vdd 0 ota2

* Servo resistors across C1 and C2 close each integrator at DC, without which
* the operating point does not converge. Inductors that would open them in AC
* spoil the AC solution below a few MHz, so the servos stay and load x1 and x2
* with 100 kOhm beside the summer's 7.4 kOhm inputs. The gains are read as the
* return ratio over the feedback factor, which holds the servos, and the step
* fit takes their current into account. The resonator is tied to vcm, so that
* each return ratio belongs to one amplifier.
rsv1p   x1n vg1p {rservo} noisy=0
rsv1n   x1p vg1n {rservo} noisy=0
rsv2p   x2n v2p  {rservo} noisy=0
rsv2n   x2p v2n  {rservo} noisy=0
xres    vcm vcm vg1p vg1n 0 filter_resonator

* series voltage and shunt current probes at both outputs, set in turn
vz1p    x1p o1p dc 0 ac 0
vz1n    x1n o1n dc 0 ac 0 180
iz1p    0 x1p   dc 0 ac 0
iz1n    0 x1n   dc 0 ac 0 180
vz2p    x2p o2p dc 0 ac 0
vz2n    x2n o2n dc 0 ac 0 180
iz2p    0 x2p   dc 0 ac 0
iz2n    0 x2n   dc 0 ac 0 180

* ------------------------------------------------------------------------------
* Summer, quantizer, both DACs and their reference
* ------------------------------------------------------------------------------
xsummer x1p x1n x2p x2n vinp vinn vgp vgn outp outn vcm vbn vbp vdd 0 summer
xquant  outp outn vrefp vrefn ck ckd
+       d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6
+       t0 t1 t2 t3 t4 t5 t6 vbn vdd 0 quantizer
xfeedback vg1p vg1n vgp vgn d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6
+       vbdac vbcdac vbfast vbcfast 0 feedback
xref    vrefp vrefn vg1p vg1n vgp vgn vbdac vbcdac vbfast vbcfast vbn vdd 0 dac_ref

* wire estimates between blocks, as in the top cell
cwvg1p  vg1p 0 8f
cwvg1n  vg1n 0 8f
cwx1p   x1p  0 6f
cwx1n   x1n  0 6f
cwx2p   x2p  0 6f
cwx2n   x2n  0 6f
cwvgp   vgp  0 6f
cwvgn   vgn  0 6f
cwoutp  outp 0 10f
cwoutn  outn 0 10f
cwck    ck   0 10f
cwckd   ckd  0 10f
cwvinp  vinp 0 5f
cwvinn  vinn 0 5f
cwvbn   vbn  0 5f
cwvbp   vbp  0 5f

ct0 t0 0 10f
ct1 t1 0 10f
ct2 t2 0 10f
ct3 t3 0 10f
ct4 t4 0 10f
ct5 t5 0 10f
ct6 t6 0 10f

* Pulls on the retiming stages hold code 3, d high on comparators 1 to 3.
* Without them the operating point leaves these bistable stages metastable,
* whatever the nodesets.
rhd1 xquant.xcmp1.md 0 50k noisy=0
rhb1 xquant.xcmp1.mb vdd 50k noisy=0
rhd2 xquant.xcmp2.md 0 50k noisy=0
rhb2 xquant.xcmp2.mb vdd 50k noisy=0
rhd3 xquant.xcmp3.md 0 50k noisy=0
rhb3 xquant.xcmp3.mb vdd 50k noisy=0
rhd4 xquant.xcmp4.md vdd 50k noisy=0
rhb4 xquant.xcmp4.mb 0 50k noisy=0
rhd5 xquant.xcmp5.md vdd 50k noisy=0
rhb5 xquant.xcmp5.mb 0 50k noisy=0
rhd6 xquant.xcmp6.md vdd 50k noisy=0
rhb6 xquant.xcmp6.mb 0 50k noisy=0
rhd7 xquant.xcmp7.md vdd 50k noisy=0
rhb7 xquant.xcmp7.mb 0 50k noisy=0

.control
* operating point
op
let supply = v(vdd)
let code_v = v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5) + v(d6)
let x1_dc = v(x1p) - v(x1n)
let x2_dc = v(x2p) - v(x2n)
let x1_cm = (v(x1p) + v(x1n))/2
let x2_cm = (v(x2p) + v(x2n))/2
let out_cm = (v(outp) + v(outn))/2
echo "op_vdd_v = $&supply"
echo "op_code_v = $&code_v"
echo "op_x1_v = $&x1_dc"
echo "op_x2_v = $&x2_dc"
echo "op_x1_cm_v = $&x1_cm"
echo "op_x2_cm_v = $&x2_cm"
echo "op_out_cm_v = $&out_cm"

* ota1 loop, voltage probe
alter vz1p acmag = 0.5
alter vz1n acmag = 0.5
ac dec 20 1k 100g
let tv1 = -(v(o1p) - v(o1n))/(v(x1p) - v(x1n))
let beta1 = -(v(vg1p) - v(vg1n))/(v(x1p) - v(x1n))
let sum_a = v(outp) - v(outn)
let x1_a = v(x1p) - v(x1n)
let x2_a = v(x2p) - v(x2n)

* ota1 loop, current probe
alter vz1p acmag = 0
alter vz1n acmag = 0
alter iz1p acmag = 0.5
alter iz1n acmag = 0.5
ac dec 20 1k 100g
let iy1 = -(i(vz1p) - i(vz1n))
let ti1 = -iy1/(1 + iy1)
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let gain1 = t1/ac1.beta1
wrdata loops_ota1.txt gain1

* ota2 loop, voltage probe
alter iz1p acmag = 0
alter iz1n acmag = 0
alter vz2p acmag = 0.5
alter vz2n acmag = 0.5
ac dec 20 1k 100g
let tv2 = -(v(o2p) - v(o2n))/(v(x2p) - v(x2n))
let beta2 = -(v(v2p) - v(v2n))/(v(x2p) - v(x2n))
let sum_b = v(outp) - v(outn)
let x1_b = v(x1p) - v(x1n)
let x2_b = v(x2p) - v(x2n)

* The summer output is a1 x1 + a2 x2 in both voltage-probe runs, which
* together give the gain from x1 alone.
let summer1 = (ac1.sum_a*x2_b - sum_b*ac1.x2_a)/(ac1.x1_a*x2_b - x1_b*ac1.x2_a)
wrdata loops_summer.txt summer1

* ota2 loop, current probe
alter vz2p acmag = 0
alter vz2n acmag = 0
alter iz2p acmag = 0.5
alter iz2n acmag = 0.5
ac dec 20 1k 100g
let iy2 = -(i(vz2p) - i(vz2n))
let ti2 = -iy2/(1 + iy2)
let t2 = (ac3.tv2*ti2 - 1)/(ac3.tv2 + ti2 + 2)
let gain2 = t2/ac3.beta2
wrdata loops_ota2.txt gain2

* input-referred noise of integrator 1
alter iz2p acmag = 0
alter iz2n acmag = 0
alter vinp acmag = 1
noise v(x1p,x1n) vinp dec 20 1k 10meg
setplot previous
wrdata loops_noise.txt inoise_spectrum

* integrator step
alter vinp acmag = 0
tran 10p 5.5n 0 20p
let vin_d = v(vinp) - v(vinn)
let vg1_d = v(vg1p) - v(vg1n)
let x1_d = v(x1p) - v(x1n)
let v2_d = v(v2p) - v(v2n)
let x2_d = v(x2p) - v(x2n)
wrdata loops_step.txt vin_d vg1_d x1_d v2_d x2_d
.endc
.end
