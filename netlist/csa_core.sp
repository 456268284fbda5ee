* CSA core
.subckt csa_core in cmref outp outn vcm vgf ib_ota ib_cmfb vdd vss
XA in cmref dp dn cmfb ib_ota vdd vss csa_ota
XCM outp outn vcm cmfb_out ib_cmfb vdd vss csa_cmfb

* feedback, detector side on outn
XFN in outn vgf vss csa_feedback
XFP cmref outp vgf vss csa_feedback

* loop probes
* Split each OTA output and the CMFB output from their loads with a short wide poly
* resistor, so that the loop testbench can inject across it on the extracted core.
XRO1 dp outp vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ about 90 ohm, pole above 2 GHz
XRO2 dn outn vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ matches xro1
XRC cmfb_out cmfb vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ about 90 ohm into 80 fF of gate
.ends
