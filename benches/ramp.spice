* Cobtrel ramp: supply ramp with EN tied high

.include ../spice/cobtrel.spice
.include board.spice

.param vdd=1.2
.param settle_code1=0 settle_code0=0

* Ramp the supply from 0 V in 10 us, and kick the crystal once it is up
.param vdd_start=0 tramp=10u tkick=14u

* EN tied to the supply through 1 kOhm
Ren vdd_src en 1k

.options method=trap
.save v(vdd_macro) v(vss_macro) v(xin) v(clk_out) v(ready) v(xdut.bias_ok) v(xdut.aac_rst) v(xdut.clk_en)
+ v(xdut.amp_ok) v(xdut.amp_reg) v(xdut.clk_raw)

.control
set num_threads=1
tran 200p 20u 0 200p uic

* Logic levels against the macro's own ground, judged at half the final supply
let vdd_in = v(vdd_macro) - v(vss_macro)
let half = vdd_in[length(vdd_in) - 1] / 2
let bias_ok_v = v(xdut.bias_ok) - v(vss_macro)
let aac_rst_v = v(xdut.aac_rst) - v(vss_macro)
let ready_v = v(ready) - v(vss_macro)
let clk_v = v(clk_out) - v(vss_macro)

* Times at which the bias, the sequencer and READY come up
meas tran t_bias_ok when bias_ok_v=$&half rise=1
meas tran t_aac_rst when aac_rst_v=$&half rise=1
meas tran t_ready when ready_v=$&half rise=1
meas tran t_clk when clk_v=$&half rise=1
let bias_ok_us = 1e6 * t_bias_ok
let aac_rst_us = 1e6 * t_aac_rst
let ready_us = 1e6 * t_ready
let clk_first_us = 1e6 * t_clk

* CLK_OUT and READY must stay low until READY rises
let ready_to = t_ready - 1e-9
meas tran clk_before_ready_v max clk_v from=0 to=$&ready_to
meas tran ready_before_v max ready_v from=0 to=$&ready_to
print bias_ok_us aac_rst_us ready_us clk_first_us clk_before_ready_v ready_before_v
.endc

.end
