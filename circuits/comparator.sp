* ------------------------------------------------------------------------------
* comparator.sp  preamplifier, double-tail latch and retiming of one threshold
* ------------------------------------------------------------------------------

.subckt comparator inp inn refp refn ck ckd d db df dfb t vbn vdd vss

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* signal and reference pairs
xmsa    pa     inp    tsig   vss   sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u       $ gm/ID 11 at L 0.5, tt, W*L 2 um^2 for 2.8 mV sigma
xmsb    pb     inn    tsig   vss   sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u       $ matched to msa
xmra    pa     refn   tref   vss   sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u       $ copy of the signal pair
xmrb    pb     refp   tref   vss   sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u       $ copy of the signal pair

* tails
xmts    tsig   vbn    vss    vss   sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.58p ad=0.58p ps=4.58u pd=4.58u     $ six bias units, 60 uA
xmtr    tref   vbn    vss    vss   sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.58p ad=0.58p ps=4.58u pd=4.58u     $ six bias units, 60 uA

* loads
xrla    vdd    pa     vss          rppd w=0.5u l=10.5u b=0                                                 $ 5.5 kOhm, 0.33 V drop, gain 1.8 at tt
xrlb    vdd    pb     vss          rppd w=0.5u l=10.5u b=0                                                 $ matched to xrla

* ------------------------------------------------------------------------------
* Double-tail latch
* ------------------------------------------------------------------------------

* input stage, precharged high while ck is low
xm1t    s1     ck     vss    vss   sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u      $ tail on ck, fa and fb cross mid-supply 55 ps after ck, tt
xm1a    fa     pa     s1     vss   sg13_lv_nmos w=3u l=0.2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u       $ L 0.2 for the lower threshold, W*L 0.6 um^2, 5 mV sigma
xm1b    fb     pb     s1     vss   sg13_lv_nmos w=3u l=0.2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u       $ matched to m1a
xm1pa   fa     ck     vdd    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u      $ precharge
xm1pb   fb     ck     vdd    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u      $ precharge

* regeneration stage, held low by fa and fb while ck is low
xm2ia   na     fa     vdd    vdd   sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.6u pd=12.6u      $ pulls oa up as fa falls, so no clocked tail is needed
xm2pa   oa     ob     na     vdd   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u      $ cross-coupled pull-up
xm2ib   nb     fb     vdd    vdd   sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.6u pd=12.6u      $ matched to m2ia
xm2pb   ob     oa     nb     vdd   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u      $ matched to m2pa
xm2na   oa     ob     vss    vss   sg13_lv_nmos w=2u l=0.2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u       $ L 0.2, threshold 0.06 V under L 0.13, ss, -40 C
xm2nb   ob     oa     vss    vss   sg13_lv_nmos w=2u l=0.2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u       $ matched to m2na
xm2ra   oa     fa     vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ small, so that oa is released early in the fall of fa
xm2rb   ob     fb     vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ matched to m2ra

* ------------------------------------------------------------------------------
* Retiming on the ckd pulse
* ------------------------------------------------------------------------------

* local ckd inverse
xmcdn   ckdb   ckd    vss    vss   sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u      $ strong NMOS turns ckdb early on a slow ckd edge
xmcdp   ckdb   ckd    vdd    vdd   sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ rising ckdb is not timing critical

* decision buffers
xmian   ia     oa     vss    vss   sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u      $ low threshold detects the rising winner early, FO4 into the data pair
xmiap   ia     oa     vdd    vdd   sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ weak pull-up, half the NMOS
xmibn   ib     ob     vss    vss   sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u      $ matched to mian
xmibp   ib     ob     vdd    vdd   sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ matched to miap

