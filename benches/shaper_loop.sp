shaper loop gain inside the channel
.include ../netlist/csa.sp
.include ../netlist/shaper.sp
.include ../netlist/angcsa.sp
.option num_threads=1
.param code=3
.param qfc=0
.param thit=1u
.param ramp=0
.param tref=0
.param vtp=0
.param ttp=1
.param cstrip=5p
.param cload=200f

.include fixture.sp

* injection across each amplifier's output resistor, load side positive
vi1p xdut.xshaper.o1p xdut.xshaper.xa1.dp dc 0 ac 0
vi1n xdut.xshaper.o1n xdut.xshaper.xa1.dn dc 0 ac 0
ii1p 0 xdut.xshaper.o1p dc 0 ac 0
ii1n 0 xdut.xshaper.o1n dc 0 ac 0
vi2p xdut.xshaper.o2p xdut.xshaper.xa2.dp dc 0 ac 0
vi2n xdut.xshaper.o2n xdut.xshaper.xa2.dn dc 0 ac 0
ii2p 0 xdut.xshaper.o2p dc 0 ac 0
ii2n 0 xdut.xshaper.o2n dc 0 ac 0

.control
* Combine voltage and current injection, because the load on each output
* is finite and voltage injection alone would overstate the loop gain.
set units = degrees
alter @ihit[acmag] = 0

* amplifier 1, differential mode
alter vi1p acmag = 0.5
alter vi1n acmag = -0.5
ac dec 40 1k 10g
let tv = -(v(xdut.xshaper.xa1.dp) - v(xdut.xshaper.xa1.dn))/(v(xdut.xshaper.o1p) - v(xdut.xshaper.o1n))
alter vi1p acmag = 0
alter vi1n acmag = 0
alter ii1p acmag = 0.5
alter ii1n acmag = -0.5
ac dec 40 1k 10g
let ia = i(vi1p) - i(vi1n)
let ti = ia/(1 - ia)
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tl)
let tph = 180 + cph(tl)
let pm_dm1 = -999
meas ac fc_dm1 when tdb=0 fall=1
meas ac pm_dm1 find tph at=fc_dm1
meas ac g0_dm1 find tdb at=1k
let keep_dm1 = pm_dm1
alter ii1p acmag = 0
alter ii1n acmag = 0

* amplifier 1, common mode
alter vi1p acmag = 0.5
alter vi1n acmag = 0.5
ac dec 40 1k 10g
let tv = -(v(xdut.xshaper.xa1.dp) + v(xdut.xshaper.xa1.dn))/(v(xdut.xshaper.o1p) + v(xdut.xshaper.o1n))
alter vi1p acmag = 0
alter vi1n acmag = 0
alter ii1p acmag = 0.5
alter ii1n acmag = 0.5
ac dec 40 1k 10g
let ia = i(vi1p) + i(vi1n)
let ti = ia/(1 - ia)
let tl = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(tl)
let tph = 180 + cph(tl)
let pm_cm1 = -999
meas ac fc_cm1 when tdb=0 fall=1
meas ac pm_cm1 find tph at=fc_cm1
meas ac g0_cm1 find tdb at=1k
let keep_cm1 = pm_cm1
alter ii1p acmag = 0
alter ii1n acmag = 0

* amplifier 2, differential mode
alter vi2p acmag = 0.5
alter vi2n acmag = -0.5
ac dec 40 1k 10g
let tv = -(v(xdut.xshaper.xa2.dp) - v(xdut.xshaper.xa2.dn))/(v(xdut.xshaper.o2p) - v(xdut.xshaper.o2n))
alter vi2p acmag = 0
alter vi2n acmag = 0
alter ii2p acmag = 0.5
alter ii2n acmag = -0.5
ac dec 40 1k 10g
let ia = i(vi2p) - i(vi2n)
let ti = ia/(1 - ia)
let tl = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(tl)
let tph = 180 + cph(tl)
let pm_dm2 = -999
meas ac fc_dm2 when tdb=0 fall=1
meas ac pm_dm2 find tph at=fc_dm2
meas ac g0_dm2 find tdb at=1k
let keep_dm2 = pm_dm2
alter ii2p acmag = 0
alter ii2n acmag = 0

* amplifier 2, common mode
alter vi2p acmag = 0.5
alter vi2n acmag = 0.5
ac dec 40 1k 10g
let tv = -(v(xdut.xshaper.xa2.dp) + v(xdut.xshaper.xa2.dn))/(v(xdut.xshaper.o2p) + v(xdut.xshaper.o2n))
alter vi2p acmag = 0
alter vi2n acmag = 0
alter ii2p acmag = 0.5
alter ii2n acmag = 0.5
ac dec 40 1k 10g
let ia = i(vi2p) + i(vi2n)
let ti = ia/(1 - ia)
let tl = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tdb = db(tl)
let tph = 180 + cph(tl)
let pm_cm2 = -999
meas ac fc_cm2 when tdb=0 fall=1
meas ac pm_cm2 find tph at=fc_cm2
meas ac g0_cm2 find tdb at=1k
let keep_cm2 = pm_cm2
alter ii2p acmag = 0
alter ii2n acmag = 0

* lowest margins over both amplifiers
let pmd = min(ac2.keep_dm1, ac6.keep_dm2)
let pmc = min(ac4.keep_cm1, ac8.keep_cm2)
echo pm_ota1 = $&ac2.keep_dm1 pm_ota2 = $&ac6.keep_dm2
echo cm_pm_ota1 = $&ac4.keep_cm1 cm_pm_ota2 = $&ac8.keep_cm2
echo pm_deg = $&pmd
echo cm_pm_deg = $&pmc
.endc
.end
