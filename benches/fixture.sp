* Channel fixture
* expects params code, qfc, thit, ramp, tref, vtp, ttp, cstrip and cload

* channel
Xdut in tp ibias trim0 trim1 trim2 outp outn vdd vss angcsa
Vss vss 0 0
Vdd vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
Iref vdd ibias pwl(0 {10u*(1-ramp)} {tref} {10u*(1-ramp)} {tref+10u} 10u)

* detector: 5 pF strip and 1 nA leakage
* The shot-noise resistor of the detector model is placed in the noise bench only, because it is silent in a transient.
Cdet in vss {cstrip}
Ileak vss in 1n

* input pad protection
* The pad's diodes clamp in while the supply is off. Without them the 1 nA source charges
* the unpowered input to hundreds of volts, and start-up would measure that instead.
Xpadp in vdd sky130_fd_pr__diode_pd2nw_05v5 area=25e-12 perim=20e-6
Xpadn vss in sky130_fd_pr__diode_pw2nd_05v5 area=25e-12 perim=20e-6

* hit of qfc femtocoulomb, 1 ns edges, also the input of .noise
Ihit vss in dc 0 ac 1 pwl(0 0 {thit} 0 {thit+1n} {qfc*0.5u} {thit+2n} {qfc*0.5u} {thit+3n} 0)

* test-charge step of vtp at ttp through its driver, 1 ns edge
Vtp tpx vss pwl(0 0 {ttp} 0 {ttp+1n} {vtp})
Rtp tpx tp 50

* trim code through 10 kohm
Vt0 t0x vss {vdd*floor(code-2*floor(code/2))}
Vt1 t1x vss {vdd*floor(floor(code/2)-2*floor(code/4))}
Vt2 t2x vss {vdd*floor(code/4)}
Rt0 t0x trim0 10k
Rt1 t1x trim1 10k
Rt2 t2x trim2 10k

* next-stage load
Cloadp outp vss {cload}
Cloadn outn vss {cload}
