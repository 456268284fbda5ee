* Shaper amplifier, Miller two-stage
.subckt shaper_ota inp inn outp outn vcm ib vdd vss wcc=12.1
* bias reference and mirrors
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10 uA diode, w=10 for tail headroom
XM0 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=9 mult=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 90 uA tail
XM7 dp ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=3 mult=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 30 uA output source
XM8 dn ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=3 mult=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 30 uA output source

* input pair
XM1 x1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt headroom at vcm, high gm/id
XM2 x2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches xm1

* first-stage loads
* Split each load into five long devices on a filtered copy of cm and one on cm itself.
* The long devices keep flicker noise low, and only the single device loads the fast
* common-mode path, so that its pole stays high.
XM3 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 39 uA, slow cmfb path
XM4 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xm3
XM3C x1 cm vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8 uA, fast cmfb path
XM4C x2 cm vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xm3c

* slow path filter
* The long loads follow cm within about 1 us. After a latch, cm falls and the loads let go
* shortly after, so the anti-latch pull-ups still lift the first-stage outputs.
XRB cm nb vss sky130_fd_pr__res_high_po w=0.35 l=502
* 500 kohm
XCB vdd nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=30 mult=30 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 0.65 pF, pole near 0.4 MHz

* anti-latch pull-ups
* Feed 2 uA into each first-stage output. With the outputs high, the feedback resistors
* lift the inputs and cut off the pair, and nothing else would turn the second stage on.
XMA1 x1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 uA, 1/5 of diode
XMA2 x2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 uA, 1/5 of diode

* second stage
XM5 dp x1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 30 uA, gm2 near 0.45 mS
XM6 dn x2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches xm5

* miller compensation
XRZ1 x1 z1 vss sky130_fd_pr__res_high_po w=0.35 l=2
* about 1/gm2, cancels rhp zero
XCC1 z1 dp sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc}
* 0.3 pF at the default wcc, sets gbw
XRZ2 x2 z2 vss sky130_fd_pr__res_high_po w=0.35 l=2
* matches xrz1
XCC2 z2 dn sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc}
* matches xcc1

* output isolation
* Split each output from its drain node with a short poly resistor, so that the loop
* testbench can inject across it and break the differential and common-mode loops at once.
* The injection source shorts the resistor, so keep it near 90 ohm: its pole with the
* load then sits far above crossover and the bench reads the loop as built.
XRO1 dp outp vss sky130_fd_pr__res_high_po w=5.73 l=0.5
* about 90 ohm, probe point
XRO2 dn outn vss sky130_fd_pr__res_high_po w=5.73 l=0.5
* about 90 ohm, probe point

* common-mode feedback, two difference pairs
XMT1 ct1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8 uA pair tail
XMT2 ct2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8 uA pair tail
XMC1 cm outp ct1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt, low gm for cm margin
XMC2 cmr vcm ct1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference side
XMC3 cm outn ct2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt headroom, l=1 low dibl
XMC4 cmr vcm ct2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference side
XMD cm cm vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8 uA diode, same as xm3c
XMDR cmr cmr vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Load the reference side like the sense side. Both halves of each pair then see the same
* drain voltage, and the output common mode carries no offset from drain-induced barrier lowering.

* start-up, holds outputs low until ib conducts
XMS1 det ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bias sense, 4 uA beats pull-down
* Keep the pull-down segments at l=12, because the ss model bin at l=20, w=0.42 fails
* its parameter check.
XMS2 det vdd sd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down, about 1.2 uA
XMS3 sd1 vdd sd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down stack
XMS4 sd2 vdd sd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down stack
XMS9 sd3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down stack
XMS5 detb det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter, static
XMS6 detb det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter, static
XMS7 outp detb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* small pull, off in operation
XMS8 outn detb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* small pull, off in operation

* wire loads
Cwx1 x1 vss 3f
* wire estimate
Cwx2 x2 vss 3f
* wire estimate
Cwcm cm vss 2f
* wire estimate
Cwdp dp vss 3f
* wire estimate
Cwdn dn vss 3f
* wire estimate
.ends
