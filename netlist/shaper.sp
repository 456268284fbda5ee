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

* last rc pole and gain
* OTA2 closes tau3 = r2 c2 itself and takes the ladder current through rin, so that its own
* noise and that of rin pass through the tau3 pole instead of a wide closed-loop band.
* OTA2 has three times the Miller capacitance of OTA1 to narrow its wideband output noise.
XA2 s2p s2n outp outn vcm ib2 vdd vss shaper_ota wcc=21
* Four 80k units in parallel make 20k, because the lsb leg of a single 20k trim_res
* would be only 2 um long and a third of it would be contact heads.
XRIP1 l2p s2n trim0 trim1 trim2 vdd vss trim_res rnom=80k
XRIP2 l2p s2n trim0 trim1 trim2 vdd vss trim_res rnom=80k
XRIP3 l2p s2n trim0 trim1 trim2 vdd vss trim_res rnom=80k
XRIP4 l2p s2n trim0 trim1 trim2 vdd vss trim_res rnom=80k
* ladder load, tau2 with ra
XR2P s2n outp trim0 trim1 trim2 vdd vss trim_res rnom=87k
* gain r2/(ra+rin) near 2.2
XC2P s2n outp sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
* 415 fF, tau3 = 36 ns
XRIN1 l2n s2p trim0 trim1 trim2 vdd vss trim_res rnom=80k
XRIN2 l2n s2p trim0 trim1 trim2 vdd vss trim_res rnom=80k
XRIN3 l2n s2p trim0 trim1 trim2 vdd vss trim_res rnom=80k
XRIN4 l2n s2p trim0 trim1 trim2 vdd vss trim_res rnom=80k
* ladder load, tau2 with ra
XR2N s2p outn trim0 trim1 trim2 vdd vss trim_res rnom=87k
* gain r2/(ra+rin) near 2.2
XC2N s2p outn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
* 415 fF, tau3 = 36 ns

* output filter
* Load OTA2's outputs differentially, so that the wideband noise of its output stage
* integrates over a smaller bandwidth. The Miller loop has the margin to spare.
XCO outp outn sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* 0.5 pF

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
