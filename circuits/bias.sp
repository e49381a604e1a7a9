* ------------------------------------------------------------------------------
* bias.sp  bias lines mirrored from the bench current
* ------------------------------------------------------------------------------

.subckt bias ibias vbn vbp vbnc vbpc vdd vss

* A plain mirror of ibias, so it has no zero-current state of its own.

* nmos unit, 10 uA
xn0a   ibias  vbn    vss  vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ gm/ID 10 at 10 uA, tt
xn0b   ibias  vbn    vss  vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xn1    vbp    vbn    vss  vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xn2    vbpc   vbn    vss  vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* the diode gate is closed through a short poly link, which carries no DC
xrg    ibias  vbn    vss  rppd w=1u l=1u b=0

* pmos unit, 10 uA
xp0    vbp    vbp    vdd  vdd  sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ gm/ID 12 at 10 uA, tt
xp1    vbnc   vbp    vdd  vdd  sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* cascode gates
xnc    vbnc   vbnc   vss  vss  sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u    $ vgs of the unit plus about 0.2 V
xpc    vbpc   vbpc   vdd  vdd  sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u     $ vsg of the unit plus about 0.2 V

.ends
