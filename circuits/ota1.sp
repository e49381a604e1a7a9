* ------------------------------------------------------------------------------
* ota1.sp  integrator 1 two-stage Miller OTA
* ------------------------------------------------------------------------------

.subckt ota1 inp inn outp outn vcm vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Passive values
* ------------------------------------------------------------------------------
* rppd lengths come from 258.4 ohm per square and 35 ohm per contact head
* at 1 um width, tt table. MIM sides assume 1.5 fF/um^2 plus 2 fF of edge.
* ccomp holds 50 deg at slow_cold with the larger input pair on the virtual
* ground. cbyp and ccm grow with the load gates, which L 0.5u triples.
.param ccomp  = 140f
.param rzero  = 1.2k
.param rload  = 80k
.param cbyp   = 130f
.param rsense = 40k
.param rdeg   = 25k
.param ccm    = 65f

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
xm1a  n1a  inp  tail vss  sg13_lv_nmos w=80u   l=0.56u ng=16 as=23.2p  ad=23.2p  ps=160.58u pd=160.58u ; 45 um2 for 0.6 mV of vt sigma, gm/ID 16 at tt keeps the gate at 280 fF
xm1b  n1b  inn  tail vss  sg13_lv_nmos w=80u   l=0.56u ng=16 as=23.2p  ad=23.2p  ps=160.58u pd=160.58u ; 45 um2 for 0.6 mV of vt sigma, gm/ID 16 at tt keeps the gate at 280 fF
xm0   tail vbn  vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1  m=40    as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 40 units, 400 uA

* loads
xm3a  n1a  cm1  vdd  vdd  sg13_lv_pmos w=80u   l=0.5u  ng=16 as=23.2p  ad=23.2p  ps=160.58u pd=160.58u ; l 0.5u for 0.4% of length error, W/L 160 sets the vsg that xm5 mirrors
xm3b  n1b  cm1  vdd  vdd  sg13_lv_pmos w=80u   l=0.5u  ng=16 as=23.2p  ad=23.2p  ps=160.58u pd=160.58u ; l 0.5u for 0.4% of length error, W/L 160 sets the vsg that xm5 mirrors
xr1a  n1a  cm1  vss  rppd w=0.5u l={(rload-140)*0.506u/258.4}                                          ; 14x the stage output resistance
xr1b  n1b  cm1  vss  rppd w=0.5u l={(rload-140)*0.506u/258.4}                                          ; 14x the stage output resistance

* The bypass keeps the load gates on the stage common mode above the
* corner of rload and the gate capacitance, which the CMFB loop needs.
xc1a  n1a  cm1  cap_cmim w={sqrt((cbyp-2f)/1.5e-3)} l={sqrt((cbyp-2f)/1.5e-3)}
xc1b  n1b  cm1  cap_cmim w={sqrt((cbyp-2f)/1.5e-3)} l={sqrt((cbyp-2f)/1.5e-3)}

* The cross-coupled pair cancels about 80% of the stage output conductance,
* which lifts the dc gain by 8 dB. Wider devices latch the stage at fast_cold.
xm4a  n1a  n1b  vdd  vdd  sg13_lv_pmos w=6.1u  l=0.5u  ng=1  as=1.769p ad=1.769p ps=12.78u  pd=12.78u  ; gm 0.15 mS at load density, tt, 80% of the stage output conductance
xm4b  n1b  n1a  vdd  vdd  sg13_lv_pmos w=6.1u  l=0.5u  ng=1  as=1.769p ad=1.769p ps=12.78u  pd=12.78u  ; gm 0.15 mS at load density, tt, 80% of the stage output conductance

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
xm5a  outp n1a  vdd  vdd  sg13_lv_pmos w=110u l=0.13u ng=22 as=31.9p  ad=31.9p  ps=220.58u pd=220.58u ; gm/ID 12.5 at L 0.13u, fT 32 GHz, tt table
xm5b  outn n1b  vdd  vdd  sg13_lv_pmos w=110u l=0.13u ng=22 as=31.9p  ad=31.9p  ps=220.58u pd=220.58u ; gm/ID 12.5 at L 0.13u, fT 32 GHz, tt table
xm6a  outp vbn  vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1  m=48    as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 48 units, 480 uA
xm6b  outn vbn  vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1  m=48    as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 48 units, 480 uA

* Part of the sink follows xm5 through a one-finger replica on the load
* gates. With every unit fixed, xm5 rose from 0.3 of the sink at slow_cold
* to 1.1 at ff and 125 C, where the injectors cut off.
xm5r  tr   cm1  vdd  vdd  sg13_lv_pmos w=5u   l=0.13u ng=1  as=1.45p  ad=1.45p  ps=10.58u  pd=10.58u  ; one of the 22 xm5 fingers
xm17  tr   tr   vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1  m=2     as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 2 units, diode of the replica
xm6c  outp tr   vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1  m=22    as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 22 units, 0.6 of I(xm5) at tt
xm6d  outn tr   vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1  m=22    as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 22 units, 0.6 of I(xm5) at tt

xcca  n1a  za   cap_cmim w={sqrt((ccomp-2f)/1.5e-3)} l={sqrt((ccomp-2f)/1.5e-3)}
xrza  za   outp vss  rppd w=2u l={(rzero-35)*2.006u/258.4}                                             ; zero near the output pole
xccb  n1b  zb   cap_cmim w={sqrt((ccomp-2f)/1.5e-3)} l={sqrt((ccomp-2f)/1.5e-3)}
xrzb  zb   outn vss  rppd w=2u l={(rzero-35)*2.006u/258.4}                                             ; zero near the output pole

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
xrdg  sa   sb   vss  rppd w=0.5u l={(rdeg-140)*0.506u/258.4}                                           ; loop gain 22 dB, tt
xm10a cmx  cmx  vdd  vdd  sg13_lv_pmos w=10u  l=0.25u ng=2  as=2.9p   ad=2.9p   ps=20.58u  pd=20.58u  ; gm/ID 10 at L 0.25u, tt table
xm10b cmd  cmx  vdd  vdd  sg13_lv_pmos w=10u  l=0.25u ng=2  as=2.9p   ad=2.9p   ps=20.58u  pd=20.58u  ; gm/ID 10 at L 0.25u, tt table

* injectors, 4x the mirror, 280 uA at tt, 420 uA at slow_cold, 90 uA at ff, 1.32 V, 125 C
xm7a  outp cmd  vdd  vdd  sg13_lv_pmos w=40u  l=0.25u ng=8  as=11.6p  ad=11.6p  ps=80.58u  pd=80.58u  ; gm/ID 9 at L 0.25u, tt table
xm7b  outn cmd  vdd  vdd  sg13_lv_pmos w=40u  l=0.25u ng=8  as=11.6p  ad=11.6p  ps=80.58u  pd=80.58u  ; gm/ID 9 at L 0.25u, tt table

* The Miller capacitors across the injectors set the dominant pole of the
* CMFB loop. The bench opens the loop at cmd.
xcma  cmd  outp cap_cmim w={sqrt((ccm-2f)/1.5e-3)} l={sqrt((ccm-2f)/1.5e-3)}
xcmb  cmd  outn cap_cmim w={sqrt((ccm-2f)/1.5e-3)} l={sqrt((ccm-2f)/1.5e-3)}

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cw1   n1a  vss 3f
cw2   n1b  vss 3f
cw3   tail vss 2f
cw4   cm1  vss 1f
cw5   vs   vss 1f
cw6   cmd  vss 2f
cw7   cmx  vss 1f
cw8   tr   vss 2f

.ends ota1
