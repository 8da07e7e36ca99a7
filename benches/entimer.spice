* Cobtrel entimer: EN_DELAYED after EN rises and falls

* EN high for 3 us, then low. EN_B stays low after EN falls, because the
* sequencer's hold keeps the analog enabled until the timer ends it.
Vsup vdd 0 {vdd}
Ven en 0 pwl(0 0 0.2u 0 0.201u {vdd} 3.2u {vdd} 3.201u 0)
Venb en_b 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 6.2u 0 6.201u {vdd})

Xtimer vdd 0 en en_b en_delayed xo_entimer

* The sequencer's input and its route
Xload seq_in en_delayed vdd 0 sg13g2_inv_1
Cwire en_delayed 0 10f

.options method=gear reltol=1e-4
.save v(en) v(en_delayed)

.control
set num_threads=1
tran 1n 6.5u 0 1n

* Delays from EN crossing mid-supply to EN_DELAYED crossing it
meas tran vdd_level find v(en) at=1u
let half = vdd_level / 2
meas tran t_en_rise when v(en)=$&half rise=1
meas tran t_en_fall when v(en)=$&half fall=1
meas tran t_out_rise when v(en_delayed)=$&half rise=1
meas tran t_out_fall when v(en_delayed)=$&half fall=1
if t_out_fall < t_en_fall
  echo "EN_DELAYED fell before EN"
  quit 1
end
let rise_ns = 1e9 * (t_out_rise - t_en_rise)
let hold_ns = 1e9 * (t_out_fall - t_en_fall)
print rise_ns hold_ns
.endc

.end
