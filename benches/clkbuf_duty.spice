* Cobtrel clkbuf_duty: clock buffer duty cycle at CLK_RAW from antiphase sines

.param vdd=1.2

* Supply through the bond wires
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5
Rvss vss 0 0.5

* Enable high
Ven en_src 0 {vdd}
Ren en_src en 1k

Xbias vdd vss en en_b pbias nbias bias_ok xo_bias
Xbuf vdd vss xin xout clk_raw pbias nbias en en_b xo_clkbuf

* CLK_RAW loaded as in the macro: the clock gate's input and its wire
Xicg clk_gated clk_raw vdd vdd vss sg13g2_lgcp_1
Xwire clk_raw vss cparasitic C=20f

* Each pad carries its bondpad and load capacitor, biased at the core's
* operating level through the feedback resistor's value. Antiphase sines
* reach the pads through a series capacitor equal to the load, which halves
* them to 0.7 Vpp and adds no DC step at the start.
.param vbias=0.35 vdrive=0.7
Vbias bias 0 {vbias}
Xpad_xin xin bondpad size=80u
Xpad_xout xout bondpad size=80u
Xc1 xin 0 cap_cmim w=101.6u l=101.6u
Xc2 xout 0 cap_cmim w=101.6u l=101.6u
Xr1 bias xin vss rhigh w=0.5e-6 l=170e-6
Xr2 bias xout vss rhigh w=0.5e-6 l=170e-6
Vxin drive_xin 0 sin(0 {vdrive} 25meg 0 0 0)
Vxout drive_xout 0 sin(0 {vdrive} 25meg 0 0 180)
Xs1 drive_xin xin cap_cmim w=101.6u l=101.6u
Xs2 drive_xout xout cap_cmim w=101.6u l=101.6u

.options method=trap
.save v(xin) v(xout) v(clk_raw)

.control
set num_threads=1
tran 20p 1.18u 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata clkbuf_duty.dat v(xin) v(xout) v(clk_raw)
.endc

.end
