glitch charge of the main DAC, cancellation driven and tied off
* ------------------------------------------------------------------------------
* glitch.sp  glitch charge, cancellation driven against tied off
* ------------------------------------------------------------------------------

* supplies, references and bias
vdd vdd 0 {vdd}
vcm vcm 0 0.65
vrefp vrefp 0 0.75
vrefn vrefn 0 0.55
ibias vdd ibias 20u
xbias ibias bvbn bvbp bvbnc bvbpc vdd 0 bias
xref vrefp vrefn rg1p rg1n rgsp rgsn vbn vbc vbnf vbcf bvbn vdd 0 dac_ref
vrg1p rg1p 0 0.65
vrg1n rg1n 0 0.65
vrgsp rgsp 0 0.65
vrgsn rgsn 0 0.65


* ------------------------------------------------------------------------------
* Code sequence 0 0 7 0 1 0 3 4 3 7 6 7 4 0 0
* ------------------------------------------------------------------------------
vin0 in0 0 pwl(0 0 6.75n 0 6.79n {vdd} 9.875n {vdd} 9.915n 0 13n 0 13.04n {vdd} 16.125n {vdd} 16.165n 0 19.25n 0 19.29n {vdd} 41.125n {vdd} 41.165n 0)
vinb0 inb0 0 pwl(0 {vdd} 6.75n {vdd} 6.79n 0 9.875n 0 9.915n {vdd} 13n {vdd} 13.04n 0 16.125n 0 16.165n {vdd} 19.25n {vdd} 19.29n 0 41.125n 0 41.165n {vdd})
vin1 in1 0 pwl(0 0 6.75n 0 6.79n {vdd} 9.875n {vdd} 9.915n 0 19.25n 0 19.29n {vdd} 41.125n {vdd} 41.165n 0)
vinb1 inb1 0 pwl(0 {vdd} 6.75n {vdd} 6.79n 0 9.875n 0 9.915n {vdd} 19.25n {vdd} 19.29n 0 41.125n 0 41.165n {vdd})
vin2 in2 0 pwl(0 0 6.75n 0 6.79n {vdd} 9.875n {vdd} 9.915n 0 19.25n 0 19.29n {vdd} 41.125n {vdd} 41.165n 0)
vinb2 inb2 0 pwl(0 {vdd} 6.75n {vdd} 6.79n 0 9.875n 0 9.915n {vdd} 19.25n {vdd} 19.29n 0 41.125n 0 41.165n {vdd})
vin3 in3 0 pwl(0 0 6.75n 0 6.79n {vdd} 9.875n {vdd} 9.915n 0 22.375n 0 22.415n {vdd} 25.5n {vdd} 25.54n 0 28.625n 0 28.665n {vdd} 41.125n {vdd} 41.165n 0)
vinb3 inb3 0 pwl(0 {vdd} 6.75n {vdd} 6.79n 0 9.875n 0 9.915n {vdd} 22.375n {vdd} 22.415n 0 25.5n 0 25.54n {vdd} 28.625n {vdd} 28.665n 0 41.125n 0 41.165n {vdd})
vin4 in4 0 pwl(0 0 6.75n 0 6.79n {vdd} 9.875n {vdd} 9.915n 0 28.625n 0 28.665n {vdd} 38n {vdd} 38.04n 0)
vinb4 inb4 0 pwl(0 {vdd} 6.75n {vdd} 6.79n 0 9.875n 0 9.915n {vdd} 28.625n {vdd} 28.665n 0 38n 0 38.04n {vdd})
vin5 in5 0 pwl(0 0 6.75n 0 6.79n {vdd} 9.875n {vdd} 9.915n 0 28.625n 0 28.665n {vdd} 38n {vdd} 38.04n 0)
vinb5 inb5 0 pwl(0 {vdd} 6.75n {vdd} 6.79n 0 9.875n 0 9.915n {vdd} 28.625n {vdd} 28.665n 0 38n 0 38.04n {vdd})
vin6 in6 0 pwl(0 0 6.75n 0 6.79n {vdd} 9.875n {vdd} 9.915n 0 28.625n 0 28.665n {vdd} 31.75n {vdd} 31.79n 0 34.875n 0 34.915n {vdd} 38n {vdd} 38.04n 0)
vinb6 inb6 0 pwl(0 {vdd} 6.75n {vdd} 6.79n 0 9.875n 0 9.915n {vdd} 28.625n {vdd} 28.665n 0 31.75n 0 31.79n {vdd} 34.875n {vdd} 34.915n 0 38n 0 38.04n {vdd})

* drivers, two inverters per line
xdp1_d0 m0 in0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn1_d0 m0 in0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp2_d0 d0 m0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn2_d0 d0 m0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp1_db0 mb0 inb0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn1_db0 mb0 inb0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp2_db0 db0 mb0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn2_db0 db0 mb0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp1_d1 m1 in1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn1_d1 m1 in1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp2_d1 d1 m1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn2_d1 d1 m1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp1_db1 mb1 inb1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn1_db1 mb1 inb1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp2_db1 db1 mb1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn2_db1 db1 mb1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp1_d2 m2 in2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn1_d2 m2 in2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp2_d2 d2 m2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn2_d2 d2 m2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp1_db2 mb2 inb2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn1_db2 mb2 inb2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp2_db2 db2 mb2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn2_db2 db2 mb2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp1_d3 m3 in3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn1_d3 m3 in3 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp2_d3 d3 m3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn2_d3 d3 m3 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp1_db3 mb3 inb3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn1_db3 mb3 inb3 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp2_db3 db3 mb3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn2_db3 db3 mb3 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp1_d4 m4 in4 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn1_d4 m4 in4 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp2_d4 d4 m4 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn2_d4 d4 m4 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp1_db4 mb4 inb4 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn1_db4 mb4 inb4 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp2_db4 db4 mb4 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn2_db4 db4 mb4 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp1_d5 m5 in5 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn1_d5 m5 in5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp2_d5 d5 m5 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn2_d5 d5 m5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp1_db5 mb5 inb5 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn1_db5 mb5 inb5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp2_db5 db5 mb5 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn2_db5 db5 mb5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp1_d6 m6 in6 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn1_d6 m6 in6 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp2_d6 d6 m6 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn2_d6 d6 m6 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp1_db6 mb6 inb6 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn1_db6 mb6 inb6 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp2_db6 db6 mb6 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdn2_db6 db6 mb6 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* arrays
xdrv outpd outnd d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 db0 db1 db2 db3 db4 db5 db6 d0 d1 d2 d3 d4 d5 d6 vbn vbc 0 dac_main
xoff outpo outno d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn vbc 0 dac_main

* virtual ground stand-ins
vipd npd outpd 0
rpd npd vcm 50
cpd npd 0 1p
vind nnd outnd 0
rnd nnd vcm 50
cnd nnd 0 1p
vipo npo outpo 0
rpo npo vcm 50
cpo npo 0 1p
vino nno outno 0
rno nno vcm 50
cno nno 0 1p

* period marker, half a nanosecond ahead of each code change
vframe frame 0 pulse(0 {vdd} 6.25n 20p 20p 1.5n 3.125n)

.tran 2p 47.375n 0 10p
.save v(frame) i(vipd) i(vind) i(vipo) i(vino)

.control
run
let idriven = i(vipd) - i(vind)
let itied = i(vipo) - i(vino)
wrdata glitch.txt v(frame) idriven itied
.endc
.end
