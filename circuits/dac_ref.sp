* ------------------------------------------------------------------------------
* dac_ref.sp  DAC reference current, bias lines and common-mode returns
* ------------------------------------------------------------------------------

.subckt dac_ref vrefp vrefn vg1p vg1n vgsp vgsn vbn vbc vbnf vbcf vbtail vdd vss
xcore vrefp vrefn vg1p vg1n vgsp vgsn vbn vbc vbnf vbcf vbtail vdd vss x x dac_ref_core
.ends dac_ref

* The amplifier's sense input is a port of its own, so that the stability
* testbench can open the loop between x and the gate.
.subckt dac_ref_core vrefp vrefn vg1p vg1n vgsp vgsn vbn vbc vbnf vbcf vbtail vdd vss x sense

* Fast unit current in sixths of I_u. The fast units sit on vbn at the dac_main
* density, so their width sets I_uf = nfast * I_u / 6 and the fast common-mode
* returns below must follow it.
.param nfast = 2

* ==============================================================================
* V-to-I loop on the NMOS replica
* ==============================================================================

* The amplifier drives the array gates itself, so vbn settles with the loop
* and not with the gm of a diode on 100 pF of gates. The replica sinks
* I_ref = 4 I_u from vrefp through R_ref, and the loop holds x at vrefn.
xrref1  vrefp  xr     vss  rppd w=4u l=54.36u b=0                                              $ 3.54 kOhm with its contact heads, two for 7.08 kOhm
xrref2  xr     x      vss  rppd w=4u l=54.36u b=0
xcref   x      vbc    sref vss  sg13_lv_nmos w=16u l=0.5u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u         $ four dac_main cascodes
xsref   sref   vbn    vss  vss  sg13_lv_nmos w=64u l=36u ng=16 as=18.56p ad=18.56p ps=128.58u pd=128.58u $ four dac_main units at their density, fingers so the width error divides by 64 um

* ==============================================================================
* Amplifier, folded cascode
* ==============================================================================

* Its output sits below the input common mode at vrefn. The pair's gm stays at
* 0.3 to 0.5 mS, so that the crossing stays well below the zero that the
* replica's gate-drain charge puts at 3 to 8 MHz, and the booster slews.
xatail  atail  vbtail vss   vss  sg13_lv_nmos w=6u l=1u ng=3 as=1.74p ad=1.74p ps=12.58u pd=12.58u         $ three bias units, 30 uA
xa1     f1     sense  atail vss  sg13_lv_nmos w=200u l=2u ng=20 as=58p ad=58p ps=400.58u pd=400.58u       $ 400 um2 for 0.2 mV sigma; weak inversion keeps atail above 0.25 V at ss, -40 C
xa2     f2     vrefn  atail vss  sg13_lv_nmos w=200u l=2u ng=20 as=58p ad=58p ps=400.58u pd=400.58u
xps1    f1     vbps   vdd   vdd  sg13_lv_pmos w=96u l=4u ng=8 as=27.84p ad=27.84p ps=192.58u pd=192.58u   $ 40 uA; 384 um2 for 0.2 mV at the input
xps2    f2     vbps   vdd   vdd  sg13_lv_pmos w=96u l=4u ng=8 as=27.84p ad=27.84p ps=192.58u pd=192.58u
xpc1    m1     vpc    f1    vdd  sg13_lv_pmos w=48u l=1u ng=4 as=13.92p ad=13.92p ps=96.58u pd=96.58u
xpc2    vbna   vpc    f2    vdd  sg13_lv_pmos w=48u l=1u ng=4 as=13.92p ad=13.92p ps=96.58u pd=96.58u
xnc1    m1     vnc    s1    vss  sg13_lv_nmos w=32u l=1u ng=4 as=9.28p ad=9.28p ps=64.58u pd=64.58u
xnm1    s1     m1     vss   vss  sg13_lv_nmos w=12u l=8u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u        $ m1 within 60 mV of vbna, so both sides see about the same drain voltages
xnc2    vbna   vnc    s2    vss  sg13_lv_nmos w=32u l=1u ng=4 as=9.28p ad=9.28p ps=64.58u pd=64.58u
xnm2    s2     m1     vss   vss  sg13_lv_nmos w=12u l=8u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u

* source and cascode bias
xnb1    vbps   vbtail vss   vss  sg13_lv_nmos w=8u l=1u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u        $ 40 uA, so vbps follows the ramp
xpbs    vbps   vbps   vdd   vdd  sg13_lv_pmos w=96u l=4u ng=8 as=27.84p ad=27.84p ps=192.58u pd=192.58u
xnb2    vpc    vbtail vss   vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpbpc   vpc    vpc    vdd   vdd  sg13_lv_pmos w=3u l=2u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u         $ splits the headroom between xps and xpc, so both stay saturated at ss, 125 C
xpbnc   vnc    vbps   vdd   vdd  sg13_lv_pmos w=24u l=4u ng=2 as=6.96p ad=6.96p ps=48.58u pd=48.58u
xnbnc   vnc    vnc    vss   vss  sg13_lv_nmos w=0.8u l=1.5u ng=1 as=0.23p ad=0.23p ps=2.18u pd=2.18u       $ leaves 0.23 to 0.37 V on xnm1 and xnm2

* The fast array and the PMOS slice hang on the amplifier side of R_out,
* which puts a pole near 10 MHz in front of the replica and keeps the gain
* margin near 9 dB.
xrout   vbna   vbn    vss  rppd w=1u l=3.6u b=0                                               $ 1 kOhm

