* Behavioural angcsa stand-in for bench plumbing only

.subckt stub_noisy a b r=1k
R1 a b {r}
.ends

* single-pole OTA, 740 MHz GBW, en from xmin1 and in from xmsink1
.subckt stub_ota inn out vcm vss
xmin1 vcm inp stub_noisy r=500
xmsink1 inn vcm stub_noisy r=20Meg
Gm vss x inp inn 1m
Rx x vss 10Meg
Cx x vss 0.215p
Eb out vcm x vss 1
.ends

.subckt stub_csa in out vcm vss
xota in out vcm vss stub_ota
xfb in out stub_noisy r=10Meg
Cf in out 100f
.ends

* CR-RC^2 whose three time constants scale by 1.05 a code and 0.2 %/K
.subckt stub_shaper csa outp outn vcm code vss
C1 csa d 200f
xr1 d vcm stub_noisy r=400k
Bg1 d vcm I = v(d,vcm) * (1 / (200k * pow(1.05, v(code,vss)) * (1 + 2m * (temper - 27))) - 1 / 400k)
Eb1 b1 vss d vss 1
Bg2 b1 r2 I = v(b1,r2) / (200k * pow(1.05, v(code,vss)) * (1 + 2m * (temper - 27)))
C2 r2 vss 200f
Eb2 b2 vss r2 vss 1
Bg3 b2 r3 I = v(b2,r3) / (200k * pow(1.05, v(code,vss)) * (1 + 2m * (temper - 27)))
C3 r3 vss 200f
xr9 r3 vss stub_noisy r=1G
Bop outp vss V = v(vcm,vss) - 2.75 * v(r3,vcm)
Bon outn vss V = v(vcm,vss) + 2.75 * v(r3,vcm)
.ends

.subckt angcsa in tp ibias trim0 trim1 trim2 outp outn vdd vss
Rib ibias vss 60k
Rsupply vdd vss 2k
Evcm vcm vss vdd vss 0.3333
Bcode code vss V = u(v(trim0,vss) - 0.5 * v(vdd,vss)) + 2 * u(v(trim1,vss) - 0.5 * v(vdd,vss))
+ + 4 * u(v(trim2,vss) - 0.5 * v(vdd,vss))
Cinj tp in 100f
xcsa in csa vcm vss stub_csa
xshaper csa outp outn vcm code vss stub_shaper
.ends
