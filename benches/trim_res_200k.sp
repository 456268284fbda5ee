trim_res_200k at every code
.option num_threads=1

* one copy a code, 10 mV across each at the shaper's common mode
Vdd vdd 0 {vdd}
Vb b 0 {vdd/3}
V0 a0 b 10m
X0 a0 b 0 0 0 vdd 0 trim_res_200k
V1 a1 b 10m
X1 a1 b vdd 0 0 vdd 0 trim_res_200k
V2 a2 b 10m
X2 a2 b 0 vdd 0 vdd 0 trim_res_200k
V3 a3 b 10m
X3 a3 b vdd vdd 0 vdd 0 trim_res_200k
V4 a4 b 10m
X4 a4 b 0 0 vdd vdd 0 trim_res_200k
V5 a5 b 10m
X5 a5 b vdd 0 vdd vdd 0 trim_res_200k
V6 a6 b 10m
X6 a6 b 0 vdd vdd vdd 0 trim_res_200k
V7 a7 b 10m
X7 a7 b vdd vdd vdd vdd 0 trim_res_200k

.control
op
let r0 = -10m/i(v0)
let r1 = -10m/i(v1)
let r2 = -10m/i(v2)
let r3 = -10m/i(v3)
let r4 = -10m/i(v4)
let r5 = -10m/i(v5)
let r6 = -10m/i(v6)
let r7 = -10m/i(v7)
compose steps values $&r1/$&r0 $&r2/$&r1 $&r3/$&r2 $&r4/$&r3 $&r5/$&r4 $&r6/$&r5 $&r7/$&r6
let step_max = 100*(vecmax(steps)-1)
let step_min = 100*(vecmin(steps)-1)
let lsb = 100*(r1/r0-1)
let range = r7/r0
let rk0 = r0/1k
let rk3 = r3/1k
let rk7 = r7/1k
echo "r_code0_kohm = $&rk0"
echo "r_code3_kohm = $&rk3"
echo "r_code7_kohm = $&rk7"
echo "lsb_pct = $&lsb"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "range = $&range"
.endc
.end
