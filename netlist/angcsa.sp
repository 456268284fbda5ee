* angcsa channel
.subckt angcsa in tp ibias trim0 trim1 trim2 outp outn vdd vss

* bias
Xbias ibias ib_csa ib_cmfb ib_sh1 ib_sh2 vcm vgf vdd vss bias

* charge amplifier
Xcsa in tp csa_p csa_n csa_ref vcm vgf ib_csa ib_cmfb vdd vss csa

* shaper
Xshaper csa_p csa_n outp outn trim0 trim1 trim2 csa_ref vcm vgf ib_sh1 ib_sh2 vdd vss shaper

* wire estimates
Cwcsa_p csa_p vss 10f
Cwcsa_n csa_n vss 10f
Cwcsa_ref csa_ref vss 10f
Cwvcm vcm vss 10f
Cwvgf vgf vss 10f
.ends
