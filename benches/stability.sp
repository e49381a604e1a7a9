stability of the loop filter and summing amplifiers
* ------------------------------------------------------------------------------
* stability.sp  loop gain of every amplifier with its loads
* ------------------------------------------------------------------------------
.include $ROOT/circuits/loop_filter.sp

* Differential loops are opened at the amplifier outputs by a series voltage
* probe and a shunt current probe (Middlebrook double injection), which keeps
* every load in place. Common-mode loops are read from the output common-mode
* impedance with and without the CMFB drive node held at AC ground
* (Blackman), because the CMFB path has no port.
*
* The resonator path R_g is closed at dc and opened in AC, so that each
* return ratio belongs to one amplifier while the operating point stays the
* closed-loop one. With R_g open an integrator loop has its flat, zero-phase
* region only above the R_in C1 corner, so the differential loops are swept
* from 10 MHz.
*
* The filter and summer are built from their circuit files' own network,
* resonator and amplifier subcircuits, so every value is read from there.

* ------------------------------------------------------------------------------
* Probe switches, set per run
* ------------------------------------------------------------------------------
.param vprobe = 1
.param iprobe = 0
.param ckill  = 1e-21

* ------------------------------------------------------------------------------
* Loop filter instances with the amplifier outputs brought out
* ------------------------------------------------------------------------------
.subckt tb_filter vinp vinn vg1p vg1n o1p o1n x1p x1n o2p o2n x2p x2n vcm vbn vbp vdd vss
xnet  vinp vinn vg1p vg1n x1p x1n v2p v2n x2p x2n vss filter_network
xo1   vg1p vg1n o1p o1n vcm vbn vbp vdd vss ota1
xo2   v2p  v2n  o2p o2n vcm vbn vbp vdd vss ota2
lrgp  x2n  qgp  1g
crgp  qgp  vcm  1
lrgn  x2p  qgn  1g
crgn  qgn  vcm  1
xrg   qgp  qgn  vg1p vg1n vss filter_resonator
.ends tb_filter

* ------------------------------------------------------------------------------
* Summer instances with the amplifier outputs brought out
* ------------------------------------------------------------------------------
.subckt tb_summer x1p x1n x2p x2n vinp vinn vgp vgn op on outp outn vcm vbn vdd vss
xnet  x1p  x1n  x2p  x2n  vinp vinn vgp vgn outp outn vss summer_network
xamp  vgp  vgn  op   on   vcm vbn vdd vss summer_amp
.ends tb_summer

* ------------------------------------------------------------------------------
* Input source and main DAC stand-ins around the loop filter
* ------------------------------------------------------------------------------
.subckt tb_front o1p o1n x1p x1n o2p o2n x2p x2n vinp vinn vcm vbn vbp vdd vss
rsp   vcm  vinp 100
rsn   vcm  vinn 100
xf    vinp vinn vg1p vg1n o1p o1n x1p x1n o2p o2n x2p x2n vcm vbn vbp vdd vss tb_filter
* main DAC at mid code and its common-mode return, with output capacitance
idacp vg1p vss 25u
idacn vg1n vss 25u
iretp vdd  vg1p 25u
iretn vdd  vg1n 25u
cdacp vg1p vss 20f
cdacn vg1n vss 20f
.ends tb_front

* ------------------------------------------------------------------------------
* Summer with fast DAC stand-ins and the quantizer load
* ------------------------------------------------------------------------------
.subckt tb_back x1p x1n x2p x2n vinp vinn outp outn vcm vbn vbp vdd vss
xs    x1p x1n x2p x2n vinp vinn vgp vgn outp outn vcm vbn vbp vdd vss summer
ifdp  vgp  vss 8.35u
ifdn  vgn  vss 8.35u
ifrp  vdd  vgp 8.35u
ifrn  vdd  vgn 8.35u
cfdp  vgp  vss 10f
cfdn  vgn  vss 10f
* seven preamplifier inputs and their wire
cqp   outp vss 125f
cqn   outn vss 125f
.ends tb_back

