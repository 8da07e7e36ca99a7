* Cobtrel hold: whole circuit started from the crystal at 0.7 Vpp

.include ../spice/cobtrel.spice
.include board.spice

.param vdd=1.2
.param settle_code1=0 settle_code0=0
.param tkick=1u

* EN through 1 kOhm with a 1 ns edge
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Ren en_src en 1k

.options method=trap
.save v(xin) v(xout) v(clk_out) v(ready) i(vsup) v(xdut.icore) v(xdut.clk_raw) v(xdut.amp_ok) v(xdut.amp_reg) v(xdut.aac_rst)

.control
tran 50p 20u 0 50p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata hold.dat v(xin) v(xout) v(clk_out) v(ready) i(vsup) v(xdut.icore) v(xdut.amp_ok) v(xdut.amp_reg) v(xdut.aac_rst) v(xdut.clk_raw)
.endc
