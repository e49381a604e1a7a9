dc error: integrator 1 front end at DC with static codes
* ------------------------------------------------------------------------------
* dcerror.sp  static DC error of the front end under mismatch
* ------------------------------------------------------------------------------
.include $ROOT/circuits/loop_filter.sp

.param vcm=0.65 vrefp=0.75 vrefn=0.55 full_scale=0.5

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------
vdd     vdd     0 {vdd}
vcmsrc  vcm     0 {vcm}
vrp     vrefp   0 {vrefp}
vrn     vrefn   0 {vrefn}
ibias   vdd     ibias 20u

xbias   ibias vbn vbp vbnc vbpc vdd 0 bias
xref    vrefp vrefn vg1p vg1n vgsp vgsn vbdac vbcdac vbfast vbcfast vbn vdd 0 dac_ref
vgsp    vgsp    0 {vcm}
vgsn    vgsn    0 {vcm}

* ------------------------------------------------------------------------------
* Input through the loop filter's own network
* ------------------------------------------------------------------------------
* The control section steps the input between +0.5 and -0.5 FS.
vinp    inpsrc  0 dc {vcm}
vinn    innsrc  0 dc {vcm}
rinp    inpsrc  vinp 100
rinn    innsrc  vinn 100

xnet    vinp vinn vg1p vg1n x1p x1n v2p v2n x2p x2n 0 filter_network
xres    x2n x2p vg1p vg1n 0 filter_resonator
vx2p    x2p     0 {vcm}
vx2n    x2n     0 {vcm}

* ota1 with resistive DC feedback in place of C1, so that x1 reads the
* current left over at the virtual ground
xota1   vg1p vg1n x1p x1n vcm vbn vbp vdd 0 ota1
rfbp    x1n     vg1p 20k
rfbn    x1p     vg1n 20k

* ------------------------------------------------------------------------------
* Main DAC, static code, cancellation wired as in the product
* ------------------------------------------------------------------------------
xdac    vg1p vg1n d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       db0 db1 db2 db3 db4 db5 db6 d0 d1 d2 d3 d4 d5 d6 vbdac vbcdac 0 dac_main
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

.control
* counters and results live in the constant plot, which every op plot sees
let x1_pos = vector(8)
let x1_neg = vector(8)
let vg1_pos = vector(8)
let vg1_neg = vector(8)
let code = 0
op
let supply = v(vdd)
set high = "$&supply"
setplot const

while code < 8
  let unit = 0
  while unit < 7
    if unit < code
      alter vd$&unit dc = $high
      alter vdb$&unit dc = 0
    else
      alter vd$&unit dc = 0
      alter vdb$&unit dc = $high
    end
    let unit = unit + 1
  end

  * +0.5 FS and -0.5 FS around vcm = 0.65 V, 0.125 V on each side
  alter vinp dc = 0.775
  alter vinn dc = 0.525
  op
  let x1_pos[code] = v(x1p) - v(x1n)
  let vg1_pos[code] = v(vg1p) - v(vg1n)
  alter vinp dc = 0.525
  alter vinn dc = 0.775
  op
  let x1_neg[code] = v(x1p) - v(x1n)
  let vg1_neg[code] = v(vg1p) - v(vg1n)
  let code = code + 1
end

setplot const
set width = 200
print x1_pos x1_neg vg1_pos vg1_neg > dcerror.txt
.endc
.end
