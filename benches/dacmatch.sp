unit current mismatch of the main DAC
* ------------------------------------------------------------------------------
* dacmatch.sp  one unit against the mean of seven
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

* one unit at a time on outp, 10 ns each
vd0  d0  0  pwl(0 {vdd} 10n {vdd} 10.05n 0)
vd1  d1  0  pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
vd2  d2  0  pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0)
vd3  d3  0  pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0)
vd4  d4  0  pwl(0 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0)
vd5  d5  0  pwl(0 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0)
vd6  d6  0  pwl(0 0 60n 0 60.05n {vdd})
vb0  db0 0  pwl(0 0 10n 0 10.05n {vdd})
vb1  db1 0  pwl(0 {vdd} 10n {vdd} 10.05n 0 20n 0 20.05n {vdd})
vb2  db2 0  pwl(0 {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd})
vb3  db3 0  pwl(0 {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd})
vb4  db4 0  pwl(0 {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd})
vb5  db5 0  pwl(0 {vdd} 50n {vdd} 50.05n 0 60n 0 60.05n {vdd})
vb6  db6 0  pwl(0 {vdd} 60n {vdd} 60.05n 0)

xdac   outp outn d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+      db0 db1 db2 db3 db4 db5 db6 d0 d1 d2 d3 d4 d5 d6 vbn vbc 0 dac_main
voutp  outp   0  0.65
voutn  outn   0  0.65

.tran 20p 70n 0 100p
.save i(voutp)
.control
run
wrdata dacmatch.txt i(voutp)
.endc
.end
