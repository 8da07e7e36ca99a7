* Cobtrel smallstart: crystal started at 0.05 Vpp, below AMP_OK

.include ../spice/cobtrel.spice
.include board.spice

.param vdd=1.08
.param settle_code1=0 settle_code0=0

* Start from the operating point with EN high, and kick the crystal to
* 0.05 Vpp at 2 us
.param tkick=2u kick=0.5m
Ven en_src 0 {vdd}
Ren en_src en 1k

.options method=trap
.save v(xin) v(clk_out) v(ready) v(vdd_macro) v(vss_macro) v(xdut.amp_ok) v(xdut.amp_reg) v(xdut.aac_rst)

.control
set num_threads=1
* The envelope grows with a time constant near 90 us at ss_cold, so allow
* 400 us and stop once READY is up
stop when v(ready) > 0.8
tran 200p 400u 0 200p

* Flag and READY times
let half = 0.5 * (v(vdd_macro)[0] - v(vss_macro)[0])
meas tran ok_us when v(xdut.amp_ok)=$&half rise=1
meas tran reg_us when v(xdut.amp_reg)=$&half rise=1
meas tran release_us when v(xdut.aac_rst)=$&half fall=1
meas tran ready_us when v(ready)=$&half rise=1

* XIN amplitude over the cycle before each event
let cycle = 40n
let from_ok = ok_us - cycle
let from_ready = ready_us - cycle
meas tran ok_top max v(xin) from=$&from_ok to=$&ok_us
meas tran ok_bottom min v(xin) from=$&from_ok to=$&ok_us
meas tran ready_top max v(xin) from=$&from_ready to=$&ready_us
meas tran ready_bottom min v(xin) from=$&from_ready to=$&ready_us
let xin_vpp_at_ok = ok_top - ok_bottom
let xin_vpp_at_ready = ready_top - ready_bottom

* XIN amplitude over the last cycle of the run
let tend = time[length(time) - 1]
let from_end = tend - cycle
meas tran end_top max v(xin) from=$&from_end to=$&tend
meas tran end_bottom min v(xin) from=$&from_end to=$&tend
let xin_vpp_end = end_top - end_bottom
let ok_us = 1e6 * ok_us
let reg_us = 1e6 * reg_us
let release_us = 1e6 * release_us
let ready_us = 1e6 * ready_us
print ok_us reg_us release_us ready_us xin_vpp_at_ok xin_vpp_at_ready xin_vpp_end
.endc

.end
