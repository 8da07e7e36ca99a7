* Cobtrel clamp capacitance at the pad

.include ../spice/xo_clamp.spice

.param vdd=1.2
.param vpad=0.6

* Supply through the bond wire
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5
Lvdd vdd vdd_clamp 1n

* Whole clamp, pad driven from 50 ohm at 0.6 V
Vpad pad_src 0 dc {vpad} ac 1
Rpad pad_src pad 50
Vmeter pad pad_dut 0
Xclamp pad_dut vdd_clamp 0 xo_clamp

* Forward SCR alone, as in xo_clamp
Vpad_scr scr_src 0 dc {vpad} ac 1
Vmeter_scr scr_src scr_dut 0
Nscr scr_dut vdd_clamp 0 0 scr_pad w=50u la=1.2u lk=1.2u lnw=3u

* Drawn leaf alone at 0.6 V
Vpad_leaf leaf_src 0 dc {vpad} ac 1
Vmeter_leaf leaf_src leaf_dut 0
Xleaf leaf_dut vdd_clamp 0 well_leaf xo_clampleaf

* Drawn leaf alone with its pad at -2 V, where the reverse trigger conducts
Vpad_neg neg_src 0 dc -2
Vmeter_neg neg_src neg_dut 0
Xleaf_neg neg_dut vdd_clamp 0 well_neg xo_clampleaf

* Reversed SCR alone, as in xo_clamp with its well at VSS
Vpad_rev rev_src 0 dc {vpad} ac 1
Vmeter_rev rev_src rev_dut 0
Nrev 0 0 0 rev_dut scr_pad w=30u la=1.2u lk=1.2u lnw=3u

.control
set num_threads=1

* Fail without the reverse trigger in the leaf. The two diodes and the well
* resistor draw about 0.1 mA from VSS into a pad at -2 V, and the leaf's
* other parts draw nanoamperes. A leaf that draws less than 10 uA has lost
* the trigger, and the reversed SCR would not fire.
op
let leaf_trigger_ua = -i(vmeter_neg) * 1e6
print leaf_trigger_ua
if leaf_trigger_ua < 10
  echo "error: the leaf carries no reverse trigger at the pad"
  quit 1
end

ac lin 1 25meg 25meg

* Take C from the admittance seen past the source resistance
let w = 2 * pi * 25e6
let cadd_ff = imag(i(vmeter) / v(pad)) / w * 1e15
let cscr_ff = imag(i(vmeter_scr)) / w * 1e15
let creverse_ff = imag(i(vmeter_rev)) / w * 1e15
let cleaf_ff = imag(i(vmeter_leaf)) / w * 1e15
print cadd_ff cscr_ff creverse_ff cleaf_ff
.endc

.end
