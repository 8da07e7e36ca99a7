* Cobtrel loop_step: step response of the amplitude loop to a small ICORE current step

.include ../spice/xo_clamp.spice

.param vdd=1.2

* Supply through the bond wires
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd_bond 0.5
Lvdd vdd_bond vdd_macro 1n
Rvss vss_macro vss_bond 0.5
Lvss vss_bond 0 1n

* Enable high, loop released
Ven en_src 0 {vdd}
Ren en_src en 1k
Vrst rst_src 0 0
Rrst rst_src rst 1k

* Core, bias, amplitude loop and pad clamps of the macro. The clock buffer
* and the sequencer are left out to keep a 240 us run near half an hour;
* the buffer adds about 70 fF at the pads.
Xpad_xin xin bondpad size=80u
Xpad_xout xout bondpad size=80u
Xclamp_xin xin vdd_macro vss_macro xo_clamp
Xclamp_xout xout vdd_macro vss_macro xo_clamp
Xbias vdd_macro vss_macro en en_b pbias nbias bias_ok xo_bias
Xcore vdd_macro vss_macro xin xout icore en en_b xgate xo_core
Xaac vdd_macro vss_macro xgate icore rst amp_ok amp_reg pbias nbias en en_b bias_ok ref_ok xo_aac

* Crystal and load capacitors of the board
Lm xin xtal_a 8.110m
Cm xtal_a xtal_b 5f
Rm xtal_b xout 50
C0 xin xout 2p
Xc1 xin 0 cap_cmim w=101.6u l=101.6u
Xc2 xout 0 cap_cmim w=101.6u l=101.6u

* Start the crystal near the held amplitude at 1 us: 7.3 pC on Cm gives
* about 0.73 Vpp at XIN
Ikick xtal_b xtal_a pulse(0 7.3m 1u 50p 50p 950p 1)

* Step the core's reference current by 2 uA, about 8% of its held value,
* through 10 ns edges at 80 us
Istep icore vss_macro pulse(0 2u 80u 10n 10n 1 2)

.options method=trap
.save v(xin) v(icore)

.control
set num_threads=1
tran 400p 240u 0 400p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop_step.dat v(xin) v(icore)
.endc

.end
