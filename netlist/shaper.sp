* CR-RC2 shaper
.subckt shaper inp inn outp outn trim0 trim1 trim2 vcm vgf ib1 ib2 vdd vss
* pole-zero networks into the first summing nodes
XPZP inp s1n vgf vss pz_network
XPZN inn s1p vgf vss pz_network

* Each trim_res has its switch end (b) on a low-impedance node, so that the code-dependent
* switch capacitance does not load the summing nodes or add to the shaping capacitors.

* first stage, cr with tau1 = r1 c1
XA1 s1p s1n o1p o1n vcm ib1 vdd vss shaper_ota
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

* second rc pole and gain
* OTA2 integrates with tau3 = r2 c2 and takes its input current from the ladder through
* rin, so its own noise and that of rin are filtered like the signal.
XA2 s2p s2n outp outn vcm ib2 vdd vss shaper_ota
XRIP l2p s2n trim0 trim1 trim2 vdd vss trim_res rnom=40k
* ladder load, tau2 with ra
XR2P s2n outp trim0 trim1 trim2 vdd vss trim_res rnom=184k
* gain r2/(ra+rin) = 2.15
XC2P s2n outp sky130_fd_pr__cap_mim_m3_1 w=10.19 l=10.19
* 217 fF, tau3 = 40 ns
XRIN l2n s2p trim0 trim1 trim2 vdd vss trim_res rnom=40k
* ladder load, tau2 with ra
XR2N s2p outn trim0 trim1 trim2 vdd vss trim_res rnom=184k
* gain r2/(ra+rin) = 2.15
XC2N s2p outn sky130_fd_pr__cap_mim_m3_1 w=10.19 l=10.19
* 217 fF, tau3 = 40 ns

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
