* Cobtrel hold: whole circuit started by a crystal kick

.include ../spice/cobtrel.spice
.include board.spice

.param vdd=1.2
.param settle_code1=0 settle_code0=0

* Start from the operating point with EN high, and kick the crystal soon after
* The run ends 12.4 us after the kick, which leaves room for the 300 held
* cycles and the last 100 clock cycles after release.
.param tkick=0.25u tstop={tkick + 12.4u}
.csparam tkick={tkick}
.csparam tstop={tstop}
Ven en_src 0 {vdd}
Ren en_src en 1k

.options method=trap
.options klu
.save v(xin) v(xout) v(clk_out) v(ready) i(vsup) v(xdut.icore) v(xdut.clk_raw) v(xdut.amp_ok) v(xdut.amp_reg) v(xdut.aac_rst)
+ @n.xdut.xaac.xm9.nsg13_lv_nmos[ids] @ikick[current]

.control
set num_threads=1
tran 50p $&tstop 0 50p

* XIN must still sit at its operating point when the kick comes
let before_from = tkick - 0.2u
let before_to = tkick - 0.01u
meas tran xin_op find v(xin) at=0
meas tran xin_before avg v(xin) from=$&before_from to=$&before_to
let xin_kick_offset_mv = 1e3 * (xin_before - xin_op)
print xin_kick_offset_mv

* Steering current of the amplitude loop
let steer = @n.xdut.xaac.xm9.nsg13_lv_nmos[ids]

* Kick current, which starts the held window
let kick = @ikick[current]

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata hold.dat v(xin) v(xout) v(clk_out) v(ready) i(vsup) v(xdut.icore) v(xdut.amp_ok) v(xdut.amp_reg) v(xdut.aac_rst) v(xdut.clk_raw) steer
+ kick

* Keep the run's own CPU time for the CI record
rusage time tranpoints traniter > hold_rusage.txt
.endc
