* ------------------------------------------------------------------------------
* clock_tree.sp  latch clock ck and retiming pulse ckd
* ------------------------------------------------------------------------------

.subckt clock_tree clk ck ckd vdd vss

* input buffer
xm1n    nclk   clk    vss    vss   sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u      $ 13 fF on the 100 Ohm clock source
xm1p    nclk   clk    vdd    vdd   sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u      $ twice the NMOS

* ck driver
xm2n    ck     nclk   vss    vss   sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.6u pd=12.6u      $ FO3 into 7 latch tails and precharge gates, 45 fF
xm2p    ck     nclk   vdd    vdd   sg13_lv_pmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=24.6u pd=24.6u     $ twice the NMOS

* ------------------------------------------------------------------------------
* Pulse start
* ------------------------------------------------------------------------------

* ckd rises seven L 0.13 stages after nclk, so that it tracks the latch decision
* over the corners. Long-channel stages were slower at 125 C than at -40 C, unlike the latch.
xmd1n   dl1    nclk   vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ FO2 chain, 35 ps a stage at tt
xmd1p   dl1    nclk   vdd    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u      $ twice the NMOS
xmd2n   dl2    dl1    vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ delay stage
xmd2p   dl2    dl1    vdd    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u      $ delay stage
xmd3n   dl3    dl2    vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ delay stage
xmd3p   dl3    dl2    vdd    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u      $ delay stage
xmd4n   dl4    dl3    vss    vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ FO7 into dl5 sets 65 ps of decision margin, tt
xmd4p   dl4    dl3    vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ twice the NMOS
xmd5n   dl5    dl4    vss    vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u      $ FO4 into the pulse gate
xmd5p   dl5    dl4    vdd    vdd   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u      $ twice the NMOS

* ------------------------------------------------------------------------------
* Pulse end
* ------------------------------------------------------------------------------

* The pulse lasts 0.34 ns at fast_cold and 0.77 to 0.82 ns at the slow corners, so a
* decision that the latch makes late in the period is still driven through in full. It
* must end before ck falls and the latch resets, which leaves 0.29 ns at slow_hot.
xmw1n   wd1    dl5    vss    vss   sg13_lv_nmos w=0.5u l=0.16u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ L 0.16 stage
xmw1p   wd1    dl5    vdd    vdd   sg13_lv_pmos w=1u l=0.16u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u       $ twice the NMOS
xmw2n   wd2    wd1    vss    vss   sg13_lv_nmos w=0.5u l=0.16u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ slow stage
xmw2p   wd2    wd1    vdd    vdd   sg13_lv_pmos w=1u l=0.16u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u       $ slow stage
xmw3n   wd3    wd2    vss    vss   sg13_lv_nmos w=0.5u l=0.16u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ slow stage
xmw3p   wd3    wd2    vdd    vdd   sg13_lv_pmos w=1u l=0.16u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u       $ slow stage
xmw4n   wd4    wd3    vss    vss   sg13_lv_nmos w=0.5u l=0.16u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ slow stage
xmw4p   wd4    wd3    vdd    vdd   sg13_lv_pmos w=1u l=0.16u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u       $ slow stage
xmw5n   wd5    wd4    vss    vss   sg13_lv_nmos w=0.5u l=0.16u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ slow stage
xmw5p   wd5    wd4    vdd    vdd   sg13_lv_pmos w=1u l=0.16u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u       $ slow stage
xmw6n   wd6    wd5    vss    vss   sg13_lv_nmos w=0.5u l=0.16u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ slow stage
xmw6p   wd6    wd5    vdd    vdd   sg13_lv_pmos w=1u l=0.16u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u       $ slow stage
xmw7n   wd7    wd6    vss    vss   sg13_lv_nmos w=0.5u l=0.16u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ slow stage
xmw7p   wd7    wd6    vdd    vdd   sg13_lv_pmos w=1u l=0.16u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u       $ slow stage

* ------------------------------------------------------------------------------
* Pulse gate and ckd driver
* ------------------------------------------------------------------------------

* NAND of dl5 and wd7, low from the rise of dl5 to the fall of wd7
xmgn1   ckdn   dl5    gx     vss   sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u      $ series pair, FO3 into the ckd driver
xmgn2   gx     wd7    vss    vss   sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u      $ series pair
xmgp1   ckdn   dl5    vdd    vdd   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u      $ parallel pull-up
xmgp2   ckdn   wd7    vdd    vdd   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u      $ parallel pull-up

* ckd driver
* The falling edge of ckd is slow on purpose. The clocked NMOS of the retiming stage
* then lets go of md or mb while its data NMOS still holds the node, so it injects
* almost no charge, and the DAC current stays within 0.6% of its final value after
* the pulse. With a fast fall the current left its 1% band again at 1.16 ns at
* slow_cold.
xm3n    ckd    ckdn   vss    vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u      $ weak on purpose, see above
xm3p    ckd    ckdn   vdd    vdd   sg13_lv_pmos w=24u l=0.13u ng=1 as=6.96p ad=6.96p ps=48.6u pd=48.6u     $ fast rise, FO3 into 7 retiming stages and wire, 90 fF

* wire loads
cwn     nclk   vss    2f                                                                                   $ wire estimate
cwd     dl2    vss    1f                                                                                   $ wire estimate

.ends clock_tree
