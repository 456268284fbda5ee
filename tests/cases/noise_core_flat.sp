* CSA core for the noise group tests, flat and renumbered as an extraction gives it
.subckt csa_core in cmref outp outn vgf ib vdd vss
X0 xa_tail ib vdd vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=2 m=4 mult=4
X1 a_10_20# a_55_5# dn_drain xa_tail sky130_fd_pr__pfet_01v8 ad=1.5 pd=10.9 as=3.0 ps=21.8 w=10.32 l=0.25 nf=2
X2 xa_tail cmref xa_dp xa_tail sky130_fd_pr__pfet_01v8 ad=1.5 pd=10.9 as=3.0 ps=21.8 w=10.32 l=0.15 nf=2
X3 dn_drain in xa_tail xa_tail sky130_fd_pr__pfet_01v8 ad=1.5 pd=10.9 as=3.0 ps=21.8 w=10.32 l=0.15 nf=2
X4 a_30_20# a_55_5# xa_dp xa_tail sky130_fd_pr__pfet_01v8 ad=1.5 pd=10.9 as=3.0 ps=21.8 w=10.32 l=0.25 nf=2
X5 a_10_20# xa_nb a_12_2# vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=3.48 ps=25.16 w=12 l=1.5
X6 a_32_2# xa_nb a_30_20# vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=3.48 ps=25.16 w=12 l=1.5
X7 a_12_2# vss vss sky130_fd_pr__res_high_po w=1 l=68
X8 vss a_32_2# vss sky130_fd_pr__res_high_po w=1 l=68
X9 dn a_60_9# a_10_20# vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.75
X10 a_30_20# a_60_9# dp vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.75
X11 xa_nb xa_nb a_55_5# vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=3.48 ps=25.16 w=12 l=1.5
X12 a_55_5# vss vss sky130_fd_pr__res_high_po w=1 l=68
X13 dn ib vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X14 dp ib vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X15 a_60_9# a_60_9# vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X16 outn in sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X17 a_70_1# vgf in vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=12
X18 outn vgf a_70_1# vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=12
X19 cmref outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X20 cmref vgf a_80_1# vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=12
X21 a_80_1# vgf outp vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=12
X22 dp outp vss sky130_fd_pr__res_high_po w=5.73 l=0.5
X23 outn dn vss sky130_fd_pr__res_high_po w=5.73 l=0.5
C0 in vss 0.12f
C1 xa_tail vss 3.4f
C2 cmref in 0.15f
.ends
