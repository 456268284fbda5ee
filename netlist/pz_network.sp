* Pole-zero network
.subckt pz_network a b vgf vss
* eight cf units, same cell as the csa feedback
* Eight units give the first stage a gain of Cpz/C1 near 4.3, which holds the shaper's
* own noise well under the CSA's.
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* 100 fF unit
XC2 a b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* 100 fF unit
XC3 a b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* 100 fF unit
XC4 a b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* 100 fF unit
XC5 a b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* 100 fF unit
XC6 a b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* 100 fF unit
XC7 a b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* 100 fF unit
XC8 a b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* 100 fF unit

* centring unit
* The triode law of the stacks leaves a tail that a Cpz slightly above eight Cf
* cancels in part. About 3 % more Cpz holds the worst end code near its minimum
* over the corners, where an exact ratio leaves about half as much again.
XC9 a b sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
* about 27 fF

* plate fringe
* Magic extracts 4.8 fF between the plates of the kit's 6.92 um MIM cell, which
* each drawn Cf carries. Carry the same on the Cpz units until this block is drawn.
Cwf a b 41f
* eight units and the centring unit, estimate

* eight copies of the reset stack
XS1 a b vgf vss reset_stack
XS2 a b vgf vss reset_stack
XS3 a b vgf vss reset_stack
XS4 a b vgf vss reset_stack
XS5 a b vgf vss reset_stack
XS6 a b vgf vss reset_stack
XS7 a b vgf vss reset_stack
XS8 a b vgf vss reset_stack
.ends
