* Trimmed poly resistor, 40k at mid code
.subckt trim_res_40k a b trim0 trim1 trim2 vdd vss
* Code 0 gives 34.8k, code 3 gives 40k, and each lsb adds 5.0 % of code 0.
* Every leg is a chain of one poly unit, drawn as one array with a dummy at each end: a base
* of 15 units, then the msb, 2-lsb and lsb legs of 4, 2 and 1 units, switch end towards b.
* The switch of a leg of k units has 4/k equal fingers, so that its on resistance is the same
* share of every leg and the steps stay binary at every corner. An on switch leaves 18.5 % of
* a unit in its leg at tt, so an lsb is 0.815 of a unit against 16.3 units at code 0.
* The capacitance of the switches, heads and wires inside the chain charges through the legs
* that a code switches in, so a time constant steps by more than its resistor, most of all
* R1's at the msb, by 1.4 points on the drawn leaf at an lsb of 5.1 %. An lsb of 5.0 % leaves
* room for the corners under the 6 % that each step may take.
* The units are 0.7 um wide, because the kit moves the poly width by 11 nm with the fet
* corner, which moves a 0.7 um resistor by 1.6 %.

* base
XR1 a n1 vss sky130_fd_pr__res_high_po w=0.7 l=3.48 $ 464 ohm/um with 519 ohm of heads, 2.13k
XR2 n1 n2 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR3 n2 n3 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR4 n3 n4 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR5 n4 n5 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR6 n5 n6 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR7 n6 n7 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR8 n7 n8 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR9 n8 n9 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR10 n9 n10 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR11 n10 n11 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR12 n11 n12 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR13 n12 n13 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR14 n13 n14 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR15 n14 m2 vss sky130_fd_pr__res_high_po w=0.7 l=3.48

* legs
XR16 m2 n15 vss sky130_fd_pr__res_high_po w=0.7 l=3.48 $ msb leg
XR17 n15 n16 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR18 n16 n17 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR19 n17 m1 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR20 m1 n18 vss sky130_fd_pr__res_high_po w=0.7 l=3.48 $ 2-lsb leg
XR21 n18 m0 vss sky130_fd_pr__res_high_po w=0.7 l=3.48
XR22 m0 b vss sky130_fd_pr__res_high_po w=0.7 l=3.48 $ lsb leg

* leg shorts, on at bit low
XN2 m2 trim2b m1 vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.26 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ lvt finger, on near 18.5 % of four units, l=0.26 so that fingers take their gate contacts on one side
XN1A m1 trim1b m0 vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.26 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ two fingers for two units
XN1B m1 trim1b m0 vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.26 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XN0A m0 trim0b b vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.26 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ four fingers for one unit
XN0B m0 trim0b b vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.26 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XN0C m0 trim0b b vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.26 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XN0D m0 trim0b b vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.26 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

* bit inverters
XI2P trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XI2N trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI0N trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
