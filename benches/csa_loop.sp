CSA loop gain inside the channel
.include ../netlist/csa.sp
.include ../netlist/shaper.sp
.include ../netlist/angcsa.sp
.option num_threads=1
.param cdet=0
.param code=3
.param qfc=0
.param thit=1u
.param ramp=0
.param tref=0
.param vtp=0
.param ttp=1
.param cstrip={max(cdet,1f)}
.param cload=200f

.include fixture.sp

* differential injection across the core's output probes, load side positive
* The source shorts the 90 ohm probe, whose pole lies above 2 GHz.
Vip xdut.csa_p xdut.xcsa.xcore.dp dc 0 ac 0
Vin xdut.xcsa.xcore.dn xdut.csa_n dc 0 ac 0
Iip 0 xdut.xcsa.xcore.dp dc 0 ac 0
Iin xdut.xcsa.xcore.dn 0 dc 0 ac 0

* common-mode injection across the CMFB probe
Vic xdut.xcsa.xcore.cmfb xdut.xcsa.xcore.cmfb_out dc 0 ac 0
Iic 0 xdut.xcsa.xcore.cmfb_out dc 0 ac 0

.control
set noaskquit
alter @ihit[acmag] = 0

* report the operating point
op
echo "csa_loop: operating point"
print v(xdut.xcsa.xcore.dp) v(xdut.xcsa.xcore.dn) v(in) v(xdut.csa_ref) v(xdut.xcsa.xcore.cmfb_out)

* differential loop, voltage then current injection
echo "csa_loop: differential loop"
alter @vip[acmag] = 0.5
alter @vin[acmag] = 0.5
ac dec 20 1 10g
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 20 1 10g
alter @iip[acmag] = 0
alter @iin[acmag] = 0
let tv = -(ac1.v(xdut.xcsa.xcore.dp) - ac1.v(xdut.xcsa.xcore.dn)) / (ac1.v(xdut.csa_p) - ac1.v(xdut.csa_n))
let ib = -i(vip) - i(vin)
let ti = (2 - ib) / ib
let tdm = (tv*ti - 1) / (tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let ugf_hz = -1
let ph_ugf = 0
meas ac ugf_hz when tdm_db=0 fall=1
meas ac ph_ugf find tdm_ph when tdm_db=0 fall=1
let dc_db = tdm_db[0]
let dc_ph = abs(tdm_ph[0])
let pm = 180 + ph_ugf
let ugf_mhz_v = ugf_hz/1e6
* accept only a crossing of a loop that is negative feedback at low frequency
if (ugf_hz > 0) & (dc_ph < 10)
  echo "dc_loop_gain_db = $&dc_db"
  echo "ugf_mhz = $&ugf_mhz_v"
  echo "pm_deg = $&pm"
else
  echo "differential loop measurement failed"
end

* common-mode loop at cmfb
echo "csa_loop: common-mode loop"
alter @vic[acmag] = 1
ac dec 20 1 10g
alter @vic[acmag] = 0
alter @iic[acmag] = 1
ac dec 20 1 10g
let cv = -ac3.v(xdut.xcsa.xcore.cmfb_out) / ac3.v(xdut.xcsa.xcore.cmfb)
let ic = -i(vic)
let ci = (1 - ic) / ic
let tcm = (cv*ci - 1) / (cv + ci + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
let cm_ugf_hz = -1
let cm_ph_ugf = 0
meas ac cm_ugf_hz when tcm_db=0 fall=1
meas ac cm_ph_ugf find tcm_ph when tcm_db=0 fall=1
let cm_dc_db = tcm_db[0]
let cm_dc_ph = abs(tcm_ph[0])
let cm_pm = 180 + cm_ph_ugf
let cm_ugf_mhz_v = cm_ugf_hz/1e6
if (cm_ugf_hz > 0) & (cm_dc_ph < 10)
  echo "cm_dc_loop_gain_db = $&cm_dc_db"
  echo "cm_ugf_mhz = $&cm_ugf_mhz_v"
  echo "cm_pm_deg = $&cm_pm"
else
  echo "common-mode loop measurement failed"
end
.endc
.end
