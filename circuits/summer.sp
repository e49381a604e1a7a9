* ------------------------------------------------------------------------------
* summer.sp  summing amplifier at the quantizer input
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
.subckt summer_amp inp inn outp outn vcm vbn vdd vss

.param rsense = 20k
.param rdeg   = 25k
.param ccm    = 50f

* input pair and tail
xm1a  outn inp  tail vss  sg13_lv_nmos w=120u l=0.25u ng=20 as=34.8p  ad=34.8p  ps=240.58u pd=240.58u ; gm/ID 15.5 at L 0.25u, fT 12 GHz, tt table
xm1b  outp inn  tail vss  sg13_lv_nmos w=120u l=0.25u ng=20 as=34.8p  ad=34.8p  ps=240.58u pd=240.58u ; gm/ID 15.5 at L 0.25u, fT 12 GHz, tt table
xm0   tail vbn  vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1  m=120   as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 120 units, 1.2 mA

* loads on a local mirror, 8x the diode
xm2   pb   vbn  vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1  m=5     as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 5 units, 50 uA
xm4   pb   pb   vdd  vdd  sg13_lv_pmos w=8u   l=0.5u  ng=1  as=2.32p  ad=2.32p  ps=16.58u  pd=16.58u  ; gm/ID 6.6 at L 0.5u, tt table
xm3a  outn pb   vdd  vdd  sg13_lv_pmos w=64u  l=0.5u  ng=8  as=18.56p ad=18.56p ps=128.58u pd=128.58u ; gm/ID 6.6 at L 0.5u, gm/gds 52, tt table
xm3b  outp pb   vdd  vdd  sg13_lv_pmos w=64u  l=0.5u  ng=8  as=18.56p ad=18.56p ps=128.58u pd=128.58u ; gm/ID 6.6 at L 0.5u, gm/gds 52, tt table

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
xr2a  outp vs   vss  rppd w=0.5u l={(rsense-140)*0.506u/258.4}
xr2b  outn vs   vss  rppd w=0.5u l={(rsense-140)*0.506u/258.4}

* error amplifier, degenerated between split tails so that no dc drop is lost
xm8a  cmx  vs   sa   vss  sg13_lv_nmos w=16u  l=0.5u  ng=4  as=4.64p  ad=4.64p  ps=32.58u  pd=32.58u  ; gm/ID 15 at L 0.5u, tt table
xm8b  cmd  vcm  sb   vss  sg13_lv_nmos w=16u  l=0.5u  ng=4  as=4.64p  ad=4.64p  ps=32.58u  pd=32.58u  ; gm/ID 15 at L 0.5u, tt table
xm9a  sa   vbn  vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1  m=5     as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 5 units, 50 uA
xm9b  sb   vbn  vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1  m=5     as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 5 units, 50 uA
xrdg  sa   sb   vss  rppd w=0.5u l={(rdeg-140)*0.506u/258.4}                                           ; loop gain 27 dB, tt
xm10a cmx  cmx  vdd  vdd  sg13_lv_pmos w=10u  l=0.25u ng=2  as=2.9p   ad=2.9p   ps=20.58u  pd=20.58u  ; gm/ID 10 at L 0.25u, tt table
xm10b cmd  cmx  vdd  vdd  sg13_lv_pmos w=10u  l=0.25u ng=2  as=2.9p   ad=2.9p   ps=20.58u  pd=20.58u  ; gm/ID 10 at L 0.25u, tt table

* injectors, 4x the mirror, 140 uA at tt
xm7a  outp cmd  vdd  vdd  sg13_lv_pmos w=40u  l=0.25u ng=8  as=11.6p  ad=11.6p  ps=80.58u  pd=80.58u  ; gm/ID 11 at L 0.25u, tt table
xm7b  outn cmd  vdd  vdd  sg13_lv_pmos w=40u  l=0.25u ng=8  as=11.6p  ad=11.6p  ps=80.58u  pd=80.58u  ; gm/ID 11 at L 0.25u, tt table

* The Miller capacitors across the injectors set the dominant pole of the
* CMFB loop. The bench opens the loop at cmd.
xcma  cmd  outp cap_cmim w={sqrt((ccm-2f)/1.5e-3)} l={sqrt((ccm-2f)/1.5e-3)}
xcmb  cmd  outn cap_cmim w={sqrt((ccm-2f)/1.5e-3)} l={sqrt((ccm-2f)/1.5e-3)}

* wire estimates
cw1   tail vss 2f
cw2   pb   vss 1f
cw3   vs   vss 1f
cw4   cmd  vss 2f
cw5   cmx  vss 1f

.ends summer_amp

* ------------------------------------------------------------------------------
* Resistor network
* ------------------------------------------------------------------------------
.subckt summer_network x1p x1n x2p x2n vinp vinn vgp vgn outp outn vss

* rppd lengths come from 258.4 ohm per square and 35 ohm per contact head
* at 1 um width, tt table. MIM sides assume 1.5 fF/um^2 plus 2 fF of edge.
.param r_f    = 4.21k
.param r_c1   = 7.36k
.param r_c2   = 7.64k
.param r_b    = 8.26k

* coefficient resistors
xrc1p x1p  vgp  vss  rppd w=1u l={(r_c1-70)*1.006u/258.4}
xrc1n x1n  vgn  vss  rppd w=1u l={(r_c1-70)*1.006u/258.4}
xrc2p x2p  vgp  vss  rppd w=1u l={(r_c2-70)*1.006u/258.4}
xrc2n x2n  vgn  vss  rppd w=1u l={(r_c2-70)*1.006u/258.4}
xrbp  vinp vgp  vss  rppd w=1u l={(r_b-70)*1.006u/258.4}
xrbn  vinn vgn  vss  rppd w=1u l={(r_b-70)*1.006u/258.4}
xrfp  vgp  outn vss  rppd w=1u l={(r_f-70)*1.006u/258.4}
xrfn  vgn  outp vss  rppd w=1u l={(r_f-70)*1.006u/258.4}

* wire estimates
cw1   vgp  vss 3f
cw2   vgn  vss 3f

.ends summer_network

* ------------------------------------------------------------------------------
* Summer
* ------------------------------------------------------------------------------
* The stability testbench repeats these two instances with the amplifier
* output opened, so a change of their connections must be made there too.
.subckt summer x1p x1n x2p x2n vinp vinn vgp vgn outp outn vcm vbn vbp vdd vss

xnet  x1p  x1n  x2p  x2n  vinp vinn vgp vgn outp outn vss summer_network
xamp  vgp  vgn  outp outn vcm vbn vdd vss summer_amp

.ends summer