.subckt tb_back_open x1p x1n x2p x2n vinp vinn op on outp outn vcm vbn vdd vss
xs    x1p x1n x2p x2n vinp vinn vgp vgn op on outp outn vcm vbn vdd vss tb_summer
ifdp  vgp  vss 8.35u
ifdn  vgn  vss 8.35u
ifrp  vdd  vgp 8.35u
ifrn  vdd  vgn 8.35u
cfdp  vgp  vss 10f
cfdn  vgn  vss 10f
cqp   outp vss 125f
cqn   outn vss 125f
.ends tb_back_open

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
* dac_ref current loop, opened between x and the amplifier gate
* ------------------------------------------------------------------------------
vrefp rrefp 0 0.75
vrefn rrefn 0 0.55
ibt   vdd  rvbt 10u
xmbt  rvbt rvbt 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xr    rrefp rrefn rg1p rg1n rgsp rgsn rvbn rvbc rvbnf rvbcf rvbt vdd 0 rx rxg dac_ref_core
lrb   rx   rxg 1G
crb   rxg  rxac 1
vrac  rxac 0 dc 0 ac 1
vrg1p rg1p 0 0.65
vrg1n rg1n 0 0.65
vrgsp rgsp 0 0.65
vrgsn rgsn 0 0.65
xrm   rom ron vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+     vdd vdd vdd vdd vdd vdd vdd rvbn rvbc 0 dac_main
xrf   rof ron2 vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+     vdd vdd vdd vdd vdd vdd vdd rvbnf rvbcf 0 dac_fast
* The closed cell beside the opened core brings dac_ref.sp into the testbench,
* and its x node shows the DC point that the opened loop must share.
xrc   rrefp rrefn rg1p rg1n rgsp rgsn cvbn cvbc cvbnf cvbcf rvbt vdd 0 dac_ref
vrom  rom  0 0.65
vron  ron  0 0.65
vrof  rof  0 0.65
vron2 ron2 0 0.65

* ------------------------------------------------------------------------------
* ota1 differential loop
* ------------------------------------------------------------------------------
xa    ao1p ao1n ax1p ax1n ax2p ax2n ax2p ax2n avp avn vcm vbn vbp vdd 0 tb_front
xab   ax1p ax1n ax2p ax2n avp avn asp asn vcm vbn vbp vdd 0 tb_back
vzap  ax1p ao1p dc 0 ac {0.5*vprobe}
vzan  ax1n ao1n dc 0 ac {0.5*vprobe} 180
izap  0 ax1p dc 0 ac {0.5*iprobe}
izan  0 ax1n dc 0 ac {0.5*iprobe} 180

* ------------------------------------------------------------------------------
* ota2 differential loop
* ------------------------------------------------------------------------------
xb    bx1p bx1n bx1p bx1n bo2p bo2n bx2p bx2n bvp bvn vcm vbn vbp vdd 0 tb_front
xbb   bx1p bx1n bx2p bx2n bvp bvn bsp bsn vcm vbn vbp vdd 0 tb_back
vzbp  bx2p bo2p dc 0 ac {0.5*vprobe}
vzbn  bx2n bo2n dc 0 ac {0.5*vprobe} 180
izbp  0 bx2p dc 0 ac {0.5*iprobe}
izbn  0 bx2n dc 0 ac {0.5*iprobe} 180

* ------------------------------------------------------------------------------
* summer differential loop
* ------------------------------------------------------------------------------
xc    cx1p cx1n cx1p cx1n cx2p cx2n cx2p cx2n cvp cvn vcm vbn vbp vdd 0 tb_front
xcb   cx1p cx1n cx2p cx2n cvp cvn cop con coutp coutn vcm vbn vdd 0 tb_back_open
vzcp  coutp cop dc 0 ac {0.5*vprobe}
vzcn  coutn con dc 0 ac {0.5*vprobe} 180
izcp  0 coutp dc 0 ac {0.5*iprobe}
izcn  0 coutn dc 0 ac {0.5*iprobe} 180

* ------------------------------------------------------------------------------
* Common-mode loops of ota1, ota2 and summer
* ------------------------------------------------------------------------------
xd    dx1p dx1n dx1p dx1n dx2p dx2n dx2p dx2n dvp dvn vcm vbn vbp vdd 0 tb_front
xdb   dx1p dx1n dx2p dx2n dvp dvn dsp dsn vcm vbn vbp vdd 0 tb_back
icd1p 0 dx1p dc 0 ac 0.5
icd1n 0 dx1n dc 0 ac 0.5
ckd1  xd.xf.xo1.cmd 0 {ckill}
xe    ex1p ex1n ex1p ex1n ex2p ex2n ex2p ex2n evp evn vcm vbn vbp vdd 0 tb_front
xeb   ex1p ex1n ex2p ex2n evp evn esp esn vcm vbn vbp vdd 0 tb_back
ice2p 0 ex2p dc 0 ac 0.5
ice2n 0 ex2n dc 0 ac 0.5
cke2  xe.xf.xo2.cmd 0 {ckill}
xg    gx1p gx1n gx1p gx1n gx2p gx2n gx2p gx2n gvp gvn vcm vbn vbp vdd 0 tb_front
xgb   gx1p gx1n gx2p gx2n gvp gvn gsp gsn vcm vbn vbp vdd 0 tb_back
icgp  0 gsp dc 0 ac 0.5
icgn  0 gsn dc 0 ac 0.5
ckg   xgb.xs.xamp.cmd 0 {ckill}

.control
op
echo "ota1_out_cm_v = $&v(ax1p)"
echo "ota2_out_cm_v = $&v(bx2p)"
echo "summer_out_cm_v = $&v(coutp)"

