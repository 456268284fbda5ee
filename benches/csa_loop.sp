CSA loop gain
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

* csa wiring as in the csa cell, with the loops opened at the OTA outputs and at cmfb
Xota in inn ap an cmfbb ibo vdd 0 csa_ota
Xcmfb bp bn vcm cmfba ibc vdd 0 csa_cmfb
Xfn in bn vgf 0 csa_feedback
Xfp inn bp vgf 0 csa_feedback
Xcd inn 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
Xci tp in sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* differential injection, voltage and current
Vip bp ap dc 0 ac 0
Vin an bn dc 0 ac 0
Iip 0 ap dc 0 ac 0
Iin an 0 dc 0 ac 0

* common-mode injection at cmfb
Vic cmfbb cmfba dc 0 ac 0
Iic 0 cmfba dc 0 ac 0

* output load, pole-zero network per side
Clp bp 0 200f
Cln bn 0 200f
Xpzp bp vz sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xpzn bn vz sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xmp1 bp vz vgf 0 reset_stack
Xmp2 bp vz vgf 0 reset_stack
Xmp3 bp vz vgf 0 reset_stack
Xmp4 bp vz vgf 0 reset_stack
Xmp5 bp vz vgf 0 reset_stack
Xmn1 bn vz vgf 0 reset_stack
Xmn2 bn vz vgf 0 reset_stack
Xmn3 bn vz vgf 0 reset_stack
Xmn4 bn vz vgf 0 reset_stack
Xmn5 bn vz vgf 0 reset_stack

.control
set noaskquit

* report the operating point
op
echo "csa_loop: operating point"
print v(ap) v(an) v(in) v(inn) v(cmfba)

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
let tv = -(ac1.v(ap) - ac1.v(an)) / (ac1.v(bp) - ac1.v(bn))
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
let cv = -ac3.v(cmfba) / ac3.v(cmfbb)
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
