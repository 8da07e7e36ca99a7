* Cobtrel clamp capacitance at the pad

.include ../spice/xo_clamp.spice

.param vdd=1.2
.param vpad=0.6

* Supply through the bond wire
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5
Lvdd vdd vdd_clamp 1n

* Pad driven from 50 ohm at 0.6 V
Vpad pad_src 0 dc {vpad} ac 1
Rpad pad_src pad 50
Vmeter pad pad_dut 0

Xclamp pad_dut vdd_clamp 0 xo_clamp

.control
ac lin 1 25meg 25meg

* Take C from the admittance seen past the source resistance
let yadd = i(vmeter) / v(pad)
let cadd_ff = imag(yadd) / (2 * pi * 25e6) * 1e15
print cadd_ff
.endc

.end
