* ------------------------------------------------------------------------------
* stork_delta.sp  second-order CT delta-sigma modulator, top level
* ------------------------------------------------------------------------------
.subckt stork_delta vinp vinn clk vrefp vrefn vcm ibias t0 t1 t2 t3 t4 t5 t6 vdd vss

* ------------------------------------------------------------------------------
* Bias and clock
* ------------------------------------------------------------------------------
xbias   ibias vbn vbp vbnc vbpc vdd vss bias
xclock  clk ck ckd vdd vss clock_tree

* ------------------------------------------------------------------------------
* Loop filter and summer
* ------------------------------------------------------------------------------
xfilter vinp vinn vg1p vg1n x1p x1n x2p x2n vcm vbn vbp vdd vss loop_filter
xsummer x1p x1n x2p x2n vinp vinn vgp vgn outp outn vcm vbn vbp vdd vss summer

* ------------------------------------------------------------------------------
* Quantizer
* ------------------------------------------------------------------------------
xquant  outp outn vrefp vrefn ck ckd
+       d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6
+       t0 t1 t2 t3 t4 t5 t6 vbn vdd vss quantizer

* ------------------------------------------------------------------------------
* Feedback DACs and reference
* ------------------------------------------------------------------------------
xfeedback vg1p vg1n vgp vgn d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6
+       vbdac vbcdac vbfast vbcfast vss feedback
xref    vrefp vrefn vg1p vg1n vgp vgn vbdac vbcdac vbfast vbcfast vbn vdd vss dac_ref

* ------------------------------------------------------------------------------
* Wire estimates between blocks
* ------------------------------------------------------------------------------
cwvg1p  vg1p   vss 8f
cwvg1n  vg1n   vss 8f
cwx1p   x1p    vss 6f
cwx1n   x1n    vss 6f
cwx2p   x2p    vss 6f
cwx2n   x2n    vss 6f
cwvgp   vgp    vss 6f
cwvgn   vgn    vss 6f
cwoutp  outp   vss 10f
cwoutn  outn   vss 10f
cwck    ck     vss 10f
cwckd   ckd    vss 10f
cwvinp  vinp   vss 5f
cwvinn  vinn   vss 5f
cwvbn   vbn    vss 5f
cwvbp   vbp    vss 5f

.ends stork_delta
