filter_step loop filter and summer with bench quantizer and DAC steps
* ------------------------------------------------------------------------------
* filter_step.sp  loop filter and summer transient checks
* ------------------------------------------------------------------------------

.include $ROOT/circuits/loop_filter.sp

* ------------------------------------------------------------------------------
* Timing and scaling
* ------------------------------------------------------------------------------
.param ts     = 3.125n
.param tdac   = 0.78n
.param iu     = 7.14u
.param iuf    = 2.386u
.param fsq    = 0.2
.param ain    = 0.125
.param fin    = 2.5meg

* ------------------------------------------------------------------------------
* Supplies, references and bias stand-ins
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vcm   vcm  0 0.65
ibn   vdd  vbn 10u
xmbn  vbn  vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
ibp   vbp  0 10u
xmbp  vbp  vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ------------------------------------------------------------------------------
* Copy A: -6 dBFS tone, loop closed by an ideal bench quantizer and DACs
* ------------------------------------------------------------------------------
vinp  sinp 0 sin(0.65 {ain} {fin})
vinn  sinn 0 sin(0.65 {-ain} {fin})
rsap  sinp ainp 100
rsan  sinn ainn 100
xlfa  ainp ainn avg1p avg1n ax1p ax1n ax2p ax2n vcm vbn vbp vdd 0 loop_filter
xsma  ax1p ax1n ax2p ax2n ainp ainn avgp avgn avp avn vcm vbn vbp vdd 0 summer
cqap  avp 0 125f
cqan  avn 0 125f

* master samples the summer output at the rising clock edge, slave
* releases the code tdac later, which sets the loop delay
vck   ck  0 pulse(0 1 {ts} 10p 10p {ts/2-10p} {ts})
vck2  ck2 0 pulse(0 1 {ts+tdac-100p} 10p 10p 80p {ts})
evd   avd 0 avp avn 1
smst  avd amst 0 ck swlow
cmst  amst 0 100f
emst  amb 0 amst 0 1
sslv  amb aslv ck2 0 swhigh
cslv  aslv 0 100f
.model swlow  sw vt=-0.5 vh=0.1 ron=10 roff=1e12
.model swhigh sw vt=0.5  vh=0.1 ron=10 roff=1e12
bcode acq 0 v = min(7, max(0, floor(3.5*v(aslv)/fsq + 4)))
rcode acq acd 1k
ccode acd 0 30f
* main DAC sinks n units from vg1p and 7 - n from vg1n, fast DAC likewise
bdap  avg1p 0 i = iu*v(acd)
bdan  avg1n 0 i = iu*(7 - v(acd))
irap  vdd avg1p 25u
iran  vdd avg1n 25u
bfap  avgp 0 i = iuf*v(acd)
bfan  avgn 0 i = iuf*(7 - v(acd))
ifap  vdd avgp 8.35u
ifan  vdd avgn 8.35u

* ------------------------------------------------------------------------------
* Copy B: one main DAC unit step, input at vcm
* ------------------------------------------------------------------------------
rsbp  vcm  binp 100
rsbn  vcm  binn 100
xlfb  binp binn bvg1p bvg1n bx1p bx1n bx2p bx2n vcm vbn vbp vdd 0 loop_filter
xsmb  bx1p bx1n bx2p bx2n binp binn bvgp bvgn bvp bvn vcm vbn vbp vdd 0 summer
cqbp  bvp 0 125f
cqbn  bvn 0 125f
* 7.14 uA more current into vg1p than into vg1n from 10 ns to 15 ns
idbp  bvg1p 0 pwl(0 25u 10n 25u 10.02n 21.43u 15n 21.43u 15.02n 25u)
idbn  bvg1n 0 pwl(0 25u 10n 25u 10.02n 28.57u 15n 28.57u 15.02n 25u)
irbp  vdd bvg1p 25u
irbn  vdd bvg1n 25u
ifbp  bvgp 0 8.35u
ifbn  bvgn 0 8.35u
ifrbp vdd bvgp 8.35u
ifrbn vdd bvgn 8.35u

