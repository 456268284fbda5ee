angcsa pulse, 10 fC at mid code from the detector and from the test-charge input
.include ../netlist/csa.sp
.include ../netlist/shaper.sp
.include ../netlist/angcsa.sp
.param code=3
.param qfc=10
.param thit=1u
.param ramp=0
.param tref=0
.param vtp=0.2
.param ttp=2.2u
.param cstrip=5p
.param cload=200f

.include fixture.sp

.control
tran 0.2n 2.8u 0 1n

* baseline, peak and peaking time
let vout = v(outp) - v(outn)
let vcsa = v(xdut.csa_p) - v(xdut.csa_n)
meas tran base avg vout from=0.8u to=0.99u
meas tran vmax max vout from=1u to=1.5u
meas tran tmax max_at vout from=1u to=1.5u
let peak_mv = (vmax - base)*1000
let gain_mv_fc = peak_mv/10
let tpeak_ns = (tmax - 1u - 1.5n)*1e9
echo "peak_mv = $&peak_mv"
echo "gain_mv_fc = $&gain_mv_fc"
echo "tpeak_ns = $&tpeak_ns"

* charge amplifier rise, 10 to 90 percent of its step
meas tran csa_base avg vcsa from=0.8u to=0.99u
meas tran csa_max max vcsa from=1u to=1.2u
let lo = csa_base + 0.1*(csa_max - csa_base)
let hi = csa_base + 0.9*(csa_max - csa_base)
meas tran t10 when vcsa=lo rise=1 from=1u
meas tran t90 when vcsa=hi rise=1 from=1u
let csa_rise_ns = (t90 - t10)*1e9
echo "csa_rise_ns = $&csa_rise_ns"

* test charge, 0.2 V on the 50 fF Cinj
meas tran tp_base avg vout from=2.0u to=2.19u
meas tran tp_max max vout from=2.2u to=2.7u
let tp_peak_mv = (tp_max - tp_base)*1000
echo "tp_peak_mv = $&tp_peak_mv"

* idle power from supply and reference
meas tran idd avg i(vdd) from=0.5u to=0.99u
meas tran vsup avg v(vdd) from=0.5u to=0.99u
let power_mw = -idd*vsup*1000
echo "power_mw = $&power_mw"

* waveform for the datasheet plot
wrdata pulse_wave.txt vout vcsa
.endc
.end
