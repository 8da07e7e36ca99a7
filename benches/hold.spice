* Cobtrel hold: whole circuit started from the crystal at 0.7 Vpp

.include ../spice/cobtrel.spice

.param vdd=1.2
.param settle_code1=0 settle_code0=0

* Supply through the bond wires
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd_bond 0.5
Lvdd vdd_bond vdd_macro 1n
Rvss vss_macro vss_bond 0.5
Lvss vss_bond 0 1n

* Control inputs through 1 kOhm with 1 ns edges
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Ren en_src en 1k
Vsettle1 settle1_src 0 {settle_code1*vdd}
Rsettle1 settle1_src settle1 1k
Vsettle0 settle0_src 0 {settle_code0*vdd}
Rsettle0 settle0_src settle0 1k

Xdut vdd_macro vss_macro xin xout en settle1 settle0 clk_out ready cobtrel

* Crystal
Lm xin xtal_a 8.110m
Cm xtal_a xtal_b 5f
Rm xtal_b xout 50
C0 xin xout 2p

* Start the crystal at 0.7 Vpp on XIN once the core has biased up. The kick
* puts 7.0 pC on Cm, which is 1.1 mA of motional current at 25 MHz, and
* 0.35 V at XIN across 2 x 10 pF of port capacitance.
Ikick xtal_b xtal_a pulse(0 7m 1u 50p 50p 950p 1)

* Load capacitors, 15.5 pF each
Xc1 xin 0 cap_cmim w=101.6u l=101.6u
Xc2 xout 0 cap_cmim w=101.6u l=101.6u

* CLK_OUT load on its own supply
Vload vdd_load 0 {vdd}
Xload clk_load clk_out vdd_load 0 sg13g2_buf_4
Cwire clk_out 0 50f

.options method=trap
.save v(xin) v(xout) v(clk_out) v(ready) i(vsup) v(xdut.icore) v(xdut.clk_raw) v(xdut.amp_ok) v(xdut.amp_reg) v(xdut.aac_rst)

.control
tran 50p 20u 0 50p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata hold.dat v(xin) v(xout) v(clk_out) v(ready) i(vsup) v(xdut.icore) v(xdut.amp_ok) v(xdut.amp_reg) v(xdut.aac_rst) v(xdut.clk_raw)
.endc
