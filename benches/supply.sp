angcsa supply rejection, differential output per volt of supply ripple
.include ../netlist/csa.sp
.include ../netlist/shaper.sp
.include ../netlist/angcsa.sp
.param code=3
.param qfc=10
.param thit=1u
.param ramp=0
.param tref=0
.param vtp=0
.param ttp=1
.param cstrip=5p
.param cload=200f

.include fixture.sp

.control
* charge gain of this run, 10 fC at mid code
tran 0.2n 1.6u 0 1n
let vout = v(outp) - v(outn)
meas tran base avg vout from=0.8u to=0.99u
meas tran vmax max vout from=1u to=1.5u
let gain_mv_fc = (vmax - base)*1000/10
echo "gain_mv_fc = $&gain_mv_fc"

* ripple on the supply alone
alter @ihit[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 10k 100meg
let hdm = mag(v(outp) - v(outn))
let hcsa = mag(v(xdut.csa_p) - v(xdut.csa_n))
let hcsacm = mag(v(xdut.csa_p) + v(xdut.csa_n))/2
let hvcm = mag(v(xdut.vcm))
let hvgf = mag(v(xdut.vgf))

* equivalent charge per millivolt of ripple at three frequencies
let gain = tran1.gain_mv_fc
let worst = 0
foreach f 100k 1meg 10meg
  meas ac h_$f find hdm at=$f
  meas ac hcsa_$f find hcsa at=$f
  meas ac hcsacm_$f find hcsacm at=$f
  meas ac hvcm_$f find hvcm at=$f
  meas ac hvgf_$f find hvgf at=$f
  let e_mv = h_$f/gain*6241.5
  echo "supply_e_mv_$f = $&e_mv"
  if e_mv > worst
    let worst = e_mv
  end
end

* print the worst only when the gain measured
if gain > 1
  echo "supply_e_mv = $&worst"
else
  echo "supply: the charge gain of this run did not measure"
end
.endc
.end
