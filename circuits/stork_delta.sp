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
* Each cancellation gate takes the opposite data phase of its switch.
xdac    vg1p vg1n d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       db0 db1 db2 db3 db4 db5 db6 d0 d1 d2 d3 d4 d5 d6 vbdac vbcdac vss dac_main
xfast   vgp vgn df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6
+       dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6 df0 df1 df2 df3 df4 df5 df6 vbfast vbcfast vss dac_fast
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
cwd0     d0     vss 3f
cwd1     d1     vss 3f
cwd2     d2     vss 3f
cwd3     d3     vss 3f
cwd4     d4     vss 3f
cwd5     d5     vss 3f
cwd6     d6     vss 3f
cwdb0    db0    vss 3f
cwdb1    db1    vss 3f
cwdb2    db2    vss 3f
cwdb3    db3    vss 3f
cwdb4    db4    vss 3f
cwdb5    db5    vss 3f
cwdb6    db6    vss 3f
cwdf0    df0    vss 3f
cwdf1    df1    vss 3f
cwdf2    df2    vss 3f
cwdf3    df3    vss 3f
cwdf4    df4    vss 3f
cwdf5    df5    vss 3f
cwdf6    df6    vss 3f
cwdfb0   dfb0   vss 3f
cwdfb1   dfb1   vss 3f
cwdfb2   dfb2   vss 3f
cwdfb3   dfb3   vss 3f
cwdfb4   dfb4   vss 3f
cwdfb5   dfb5   vss 3f
cwdfb6   dfb6   vss 3f

.ends stork_delta
