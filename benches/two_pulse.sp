angcsa two hits 300 ns apart, CSA swing and pile-up
.include ../netlist/csa.sp
.include ../netlist/shaper.sp
.include ../netlist/angcsa.sp
.param code=3
.param qfc=20
.param thit=1u
.param tgap=300n
.param ramp=0
.param tref=0
.param vtp=0
.param ttp=1
.param cstrip=5p
.param cload=200f
.include fixture.sp

* second hit, same charge and shape as the fixture's
Ihit2 vss in pwl(0 0 {thit+tgap} 0 {thit+tgap+1n} {qfc*0.5u} {thit+tgap+2n} {qfc*0.5u} {thit+tgap+3n} 0)

.control
tran 0.2n 2.3u 0 1n
let vout = v(outp) - v(outn)
let vcsa = v(xdut.csa_p) - v(xdut.csa_n)
let csap = v(xdut.csa_p) - v(vss)
let csan = v(xdut.csa_n) - v(vss)

* drain-source voltage of the output cascode that each side's swing runs into
let vds_n = v(xdut.xcsa.xcore.dn) - v(xdut.xcsa.xcore.xa_fn)
let vsd_p = v(xdut.xcsa.xcore.xa_tp) - v(xdut.xcsa.xcore.dp)

* mark every measure unset
let base = -1e3
let csa_p_base = -1e3
let csa_n_base = -1e3
let vmax1 = -1e3
let vmax2 = -1e3
let csa_at1 = -1e3
let csa_at2 = -1e3
let csa_max1 = -1e3
let csa_max2 = -1e3
let csa_p_hit1 = -1e3
let csa_p_hit2 = -1e3
let csa_n_hit1 = -1e3
let csa_n_hit2 = -1e3
let vds_n_idle = -1e3
let vsd_p_idle = -1e3
let vds_n_min = -1e3
let vsd_p_min = -1e3

* levels before the first hit
meas tran base avg vout from=0.8u to=0.99u
meas tran csa_p_base avg csap from=0.8u to=0.99u
meas tran csa_n_base avg csan from=0.8u to=0.99u
meas tran vds_n_idle avg vds_n from=0.8u to=0.99u
meas tran vsd_p_idle avg vsd_p from=0.8u to=0.99u

* first hit, up to the second
meas tran vmax1 max vout from=1u to=1.3u
meas tran csa_at1 find vcsa at=1u
meas tran csa_max1 max vcsa from=1u to=1.3u
meas tran csa_p_hit1 max csap from=1u to=1.3u
meas tran csa_n_hit1 min csan from=1u to=1.3u

* second hit, over the next 300 ns
meas tran vmax2 max vout from=1.3u to=1.6u
meas tran csa_at2 find vcsa at=1.3u
meas tran csa_max2 max vcsa from=1.3u to=1.6u
meas tran csa_p_hit2 max csap from=1.3u to=1.6u
meas tran csa_n_hit2 min csan from=1.3u to=1.6u

* least cascode headroom over both hits
meas tran vds_n_min min vds_n from=1u to=1.6u
meas tran vsd_p_min min vsd_p from=1u to=1.6u

* refuse the run if any measure kept its mark
let missing = 0
foreach name base csa_p_base csa_n_base vmax1 vmax2 csa_at1 csa_at2 csa_max1 csa_max2 csa_p_hit1 csa_p_hit2 csa_n_hit1 csa_n_hit2 vds_n_idle vsd_p_idle vds_n_min vsd_p_min
  if $name <= -1e3
    echo "two_pulse: measure $name failed"
    let missing = missing + 1
  end
end

if missing = 0
  let peak1_mv = (vmax1 - base)*1000
  let peak2_mv = (vmax2 - base)*1000
  let peak_ratio = peak2_mv/peak1_mv
  let csa_step1_mv = (csa_max1 - csa_at1)*1000
  let csa_step2_mv = (csa_max2 - csa_at2)*1000
  let csa_step_ratio = csa_step2_mv/csa_step1_mv
  echo "csa_p_base = $&csa_p_base"
  echo "csa_n_base = $&csa_n_base"
  echo "csa_p_hit1 = $&csa_p_hit1"
  echo "csa_n_hit1 = $&csa_n_hit1"
  echo "csa_p_hit2 = $&csa_p_hit2"
  echo "csa_n_hit2 = $&csa_n_hit2"
  echo "vds_n_idle = $&vds_n_idle"
  echo "vds_n_min = $&vds_n_min"
  echo "vsd_p_idle = $&vsd_p_idle"
  echo "vsd_p_min = $&vsd_p_min"
  echo "csa_step1_mv = $&csa_step1_mv"
  echo "csa_step2_mv = $&csa_step2_mv"
  echo "csa_step_ratio = $&csa_step_ratio"
  echo "peak1_mv = $&peak1_mv"
  echo "peak2_mv = $&peak2_mv"
  echo "peak_ratio = $&peak_ratio"
else
  echo "two_pulse_failed_measures = $&missing"
end

* waveforms for the plot
wrdata two_pulse_wave.txt vout vcsa csap csan
.endc
.end
