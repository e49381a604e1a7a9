* ------------------------------------------------------------------------------
* loop_filter.sp  two active-RC integrators with resonator
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Integrator network
* ------------------------------------------------------------------------------
.subckt filter_network vinp vinn vg1p vg1n x1p x1n v2p v2n x2p x2n vss

* rppd lengths come from 258.4 ohm per square and 35 ohm per contact head
* at 1 um width, tt table. MIM sides assume 1.5 fF/um^2 plus 2 fF of edge.
.param r_in  = 10.0k
.param c1    = 260f
.param r_12  = 18.0k
.param c2    = 260f

* integrator 1
xrinp vinp vg1p vss  rppd w=1u l={(r_in-70)*1.006u/258.4}
xrinn vinn vg1n vss  rppd w=1u l={(r_in-70)*1.006u/258.4}
xc1p  vg1p x1n  cap_cmim w={sqrt((c1-2f)/1.5e-3)} l={sqrt((c1-2f)/1.5e-3)}
xc1n  vg1n x1p  cap_cmim w={sqrt((c1-2f)/1.5e-3)} l={sqrt((c1-2f)/1.5e-3)}

* integrator 2
xr12p x1p  v2p  vss  rppd w=1u l={(r_12-70)*1.006u/258.4}
xr12n x1n  v2n  vss  rppd w=1u l={(r_12-70)*1.006u/258.4}
xc2p  v2p  x2n  cap_cmim w={sqrt((c2-2f)/1.5e-3)} l={sqrt((c2-2f)/1.5e-3)}
xc2n  v2n  x2p  cap_cmim w={sqrt((c2-2f)/1.5e-3)} l={sqrt((c2-2f)/1.5e-3)}

* wire estimates
cwvg1p vg1p vss 3f
cwvg1n vg1n vss 3f
cwx1p  x1p  vss 3f
cwx1n  x1n  vss 3f
cwv2p  v2p  vss 2f
cwv2n  v2n  vss 2f
cwx2p  x2p  vss 3f
cwx2n  x2n  vss 3f

.ends filter_network

* ------------------------------------------------------------------------------
* Resonator
* ------------------------------------------------------------------------------
.subckt filter_resonator x2n x2p vg1p vg1n vss

.param r_g   = 623k
.param r_seg = {r_g/4}

xrgp1 x2n  rgp1 vss  rppd w=0.5u l={(r_seg-140)*0.506u/258.4}
xrgp2 rgp1 rgp2 vss  rppd w=0.5u l={(r_seg-140)*0.506u/258.4}
xrgp3 rgp2 rgp3 vss  rppd w=0.5u l={(r_seg-140)*0.506u/258.4}
xrgp4 rgp3 vg1p vss  rppd w=0.5u l={(r_seg-140)*0.506u/258.4}
xrgn1 x2p  rgn1 vss  rppd w=0.5u l={(r_seg-140)*0.506u/258.4}
xrgn2 rgn1 rgn2 vss  rppd w=0.5u l={(r_seg-140)*0.506u/258.4}
xrgn3 rgn2 rgn3 vss  rppd w=0.5u l={(r_seg-140)*0.506u/258.4}
xrgn4 rgn3 vg1n vss  rppd w=0.5u l={(r_seg-140)*0.506u/258.4}

.ends filter_resonator

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------
* The stability testbench repeats these four instances with each amplifier
* output opened, so a change of their connections must be made there too.
.subckt loop_filter vinp vinn vg1p vg1n x1p x1n x2p x2n vcm vbn vbp vdd vss

xnet  vinp vinn vg1p vg1n x1p x1n v2p v2n x2p x2n vss filter_network
xrg   x2n  x2p  vg1p vg1n vss filter_resonator
xota1 vg1p vg1n x1p x1n vcm vbn vbp vdd vss ota1
xota2 v2p  v2n  x2p x2n vcm vbn vbp vdd vss ota2

.ends loop_filter
