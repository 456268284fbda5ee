* CR-RC2 shaper
.subckt shaper inp inn outp outn trim0 trim1 trim2 vcm1 vcm vgf ib1 ib2 vdd vss
* pole-zero networks into the first summing nodes
XPZP inp s1n vgf vss pz_network
XPZN inn s1p vgf vss pz_network

* Each trim_res has its switch end (b) on a low-impedance node, so that the code-dependent
* switch capacitance does not load the summing nodes or add to the shaping capacitors.

* first stage, cr with tau1 = r1 c1
* OTA1 holds its common mode at vcm1, the CSA's dummy input, so that every Mpz copy sits at
* the DC voltages of Mf and the pole-zero cancellation holds whatever the CSA's common-mode offset.
XA1 s1p s1n o1p o1n vcm1 ib1 vdd vss shaper_ota
XC1P o1p s1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* two cf units, 200 fF
XC1Q o1p s1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* two cf units, 200 fF
XR1P s1n o1p trim0 trim1 trim2 vdd vss trim_res rnom=200k
* tau1 = 40 ns
XC1N o1n s1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* two cf units, 200 fF
XC1M o1n s1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* two cf units, 200 fF
XR1N s1p o1n trim0 trim1 trim2 vdd vss trim_res rnom=200k
* tau1 = 40 ns

* first rc pole
XL o1p o1n l2p l2n trim0 trim1 trim2 vdd vss ladder

* gain stage
* OTA2 takes the ladder current through rin and returns it through r2, a gain of
* r2/(ra+rin) near 2.2 from o1. The small lead capacitor across r2 keeps its phase margin.
XA2 s2p s2n o2p o2n vcm ib2 vdd vss shaper_ota
* Four 80k units in parallel make 20k, because the lsb leg of a single 20k trim_res
* would be only 2 um long and a third of it would be contact heads.
XRIP1 l2p s2n trim0 trim1 trim2 vdd vss trim_res rnom=80k
XRIP2 l2p s2n trim0 trim1 trim2 vdd vss trim_res rnom=80k
XRIP3 l2p s2n trim0 trim1 trim2 vdd vss trim_res rnom=80k
XRIP4 l2p s2n trim0 trim1 trim2 vdd vss trim_res rnom=80k
* ladder load, tau2 with ra
XR2P s2n o2p trim0 trim1 trim2 vdd vss trim_res rnom=87k
* gain r2/(ra+rin) near 2.2
XC2P s2n o2p sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* about 15 fF, lead
XRIN1 l2n s2p trim0 trim1 trim2 vdd vss trim_res rnom=80k
XRIN2 l2n s2p trim0 trim1 trim2 vdd vss trim_res rnom=80k
XRIN3 l2n s2p trim0 trim1 trim2 vdd vss trim_res rnom=80k
XRIN4 l2n s2p trim0 trim1 trim2 vdd vss trim_res rnom=80k
* ladder load, tau2 with ra
XR2N s2p o2n trim0 trim1 trim2 vdd vss trim_res rnom=87k
* gain r2/(ra+rin) near 2.2
XC2N s2p o2n sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* about 15 fF, lead

* last rc pole
* tau3 = r3 c3 sits behind OTA2 on a MOS capacitor, so that it follows the resistors and
* not the MIM corner. The section also filters the wideband noise of OTA2 and its resistors.
XR3P1 o2p outp trim0 trim1 trim2 vdd vss trim_res rnom=40k
XR3P2 o2p outp trim0 trim1 trim2 vdd vss trim_res rnom=40k
XR3P3 o2p outp trim0 trim1 trim2 vdd vss trim_res rnom=40k
XR3P4 o2p outp trim0 trim1 trim2 vdd vss trim_res rnom=40k
* four 40k units make 10k
XC3P vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=160 mult=160 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 3.6 pF, tau3 = 38 ns with the 200 fF next-stage load
XR3N1 o2n outn trim0 trim1 trim2 vdd vss trim_res rnom=40k
XR3N2 o2n outn trim0 trim1 trim2 vdd vss trim_res rnom=40k
XR3N3 o2n outn trim0 trim1 trim2 vdd vss trim_res rnom=40k
XR3N4 o2n outn trim0 trim1 trim2 vdd vss trim_res rnom=40k
* four 40k units make 10k
XC3N vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=160 mult=160 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
