dac_start: bias, dac_ref and both DACs after a 100 ns supply ramp
* ------------------------------------------------------------------------------
* dac_start.sp  DAC currents after power-up, full-scale code
* ------------------------------------------------------------------------------
.param vcm=0.65 vrefp=0.75 vrefn=0.55 ramp=100n

* ------------------------------------------------------------------------------
* Supply, references and bias current, ramped together
* ------------------------------------------------------------------------------
vdd     vdd     0 pwl(0 0 {ramp} {vdd})
vsupcm  cmsrc   0 pwl(0 0 {ramp} {vcm})
rcm     cmsrc   vcm 10
vsupp   refpsrc 0 pwl(0 0 {ramp} {vrefp})
rrefp   refpsrc vrefp 10
vsupn   refnsrc 0 pwl(0 0 {ramp} {vrefn})
rrefn   refnsrc vrefn 10
ibias   vdd     ibias pwl(0 0 {ramp} 20u)

xbias   ibias vbn vbp vbnc vbpc vdd 0 bias
xref    vrefp vrefn vg1p vg1n vgp vgn vbdac vbcdac vbfast vbcfast vbn vdd 0 dac_ref

* ------------------------------------------------------------------------------
* Both arrays at full-scale code, outputs held at vcm
* ------------------------------------------------------------------------------
* The common-mode returns land on nodes of their own, so the ammeters on the
* array outputs read the DAC currents alone.
xdac    mainp mainn vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0
+       0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vbdac vbcdac 0 dac_main
xfast   fastp fastn vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0
+       0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vbfast vbcfast 0 dac_fast
vmainp  vcm mainp 0
vmainn  vcm mainn 0
vfastp  vcm fastp 0
vfastn  vcm fastn 0
rg1p    vg1p vcm 10k
rg1n    vg1n vcm 10k
rgp     vgp  vcm 10k
rgn     vgn  vcm 10k

.save i(vmainp) i(vmainn) i(vfastp) i(vfastn)
.tran 2n 6u 0 10n uic

.control
run
wrdata dac_start.txt i(vmainp) i(vmainn) i(vfastp) i(vfastn)
.endc
.end
