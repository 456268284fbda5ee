CSA core loop gain with its pole-zero loads
.param cdet=0
.option num_threads=1


* supplies and references, vcm at vdd/3 as the bias block divides it
Vvdd vdd 0 {vdd}
Vvcm vcm 0 {vdd/3}
Vvgf vgf 0 1.4
Vvz vz 0 {vdd/3}
Vtp tp 0 0
Iota ibo 0 10u
Icmfb ibc 0 10u

* detector
Cdet in 0 {max(cdet,1f)}

* charge amplifier core with its dummy strip and test-charge capacitor
Xc in inn outp outn vcm vgf ibo ibc vdd 0 csa_core
Xcd inn 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
Xci tp in sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* differential injection across the core's output probes, load side positive
* The source shorts the 90 ohm probe, whose pole lies above 2 GHz.
Vip outp xc.dp dc 0 ac 0
Vin xc.dn outn dc 0 ac 0
Iip 0 xc.dp dc 0 ac 0
Iin xc.dn 0 dc 0 ac 0

* common-mode injection across the CMFB probe
Vic xc.cmfb xc.cmfb_out dc 0 ac 0
Iic 0 xc.cmfb_out dc 0 ac 0

* output load, the pole-zero network of each side into OTA1's summing node
Clp outp 0 200f
Cln outn 0 200f
Xpzp outp vz vgf 0 pz_network
Xpzn outn vz vgf 0 pz_network

.control
set noaskquit

* report the operating point
op
echo "core_loop: operating point"
print v(xc.dp) v(xc.dn) v(in) v(inn) v(xc.cmfb_out)

* differential loop, voltage then current injection
echo "core_loop: differential loop"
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
let tv = -(ac1.v(xc.dp) - ac1.v(xc.dn)) / (ac1.v(outp) - ac1.v(outn))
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
echo "core_loop: common-mode loop"
alter @vic[acmag] = 1
ac dec 20 1 10g
alter @vic[acmag] = 0
alter @iic[acmag] = 1
ac dec 20 1 10g
let cv = -ac3.v(xc.cmfb_out) / ac3.v(xc.cmfb)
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
