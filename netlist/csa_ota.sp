* CSA folded-cascode OTA
.subckt csa_ota inp inn outp outn cmfb ib vdd vss

* bias reference
XPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 10u unit, long for matching
XPR1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ sink reference feed
XNRC nb vbn xr vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.75 ad=4.18 as=4.18 pd=29.38 ps=29.38 $ cascode replica, same density
XNR xr nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, replicated Vds
XPR2 vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ vbn feed
XNB vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, folding node 0.34-0.39
XNR3 vbp nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vbp sink, sink unit
XPBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, top VSD near 0.3

* tail, fixed part and CMFB part
XPT tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 m=83 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 800u, long, low Vdsat
XPC tail cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 100u, small cmfb load

* input pair, body on tail
XP1 dn inp tail tail sky130_fd_pr__pfet_01v8 w=10.32 l=0.15 nf=2 m=200 ad=1.5 as=3.0 pd=10.9 ps=21.8 $ 310 um2, matches strip
XP2 dp inn tail tail sky130_fd_pr__pfet_01v8 w=10.32 l=0.15 nf=2 m=200 ad=1.5 as=3.0 pd=10.9 ps=21.8 $ 310 um2, matches strip

* pair cascodes
* The pair's own gds (about 1 mS at L = 0.15) would take a third of its signal
* current at the folding node and cap the gain near 57 dB, so each pair device
* gets a pfet cascode. Its gate sits on the replica folding node, which leaves the
* pair about 0.2 V of VSD at every corner.
XQ1 fn xr dn tail sky130_fd_pr__pfet_01v8 w=10.32 l=0.15 nf=2 m=230 ad=1.5 as=3.0 pd=10.9 ps=21.8 $ wide, shares the pair well
XQ2 fp xr dp tail sky130_fd_pr__pfet_01v8 w=10.32 l=0.15 nf=2 m=230 ad=1.5 as=3.0 pd=10.9 ps=21.8 $ wide, shares the pair well

* folding sinks
XNS1 fn nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 m=51 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 510u, long for 1/f
XNS2 fp nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 m=51 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 510u, long for 1/f

* nfet cascodes
XNC1 outn vbn fn vss sky130_fd_pr__nfet_01v8 w=8 l=0.75 m=11 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 60u, gain vs fold pole
XNC2 outp vbn fp vss sky130_fd_pr__nfet_01v8 w=8 l=0.75 m=11 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 60u, gain vs fold pole

* top sources and cascodes
XPS1 tn ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 m=6 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 60u mirror
XPS2 tp ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 m=6 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 60u mirror
XPK1 outn vbp tn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output cascode
XPK2 outp vbp tp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output cascode

Cwfn fn vss 5f $ wire estimate
Cwfp fp vss 5f $ wire estimate
Cwtail tail vss 5f $ wire estimate
Cwoutp outp vss 3f $ wire estimate
Cwoutn outn vss 3f $ wire estimate
.ends
