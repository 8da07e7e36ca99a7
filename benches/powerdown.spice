* Cobtrel powerdown: clock stop and supply current after EN falls at eight phases of the clock

.include ../spice/cobtrel.spice
.include board.spice

.param vdd=1.2
.param settle_code1=0 settle_code0=0

* Start from the operating point with EN high and kick the crystal at once
.param tkick=0.1u

* EN schedule
* EN falls eight times, each time with the clock released. The first low
* lasts 3.5 us, for the supply current and a re-enable while the crystal
* rings; the others last 0.3 us. The crystal keeps its phase while the
* macro is off, and the falls lie 123 and 43 clock periods and about one
* eighth apart, trimmed so that at tt they step through the period in
* eighths while the clock runs a few hundred ppm slow after each release.
.param fall0=1.3u low0=3.5u
.param fall1={fall0 + 4.9274u} low=0.3u spacing=1.72517u
.param fall2={fall1 + spacing} fall3={fall2 + spacing} fall4={fall3 + spacing}
.param fall5={fall4 + spacing} fall6={fall5 + spacing} fall7={fall6 + spacing}
.param tstop={fall7 + 0.5u}
.csparam tstop={tstop}
Ven en_src 0 pwl(0 {vdd}
+ {fall0} {vdd} {fall0 + 1n} 0 {fall0 + low0} 0 {fall0 + low0 + 1n} {vdd}
+ {fall1} {vdd} {fall1 + 1n} 0 {fall1 + low} 0 {fall1 + low + 1n} {vdd}
+ {fall2} {vdd} {fall2 + 1n} 0 {fall2 + low} 0 {fall2 + low + 1n} {vdd}
+ {fall3} {vdd} {fall3 + 1n} 0 {fall3 + low} 0 {fall3 + low + 1n} {vdd}
+ {fall4} {vdd} {fall4 + 1n} 0 {fall4 + low} 0 {fall4 + low + 1n} {vdd}
+ {fall5} {vdd} {fall5 + 1n} 0 {fall5 + low} 0 {fall5 + low + 1n} {vdd}
+ {fall6} {vdd} {fall6 + 1n} 0 {fall6 + low} 0 {fall6 + low + 1n} {vdd}
+ {fall7} {vdd} {fall7 + 1n} 0)
Ren en_src en 1k

.options method=trap
.options klu
.save v(en) v(clk_out) v(ready) v(vdd_src) i(vsup) v(xdut.clk_raw) v(xdut.analog_en) v(xdut.amp_ok)
+ v(xdut.amp_reg)

.control
set num_threads=1
tran 200p $&tstop 0 200p

* Average the supply current from 1.5 to 2.5 us after the long low began
meas tran vdd_level find v(vdd_src) at=100n
let half = vdd_level / 2
meas tran en_fall_long when v(en)=$&half fall=1
let idd_from = en_fall_long + 1.5u
let idd_to = en_fall_long + 2.5u
meas tran isup_off avg i(vsup) from=$&idd_from to=$&idd_to
meas tran clk_out_off_max max v(clk_out) from=$&idd_from to=$&idd_to
let idd_ua = -1e6 * isup_off
let clk_out_max_v = clk_out_off_max
print idd_ua clk_out_max_v

* After EN rises again with the crystal still ringing, READY must wait for both flags
meas tran en_rise_again when v(en)=$&half rise=1
meas tran ok_again when v(xdut.amp_ok)=$&half rise=1 from=$&en_rise_again
meas tran reg_again when v(xdut.amp_reg)=$&half rise=1 from=$&en_rise_again
meas tran ready_again when v(ready)=$&half rise=1 from=$&en_rise_again
let flags_again = max(ok_again, reg_again)
let ready_after_flags_ns = 1e9 * (ready_again - flags_again)
let flags_after_en_ns = 1e9 * (flags_again - en_rise_again)
print flags_after_en_ns ready_after_flags_ns

* Keep the waveforms for the clock stop measure
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata powerdown.dat v(en) v(clk_out) v(ready) v(xdut.clk_raw) v(xdut.analog_en)
.endc
