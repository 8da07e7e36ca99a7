* Cobtrel board around the macro

* Supply through the bond wires, which a bench may ramp from vdd_start
* times vdd over tramp
.param vdd_start=1 tramp=1u
Vsup vdd_src 0 pwl(0 {vdd_start*vdd} {tramp} {vdd})
Rvdd vdd_src vdd_bond 0.5
Lvdd vdd_bond vdd_macro 1n
Rvss vss_macro vss_bond 0.5
Lvss vss_bond 0 1n

* SETTLE through 1 kOhm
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

* Start the crystal at tkick, which each bench sets. The kick puts 7.0 pC on
* Cm at every corner, which is 1.1 mA of motional current at 25 MHz, and by
* hand 0.35 V at XIN across 2 x 10 pF of port capacitance. In the whole
* circuit it starts XIN above 0.7 Vpp at tt and ff. A bench may scale it.
.param kick=7m
Ikick xtal_b xtal_a pulse(0 {kick} {tkick} 50p 50p 950p 1)

* Load capacitors, 15.5 pF each
Xc1 xin 0 cap_cmim w=101.6u l=101.6u
Xc2 xout 0 cap_cmim w=101.6u l=101.6u

* CLK_OUT load on its own supply
Vload vdd_load 0 {vdd}
Xload clk_load clk_out vdd_load 0 sg13g2_buf_4
Cwire clk_out 0 50f
