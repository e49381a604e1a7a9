startup_slow: reference and bias after a 1 ms supply ramp
* ------------------------------------------------------------------------------
* startup_slow.sp  dac_ref and bias after a slow supply ramp
* ------------------------------------------------------------------------------
.param vrefp=0.75 vrefn=0.55 ramp=1m

* ------------------------------------------------------------------------------
* Supply, references and bias current, ramped together
* ------------------------------------------------------------------------------
vdd     vdd     0 pwl(0 0 {ramp} {vdd})
vrp     vrefp   0 pwl(0 0 {ramp} {vrefp})
vrn     vrefn   0 pwl(0 0 {ramp} {vrefn})
ibias   vdd     ibias pwl(0 0 {ramp} 20u)

xbias   ibias vbn vbp vbnc vbpc vdd 0 bias
xref    vrefp vrefn vg1p vg1n vgp vgn vbdac vbcdac vbfast vbcfast vbn vdd 0 dac_ref

* ------------------------------------------------------------------------------
* DAC arrays on the bias lines, outputs at the common mode
* ------------------------------------------------------------------------------
vcm     vcm     0 pwl(0 0 {ramp} 0.65)
xdac    vg1p vg1n vdd vdd vdd 0 0 0 0 0 0 0 vdd vdd vdd vdd
+       0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 vbdac vbcdac 0 dac_main
xfast   vgp vgn vdd vdd vdd 0 0 0 0 0 0 0 vdd vdd vdd vdd
+       0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 vbfast vbcfast 0 dac_fast
rg1p    vg1p vcm 10k
rg1n    vg1n vcm 10k
rgp     vgp  vcm 10k
rgn     vgn  vcm 10k

.save v(vrefp) v(vrefn) v(xref.x)
.tran 1u 1.1m 0 2u uic

.control
run
wrdata startup_slow.txt v(vrefp) v(vrefn) v(xref.x)
.endc
.end
