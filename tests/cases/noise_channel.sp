* Channel around the CSA core for the noise group tests
.subckt csa in outp outn cmref vgf ib vdd vss
Xcore in cmref outp outn vgf ib vdd vss csa_core
XCD cmref vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
.ends

.subckt stack a b g vss
XM1 a g n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 n1 g b vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt pz_network a b vgf vss
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XS1 a b vgf vss stack
.ends

.subckt trim_res a b trim vdd vss rnom=200k
XR0 a m vss sky130_fd_pr__res_high_po w=0.35 l={rnom/1000}
XN0 m trimb b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI0 trimb trim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt shaper inp inn outp outn trim cmref vgf vdd vss
XPZP inp s1n vgf vss pz_network
XPZN inn s1p vgf vss pz_network
* first-stage amplifier with its reference on the CSA's dummy input
XM1 o1p s1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 o1n s1p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 o1p cmref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1P s1n o1p trim vdd vss trim_res rnom=200k
XR1N s1p o1n trim vdd vss trim_res rnom=200k
XR2P o1p outp trim vdd vss trim_res rnom=87k
XR2N o1n outn trim vdd vss trim_res rnom=87k
.ends

.subckt angcsa in ibias trim outp outn vdd vss
XM1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRG vdd vgf vss sky130_fd_pr__res_high_po w=0.35 l=130
Xcsa in csa_p csa_n csa_ref vgf ibias vdd vss csa
Xshaper csa_p csa_n outp outn trim csa_ref vgf vdd vss shaper
Cwref csa_ref vss 10f
.ends
