* RC ladder section
.subckt ladder inp inn outp outn trim0 trim1 trim2 vdd vss
* The section drives OTA2's input resistors, which load it to the virtual ground, so
* tau2 = ca (ra || rin). The switch ends (b) of ra face the ladder node and those of rin
* the virtual ground. A code that switches in an ra leg charges the chain capacitance of ra
* through it, and the same code takes the on-switch capacitance of rin off the ladder node,
* so the two nearly cancel and tau2 steps with its resistors.

* positive side
* Four 80k units in parallel make 20k, because the lsb leg of a single 20k trim_res
* would be only 1.2 um long and half of its resistance would be contact heads.
XRAP1 inp outp trim0 trim1 trim2 vdd vss trim_res_80k
XRAP2 inp outp trim0 trim1 trim2 vdd vss trim_res_80k
XRAP3 inp outp trim0 trim1 trim2 vdd vss trim_res_80k
XRAP4 inp outp trim0 trim1 trim2 vdd vss trim_res_80k
* switch end on the ladder node
XCAP vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=144 mult=144 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 3.2 pF, l=0.35 keeps vt low

* negative side
XRAN1 inn outn trim0 trim1 trim2 vdd vss trim_res_80k
XRAN2 inn outn trim0 trim1 trim2 vdd vss trim_res_80k
XRAN3 inn outn trim0 trim1 trim2 vdd vss trim_res_80k
XRAN4 inn outn trim0 trim1 trim2 vdd vss trim_res_80k
* matches positive side
XCAN vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=144 mult=144 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches positive side
.ends
