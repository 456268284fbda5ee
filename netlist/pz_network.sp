* Pole-zero network
.subckt pz_network a b vgf vss
* five cf units, same cell as the csa feedback
* Cpz carries 2 % more than five cf. The CSA's output decays a little slower than rf cf,
* as its finite gain leaves part of the charge on the strip, so exact copies left a positive
* tail of 0.8 % at ff_hot and code 7. The extra 2 % centres that residual over the corners.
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
XC6 a b sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
* 10 fF, 2 % over n cf

* five copies of the reset stack
XS1 a b vgf vss reset_stack
XS2 a b vgf vss reset_stack
XS3 a b vgf vss reset_stack
XS4 a b vgf vss reset_stack
XS5 a b vgf vss reset_stack
.ends
