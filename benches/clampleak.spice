* Cobtrel clamp leakage from pad and VDD

.include ../spice/xo_clamp.spice

.param vdd=1.2
.param vcore=0.6
.param ramp=100n

* Supplies and pad biases ramp together from 0 V
Vsup vdd_src 0 pwl(0 0 {ramp} {vdd})
Vlow pad_low 0 0
Vmid pad_mid 0 pwl(0 0 {ramp} {vcore})

* Whole clamp, one per pad bias
Vsup_low vdd_src vdd_low 0
Vpad_low pad_low pin_low 0
Xclamp_low pin_low vdd_low 0 xo_clamp
Vsup_mid vdd_src vdd_mid 0
Vpad_mid pad_mid pin_mid 0
Xclamp_mid pin_mid vdd_mid 0 xo_clamp
Vsup_high vdd_src vdd_high 0
Vpad_high vdd_src pin_high 0
Xclamp_high pin_high vdd_high 0 xo_clamp

* Leaf alone, pad at mid bias, so its VDD current is the trigger chain
Vsup_chain vdd_src vdd_chain 0
Xleaf pad_mid vdd_chain 0 well_chain xo_clampleaf

* Both SCRs alone, one pair per pad bias, reversed N-well on VSS as its resistor holds it
Vscr_low vdd_src vdd_scr_low 0
Vpscr_low pad_low pin_scr_low 0
Nscr_low pin_scr_low vdd_scr_low 0 0 scr_pad w=50u la=1.2u lk=1.2u lnw=3u
Nrev_low 0 0 0 pin_scr_low scr_pad w=30u la=1.2u lk=1.2u lnw=3u
Vscr_mid vdd_src vdd_scr_mid 0
Vpscr_mid pad_mid pin_scr_mid 0
Nscr_mid pin_scr_mid vdd_scr_mid 0 0 scr_pad w=50u la=1.2u lk=1.2u lnw=3u
Nrev_mid 0 0 0 pin_scr_mid scr_pad w=30u la=1.2u lk=1.2u lnw=3u
Vscr_high vdd_src vdd_scr_high 0
Vpscr_high vdd_src pin_scr_high 0
Nscr_high pin_scr_high vdd_scr_high 0 0 scr_pad w=50u la=1.2u lk=1.2u lnw=3u
Nrev_high 0 0 0 pin_scr_high scr_pad w=30u la=1.2u lk=1.2u lnw=3u

.options klu

.control
set num_threads=1
* Use a transient from 0 V, since the operating point can land on the latched state
tran 1n 1u 0 1n uic

* Average each current over the last 200 ns on a uniform 1 ns grid
linearize i(vsup_low) i(vpad_low) i(vsup_mid) i(vpad_mid) i(vsup_high) i(vpad_high) i(vsup_chain) i(vscr_low) i(vpscr_low) i(vscr_mid) i(vpscr_mid) i(vscr_high) i(vpscr_high) v(pad_mid) v(vdd_src)
let first = 800
let last = length(time) - 1
let leak_low = mean(i(vsup_low)[first,last] + i(vpad_low)[first,last]) * 1e9
let leak_mid = mean(i(vsup_mid)[first,last] + i(vpad_mid)[first,last]) * 1e9
let leak_high = mean(i(vsup_high)[first,last] + i(vpad_high)[first,last]) * 1e9
let scr_low = mean(i(vscr_low)[first,last] + i(vpscr_low)[first,last]) * 1e9
let scr_mid = mean(i(vscr_mid)[first,last] + i(vpscr_mid)[first,last]) * 1e9
let scr_high = mean(i(vscr_high)[first,last] + i(vpscr_high)[first,last]) * 1e9
let bias_mid = v(pad_mid)[last]
let bias_high = v(vdd_src)[last]
echo "pad at 0 V: clamp $&leak_low nA, SCRs $&scr_low nA"
echo "pad at $&bias_mid V: clamp $&leak_mid nA, SCRs $&scr_mid nA"
echo "pad at $&bias_high V: clamp $&leak_high nA, SCRs $&scr_high nA"

* Report the worst pad bias
let ileak_na = leak_low
let iscr_na = scr_low
let vpad_worst_v = 0
if leak_mid > ileak_na
  let ileak_na = leak_mid
  let iscr_na = scr_mid
  let vpad_worst_v = bias_mid
end
if leak_high > ileak_na
  let ileak_na = leak_high
  let iscr_na = scr_high
  let vpad_worst_v = bias_high
end
let ichain_na = mean(i(vsup_chain)[first,last]) * 1e9
print ileak_na ichain_na iscr_na vpad_worst_v
.endc

.end
