* Charge-sensitive amplifier
.subckt csa in tp outp outn cmref vcm vgf ib_ota ib_cmfb vdd vss
Xcore in cmref outp outn vcm vgf ib_ota ib_cmfb vdd vss csa_core

* dummy strip
* The dummy input is brought out as cmref, because its DC level is the CSA's output common
* mode without the leakage drop. The first shaper stage takes it as its common-mode reference.
XCD cmref vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF, matches strip

* test charge
XCI tp in sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cinj 50 fF
.ends
