* ------------------------------------------------------------------------------
* dac_ref.sp  DAC reference current, bias lines and common-mode returns
* ------------------------------------------------------------------------------

.subckt dac_ref vrefp vrefn vg1p vg1n vgsp vgsn vbn vbc vbnf vbcf vbtail vdd vss
xcore vrefp vrefn vg1p vg1n vgsp vgsn vbn vbc vbnf vbcf vbtail vdd vss x x dac_ref_core
.ends dac_ref

* The amplifier's sense input is a port of its own, so that the stability
* testbench can open the loop between x and the gate.
.subckt dac_ref_core vrefp vrefn vg1p vg1n vgsp vgsn vbn vbc vbnf vbcf vbtail vdd vss x sense

* Fast unit current in sixths of I_u. The vbnf feed and both fast
* common-mode returns follow it, so I_uf = nfast * I_u / 6.
.param nfast = 2

* ==============================================================================
* V-to-I loop
* ==============================================================================

* R_ref carries I_ref = 8 I_u into vrefn, so that pin must sink 57 uA
xrref   x      vrefn  vss  rppd w=1u l=13.2u b=0                                              $ 3.5 kOhm, 0.2 V at 57 uA, tt

* amplifier, x on the diode side
xa1     amir   sense  atail vss  sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ gm/ID 17 at 5 uA, tt
xa2     vgr    vrefp  atail vss  sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xa3     amir   amir   vdd   vdd  sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ vsg low enough to keep xa1 saturated at ss, 125 C
xa4     vgr    amir   vdd   vdd  sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xatail  atail  vbtail vss   vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ one vbn unit, 10 uA

* ==============================================================================
* PMOS mirror, unit I_u/6 = 1.19 uA (w 2u, l 2u)
* ==============================================================================

xpref   x      vgr    vdd   vdd  sg13_lv_pmos w=2u l=2u ng=1 m=48 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ gm/ID 13, vsd 0.33 V at 1.08 V
xpbn    vbnr   vgr    vdd   vdd  sg13_lv_pmos w=2u l=2u ng=1 m=24 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ 4 I_u to charge the array gates at start-up
xpbc    vbcr   vgr    vdd   vdd  sg13_lv_pmos w=2u l=2u ng=1 m=3  as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpbnf   vbnfr  vgr    vdd   vdd  sg13_lv_pmos w=2u l=2u ng=1 m={nfast} as=0.58p ad=0.58p ps=4.58u pd=4.58u

* common-mode returns
xcm1p   vg1p   vgr    vdd   vdd  sg13_lv_pmos w=2u l=2u ng=1 m=21 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ 3.5 I_u
xcm1n   vg1n   vgr    vdd   vdd  sg13_lv_pmos w=2u l=2u ng=1 m=21 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xcmsp   vgsp   vgr    vdd   vdd  sg13_lv_pmos w=2u l=2u ng=1 m={3.5*nfast} as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ 3.5 I_uf
xcmsn   vgsn   vgr    vdd   vdd  sg13_lv_pmos w=2u l=2u ng=1 m={3.5*nfast} as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ==============================================================================
* NMOS bias replicas
* ==============================================================================

* source diode at the unit current density
xdbn    vbnr   vbnr   vss   vss  sg13_lv_nmos w=4u l=36u ng=1 m=16 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ dac_main source part at 4 I_u

* The cascode gate sits one source-type vgs at a quarter of the unit density
* above a cascode replica, which leaves about 0.4 V on the unit sources and
* keeps vbc within reach of the PMOS feed at 1.08 V.
xdbc    vbcr   vbcr   ybc   vss  sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u         $ dac_main cascode density at I_u/2
xdbcs   ybc    ybc    vss   vss  sg13_lv_nmos w=4u l=36u ng=1 m=8 as=1.16p ad=1.16p ps=8.58u pd=8.58u    $ source part at a quarter density

xdbnf   vbnfr  vbnfr  vss   vss  sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u         $ dac_fast source replica

* ==============================================================================
* Bias line filters
* ==============================================================================

xrfbn   vbnr   vbn    vss  rppd w=1u l=3.6u b=0                                               $ 1 kOhm; the array gates add 40 pF
xcfbn   vbn    vss    cap_cmim w=20u l=20u
xrfbc   vbcr   vbc    vss  rppd w=1u l=3.6u b=0
xcfbc   vbc    vss    cap_cmim w=20u l=20u
xrfbnf  vbnfr  vbnf   vss  rppd w=1u l=3.6u b=0
xcfbnf  vbnf   vss    cap_cmim w=20u l=20u
xrfbcf  vbcr   vbcf   vss  rppd w=1u l=3.6u b=0
xcfbcf  vbcf   vss    cap_cmim w=20u l=20u

* wire estimates
cwx     x      vss  3f  $ wire estimate
cwvgr   vgr    vss  5f  $ wire estimate
cwamir  amir   vss  1f  $ wire estimate
cwatail atail  vss  1f  $ wire estimate

.ends dac_ref_core
