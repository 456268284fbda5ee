* Trimmed poly resistor
.subckt trim_res a b trim0 trim1 trim2 vdd vss rnom=200k
* code 0 gives rmin, code 3 gives rnom, each lsb adds 5.9 % of rmin
* Poly is 995 ohm/um with 964 ohm of ends at w=0.35. Scale the switch width with 1/rnom,
* so that its on resistance is 0.32 % of every resistor, and fold it into the legs.
* Expressions use rnom alone, because the sign-off netlist repeats this cell and ngspice
* then loses .param lines inside a repeated subcircuit.

* base and binary legs, switched end towards b
XR0 a  m2 vss sky130_fd_pr__res_high_po w=0.35 l={((rnom/1.177)-3*(rnom*0.0032)-964)/995}
* base, 995 ohm/um plus 964 ohm ends
XR2 m2 m1 vss sky130_fd_pr__res_high_po w=0.35 l={(0.236*(rnom/1.177)+(rnom*0.0032)-964)/995}
* msb leg, 4 lsb
XR1 m1 m0 vss sky130_fd_pr__res_high_po w=0.35 l={(0.118*(rnom/1.177)+(rnom*0.0032)-964)/995}
* 2 lsb
XRL m0 b  vss sky130_fd_pr__res_high_po w=0.35 l={(0.059*(rnom/1.177)+(rnom*0.0032)-964)/995}
* lsb, 5.9 % of rmin, step margin

* leg shorts, on at bit low
XN2 m2 trim2b m1 vss sky130_fd_pr__nfet_01v8_lvt w={(400k/rnom)} l=0.15 ad={(400k/rnom)*0.29} as={(400k/rnom)*0.29} pd={2*((400k/rnom)+0.29)} ps={2*((400k/rnom)+0.29)}
* lvt, on near 0.3 % of rnom
XN1 m1 trim1b m0 vss sky130_fd_pr__nfet_01v8_lvt w={(400k/rnom)} l=0.15 ad={(400k/rnom)*0.29} as={(400k/rnom)*0.29} pd={2*((400k/rnom)+0.29)} ps={2*((400k/rnom)+0.29)}
* same as msb
XN0 m0 trim0b b vss sky130_fd_pr__nfet_01v8_lvt w={(400k/rnom)} l=0.15 ad={(400k/rnom)*0.29} as={(400k/rnom)*0.29} pd={2*((400k/rnom)+0.29)} ps={2*((400k/rnom)+0.29)}
* same as msb

* bit inverters
XI2P trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum size
XI2N trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* static, minimum size
XI1P trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum size
XI1N trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* static, minimum size
XI0P trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum size
XI0N trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* static, minimum size
.ends