* ------------------------------------------------------------------------------
* Copy C: full-range fast DAC step at the summer, other inputs at vcm
* ------------------------------------------------------------------------------
rscp  vcm  cinp 100
rscn  vcm  cinn 100
xsmc  vcm vcm vcm vcm cinp cinn cvgp cvgn cvp cvn vcm vbn vbp vdd 0 summer
cqcp  cvp 0 125f
cqcn  cvn 0 125f
ifcp  cvgp 0 pwl(0 0 10n 0 10.02n 16.7u)
ifcn  cvgn 0 pwl(0 16.7u 10n 16.7u 10.02n 0)
ifrcp vdd cvgp 8.35u
ifrcn vdd cvgn 8.35u

.save v(avg1p) v(avg1n) v(ax1p) v(ax1n) v(ax2p) v(ax2n) v(avp) v(avn) v(acd)
.save v(bvg1p) v(bvg1n) v(bx1p) v(bx1n) v(cvp) v(cvn) v(sinp) v(sinn)

.control
tran 5p 500n 0 10p

* copy A: swings after the first 100 ns
let vga = v(avg1p) - v(avg1n)
let x1a = v(ax1p) - v(ax1n)
let x2a = v(ax2p) - v(ax2n)
let va  = v(avp) - v(avn)
meas tran vg_max max vga from=100n to=500n
meas tran vg_min min vga from=100n to=500n
meas tran x1_max max x1a from=100n to=500n
meas tran x1_min min x1a from=100n to=500n
meas tran x2_max max x2a from=100n to=500n
meas tran x2_min min x2a from=100n to=500n
meas tran v_max  max va  from=100n to=500n
meas tran v_min  min va  from=100n to=500n
meas tran code_mean avg v(acd) from=100n to=500n
let vg_peak_mv = 1000*max(abs(vg_max), abs(vg_min))
let x1_peak_v  = max(abs(x1_max), abs(x1_min))
let x2_peak_v  = max(abs(x2_max), abs(x2_min))
let v_peak_fs  = max(abs(v_max), abs(v_min))/0.2
echo "tone_vg_peak_mv = $&vg_peak_mv"
echo "tone_x1_peak_v = $&x1_peak_v"
echo "tone_x2_peak_v = $&x2_peak_v"
echo "tone_v_peak_fs = $&v_peak_fs"
echo "tone_code_mean = $&code_mean"

* copy B: the unit step must make x1 rise at 7.14 uA / C1, less the drift
* of the open integrators before the step
let vgb = v(bvg1p) - v(bvg1n)
let x1b = v(bx1p) - v(bx1n)
meas tran x1_at6 find x1b at=6n
meas tran x1_at10 find x1b at=10n
meas tran x1_at14 find x1b at=14n
meas tran vgb_max max vgb from=9.9n to=16n
meas tran vgb_min min vgb from=9.9n to=16n
let step_slope = ((x1_at14 - x1_at10) - (x1_at10 - x1_at6))/4
let step_vg_mv = 1000*max(abs(vgb_max), abs(vgb_min))
echo "step_x1_slope_v_per_ns = $&step_slope"
echo "step_vg_peak_mv = $&step_vg_mv"

* copy C: summer step response
let vc = v(cvp) - v(cvn)
meas tran vc0 find vc at=9.9n
meas tran vc1 find vc at=14.9n
let vstep = vc1 - vc0
let lev10 = vc0 + 0.1*vstep
let lev90 = vc0 + 0.9*vstep
let dev1 = abs(vc - vc1) - 0.01*abs(vstep)
meas tran t10 when vc=lev10 cross=1 from=10n
meas tran t90 when vc=lev90 cross=1 from=10n
meas tran tset when dev1=0 cross=last from=10n to=14.9n
let rise_ps = 1e12*(t90 - t10)
let settle_ps = 1e12*(tset - 10.01n)
echo "summer_step_mv = $&vstep"
echo "summer_rise_10_90_ps = $&rise_ps"
echo "summer_settle_1pct_ps = $&settle_ps"
.endc
.end
