* Cobtrel setpoint: XIN amplitude at which the amplitude loop balances

.param vdd=1.2

* Supply through the bond wires
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5
Rvss vss 0 0.5

* Enable high, loop released
Ven en_src 0 {vdd}
Ren en_src en 1k
Vrst rst_src 0 0
Rrst rst_src rst 1k

Xbias vdd vss en en_b pbias nbias bias_ok xo_bias
Xaac vdd vss xg icore rst amp_ok amp_reg pbias nbias en en_b bias_ok ref_ok xo_aac

* The core's diode, which the steering pair draws ICORE from
Xdiode icore icore vdd vdd sg13_lv_pmos w=24u l=1u ng=4

* XIN at its operating level with an amplitude that grows from 0.45 to
* 1.05 Vpp from 0.5 to 2.9 us, 10 mV a cycle, reaching the detector through
* the core's 300 Ohm. The reference has settled by 0.5 us.
.param xin_dc=0.35 vpp_from=0.45 vpp_to=1.05 tfrom=0.5u tramp=2.4u
Benvelope envelope 0 v={vpp_from + (vpp_to - vpp_from)*min(max(time - tfrom, 0), tramp)/tramp}
Bxin xin_src 0 v={xin_dc + 0.5*v(envelope)*sin(2*pi*25meg*time)}
Xgate xin_src xg vss rppd w=4e-6 l=4.6e-6

.options method=trap
.save v(vdd) v(envelope) v(xin_src) v(xg) @n.xaac.xm9.nsg13_lv_nmos[ids] @n.xaac.xm7.nsg13_lv_nmos[ids] v(amp_ok) v(amp_reg)

.control
set num_threads=1
tran 200p 3u 0 200p

* The loop balances where it steers half of its tail away from the core
let steer = @n.xaac.xm9.nsg13_lv_nmos[ids]
let tail = @n.xaac.xm7.nsg13_lv_nmos[ids]
let share = steer / tail
meas tran tail_avg avg tail from=1u to=3u
meas tran vdd_level find v(vdd) at=0.4u
let half = vdd_level / 2
meas tran t_balance when share=0.5 rise=1 from=0.5u
meas tran t_ok when v(amp_ok)=$&half rise=1 from=0.5u
meas tran t_reg when v(amp_reg)=$&half rise=1 from=0.5u

* Read the amplitude off the drive's envelope at each event
meas tran set_vpp find v(envelope) at=$&t_balance
meas tran amp_ok_vpp find v(envelope) at=$&t_ok
meas tran amp_reg_vpp find v(envelope) at=$&t_reg
meas tran reg_steer find share at=$&t_reg
let tail_ua = 1e6 * tail_avg
let amp_ok_pct = 100 * amp_ok_vpp / set_vpp

* AMP_REG rises once the core's share of the tail falls below this
let reg_share_pct = 100 * (1 - reg_steer)
print tail_ua set_vpp amp_ok_vpp amp_ok_pct amp_reg_vpp reg_share_pct
.endc

.end
