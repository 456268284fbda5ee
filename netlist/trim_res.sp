* Trimmed poly resistor
.subckt trim_res a b trim0 trim1 trim2 vdd vss rnom=200k
* code 0 gives rmin, code 3 gives rnom, each lsb adds 5.3 % of rmin
* Poly is 464 ohm/um with 519 ohm of ends at w=0.7. The switch width scales with 1/rnom,
* so that its on resistance is near 1.2 % of every resistor at 0.6 V, and that resistance
* is folded into the legs.
* Expressions use rnom alone, because the sign-off netlist repeats this cell and ngspice
* then loses .param lines inside a repeated subcircuit.
* The legs are 0.7 um wide, because the kit moves the poly width by 11 nm with the fet corner.
* At w=0.35 that moved every resistor by 3.4 %, up at ff and down at ss, which added to the
* sheet corner at the crossings of passives against process. At 0.7 um it moves them by
* 1.6 %. Wider legs gain no more, because their poly-to-field capacitance, which follows the
* cap corner, lengthens the time constants again.
* The capacitance of the switches and leg ends inside the chain charges through the legs that
* a code switches in, so a time constant steps by up to 0.6 % more than its resistor. The lsb
* of 5.3 % and the small switches keep every time-constant step under 6 %.

* base and binary legs, switched end towards b
XR0 a  m2 vss sky130_fd_pr__res_high_po w=0.7 l={((rnom/1.159)-3*(rnom*0.012)-519)/464.2}
* base, 464 ohm/um plus 519 ohm ends
XR2 m2 m1 vss sky130_fd_pr__res_high_po w=0.7 l={(0.212*(rnom/1.159)+(rnom*0.012)-519)/464.2}
* msb leg, 4 lsb
XR1 m1 m0 vss sky130_fd_pr__res_high_po w=0.7 l={(0.106*(rnom/1.159)+(rnom*0.012)-519)/464.2}
* 2 lsb
XRL m0 b  vss sky130_fd_pr__res_high_po w=0.7 l={(0.053*(rnom/1.159)+(rnom*0.012)-519)/464.2}
* lsb, 5.3 % of rmin

* leg shorts, on at bit low
XN2 m2 trim2b m1 vss sky130_fd_pr__nfet_01v8_lvt w={(100k/rnom)} l=0.15 ad={(100k/rnom)*0.29} as={(100k/rnom)*0.29} pd={2*((100k/rnom)+0.29)} ps={2*((100k/rnom)+0.29)}
* lvt, on near 1.2 % of rnom
XN1 m1 trim1b m0 vss sky130_fd_pr__nfet_01v8_lvt w={(100k/rnom)} l=0.15 ad={(100k/rnom)*0.29} as={(100k/rnom)*0.29} pd={2*((100k/rnom)+0.29)} ps={2*((100k/rnom)+0.29)}
* same as msb
XN0 m0 trim0b b vss sky130_fd_pr__nfet_01v8_lvt w={(100k/rnom)} l=0.15 ad={(100k/rnom)*0.29} as={(100k/rnom)*0.29} pd={2*((100k/rnom)+0.29)} ps={2*((100k/rnom)+0.29)}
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
