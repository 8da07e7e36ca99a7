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

* Drawn leaf alone at 0.6 V, and at 0 V and 1.2 V for its junction
Vpad_leaf leaf_src 0 dc {vpad} ac 1
Vmeter_leaf leaf_src leaf_dut 0
Xleaf leaf_dut vdd_clamp 0 well_leaf xo_clampleaf
Vpad_low low_src 0 dc 0 ac 1
Vmeter_low low_src low_dut 0
Xleaf_low low_dut vdd_clamp 0 well_low xo_clampleaf
Vpad_high high_src 0 dc 1.2 ac 1
Vmeter_high high_src high_dut 0
Xleaf_high high_dut vdd_clamp 0 well_high xo_clampleaf

* Reverse SCR cathode alone, the kit card at the drawn size
Vpad_cathode cathode_src 0 dc {vpad} ac 1
Vmeter_cathode cathode_src cathode_dut 0
Xcathode 0 cathode_dut dantenna l=1.2u w=30u

.control
set num_threads=1
ac lin 1 25meg 25meg

* Take C from the admittance seen past the source resistance
let w = 2 * pi * 25e6
let cadd_ff = imag(i(vmeter) / v(pad)) / w * 1e15
let cscr_ff = imag(i(vmeter_scr)) / w * 1e15
let cleaf_ff = imag(i(vmeter_leaf)) / w * 1e15
let creverse_ff = imag(i(vmeter_cathode)) / w * 1e15
let cmetal_ff = cleaf_ff - creverse_ff
print cadd_ff cscr_ff cleaf_ff creverse_ff cmetal_ff

* Fail without a junction at the pad in the leaf. Metal gives the same
* capacitance at any bias, while the 30 um N+ cathode falls by about 9 fF
* from 0 V to 1.2 V. A leaf that falls by less than 4 fF has lost its
* reverse path or most of it.
let leaf_junction_ff = imag(i(vmeter_low) - i(vmeter_high)) / w * 1e15
print leaf_junction_ff
if leaf_junction_ff < 4
  echo "error: the leaf carries no junction at the pad, so the reverse path is missing"
  quit 1
end
.endc

.end