* ==============================================================================
* Start-up booster
* ==============================================================================

* While x sits more than about 25 to 55 mV above vrefn, xb2 carries less than
* the sink xbs and xbp pulls vbna up. At balance xb2 carries 1.6 to 2.1 times
* the sink and q rests near vdd, so xbp leaks at most 1 nA into vbna.
xbt     btail  vbtail vss   vss  sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u         $ two bias units, 20 uA
xb1     vdd    sense  btail vss  sg13_lv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xb2     pb     vrefn  btail vss  sg13_lv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xbd     pb     pb     vdd   vdd  sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xbo     q      pb     vdd   vdd  sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xbs     q      vbtail vss   vss  sg13_lv_nmos w=1.2u l=2u ng=1 as=0.35p ad=0.35p ps=2.98u pd=2.98u       $ 3.9 to 4.6 uA
xbp     vbna   q      vdd   vdd  sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u         $ slews the gates at about 2 V/us at slow_hot

* ==============================================================================
* PMOS mirror, unit finger I_u/6 = 1.19 uA (w 4u, l 4u)
* ==============================================================================

* A slice of the array at 2 I_u sets vgr for the PMOS legs, which carry no
* part of the DAC full scale.
xcsl    vgr    vbc    ssl   vss  sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u       $ two dac_main cascodes, so the slice sees the units' drain voltage
xssl    ssl    vbna   vss   vss  sg13_lv_nmos w=32u l=36u ng=8 as=9.28p ad=9.28p ps=64.58u pd=64.58u     $ two dac_main units at their density
xpd     vgr    vgr    vdd   vdd  sg13_lv_pmos w=48u l=4u ng=12 as=13.92p ad=13.92p ps=96.58u pd=96.58u  $ gm/ID 11 at 2 I_u

* common-mode returns
xcm1p   vg1p   vgr    vdd   vdd  sg13_lv_pmos w=126u l=6u ng=21 as=36.54p ad=36.54p ps=252.58u pd=252.58u $ 3.5 I_u at the mirror density; 756 um2 for 0.09%, 0.07 %FS between the two
xcm1n   vg1n   vgr    vdd   vdd  sg13_lv_pmos w=126u l=6u ng=21 as=36.54p ad=36.54p ps=252.58u pd=252.58u
xcmsp   vgsp   vgr    vdd   vdd  sg13_lv_pmos w={14u*nfast} l=4u ng={3.5*nfast} as={4.06p*nfast} ad={4.06p*nfast} ps={28u*nfast+0.58u} pd={28u*nfast+0.58u} $ 3.5 I_uf
xcmsn   vgsn   vgr    vdd   vdd  sg13_lv_pmos w={14u*nfast} l=4u ng={3.5*nfast} as={4.06p*nfast} ad={4.06p*nfast} ps={28u*nfast+0.58u} pd={28u*nfast+0.58u}

* ==============================================================================
* Cascode bias
* ==============================================================================

* vbc is fed from the bias cell, so the cascodes conduct as soon as the
* supply and ibias are up and the loop never waits for vgr.
xnbc    pbc    vbtail vss   vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u         $ one bias unit, 10 uA
xpbcd   pbc    pbc    vdd   vdd  sg13_lv_pmos w=32u l=4u ng=8 as=9.28p ad=9.28p ps=64.58u pd=64.58u
xpbc    vbcr   pbc    vdd   vdd  sg13_lv_pmos w=48u l=4u ng=12 as=13.92p ad=13.92p ps=96.58u pd=96.58u   $ 15 uA slews the cascode gates within the ramp

* The cascode gate sits one source-type vgs at a quarter of the unit density
* above a cascode replica, which leaves about 0.3 V on the unit sources and
* keeps vbc within reach of the PMOS feed at 1.08 V.
xdbc    vbcr   vbcr   ybc   vss  sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u       $ dac_main cascode density
xdbcs   ybc    ybc    vss   vss  sg13_lv_nmos w=32u l=4.5u ng=8 as=9.28p ad=9.28p ps=64.58u pd=64.58u     $ within 20 mV of a 36u diode at a quarter of the source density, and fast

* ==============================================================================
* Bias line filters
* ==============================================================================

xrfbc   vbcr   vbc    vss  rppd w=1u l=3.6u b=0                                               $ 1 kOhm
xcfbc   vbc    vss    cap_cmim w=40u l=40u                                                  $ holds vbc against the kick of the switching cascodes
xrfbnf  vbna   vbnf   vss  rppd w=1u l=3.6u b=0
xcfbnf  vbnf   vss    cap_cmim w=20u l=20u
xrfbcf  vbcr   vbcf   vss  rppd w=1u l=3.6u b=0
xcfbcf  vbcf   vss    cap_cmim w=20u l=20u

* wire estimates
cwx     x      vss  3f  $ wire estimate
cwxr    xr     vss  3f  $ wire estimate
cwvgr   vgr    vss  5f  $ wire estimate
cwvbna  vbna   vss  5f  $ wire estimate
cwf1    f1     vss  1f  $ wire estimate
cwf2    f2     vss  1f  $ wire estimate
cwm1    m1     vss  1f  $ wire estimate
cwatail atail  vss  1f  $ wire estimate
cwq     q      vss  1f  $ wire estimate

.ends dac_ref_core
