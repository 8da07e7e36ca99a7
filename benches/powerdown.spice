* Cobtrel powerdown: supply current after EN falls in each phase of the clock

.include ../spice/cobtrel.spice
.include board.spice

.param vdd=1.2
.param settle_code1=0 settle_code0=0
.param tkick=1u

* Bench sequencer for EN
* EN rises at 200 ns. It falls 8 ns after the fourth CLK_OUT rising edge
* that follows READY, in the high half of the clock, and rises again 3 to
* 4 us later. After READY has risen again it falls 28 ns after the fourth
* CLK_OUT rising edge, in the low half. The run stops 3 to 4 us after that.
.param t_high=8n t_low=28n
Vstart start 0 pwl(0 0 200n 0 201n {vdd})
Vtick tick 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)
asense [start tick ready clk_out] [d_start d_tick d_ready d_clk] pd_sense
.model pd_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* Count CLK_OUT edges after the first READY
ahigh1 d_ready d_clk null null high1 null pd_step
ahigh2 high1 d_clk null null high2 null pd_step
ahigh3 high2 d_clk null null high3 null pd_step
ahigh4 high3 d_clk null null high4 high4_n pd_high

* Wait 3 to 4 ticks with EN low
await1 high4 d_tick null null wait1 null pd_step
await2 wait1 d_tick null null wait2 null pd_step
await3 wait2 d_tick null null wait3 null pd_step
await4 wait3 d_tick null null wait4 null pd_step

* Count CLK_OUT edges after the second READY
aarm [d_ready wait4] arm pd_and
alow1 arm d_clk null null low1 null pd_step
alow2 low1 d_clk null null low2 null pd_step
alow3 low2 d_clk null null low3 null pd_step
alow4 low3 d_clk null null low4 low4_n pd_low

* Combine into EN and drive it through 1 kOhm with 1 ns edges
aresume [high4_n wait4] resume pd_or
aenable [d_start resume low4_n] en_d pd_and
adrive [en_d] [en_src] pd_drive
Ren en_src en 1k

* Flag the end of the run
afinish1 low4 d_tick null null finish1 null pd_step
afinish2 finish1 d_tick null null finish2 null pd_step
afinish3 finish2 d_tick null null finish3 null pd_step
afinish4 finish3 d_tick null null finish4 null pd_step
aflag [finish4] [finished] pd_drive

.model pd_step d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model pd_high d_dff(clk_delay={t_high} set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model pd_low d_dff(clk_delay={t_low} set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model pd_and d_and(rise_delay=10p fall_delay=10p)
.model pd_or d_or(rise_delay=10p fall_delay=10p)
.model pd_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)

.options method=trap
.save v(en) v(clk_out) v(ready) v(vdd_src) i(vsup) v(xdut.clk_raw) v(finished) v(xdut.amp_ok) v(xdut.amp_reg)

.control
set num_threads=1
* Stop once both cases are done, and give up at 40 us
stop when v(finished) > 0.5
tran 200p 40u 0 200p

* Find each EN edge
meas tran vdd_level find v(vdd_src) at=150n
let half = vdd_level / 2
meas tran en_fall_high when v(en)=$&half fall=1
meas tran en_fall_low when v(en)=$&half fall=2
meas tran clk_raw_high_v find v(xdut.clk_raw) at=$&en_fall_high
meas tran clk_raw_low_v find v(xdut.clk_raw) at=$&en_fall_low

* Average the supply current from 1.5 to 2.5 us after each edge
let high_from = en_fall_high + 1.5u
let high_to = en_fall_high + 2.5u
let low_from = en_fall_low + 1.5u
let low_to = en_fall_low + 2.5u
meas tran isup_high avg i(vsup) from=$&high_from to=$&high_to
meas tran clk_out_high_max max v(clk_out) from=$&high_from to=$&high_to
meas tran isup_low avg i(vsup) from=$&low_from to=$&low_to
meas tran clk_out_low_max max v(clk_out) from=$&low_from to=$&low_to

* Print one set of figures for each case
let idd_high = -1e6 * isup_high
let idd_low = -1e6 * isup_low
echo "EN fell with CLK_RAW high"
echo "idd_ua = $&idd_high"
echo "clk_out_max_v = $&clk_out_high_max"
echo "EN fell with CLK_RAW low"
echo "idd_ua = $&idd_low"
echo "clk_out_max_v = $&clk_out_low_max"

* After EN rises again with the crystal still ringing, READY must wait for both flags
meas tran en_rise_again when v(en)=$&half rise=2
meas tran ok_again when v(xdut.amp_ok)=$&half rise=1 from=$&en_rise_again
meas tran reg_again when v(xdut.amp_reg)=$&half rise=1 from=$&en_rise_again
meas tran ready_again when v(ready)=$&half rise=1 from=$&en_rise_again
let flags_again = max(ok_again, reg_again)
let ready_after_flags_ns = 1e9 * (ready_again - flags_again)
let flags_after_en_ns = 1e9 * (flags_again - en_rise_again)
print flags_after_en_ns ready_after_flags_ns
.endc
