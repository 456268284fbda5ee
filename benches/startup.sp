angcsa start-up, 10 us supply and reference ramp
.include ../netlist/csa.sp
.include ../netlist/shaper.sp
.include ../netlist/angcsa.sp
.param code=3
.param qfc=0
.param thit=1m
.param ramp=1
.param tref=0
.param vtp=0
.param ttp=1
.param cstrip=5p
.param cload=200f
.include fixture.sp

.control
* ramp supply and reference together, then the reference 10 us late
let worst = 0
let latched = 0
foreach late 0 10u
  destroy all
  alterparam tref = $late
  reset
  tran 10n 700u 0 1u
  let tend = time[length(time)-1]
  let tready = 10u + $late
  let vcm_end = v(xdut.vcm)[length(time)-1]
  let ref_end = v(xdut.csa_ref)[length(time)-1]
  let case_worst = 0

  * last time each output leaves 10 mV of its final value
  * A latched output ends at a rail, far from its reference: vcm, or for OTA1 the CSA's
  * dummy input, which its common mode follows.
  let index = 0
  foreach node xdut.csa_p xdut.csa_n outp outn xdut.xshaper.o1p xdut.xshaper.o1n
    let xref = vcm_end
    if index >= 4
      let xref = ref_end
    end
    let x = v($node)
    let xend = x[length(x)-1]
    let dev = abs(x - xend)
    let tlast = -1
    meas tran tlast when dev=0.01 fall=last
    let settle = (tlast - tready)*1e6
    if tlast < 0
      echo "startup_note: no settling edge found on $node"
      let settle = tend*1e6
    end
    if abs(xend - xref) > 0.1
      echo "startup_note: $node ends at $&xend V against $&xref V, so the output latched"
      let settle = tend*1e6
      let latched = 1
    end
    if settle > case_worst
      let case_worst = settle
    end
    let index = index + 1
  end
  echo "startup_case $late settle_us $&case_worst"
  if case_worst > worst
    let worst = case_worst
  end
end
echo "startup_latched = $&latched"
echo "settle_us = $&worst"
.endc
.end
