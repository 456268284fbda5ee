Pole-zero network ratios against one Cf and one reset stack
.option num_threads=1

* bias at the operating point, vgf and the CSA output common mode
Vvgf vgf 0 1.443
Va a 0 dc 0.556 ac 1
Vb b 0 dc 0.556
Vra ra 0 dc 0.556 ac 1
Vrb rb 0 dc 0.556

* network, and Cf beside one stack as the reference
* Cf is the kit unit and the plate fringe that Magic extracts between Cf's plates
* in the CSA core (5.43 fF on the in side, 5.29 fF on the cmref side).
Xpz a b vgf 0 pz_network
Xcf ra rb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Cff ra rb 5.36f
Xrs ra rb vgf 0 reset_stack

.control
* Take conductance at 10 Hz, where the capacitors pass no current, and
* capacitance at 10 MHz, where the stacks pass none from end to end.
ac dec 1 10 10meg
let last = length(frequency) - 1
let ipz = i(vb)
let iref = i(vrb)
let gpz = real(ipz[0])
let gref = real(iref[0])
let cpz = imag(ipz[last]) / (2 * pi * real(frequency[last]))
let cref = imag(iref[last]) / (2 * pi * real(frequency[last]))
if (cref > 0) & (gref > 0)
  let cratio = cpz / cref
  let gratio = gpz / gref
  let cpz_ff = cpz * 1e15
  let cf_ff = cref * 1e15
  echo "cpz_ff = $&cpz_ff"
  echo "cf_ff = $&cf_ff"
  echo "cratio = $&cratio"
  echo "gratio = $&gratio"
else
  echo "pz_ratio: reference measurement failed"
end
.endc
.end
