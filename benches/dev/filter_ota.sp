filter_ota open-loop figures of ota1, ota2 and the summer
* ------------------------------------------------------------------------------
* filter_ota.sp  OTA gain, bandwidth, swing and current
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies, references and bias stand-ins
* ------------------------------------------------------------------------------
vdd1  vdd1 0 {vdd}
vdd2  vdd2 0 {vdd}
vdd3  vdd3 0 {vdd}
vdda  vdda 0 {vdd}
vcm   vcm  0 0.65
ibn   vdda vbn 10u
xmbn  vbn  vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
ibp   vbp  0 10u
xmbp  vbp  vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ------------------------------------------------------------------------------
* Open loop: dc feedback through 1 F low-pass filters, ac drive through 1 F
* ------------------------------------------------------------------------------
* The 100k feedback resistors and the 10k returns to vcm hold the input
* common mode near vcm, because a unity dc loop would let it fall below the tail.
vac1p a1p 0 dc 0.65 ac 0.5
vac1n a1n 0 dc 0.65 ac 0.5 180
cin1p a1p i1p 1
cin1n a1n i1n 1
rlp1p o1n f1p 1meg
clp1p f1p 0 1
rfb1p f1p i1p 100k
rlp1n o1p f1n 1meg
clp1n f1n 0 1
rfb1n f1n i1n 100k
rcm1p i1p vcm 10k
rcm1n i1n vcm 10k
x1    i1p i1n o1p o1n vcm vbn vbp vdd1 0 ota1
* C1 into the next virtual ground, R_12 in parallel with R_c1
cl1p  o1p 0 100f
cl1n  o1n 0 100f
rl1p  o1p vcm 5.67k
rl1n  o1n vcm 5.67k

vac2p a2p 0 dc 0.65 ac 0.5
vac2n a2n 0 dc 0.65 ac 0.5 180
cin2p a2p i2p 1
cin2n a2n i2n 1
rlp2p o2n f2p 1meg
clp2p f2p 0 1
rfb2p f2p i2p 100k
rlp2n o2p f2n 1meg
clp2n f2n 0 1
rfb2n f2n i2n 100k
rcm2p i2p vcm 10k
rcm2n i2n vcm 10k
x2    i2p i2n o2p o2n vcm vbn vbp vdd2 0 ota2
* C2 into the integrator 1 virtual ground, R_c2 in parallel with R_g
cl2p  o2p 0 100f
cl2n  o2n 0 100f
rl2p  o2p vcm 8.66k
rl2n  o2n vcm 8.66k

* ------------------------------------------------------------------------------
* Output swing: inverting gain of 4 swept in dc
* ------------------------------------------------------------------------------
vsw   sw 0 0
esw1p s1p vcm sw 0 0.5
esw1n s1n vcm sw 0 -0.5
rs1p  s1p g1p 10k
rs1n  s1n g1n 10k
rf1p  g1p q1n 40k
rf1n  g1n q1p 40k
x1s   g1p g1n q1p q1n vcm vbn vbp vdda 0 ota1
rq1p  q1p vcm 5.67k
rq1n  q1n vcm 5.67k
esw2p s2p vcm sw 0 0.5
esw2n s2n vcm sw 0 -0.5
rs2p  s2p g2p 10k
rs2n  s2n g2n 10k
rf2p  g2p q2n 40k
rf2n  g2n q2p 40k
x2s   g2p g2n q2p q2n vcm vbn vbp vdda 0 ota2
rq2p  q2p vcm 8.66k
rq2n  q2n vcm 8.66k

* ------------------------------------------------------------------------------
* Summer in its own loop with the quantizer load
* ------------------------------------------------------------------------------
vsx1p sx1p 0 dc 0.65 ac 0.5
vsx1n sx1n 0 dc 0.65 ac 0.5 180
xs    sx1p sx1n vcm vcm vcm vcm svgp svgn sop son vcm vbn vbp vdd3 0 summer
csp   sop 0 125f
csn   son 0 125f

.control
* supply currents from a short quiet transient
tran 10p 20n
meas tran i1 avg i(vdd1) from=10n to=20n
meas tran i2 avg i(vdd2) from=10n to=20n
meas tran i3 avg i(vdd3) from=10n to=20n
let p1 = -1000*i1*v(vdd1)[0]
let p2 = -1000*i2*v(vdd2)[0]
let p3 = -1000*i3*v(vdd3)[0]
echo "ota1_power_mw = $&p1"
echo "ota2_power_mw = $&p2"
echo "summer_power_mw = $&p3"
let cm1 = v(o1p)[length(v(o1p))-1]
let cm2 = v(o2p)[length(v(o2p))-1]
let cm3 = v(sop)[length(v(sop))-1]
echo "ota1_out_cm_v = $&cm1"
echo "ota2_out_cm_v = $&cm2"
echo "summer_out_cm_v = $&cm3"

* open-loop gain and phase
ac dec 50 1k 100g
let g1 = (v(o1p)-v(o1n))/(v(i1p)-v(i1n))
let g2 = (v(o2p)-v(o2n))/(v(i2p)-v(i2n))
let g1db = db(g1)
let g2db = db(g2)
let ph1 = 180/pi*ph(g1)
let ph2 = 180/pi*ph(g2)
meas ac ota1_gain_db find g1db at=1e3
meas ac ota2_gain_db find g2db at=1e3
meas ac ota1_ugf_hz when g1db=0 fall=last
meas ac ota2_ugf_hz when g2db=0 fall=last
meas ac phu1 find ph1 when g1db=0 fall=last
meas ac phu2 find ph2 when g2db=0 fall=last
let pm1 = 180 + phu1
let pm2 = 180 + phu2
echo "ota1_unity_pm_deg = $&pm1"
echo "ota2_unity_pm_deg = $&pm2"

* summer closed-loop gain from x1 and its bandwidth
let gs = db((v(sop)-v(son))/(v(sx1p)-v(sx1n)))
meas ac summer_gain_db find gs at=1e3
let gs3 = gs - summer_gain_db + 3
meas ac summer_bw_hz when gs3=0 fall=1
meas ac summer_peak_db max gs
let ideal = 20*log10(3.30/7.36)
let gerr = 100*(10^((summer_gain_db - ideal)/20) - 1)
echo "summer_gain_error_pct = $&gerr"

* output swing where the incremental gain stays within 10 percent
dc vsw -0.4 0.4 2m
let d1 = deriv(v(q1p)-v(q1n))
let d2 = deriv(v(q2p)-v(q2n))
let n0 = length(d1)/2
let lim1 = 0.9*d1[n0]
let lim2 = 0.9*d2[n0]
let e1 = d1 - lim1
let e2 = d2 - lim2
meas dc sa1 when e1=0 rise=1
meas dc sb1 when e1=0 fall=1
meas dc sa2 when e2=0 rise=1
meas dc sb2 when e2=0 fall=1
meas dc ota1_swing_high_v find v(q1p) at=sb1
meas dc ota1_swing_low_v find v(q1p) at=sa1
meas dc ota2_swing_high_v find v(q2p) at=sb2
meas dc ota2_swing_low_v find v(q2p) at=sa2
.endc
.end
