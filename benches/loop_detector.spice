* Cobtrel loop_detector: amplitude detector and steering against the XIN amplitude

* Supply through the bond wires
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5
Rvss vss 0 0.5

* Enable high, loop released
Ven en_src 0 {vdd}
Ren en_src en 1k
Vrst rst_src 0 0
Rrst rst_src rst 1k

Xbias vdd vss en en_b pbias nbias bias_ok xo_bias
Xaac vdd vss xg icore rst amp_ok amp_reg pbias nbias en en_b bias_ok ref_ok xo_aac

* The core's diode, which the steering pair draws ICORE from, with a meter
Vmeter icore icore_diode 0
Xdiode icore_diode icore_diode vdd vdd sg13_lv_pmos w=24u l=1u ng=4

* XIN at its operating level through the core's 300 Ohm. The envelope is
* held at vpp_from until tfrom, ramps to vpp_to over tramp, then steps by
* vpp_step at tjump and back at tjump + tdwell.
Benvelope envelope 0 v={vpp_from + (vpp_to - vpp_from)*min(max(time - tfrom, 0), tramp)/tramp
+ + vpp_step*(time > tjump)*(time < tjump + tdwell)}
Bxin xin_src 0 v={xin_dc + 0.5*v(envelope)*sin(2*pi*25meg*time)}
Xgate xin_src xg vss rppd w=4e-6 l=4.6e-6

.options method=trap
.save v(envelope) v(xaac.hold) v(xaac.aref) i(vmeter) v(amp_ok) v(amp_reg) v(vdd)
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(envelope) v(xaac.hold) v(xaac.aref) i(vmeter) v(amp_ok) v(amp_reg) v(vdd)
wrdata detector.dat v(envelope) v(xaac.hold) v(xaac.aref) i(vmeter) v(amp_ok) v(amp_reg) v(vdd)
.endc
