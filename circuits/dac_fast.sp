* ------------------------------------------------------------------------------
* dac_fast.sp  fast-path DAC, glitch-cancelled unit cells
* ------------------------------------------------------------------------------

.subckt dac_fast outp outn d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+ cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6 vbn vbc vss
* Each cancellation device has its source on its drain and half the switch
* width, so its gate-to-output charge matches that of the switch in triode.
* A full-width device overcancels by about two.

* -------------------- unit 0 --------------------
xsrc0  src0  vbn  vss   vss sg13_lv_nmos w=5.335u l=36u ng=1 as=1.547p ad=1.547p ps=11.25u pd=11.25u  $ a third of a dac_main unit at its density, I_u/3
xcas0   tail0 vbc  src0  vss sg13_lv_nmos w=1.34u l=0.5u ng=1 as=0.3886p ad=0.3886p ps=3.26u pd=3.26u  $ current density of the dac_main cascode
xswp0   outp  d0   tail0 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ same gate drive as dac_main at a third of the current
xswn0   outn  db0  tail0 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcanp0  outp  cp0  outp  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ half switch width, source on drain
xcann0  outn  cn0  outn  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
cwsrc0  src0  vss 3f  $ wire estimate
cwtail0 tail0 vss 2f  $ wire estimate

* -------------------- unit 1 --------------------
xsrc1  src1  vbn  vss   vss sg13_lv_nmos w=5.335u l=36u ng=1 as=1.547p ad=1.547p ps=11.25u pd=11.25u
xcas1   tail1 vbc  src1  vss sg13_lv_nmos w=1.34u l=0.5u ng=1 as=0.3886p ad=0.3886p ps=3.26u pd=3.26u
xswp1   outp  d1   tail1 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xswn1   outn  db1  tail1 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcanp1  outp  cp1  outp  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcann1  outn  cn1  outn  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
cwsrc1  src1  vss 3f  $ wire estimate
cwtail1 tail1 vss 2f  $ wire estimate

* -------------------- unit 2 --------------------
xsrc2  src2  vbn  vss   vss sg13_lv_nmos w=5.335u l=36u ng=1 as=1.547p ad=1.547p ps=11.25u pd=11.25u
xcas2   tail2 vbc  src2  vss sg13_lv_nmos w=1.34u l=0.5u ng=1 as=0.3886p ad=0.3886p ps=3.26u pd=3.26u
xswp2   outp  d2   tail2 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xswn2   outn  db2  tail2 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcanp2  outp  cp2  outp  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcann2  outn  cn2  outn  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
cwsrc2  src2  vss 3f  $ wire estimate
cwtail2 tail2 vss 2f  $ wire estimate

* -------------------- unit 3 --------------------
xsrc3  src3  vbn  vss   vss sg13_lv_nmos w=5.335u l=36u ng=1 as=1.547p ad=1.547p ps=11.25u pd=11.25u
xcas3   tail3 vbc  src3  vss sg13_lv_nmos w=1.34u l=0.5u ng=1 as=0.3886p ad=0.3886p ps=3.26u pd=3.26u
xswp3   outp  d3   tail3 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xswn3   outn  db3  tail3 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcanp3  outp  cp3  outp  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcann3  outn  cn3  outn  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
cwsrc3  src3  vss 3f  $ wire estimate
cwtail3 tail3 vss 2f  $ wire estimate

* -------------------- unit 4 --------------------
xsrc4  src4  vbn  vss   vss sg13_lv_nmos w=5.335u l=36u ng=1 as=1.547p ad=1.547p ps=11.25u pd=11.25u
xcas4   tail4 vbc  src4  vss sg13_lv_nmos w=1.34u l=0.5u ng=1 as=0.3886p ad=0.3886p ps=3.26u pd=3.26u
xswp4   outp  d4   tail4 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xswn4   outn  db4  tail4 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcanp4  outp  cp4  outp  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcann4  outn  cn4  outn  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
cwsrc4  src4  vss 3f  $ wire estimate
cwtail4 tail4 vss 2f  $ wire estimate

* -------------------- unit 5 --------------------
xsrc5  src5  vbn  vss   vss sg13_lv_nmos w=5.335u l=36u ng=1 as=1.547p ad=1.547p ps=11.25u pd=11.25u
xcas5   tail5 vbc  src5  vss sg13_lv_nmos w=1.34u l=0.5u ng=1 as=0.3886p ad=0.3886p ps=3.26u pd=3.26u
xswp5   outp  d5   tail5 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xswn5   outn  db5  tail5 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcanp5  outp  cp5  outp  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcann5  outn  cn5  outn  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
cwsrc5  src5  vss 3f  $ wire estimate
cwtail5 tail5 vss 2f  $ wire estimate

* -------------------- unit 6 --------------------
xsrc6  src6  vbn  vss   vss sg13_lv_nmos w=5.335u l=36u ng=1 as=1.547p ad=1.547p ps=11.25u pd=11.25u
xcas6   tail6 vbc  src6  vss sg13_lv_nmos w=1.34u l=0.5u ng=1 as=0.3886p ad=0.3886p ps=3.26u pd=3.26u
xswp6   outp  d6   tail6 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xswn6   outn  db6  tail6 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcanp6  outp  cp6  outp  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcann6  outn  cn6  outn  vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
cwsrc6  src6  vss 3f  $ wire estimate
cwtail6 tail6 vss 2f  $ wire estimate

.ends
