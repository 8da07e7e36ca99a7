* Cobtrel model_describing: port driven by a 25 MHz current in place of the motional arm

* The loaded port of negres, amplitude loop reset. The sine current flows
* into XIN and out of XOUT, as the motional current does.
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd_macro 0.5
Rvss vss_macro 0 0.5
Ven en_src 0 {vdd}
Ren en_src en 1k
Vrst rst_src 0 {vdd}
Rrst rst_src rst 1k
Xpad_xin xin bondpad size=80u
Xpad_xout xout bondpad size=80u
Xclamp_xin xin vdd_macro vss_macro xo_clamp
Xclamp_xout xout vdd_macro vss_macro xo_clamp
Xbias vdd_macro vss_macro en en_b pbias nbias bias_ok xo_bias
Xcore vdd_macro vss_macro xin xout icore en en_b xgate xo_core
Xaac vdd_macro vss_macro xgate icore rst amp_ok amp_reg pbias nbias en en_b bias_ok ref_ok xo_aac
Xc1 xin 0 cap_cmim w=101.6u l=101.6u
Xc2 xout 0 cap_cmim w=101.6u l=101.6u
C0 xin xout 2p
Bdrive xout xin i={idrive*min(time/200n, 1)*sin(2*pi*25meg*time)}

.options method=trap
.tran {tstep} {tstop} 0 {tstep}
.save v(xin) v(xout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(xin) v(xout)
wrdata describing.dat v(xin) v(xout)
.endc
