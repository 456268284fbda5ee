angcsa tail, 20 fC with 1 nA leakage at the end and mid trim codes
.include ../netlist/csa.sp
.include ../netlist/shaper.sp
.include ../netlist/angcsa.sp
.param code=3
.param qfc=20
.param thit=1u
.param ramp=0
.param tref=0
.param vtp=0
.param ttp=1
.param cstrip=5p
.param cload=200f
.include fixture.sp

.control
let worst = -1
let worst_code = -1
let csa_offset = 0
let out_offset = 0

* one run per code, each from its own operating point
* The tail rose with the code at every corner and crossing when all eight codes
* were run, so the two end codes bound it and the mid code gives the offsets.
foreach c 0 3 7
  destroy all
  alterparam code = $c
  reset
  tran 0.2n 2.05u 0 2n

  * distance from baseline 1 us after the hit
  let vout = v(outp) - v(outn)
  let vcsa = v(xdut.csa_p) - v(xdut.csa_n)
  let base = -1e3
  let vmax = -1e3
  let vlate = -1e3
  let csa_base = -1e3
  meas tran base avg vout from=0.8u to=0.99u
  meas tran vmax max vout from=1u to=1.5u
  meas tran vlate find vout at=2u
  meas tran csa_base avg vcsa from=0.8u to=0.99u
  if (vmax > base) & (base > -1e3) & (vlate > -1e3)
    let peak_mv = (vmax - base)*1000
    let pct = abs(vlate - base)/(vmax - base)*100
    echo "tail_pct_code$c = $&pct"
    echo "tail_peak_mv_code$c = $&peak_mv"
    if pct > worst
      let worst = pct
      let worst_code = $c
    end
  else
    echo "tail: code $c measurement failed"
    let worst = 1e3
  end

  * DC offsets at mid code
  if $c = 3
    if csa_base > -1e3
      let csa_offset = csa_base*1000
      let out_offset = base*1000
    else
      echo "tail: offset measurement failed"
      let worst = 1e3
    end
  end
end

* worst over the codes the trim can choose
echo "tail_pct = $&worst"
echo "tail_worst_code = $&worst_code"
echo "csa_offset_mv = $&csa_offset"
echo "out_offset_mv = $&out_offset"
.endc
.end
