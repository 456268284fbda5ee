* CR-RC2 shaper
.subckt shaper inp inn outp outn trim0 trim1 trim2 vcm1 vcm vgf ib1 ib2 vdd vss
* pole-zero networks into the first summing nodes
XPZP inp s1n vgf vss pz_network
XPZN inn s1p vgf vss pz_network

* Each trim_res has its switch end (b) on a driven or virtual-ground node, except ra in
* the ladder, so that the code-dependent switch capacitance does not add to a shaping
* capacitor.

* first stage, cr with tau1 = r1 c1
* OTA1 holds its common mode at vcm1, the CSA's dummy input, so that every Mpz copy sits at
* the DC voltages of Mf and the pole-zero cancellation holds whatever the CSA's common-mode offset.
* Its Miller capacitors are 0.2 pF (wcc=9.5), because eight pole-zero copies load the
* summing nodes, and a slower loop would put a code-dependent shift on tau1.
XA1 s1p s1n o1p o1n vcm1f ib1 vdd vss shaper_ota wcc=9.5

* reference filter
* The gates of OTA1's reference pair couple its tail, which follows the supply, onto its
* reference. Take the reference from the dummy input through a reset stack onto a MIM
* capacitor, so that no signal current reaches the dummy input and the DC level stays exact.
XRF vcm1 vcm1f vgx vss reset_stack
* about 10 Mohm, no DC current
* The stack's segments next to the dummy input add their channel noise to it, about 80 e at
* 5 pF and tt, because its gate is held still; more stacks in series add no less.
XCRF vcm1f vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* about 0.5 pF, pole near 30 kHz

* reference filter gate
* vgf follows the CSA's output common mode through the gate capacitance of every reset
* stack, and XRF alone injects that ripple into the dummy input, where it reads as charge.
* Its gate takes vgf through long pfets onto a MIM capacitor instead.
XRG1 vgf vss rg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRG2 rg1 vss rg2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRG3 rg2 vss rg3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRG4 rg3 vss vgx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 2 Mohm in 10 um segments, because the ss pfet model fails its checks at l=20
XCRG vgx vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* about 1.5 pF, pole near 50 kHz

* c1 as two MOS capacitors in series
* C1 is a pair of pfet_01v8_lvt capacitors, gate to gate through their common channel and well
* (c1mp), so that tau1 follows the resistors and not the MIM corner. A long pfet in triode
* holds c1mp at vdd, which keeps both channels inverted over the whole swing of o1.
* Its 5 Mohm or more put the high-pass corner of the pair near 40 kHz, so the pole-zero
* doublet it adds leaves under 0.05 % of the peak at 1 us. The well junction is a capacitor
* estimate.
XC1PA c1mp s1n c1mp c1mp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=18 mult=18 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 400 fF
XC1PB c1mp o1p c1mp c1mp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=18 mult=18 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 400 fF, 200 fF in series
XB1P1 c1mp vcm b1p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P2 b1p1 vcm b1p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P3 b1p2 vcm b1p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P4 b1p3 vcm b1p4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P5 b1p4 vcm b1p5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P6 b1p5 vcm b1p6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P7 b1p6 vcm b1p7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P8 b1p7 vcm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* well bias, 5 to 12 Mohm over the corners, in 8 um segments
Cw1p c1mp vss 40f
* shared nwell to substrate, estimate
XR1P s1n o1p trim0 trim1 trim2 vdd vss trim_res_200k
* tau1 = 40 ns
XC1NA c1mn s1p c1mn c1mn sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=18 mult=18 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches xc1pa
XC1NB c1mn o1n c1mn c1mn sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=18 mult=18 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches xc1pb
XB1N1 c1mn vcm b1n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1N2 b1n1 vcm b1n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1N3 b1n2 vcm b1n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1N4 b1n3 vcm b1n4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1N5 b1n4 vcm b1n5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1N6 b1n5 vcm b1n6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1N7 b1n6 vcm b1n7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1N8 b1n7 vcm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matches the xb1p stack
Cw1n c1mn vss 40f
* matches cw1p
XR1N s1p o1n trim0 trim1 trim2 vdd vss trim_res_200k
* tau1 = 40 ns

* first rc pole
XL o1p o1n l2p l2n trim0 trim1 trim2 vdd vss ladder

* gain stage
* OTA2 takes the ladder current through rin and returns it through r2, a gain of
* r2/(ra+rin) near 1.35 from o1. The small lead capacitor across r2 keeps its phase margin.
* Its Miller capacitors are 0.2 pF (wcc=9.5), which shortens the delay that no code scales.
XA2 s2p s2n o2p o2n vcm ib2 vdd vss shaper_ota wcc=9.5
* Four 80k units in parallel make 20k, because the lsb leg of a single 20k trim_res
* would be only 1.2 um long and half of its resistance would be contact heads.
XRIP1 l2p s2n trim0 trim1 trim2 vdd vss trim_res_80k
XRIP2 l2p s2n trim0 trim1 trim2 vdd vss trim_res_80k
XRIP3 l2p s2n trim0 trim1 trim2 vdd vss trim_res_80k
XRIP4 l2p s2n trim0 trim1 trim2 vdd vss trim_res_80k
* ladder load, tau2 with ra
XR2P s2n o2p trim0 trim1 trim2 vdd vss trim_res_54k
* gain r2/(ra+rin) near 1.35
XC2P s2n o2p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* about 36 fF, lead; the drawn trim leaves put their switch ends on s2n
XRIN1 l2n s2p trim0 trim1 trim2 vdd vss trim_res_80k
XRIN2 l2n s2p trim0 trim1 trim2 vdd vss trim_res_80k
XRIN3 l2n s2p trim0 trim1 trim2 vdd vss trim_res_80k
XRIN4 l2n s2p trim0 trim1 trim2 vdd vss trim_res_80k
* ladder load, tau2 with ra
XR2N s2p o2n trim0 trim1 trim2 vdd vss trim_res_54k
* gain r2/(ra+rin) near 1.35
XC2N s2p o2n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* matches xc2p

* last rc pole
* tau3 = r3 c3 sits behind OTA2 on a MOS capacitor, so that it follows the resistors and
* not the MIM corner. The section also filters the wideband noise of OTA2 and its resistors.
XR3P1 outp o2p trim0 trim1 trim2 vdd vss trim_res_40k
XR3P2 outp o2p trim0 trim1 trim2 vdd vss trim_res_40k
XR3P3 outp o2p trim0 trim1 trim2 vdd vss trim_res_40k
XR3P4 outp o2p trim0 trim1 trim2 vdd vss trim_res_40k
* four 40k units make 10k, switch ends on o2p
XC3P vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=150 mult=150 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 3.4 pF, tau3 = 36 ns with the 200 fF next-stage load
XR3N1 outn o2n trim0 trim1 trim2 vdd vss trim_res_40k
XR3N2 outn o2n trim0 trim1 trim2 vdd vss trim_res_40k
XR3N3 outn o2n trim0 trim1 trim2 vdd vss trim_res_40k
XR3N4 outn o2n trim0 trim1 trim2 vdd vss trim_res_40k
* four 40k units make 10k, switch ends on o2n
XC3N vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=150 mult=150 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches xc3p

* wire loads
Cws1p s1p vss 3f
* wire estimate
Cws1n s1n vss 3f
* wire estimate
Cws2p s2p vss 3f
* wire estimate
Cws2n s2n vss 3f
* wire estimate
.ends
