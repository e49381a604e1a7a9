model statics: main DAC units and full scale, input resistors, ota1 offset
* ------------------------------------------------------------------------------
* statics.sp  DC of dac_ref with dac_main, of R_in and of ota1
* ------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/loop_filter.sp

.param vcm=0.65 vrefp=0.75 vrefn=0.55 full_scale=0.5

* A 1 TOhm shunt on every node keeps gmin stepping off a singular matrix at the
* mismatch draw; it moves no value that the deck prints.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------
vdd     vdd     0 {vdd}
vsupcm  cmsrc   0 {vcm}
rcm     cmsrc   vcm 10
vsupp   refpsrc 0 {vrefp}
rrefp   refpsrc vrefp 10
vsupn   refnsrc 0 {vrefn}
rrefn   refnsrc vrefn 10
ibias   vdd     ibias 20u

xbias   ibias vbn vbp vbnc vbpc vdd 0 bias
xref    vrefp vrefn rg1p rg1n rgsp rgsn vbdac vbcdac vbfast vbcfast vbn vdd 0 dac_ref
vrg1p   rg1p    0 {vcm}
vrg1n   rg1n    0 {vcm}
vrgsp   rgsp    0 {vcm}
vrgsn   rgsn    0 {vcm}

* ------------------------------------------------------------------------------
* Main DAC at a static code, outputs held at vcm
* ------------------------------------------------------------------------------
* The control section sets the code. Each cancellation gate takes the
* opposite data phase, as in the modulator.
xdac    outp outn d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       db0 db1 db2 db3 db4 db5 db6 d0 d1 d2 d3 d4 d5 d6 vbdac vbcdac 0 dac_main
voutp   outp    0 {vcm}
voutn   outn    0 {vcm}
vd0     d0  0 dc 0
vd1     d1  0 dc 0
vd2     d2  0 dc 0
vd3     d3  0 dc 0
vd4     d4  0 dc 0
vd5     d5  0 dc 0
vd6     d6  0 dc 0
vdb0    db0 0 dc {vdd}
vdb1    db1 0 dc {vdd}
vdb2    db2 0 dc {vdd}
vdb3    db3 0 dc {vdd}
vdb4    db4 0 dc {vdd}
vdb5    db5 0 dc {vdd}
vdb6    db6 0 dc {vdd}

* ------------------------------------------------------------------------------
* Input resistors at full scale, virtual grounds held at vcm
* ------------------------------------------------------------------------------
vinp    vinp    0 {vcm+full_scale/2}
vinn    vinn    0 {vcm-full_scale/2}
xnet    vinp vinn gin gin gx gx gx gx gx gx 0 filter_network
vgin    gin     0 {vcm}
vgx     gx      0 {vcm}

* ------------------------------------------------------------------------------
* ota1 in unity feedback, outputs crossed to the inputs
* ------------------------------------------------------------------------------
xota1   on op op on vcm vbn vbp vdd 0 ota1

.control
* Counters live in the constant plot. Every other plot is destroyed before
* each run, so that a failed run leaves no old vector to be read.
op
let supply = v(vdd)
set high = "$&supply"
setplot const
let code = 0
while code < 9
  destroy all
  let unit = 0
  while unit < 7
    * codes 0 to 6 steer that unit alone to outp, 7 steers all, 8 none
    if (unit = code) | (code = 7)
      alter vd$&unit dc = $high
      alter vdb$&unit dc = 0
    else
      alter vd$&unit dc = 0
      alter vdb$&unit dc = $high
    end
    let unit = unit + 1
  end
  op
  let sink_p = -i(voutp)
  let sink_n = -i(voutn)
  echo "sink_p_$&code = $&sink_p"
  echo "sink_n_$&code = $&sink_n"
  let code = code + 1
end
let input_p = -i(vinp)
let input_n = -i(vinn)
let offset = v(on) - v(op)
echo "input_p = $&input_p"
echo "input_n = $&input_n"
echo "ota1_offset = $&offset"
.endc
.end
