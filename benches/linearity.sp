angcsa linearity, 0.5 to 20 fC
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
* one run per charge, each from its own operating point
foreach q 0.5 1 2 5 10 15 20
  destroy all
  alterparam qfc = $q
  reset
  tran 0.2n 1.5u 0 1n
  let vout = v(outp) - v(outn)
  meas tran base avg vout from=0.8u to=0.99u
  meas tran vmax max vout from=1u to=1.5u
  let peak_mv = (vmax - base)*1000
  echo "linearity_point $q $&peak_mv"
end
.endc
.end
