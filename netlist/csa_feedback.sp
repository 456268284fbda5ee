* CSA feedback and reset
.subckt csa_feedback in out vgf vss
* The drawn core adds about 5.4 fF of wiring across each Cf. The MIM is sized below
* 100 fF so that, with that wiring, the Cf to Cpz ratio centres the pole-zero tail
* over the corners.
XCF in out sky130_fd_pr__cap_mim_m3_1 w=6.62 l=6.62 $ 92 fF MIM, about 97 fF with wiring
XR in out vgf vss reset_stack $ Mf
.ends