* clocked inverters, transparent while ckd is high
* md and mb hold d and db between ckd pulses and are set by the first pulse after
* power-up. A testbench that must start resolved can set them with .ic or .nodeset,
* for example v(xcmp1.md)=0 v(xcmp1.mb)={vdd} for d high.
xmdp1   xdp    ia     vdd    vdd   sg13_lv_pmos w=10u l=0.13u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u       $ data PMOS, wide so that the clocked PMOS alone limits the rise
xmdp2   md     ckdb   xdp    vdd   sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.6u pd=12.6u      $ clocked PMOS, kept within reach of the local ckdb inverter
xmdn2   md     ckd    xdn    vss   sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u      $ clocked NMOS, small because every um on ckd delays it by about 3 ps at ss
xmdn1   xdn    ia     vss    vss   sg13_lv_nmos w=10u l=0.13u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u       $ data NMOS, wide so that the clocked NMOS alone limits the fall
xmbp1   xbp    ib     vdd    vdd   sg13_lv_pmos w=10u l=0.13u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u       $ matched to mdp1
xmbp2   mb     ckdb   xbp    vdd   sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.6u pd=12.6u      $ matched to mdp2
xmbn2   mb     ckd    xbn    vss   sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u      $ matched to mdn2
xmbn1   xbn    ib     vss    vss   sg13_lv_nmos w=10u l=0.13u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u       $ matched to mdn1

* DC ties
* md equals db and mb equals d while the outputs rest, and both pairs switch the same
* way. Weak always-on ties give md and mb a DC path with hardly any fight. Without it the
* operating point of the quantizer failed at ss and -40 C.
xmhdn   md     vdd    db     vss   sg13_lv_nmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width, L 2, about 1 uA
xmhdp   md     vss    db     vdd   sg13_lv_pmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ passes the high level
xmhbn   mb     vdd    d      vss   sg13_lv_nmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ matched to mhdn
xmhbp   mb     vss    d      vdd   sg13_lv_pmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ matched to mhdp

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------

* main and fast DAC outputs
* A rising md waits for ckdb, so the rising line leads and d and db cross at about
* two thirds of the supply. That is kept on purpose: the DAC unit tails then dip
* less while the current moves. At ss and -40 C the unit cascode has about 60 mV
* across it, and a crossing at mid-way pushed it into triode and moved the 1% point
* of the DAC current out by 0.4 ns. The glitch ratio moved by less than 0.02.
xmdn    d      md     vss    vss   sg13_lv_nmos w=7u l=0.13u ng=1 as=2.03p ad=2.03p ps=14.6u pd=14.6u      $ FO3 into about 22 fF of d and cn lines and gates
xmdp    d      md     vdd    vdd   sg13_lv_pmos w=7u l=0.13u ng=1 as=2.03p ad=2.03p ps=14.6u pd=14.6u      $ equal to the NMOS, so that the rising line leads
xmdbn   db     mb     vss    vss   sg13_lv_nmos w=7u l=0.13u ng=1 as=2.03p ad=2.03p ps=14.6u pd=14.6u      $ matched to mdn
xmdbp   db     mb     vdd    vdd   sg13_lv_pmos w=7u l=0.13u ng=1 as=2.03p ad=2.03p ps=14.6u pd=14.6u      $ matched to mdp
xmfn    df     md     vss    vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u      $ FO4 into 12 fF
xmfp    df     md     vdd    vdd   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u      $ equal to the NMOS
xmfbn   dfb    mb     vss    vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u      $ matched to mfn
xmfbp   dfb    mb     vdd    vdd   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u      $ matched to mfp

* thermometer output, from dfb to keep md and mb loaded alike
xmtn    t      dfb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ 10 fF, not timing critical
xmtp    t      dfb    vdd    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u      $ twice the NMOS

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cwpa    pa     vss    2f                                                                                   $ wire estimate
cwpb    pb     vss    2f                                                                                   $ wire estimate
cwfa    fa     vss    1f                                                                                   $ wire estimate
cwfb    fb     vss    1f                                                                                   $ wire estimate
cwoa    oa     vss    1f                                                                                   $ wire estimate
cwob    ob     vss    1f                                                                                   $ wire estimate
cwmd    md     vss    2f                                                                                   $ wire estimate
cwmb    mb     vss    2f                                                                                   $ wire estimate

.ends comparator
