* Cobtrel negres: port impedance at 25 MHz, start-up bias, amplitude loop reset

.include ../spice/xo_clamp.spice

.param vdd=1.2

* Supply through the bond wires
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd_macro 0.5
Rvss vss_macro 0 0.5

* Enable and reset held high
Ven en_src 0 {vdd}
Ren en_src en 1k
Vrst rst_src 0 {vdd}
Rrst rst_src rst 1k

* Blocks that load the crystal port
Xpad_xin xin bondpad size=80u
Xpad_xout xout bondpad size=80u
Xclamp_xin xin vdd_macro vss_macro xo_clamp
Xclamp_xout xout vdd_macro vss_macro xo_clamp
Xbias vdd_macro vss_macro en en_b pbias nbias bias_ok xo_bias
Xcore vdd_macro vss_macro xin xout icore en en_b xgate xo_core
Xaac vdd_macro vss_macro xgate icore rst amp_ok amp_reg pbias nbias en en_b bias_ok ref_ok xo_aac
Xclkbuf vdd_macro vss_macro xin xout clk_raw pbias nbias en en_b xo_clkbuf
Xicg clk_gated clk_raw vss_macro vdd_macro vss_macro sg13g2_lgcp_1

* Load capacitors and the crystal's shunt capacitance
Xc1 xin 0 cap_cmim w=101.6u l=101.6u
Xc2 xout 0 cap_cmim w=101.6u l=101.6u
C0 xin xout 2p

* Test current into XIN, out of XOUT
Iport xout xin dc 0 ac 1

* Single-ended test currents for the port's admittances, off until used
Iin 0 xin dc 0 ac 0
Iout 0 xout dc 0 ac 0

.control
set num_threads=1
op
let xin_dc_v = v(xin)
print xin_dc_v

* Port impedance seen by the motional arm
ac lin 1 25meg 25meg
let rneg_ohm = -real(v(xin) - v(xout))
let xport_ohm = imag(v(xin) - v(xout))
print rneg_ohm xport_ohm

* Take gm and the output conductance of the port from its two-port
* admittances at 1 MHz, where the capacitors add no real part. Device probes
* do not reach the extracted core, whose devices are renumbered.
alter iport acmag = 0
alter iin acmag = 1
ac lin 1 1meg 1meg
alter iin acmag = 0
alter iout acmag = 1
ac lin 1 1meg 1meg
let z11 = ac2.v(xin)
let z21 = ac2.v(xout)
let z12 = ac3.v(xin)
let z22 = ac3.v(xout)
let det = z11*z22 - z12*z21
let gm_ms = 1e3*real((z12 - z21)/det)
let go_ms = 1e3*real((z11 - z12)/det)
let go_pct = 100*go_ms/gm_ms
print gm_ms go_ms go_pct
.endc