* differential loops, voltage probes
ac dec 50 10meg 100g
let tv_a = -(v(ao1p)-v(ao1n))/(v(ax1p)-v(ax1n))
let tv_b = -(v(bo2p)-v(bo2n))/(v(bx2p)-v(bx2n))
let tv_c = -(v(cop)-v(con))/(v(coutp)-v(coutn))

* differential loops, current probes
alterparam vprobe = 0
alterparam iprobe = 1
reset
ac dec 50 10meg 100g
let iy_a = -(i(vzap)-i(vzan))
let iy_b = -(i(vzbp)-i(vzbn))
let iy_c = -(i(vzcp)-i(vzcn))
let ti_a = -iy_a/(1+iy_a)
let ti_b = -iy_b/(1+iy_b)
let ti_c = -iy_c/(1+iy_c)
let tota1 = (ac1.tv_a*ti_a-1)/(ac1.tv_a+ti_a+2)
let tota2 = (ac1.tv_b*ti_b-1)/(ac1.tv_b+ti_b+2)
let tsummer = (ac1.tv_c*ti_c-1)/(ac1.tv_c+ti_c+2)
wrdata stability_ota1.txt tota1
wrdata stability_ota2.txt tota2
wrdata stability_summer.txt tsummer

* margins for reading in the log
let m_ota1 = db(tota1)
let p_ota1 = 180/pi*ph(tota1)
meas ac ota1_fc_hz when m_ota1=0 fall=last
meas ac ota1_phase find p_ota1 when m_ota1=0 fall=last
let ota1_margin = 180 + ota1_phase
echo "ota1_pm_meas_deg = $&ota1_margin"

let m_ota2 = db(tota2)
let p_ota2 = 180/pi*ph(tota2)
meas ac ota2_fc_hz when m_ota2=0 fall=last
meas ac ota2_phase find p_ota2 when m_ota2=0 fall=last
let ota2_margin = 180 + ota2_phase
echo "ota2_pm_meas_deg = $&ota2_margin"

let m_summer = db(tsummer)
let p_summer = 180/pi*ph(tsummer)
meas ac summer_fc_hz when m_summer=0 fall=last
meas ac summer_phase find p_summer when m_summer=0 fall=last
let summer_margin = 180 + summer_phase
echo "summer_pm_meas_deg = $&summer_margin"

* common-mode loops, CMFB live
alterparam iprobe = 0
reset
ac dec 50 1k 100g
let zd = (v(dx1p)+v(dx1n))/2
let ze = (v(ex2p)+v(ex2n))/2
let zg = (v(gsp)+v(gsn))/2

* common-mode loops, CMFB drive held
alterparam ckill = 1
reset
ac dec 50 1k 100g
let tota1_cm = ((v(dx1p)+v(dx1n))/2)/ac3.zd - 1
let tota2_cm = ((v(ex2p)+v(ex2n))/2)/ac3.ze - 1
let tsummer_cm = ((v(gsp)+v(gsn))/2)/ac3.zg - 1
wrdata stability_ota1_cm.txt tota1_cm
wrdata stability_ota2_cm.txt tota2_cm
wrdata stability_summer_cm.txt tsummer_cm

let m_ota1_cm = db(tota1_cm)
let p_ota1_cm = 180/pi*ph(tota1_cm)
meas ac ota1_cm_fc_hz when m_ota1_cm=0 fall=last
meas ac ota1_cm_phase find p_ota1_cm when m_ota1_cm=0 fall=last
let ota1_cm_margin = 180 + ota1_cm_phase
echo "ota1_cm_pm_meas_deg = $&ota1_cm_margin"

let m_ota2_cm = db(tota2_cm)
let p_ota2_cm = 180/pi*ph(tota2_cm)
meas ac ota2_cm_fc_hz when m_ota2_cm=0 fall=last
meas ac ota2_cm_phase find p_ota2_cm when m_ota2_cm=0 fall=last
let ota2_cm_margin = 180 + ota2_cm_phase
echo "ota2_cm_pm_meas_deg = $&ota2_cm_margin"

let m_summer_cm = db(tsummer_cm)
let p_summer_cm = 180/pi*ph(tsummer_cm)
meas ac summer_cm_fc_hz when m_summer_cm=0 fall=last
meas ac summer_cm_phase find p_summer_cm when m_summer_cm=0 fall=last
let summer_cm_margin = 180 + summer_cm_phase
echo "summer_cm_pm_meas_deg = $&summer_cm_margin"

* dac_ref: the gate is driven, x returns with inverted sign
let tdac_ref = -v(rx)/v(rxg)
wrdata stability_dac_ref.txt tdac_ref
op
let xshift = abs(v(rx) - v(xrc.x))*1000
echo "dac_ref_open_shift_mv = $&xshift"
.endc
.end
