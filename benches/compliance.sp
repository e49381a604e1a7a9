compliance of the main DAC unit stack
* ------------------------------------------------------------------------------
* compliance.sp  main DAC output swept down from vdd
* ------------------------------------------------------------------------------

* supplies, references and bias
vdd    vdd    0  {vdd}
vrefp  vrefp  0  0.75
vrefn  vrefn  0  0.55
ibias  vdd    ibias  20u
xbias  ibias  bvbn bvbp bvbnc bvbpc vdd 0 bias
xref   vrefp  vrefn rg1p rg1n rgsp rgsn vbn vbc vbnf vbcf bvbn vdd 0 dac_ref
vrg1p  rg1p   0  0.65
vrg1n  rg1n   0  0.65
vrgsp  rgsp   0  0.65
vrgsn  rgsn   0  0.65

* every unit steered to outp, cancellation gates as at the top
xdac   outp outn vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      vdd vdd vdd vdd vdd vdd vdd vbn vbc 0 dac_main
vout   outp   0  1.0
voutn  outn   0  0.65

.control
let vtop = 1.0
dc vout $&vtop 0.2 -2m
let iout = -i(vout)
let isat = iout[0]
let ilow = 0.99*isat
meas dc vknee when iout=ilow fall=1
let margin = (0.65 - vknee)*1000
let iunit = isat/7*1e6
echo "unit_ua = $&iunit"
echo "margin_mv = $&margin"
.endc
.end
