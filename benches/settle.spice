* Cobtrel settle: hold run stretched to 40 us, for the clock's settling

.include ../spice/cobtrel.spice
.include board.spice

.param vdd=1.2
.param settle_code1=0 settle_code0=0

* Start from the operating point with EN high, and kick the crystal soon after
.param tkick=0.25u
Ven en_src 0 {vdd}
Ren en_src en 1k

.options method=trap
.options klu
.save v(xin) v(xout) v(clk_out) v(ready) i(vsup) v(xdut.icore) v(xdut.clk_raw) v(xdut.amp_ok) v(xdut.amp_reg) v(xdut.aac_rst)
+ @n.xdut.xaac.xm9.nsg13_lv_nmos[ids] @ikick[current]

.control
set num_threads=1
tran 50p 40u 0 50p

* Steering current of the amplitude loop
let steer = @n.xdut.xaac.xm9.nsg13_lv_nmos[ids]

* Kick current, which starts the held window
let kick = @ikick[current]

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settle.dat v(xin) v(xout) v(clk_out) v(ready) i(vsup) v(xdut.icore) v(xdut.amp_ok) v(xdut.amp_reg) v(xdut.aac_rst) v(xdut.clk_raw) steer
+ kick
.endc
