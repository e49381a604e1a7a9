* ------------------------------------------------------------------------------
* dac_main.sp  main feedback DAC, glitch-cancelled unit cells
* ------------------------------------------------------------------------------

.subckt dac_main outp outn d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+ cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6 vbn vbc vss
* Each cancellation device has its source on its drain, so it couples gate charge
* into its output and carries no current. It puts all of its channel charge on the
* output, where the switch puts about half of its own, so at half the switch width
* the residue is balanced between 1.08 V at -40 C (undercancelled) and 1.32 V or
* 125 C (overcancelled).

* -------------------- unit 0 --------------------
xsrc0a  src0  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ gm/ID 6.5 at L 36u, I_u/4 a part, tt; 576 um2 a unit
xsrc0b  src0  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc0c  src0  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc0d  src0  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcas0   tail0 vbc  src0  vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ gm/ID 20 at I_u, vds 0.1 V, tt
xswp0   outp  d0   tail0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ short and narrow, so the tail node settles in about 50 ps at ss
xswn0   outn  db0  tail0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcanp0  outp  cp0  outp  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ half the switch width, source on drain
xcann0  outn  cn0  outn  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* -------------------- unit 1 --------------------
xsrc1a  src1  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc1b  src1  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc1c  src1  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc1d  src1  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcas1   tail1 vbc  src1  vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xswp1   outp  d1   tail1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xswn1   outn  db1  tail1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcanp1  outp  cp1  outp  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcann1  outn  cn1  outn  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* -------------------- unit 2 --------------------
xsrc2a  src2  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc2b  src2  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc2c  src2  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc2d  src2  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcas2   tail2 vbc  src2  vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xswp2   outp  d2   tail2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xswn2   outn  db2  tail2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcanp2  outp  cp2  outp  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcann2  outn  cn2  outn  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* -------------------- unit 3 --------------------
xsrc3a  src3  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc3b  src3  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc3c  src3  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc3d  src3  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcas3   tail3 vbc  src3  vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xswp3   outp  d3   tail3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xswn3   outn  db3  tail3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcanp3  outp  cp3  outp  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcann3  outn  cn3  outn  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* -------------------- unit 4 --------------------
xsrc4a  src4  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc4b  src4  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc4c  src4  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc4d  src4  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcas4   tail4 vbc  src4  vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xswp4   outp  d4   tail4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xswn4   outn  db4  tail4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcanp4  outp  cp4  outp  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcann4  outn  cn4  outn  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* -------------------- unit 5 --------------------
xsrc5a  src5  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc5b  src5  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc5c  src5  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc5d  src5  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcas5   tail5 vbc  src5  vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xswp5   outp  d5   tail5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xswn5   outn  db5  tail5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcanp5  outp  cp5  outp  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcann5  outn  cn5  outn  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* -------------------- unit 6 --------------------
xsrc6a  src6  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc6b  src6  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc6c  src6  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc6d  src6  vbn  vss   vss sg13_lv_nmos w=4u l=36u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcas6   tail6 vbc  src6  vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xswp6   outp  d6   tail6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xswn6   outn  db6  tail6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcanp6  outp  cp6  outp  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcann6  outn  cn6  outn  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* -------------------- output buses --------------------

.ends
