* Cobtrel ds_clampiv: 100 ns pulse I-V of the pad clamp, running or unpowered

.include ../spice/xo_clamp.spice

.param vdd=1.32
.param vzap=52.5
.param powered=1

* Supply through the bond wires. Unpowered, VDD is left to the decoupling
* network and the clamps, as a pad sees it before power-up.
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd_bond {powered > 0.5 ? 0.5 : 1e12}
Lvdd vdd_bond vdd_macro 1n
Rvss vss_macro vss_bond 0.5
Lvss vss_bond 0 1n

* Pads and clamps of the macro
Xpad_xin xin bondpad size=80u
Xpad_xout xout bondpad size=80u
Xclamp_xin xin vdd_macro vss_macro xo_clamp
Xclamp_xout xout vdd_macro vss_macro xo_clamp

* Decoupling of spice/cobtrel.spice, 44 pF damped by about 11 Ohm
Xdecap1 vdd_macro damp cap_cmim w=86u l=86u
Xdecap2 vdd_macro damp cap_cmim w=86u l=86u
Xdecap3 vdd_macro damp cap_cmim w=86u l=86u
Xdecap4 vdd_macro damp cap_cmim w=86u l=86u
Xdamp damp vss_macro vss_macro rppd w=30u l=1u

* XOUT on its board capacitor, with 1 MOhm for its DC level in place of the core
Xc2 xout 0 cap_cmim w=101.6u l=101.6u
Rxout xout 0 1meg

* Pulse from 50 ohm into XIN, stepped by its open-circuit voltage as on a
* transmission-line pulser
Vzap zap_src 0 pulse(0 {vzap} 10n 1n 1n 100n 1)
Rzap zap_src zap_r 50
Vmeter zap_r xin 0

.options method=trap
.save v(xin) v(vdd_macro) v(vss_macro) v(zap_src) i(vmeter)

.control
set num_threads=1
tran 20p 140n 0 20p

let vpad = v(xin) - v(vss_macro)
let vsupply = v(vdd_macro) - v(vss_macro)
let ipad = i(vmeter)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ds_clampiv.dat vpad ipad v(zap_src) vsupply
.endc

.end
