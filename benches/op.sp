angcsa operating point, headroom of tails and ladder capacitors
.include ../netlist/csa.sp
.include ../netlist/shaper.sp
.include ../netlist/angcsa.sp
.param code=3
.param qfc=0
.param thit=1m
.param ramp=0
.param tref=0
.param vtp=0
.param ttp=1
.param cstrip=5p
.param cload=200f
.include fixture.sp

.control
op
let vsup = v(vdd)

* source-drain voltage of every amplifier tail
let csa_tail_vsd = vsup - v(xdut.xcsa.xcore.xa_tail)
let csa_cmfb_tail_vsd = vsup - max(v(xdut.xcsa.xcore.xcm_ta), v(xdut.xcsa.xcore.xcm_tb))
let ota1_tail_vsd = vsup - v(xdut.xshaper.xa1.tail)
let ota2_tail_vsd = vsup - v(xdut.xshaper.xa2.tail)
let ota1_cmfb_tail_vsd = vsup - max(v(xdut.xshaper.xa1.ct1), v(xdut.xshaper.xa1.ct2))
let ota2_cmfb_tail_vsd = vsup - max(v(xdut.xshaper.xa2.ct1), v(xdut.xshaper.xa2.ct2))
echo "csa_tail_vsd_v = $&csa_tail_vsd"
echo "csa_cmfb_tail_vsd_v = $&csa_cmfb_tail_vsd"
echo "ota1_tail_vsd_v = $&ota1_tail_vsd"
echo "ota2_tail_vsd_v = $&ota2_tail_vsd"
echo "ota1_cmfb_tail_vsd_v = $&ota1_cmfb_tail_vsd"
echo "ota2_cmfb_tail_vsd_v = $&ota2_cmfb_tail_vsd"

* folding node and common-mode levels
echo "csa_fold_v = $&v(xdut.xcsa.xcore.xa_fn)"
echo "vcm_v = $&v(xdut.vcm)"
echo "vgf_v = $&v(xdut.vgf)"
echo "csa_in_v = $&v(in)"
let csa_out_cm = (v(xdut.csa_p) + v(xdut.csa_n))/2
let ota1_in_cm = (v(xdut.xshaper.s1p) + v(xdut.xshaper.s1n))/2
echo "csa_out_cm_v = $&csa_out_cm"
echo "ota1_in_cm_v = $&ota1_in_cm"

* ladder capacitor overdrive at the node's extremes, vcm +- 250 mV
let vnode = v(xdut.xshaper.l2p)
let vt = abs(@m.xdut.xshaper.xl.xcap.msky130_fd_pr__pfet_01v8_lvt[vth])
let ov_top = vsup - (vnode + 0.25) - vt
let ov_bottom = vsup - (vnode - 0.25) - vt
echo "ladder_cap_p_node_v = $&vnode"
echo "ladder_cap_p_vt_v = $&vt"
echo "ladder_cap_p_overdrive_at_top_v = $&ov_top"
echo "ladder_cap_p_overdrive_at_bottom_v = $&ov_bottom"
let vnode = v(xdut.xshaper.l2n)
let vt = abs(@m.xdut.xshaper.xl.xcan.msky130_fd_pr__pfet_01v8_lvt[vth])
let ov_top = vsup - (vnode + 0.25) - vt
let ov_bottom = vsup - (vnode - 0.25) - vt
echo "ladder_cap_n_node_v = $&vnode"
echo "ladder_cap_n_vt_v = $&vt"
echo "ladder_cap_n_overdrive_at_top_v = $&ov_top"
echo "ladder_cap_n_overdrive_at_bottom_v = $&ov_bottom"
.endc
.end
