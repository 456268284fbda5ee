* Channel bias
.subckt bias ibias ib_csa ib_cmfb ib_sh1 ib_sh2 vcm vgf vdd vss

* reference diode and branch sinks
XM1  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10 uA at about 0.15 V overdrive, so ibias sits near 0.6 V
XM2  ib_csa  ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3  ib_cmfb ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4  ib_sh1  ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5  ib_sh2  ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1:1 copies of the reference

* common-mode reference
XR1 vdd vcmr vss sky130_fd_pr__res_high_po w=0.35 l=130
* upper leg, twice the lower
XR2 vcmr vss vss sky130_fd_pr__res_high_po w=0.35 l=65
* lower leg, vcm at vdd/3 for 10 uA
XC1 vcmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 1.8 pF, first pole near 2 MHz

* common-mode reference filter
* The divider passes a third of any supply ripple up to its pole. A reset stack on the
* filtered vgf into a MIM capacitor takes vcm below 20 kHz, and carries no DC current.
XFV vcmr vcm vgf vss reset_stack
* about 10 Mohm
XC2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* about 1 pF

* replica current, 10 uA divided by about 1000 in two steps
XM6  nr1 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 100 nA, ratio 95 to the reference
XM7  nr1 nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8a nr2 nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8b vgfr nr1 nr2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 10 nA into the replica, ratio 10 as two 8 um segments because the ss pfet model fails its checks at l=20
Xrep vgfr vcmr vgfr vss reset_stack
* replica of Mf at vcm: saturates at the mirrored current, so Mf sinks that much before it saturates

* start-up of vgf
XM9  nsu nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 100 nA pull-up of the detector node
XM10 nsu vgf vcmr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* conducts once vgf is a threshold above vcm, well short of the final vgf
XM11 nen nsu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 nen nsu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter, nen low while vgf is low
XM13 vgf nen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a few uA into the reset gates and the filter capacitor, then off
* The start-up senses and lifts vgf behind its filter, because the replica's 10 nA would
* take most of a millisecond to charge the filter capacitor and the gates alone.

* reset gate filter
* The reset gates hold about 6 pF to channels that move with the signal and the supply.
* A long pfet on vss and a MIM capacitor hold vgf still above about 30 kHz.
XMF1 vgfr vss vf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2 vf1 vss vgf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 1 Mohm in two segments, because the ss pfet model fails its checks at l=20
XC3 vgf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* about 2 pF

* wire estimates
Cwvgf vgf vss 10f
Cwvgfr vgfr vss 5f
Cwvcm vcm vss 10f
Cwibias ibias vss 5f
.ends
