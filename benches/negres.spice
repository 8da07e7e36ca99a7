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
Xaac vdd_macro vss_macro xgate icore rst amp_ok amp_reg pbias nbias en en_b xo_aac
Xclkbuf vdd_macro vss_macro xin xout clk_raw pbias nbias en en_b xo_clkbuf
Xicg clk_gated clk_raw vss_macro vdd_macro vss_macro sg13g2_lgcp_1

* Load capacitors and the crystal's shunt capacitance
Xc1 xin 0 cap_cmim w=101.6u l=101.6u
Xc2 xout 0 cap_cmim w=101.6u l=101.6u
C0 xin xout 2p

* Test current into XIN, out of XOUT
Iport xout xin dc 0 ac 1

.control
op
let gm_ms = 1e3*@n.xcore.xm1.nsg13_lv_nmos[gm]
let go_ms = 1e3*(@n.xcore.xm1.nsg13_lv_nmos[gds] + @n.xcore.xm2.nsg13_lv_pmos[gds])
let go_pct = 100*go_ms/gm_ms
let xin_dc_v = v(xin)
print gm_ms go_ms go_pct xin_dc_v
ac lin 1 25meg 25meg
let rneg_ohm = -real(v(xin) - v(xout))
let xport_ohm = imag(v(xin) - v(xout))
print rneg_ohm xport_ohm
.endc
