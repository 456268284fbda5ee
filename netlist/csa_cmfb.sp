* CSA common-mode feedback
.subckt csa_cmfb outp outn vcm cmfb ib vdd vss

* tails
XPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10u unit
XPTA ta ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10u pair tail
XPTB tb ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10u pair tail

* difference pairs
XL1 sense outp ta vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion, 100 mV range
XL2 dump vcm ta vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion, 100 mV range
XL3 sense outn tb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion, 100 mV range
XL4 dump vcm tb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion, 100 mV range

* loads and output mirror
XND1 sense sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, fast node
XND2 dump dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances pairs
XNM cmfb sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20u, gain 2
XPD cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:5 to tail share
.ends
