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
* The triode law of the stacks leaves a tail that a Cpz above eight Cf cancels in
* part. The extracted network reads 8.42 Cf with this unit, where the tail 1 us
* after a hit is balanced between ff_hot with a 6 pF strip and ss_cold with 4 pF.
* The eight units carry Cf's plate fringe in the layout, so the ratio holds over
* the MIM corners.
XC9 a b sky130_fd_pr__cap_mim_m3_1 w=4.53 l=4.53
* about 44 fF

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
