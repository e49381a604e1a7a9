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

* R_ref carries I_ref = 8 I_u into vrefn, so that pin must sink 56.5 uA. It is
* 1.2% above 3.5 kOhm, which centres the static full-scale error over the
* corners with the 100 Ohm input source in series with R_in.
xrref   x      vrefn  vss  rppd w=4u l=54.36u b=0                                              $ 3.54 kOhm with its contact heads; 217 um2 for 0.1% sigma

* amplifier, x on the diode side
xa1     amir   sense  atail vss  sg13_lv_nmos w=40u l=10u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u  $ 400 um2 for 0.2 mV sigma; 7.5 uA a square keeps vgs up for the headroom at ss, 125 C
xa2     vgr    vrefp  atail vss  sg13_lv_nmos w=40u l=10u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xa3     amir   amir   vdd   vdd  sg13_lv_pmos w=84u l=3u ng=14 as=24.36p ad=24.36p ps=168.58u pd=168.58u $ 1.07 uA a square, the mirror's density at ss, 125 C, so amir rests at vgr; 252 um2 for 0.14 mV
xa4     vgr    amir   vdd   vdd  sg13_lv_pmos w=84u l=3u ng=14 as=24.36p ad=24.36p ps=168.58u pd=168.58u
xatail  atail  vbtail vss   vss  sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ six vbn units; 60 uA slews the 23 pF of mirror gates on vgr at 2.6 V/us

* ==============================================================================
* PMOS mirror, unit finger I_u/6 = 1.19 uA (w 4u, l 4u)
* ==============================================================================

* Every leg is one multi-finger device, so the kit's width error divides by its
* whole width. Copies made with m would share one draw of 0.1% for 4 um.
xpref   x      vgr    vdd   vdd  sg13_lv_pmos w=192u l=4u ng=48 as=55.68p ad=55.68p ps=384.58u pd=384.58u $ gm/ID 11, vsd 0.33 V at 1.08 V; 768 um2 and l 4u for 0.1%
xpbn    pbn    vgr    vdd   vdd  sg13_lv_pmos w=96u l=4u ng=24 as=27.84p ad=27.84p ps=192.58u pd=192.58u $ 4 I_u to charge the array gates at start-up

* Two 3.5 kOhm segments drop 0.2 V at 4 I_u, so xpbn's drain sits near x and
* both mirror legs see about the same vsd at every corner.
xrdbn1  pbn    pbnm   vss  rppd w=1u l=13.35u b=0
xrdbn2  pbnm   vbnr   vss  rppd w=1u l=13.35u b=0
xpbc    vbcr   vgr    vdd   vdd  sg13_lv_pmos w=12u l=4u ng=3 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xpbnf   vbnfr  vgr    vdd   vdd  sg13_lv_pmos w={4u*nfast} l=4u ng={nfast} as={1.16p*nfast} ad={1.16p*nfast} ps={8u*nfast+0.58u} pd={8u*nfast+0.58u}

* common-mode returns
xcm1p   vg1p   vgr    vdd   vdd  sg13_lv_pmos w=126u l=6u ng=21 as=36.54p ad=36.54p ps=252.58u pd=252.58u $ 3.5 I_u at the mirror density; 756 um2 for 0.09%, 0.07 %FS between the two
xcm1n   vg1n   vgr    vdd   vdd  sg13_lv_pmos w=126u l=6u ng=21 as=36.54p ad=36.54p ps=252.58u pd=252.58u
xcmsp   vgsp   vgr    vdd   vdd  sg13_lv_pmos w={14u*nfast} l=4u ng={3.5*nfast} as={4.06p*nfast} ad={4.06p*nfast} ps={28u*nfast+0.58u} pd={28u*nfast+0.58u} $ 3.5 I_uf
xcmsn   vgsn   vgr    vdd   vdd  sg13_lv_pmos w={14u*nfast} l=4u ng={3.5*nfast} as={4.06p*nfast} ad={4.06p*nfast} ps={28u*nfast+0.58u} pd={28u*nfast+0.58u}

* ==============================================================================
* NMOS bias replicas
* ==============================================================================

* Source diode at the unit current density, closed through a replica of the
* unit cascode. Its drain then sits where the unit sources sit, which at ss
* are below saturation, so vbn sets I_u without a vds error.
xdbn    sbn    vbnr   vss   vss  sg13_lv_nmos w=64u l=36u ng=16 as=18.56p ad=18.56p ps=128.58u pd=128.58u $ dac_main source part at 4 I_u, fingers so the width error divides by 64 um
xcbn    vbnr   vbcr   sbn   vss  sg13_lv_nmos w=16u l=0.5u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u     $ four dac_main cascodes at 4 I_u

* The cascode gate sits one source-type vgs at a quarter of the unit density
* above a cascode replica, which leaves about 0.3 V on the unit sources and
* keeps vbc within reach of the PMOS feed at 1.08 V.
xdbc    vbcr   vbcr   ybc   vss  sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u         $ dac_main cascode density at I_u/2
xdbcs   ybc    ybc    vss   vss  sg13_lv_nmos w=32u l=36u ng=8 as=9.28p ad=9.28p ps=64.58u pd=64.58u     $ source part at a quarter density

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
