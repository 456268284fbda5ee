* Pole-zero network
.subckt pz_network a b vgf vss
* five cf units, same cell as the csa feedback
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

* five copies of the reset stack
XS1 a b vgf vss reset_stack
XS2 a b vgf vss reset_stack
XS3 a b vgf vss reset_stack
XS4 a b vgf vss reset_stack
XS5 a b vgf vss reset_stack
.ends
