* Cobtrel loop_describing: core at a bench ICORE current, port driven by a 25 MHz current

* The core with the pads, clamps, load capacitors and C0 of the port. The
* amplitude loop's steering is replaced by a bench current out of the
* core's ICORE diode, so that the core current can be set on its own.
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd_macro 0.5
Rvss vss_macro 0 0.5
Ven en_src 0 {vdd}
Ren en_src en 1k
Venb en_b_src 0 0
Renb en_b_src en_b 1k
Xpad_xin xin bondpad size=80u
Xpad_xout xout bondpad size=80u
Xclamp_xin xin vdd_macro vss_macro xo_clamp
Xclamp_xout xout vdd_macro vss_macro xo_clamp
Xcore vdd_macro vss_macro xin xout icore en en_b xgate xo_core
Iicore icore vss_macro dc {icore_ref}
Xc1 xin 0 cap_cmim w=101.6u l=101.6u
Xc2 xout 0 cap_cmim w=101.6u l=101.6u
C0 xin xout 2p
* The drive starts at its crest, so that the port's capacitors take no DC
* step from it, and is off at the operating point
Bdrive xout xin i={idrive*(time > 0)*cos(2*pi*25meg*time)}

.options method=trap klu
.save v(xin) v(xout)
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(xin) v(xout)
wrdata describing.dat v(xin) v(xout)
.endc
