* CSA feedback and reset
.subckt csa_feedback in out vgf vss
XCF in out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cf 100 fF, same cell as the Cpz units
XR in out vgf vss reset_stack $ Mf
.ends
