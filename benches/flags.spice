* Cobtrel flags: amplitude flags with the crystal at rest after EN

.include ../spice/cobtrel.spice
.include board.spice

.param vdd=1.2
.param settle_code1=0 settle_code0=0

* Never kick the crystal
.param tkick=1

* EN through 1 kOhm with a 1 ns edge
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Ren en_src en 1k

.options method=trap
.options klu
.save v(en) v(vdd_macro) v(vss_macro) v(xdut.amp_ok) v(xdut.amp_reg) v(xdut.aac_rst) v(xdut.clk_raw)
+ v(xdut.xaac.hold) v(xdut.xaac.aref) v(xdut.xaac.xdc) v(xdut.xaac.vb) v(xdut.icore) v(xin)
+ v(xdut.xaac.replica) v(xdut.ref_ok) v(xdut.bias_ok)

.control
set num_threads=1
tran 1n 8.2u 0 1n

* Flags from EN to 8 us after it, against the macro's own ground
meas tran vdd_level find v(vdd_macro) at=50n
let ok_v = v(xdut.amp_ok) - v(vss_macro)
let reg_v = v(xdut.amp_reg) - v(vss_macro)
meas tran ok_max max ok_v from=101n to=8.101u
meas tran reg_max max reg_v from=101n to=8.101u
let flag_peak_pct = 100 * max(ok_max, reg_max) / vdd_level

* Detector nodes at the end, for the record
meas tran hold_end find v(xdut.xaac.hold) at=8.1u
meas tran aref_end find v(xdut.xaac.aref) at=8.1u
meas tran icore_end find v(xdut.icore) at=8.1u
print flag_peak_pct hold_end aref_end icore_end

* Set voltage and when BIAS_OK and REF_OK rise after EN
let vset = v(xdut.xaac.aref) - v(xdut.xaac.replica)
let half = vdd_level / 2
let bias_ok_v = v(xdut.bias_ok) - v(vss_macro)
let ref_ok_v = v(xdut.ref_ok) - v(vss_macro)
meas tran vset_end_v find vset at=8.1u
meas tran t_bias_ok when bias_ok_v=$&half rise=1 from=101n
meas tran t_ref_ok when ref_ok_v=$&half rise=1 from=101n
meas tran vset_at_ref_ok_v find vset at=$&t_ref_ok
let bias_ok_ns = 1e9 * (t_bias_ok - 101e-9)
let ref_ok_ns = 1e9 * (t_ref_ok - 101e-9)
print vset_end_v vset_at_ref_ok_v bias_ok_ns ref_ok_ns
.endc

.end
