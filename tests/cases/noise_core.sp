* CSA core for the noise group tests
.subckt amp inp inn outp outn ib vdd vss
XPT tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 m=4 mult=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XP1 dn inp tail tail sky130_fd_pr__pfet_01v8 w=10.32 l=0.15 nf=2 ad=1.5 as=3.0 pd=10.9 ps=21.8
XP2 dp inn tail tail sky130_fd_pr__pfet_01v8 w=10.32 l=0.15 nf=2 ad=1.5 as=3.0 pd=10.9 ps=21.8
XQ1 fn sr dn tail sky130_fd_pr__pfet_01v8 w=10.32 l=0.25 nf=2 ad=1.5 as=3.0 pd=10.9 ps=21.8
XQ2 fp sr dp tail sky130_fd_pr__pfet_01v8 w=10.32 l=0.25 nf=2 ad=1.5 as=3.0 pd=10.9 ps=21.8
XNS1 fn nb sn vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=1.74 as=3.48 pd=12.58 ps=25.16
XNS2 fp nb sp vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=1.74 as=3.48 pd=12.58 ps=25.16
XRS1 sn vss vss sky130_fd_pr__res_high_po w=1 l=68
XRS2 sp vss vss sky130_fd_pr__res_high_po w=1 l=68
XNC1 outn vbn fn vss sky130_fd_pr__nfet_01v8 w=8 l=0.75 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC2 outp vbn fp vss sky130_fd_pr__nfet_01v8 w=8 l=0.75 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica on its own resistor, not a sink
XNR nb nb sr vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=1.74 as=3.48 pd=12.58 ps=25.16
XRR sr vss vss sky130_fd_pr__res_high_po w=1 l=68
XPK1 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPK2 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt feedback in out vgf vss
XCF in out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XR in out vgf vss stack
.ends

.subckt csa_core in cmref outp outn vgf ib vdd vss
XA in cmref dp dn ib vdd vss amp
XFN in outn vgf vss feedback
XFP cmref outp vgf vss feedback
XRO1 dp outp vss sky130_fd_pr__res_high_po w=5.73 l=0.5
XRO2 dn outn vss sky130_fd_pr__res_high_po w=5.73 l=0.5
.ends
