angcsa tail, 20 fC with 1 nA leakage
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
.include fixture.sp

.control
tran 0.2n 2.05u 0 2n

* distance from baseline 1 us after the hit
let vout = v(outp) - v(outn)
meas tran base avg vout from=0.8u to=0.99u
meas tran vmax max vout from=1u to=1.5u
meas tran vlate find vout at=2u
let peak_mv = (vmax - base)*1000
let tail_pct = abs(vlate - base)/(vmax - base)*100
echo "tail_peak_mv = $&peak_mv"
echo "tail_pct = $&tail_pct"
.endc
.end
