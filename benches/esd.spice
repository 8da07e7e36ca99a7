* Cobtrel 1 A pulse into a running pad

.include ../spice/cobtrel.spice
.include board.spice

.param vdd=1.32
.param zap_xout=0
.param settle_code1=0 settle_code0=0

* Kick the crystal soon after the start, since the operating point is already biased
.param tkick=200n

* Pulse timing and source voltage, 1 A into a pad clamped near 2 V plus 0.5 V of VSS lead
.param tzap=1u
.param vzap=52.5

* EN high from the operating point
Ven en_src 0 {vdd}
Ren en_src en 1k

* Pulse source, 50 ohm
Vzap zap_src 0 pulse(0 {vzap} {tzap} 1n 1n 100n 1)
Rzap zap_src zap_r 50

* Connect the source only around the pulse, since 50 ohm left on XIN stops the crystal
Vswitch_xin switch_xin 0 pwl(0 0 {tzap-3n} 0 {tzap-2n} {1-zap_xout} {tzap+104n} {1-zap_xout} {tzap+105n} 0)
Vswitch_xout switch_xout 0 pwl(0 0 {tzap-3n} 0 {tzap-2n} {zap_xout} {tzap+104n} {zap_xout} {tzap+105n} 0)
Aswitch_xin %vd(switch_xin 0) %gd(zap_r xin) zap_switch
Aswitch_xout %vd(switch_xout 0) %gd(zap_r xout) zap_switch
.model zap_switch aswitch(cntl_off=0 cntl_on=1 r_off=1e12 r_on=0.1 log=TRUE limit=TRUE)

* Put a breakpoint every 25 ps for 12 ns around each edge of the pulse and of
* the switch, because the clamp turns on within the 1 ns edge, which the
* 200 ps step elsewhere would not resolve. Narrower pacing (5 ps corners)
* stalled the time step at ss_cold.
Vpace_rise pace_rise 0 pulse(0 1m {tzap-4n} 25p 25p 0 50p 240)
Rpace_rise pace_rise 0 1k
Vpace_fall pace_fall 0 pulse(0 1m {tzap+98n} 25p 25p 0 50p 240)
Rpace_fall pace_fall 0 1k

* Timing read back in the control block
Vtzap tzap_ref 0 {tzap}
Vselect select_ref 0 {zap_xout}

.options method=trap
.options klu
.save v(xin) v(xout) v(vdd_macro) v(vss_macro) v(zap_src) v(zap_r) v(tzap_ref) v(select_ref)
+ v(xdut.xgate) v(xdut.xclkbuf.ga) v(xdut.xclkbuf.gb) v(xdut.xclkbuf.tail) v(xdut.xclkbuf.mir)
+ v(xdut.xclkbuf.out) v(xdut.xaac.xac) v(xdut.xaac.hold) v(xdut.xaac.fdrn)
+ v(xdut.xaac.aref) v(xdut.xaac.replica) v(xdut.ref_ok)
+ @n.xdut.xclamp_xin.xscr.nscr[iclamp] @n.xdut.xclamp_xout.xscr.nscr[iclamp]
+ @n.xdut.xclamp_xin.xscr.nrev[iclamp] @n.xdut.xclamp_xout.xscr.nrev[iclamp]

.control
set num_threads=1

* ngspice lowers the truncation-error tolerance trtol from 7 to 1 once XSPICE
* devices are present (the bench switch, the sequencer's bridges); keep the
* default of 7. At tt it took 94,000 points in place of 137,000, with the
* pad peak and XIN's amplitude within 3 mV (design_notes.rst, CI time).
set xtrtol=7

* Run 300 cycles past the pulse, which ends 102 ns after tzap
tran 200p 13.2u 0 200p

let tzap = v(tzap_ref)[0]
let select = v(select_ref)[0]
let tend = tzap + 102e-9 + 300 * 40e-9
if tend > time[length(time) - 1]
  echo "error: the run ends before 300 cycles after the pulse"
  quit 1
end

* Pad voltage against the macro's VSS and against the source's ground
let vpad = (1 - select) * v(xin) + select * v(xout)
let vpad_vss = vpad - v(vss_macro)
let izap = (v(zap_src) - v(zap_r)) / 50
let iclamp = @n.xdut.xclamp_xin.xscr.nscr[iclamp] + @n.xdut.xclamp_xout.xscr.nscr[iclamp] + @n.xdut.xclamp_xin.xscr.nrev[iclamp] + @n.xdut.xclamp_xout.xscr.nrev[iclamp]
let pulse_from = tzap - 2e-9
let pulse_to = tzap + 150e-9
meas tran vpad_max_v max vpad_vss from=$&pulse_from to=$&pulse_to
meas tran vpad_gnd_max_v max vpad from=$&pulse_from to=$&pulse_to
let flat_from = tzap + 10e-9
let flat_to = tzap + 100e-9
meas tran izap_a avg izap from=$&flat_from to=$&flat_to
echo "pulse current $&izap_a A, pad $&vpad_max_v V to VSS, $&vpad_gnd_max_v V to ground"

* Gate oxides on the pad branches, from the pulse to 200 ns after it
let oxide_to = tzap + 302e-9
let core_drain = abs(v(xdut.xgate) - v(xout))
let core_source = abs(v(xdut.xgate) - v(vss_macro))
let pair_a_source = abs(v(xdut.xclkbuf.ga) - v(xdut.xclkbuf.tail))
let pair_a_drain = abs(v(xdut.xclkbuf.ga) - v(xdut.xclkbuf.mir))
let pair_b_source = abs(v(xdut.xclkbuf.gb) - v(xdut.xclkbuf.tail))
let pair_b_drain = abs(v(xdut.xclkbuf.gb) - v(xdut.xclkbuf.out))
let follower_drain = abs(v(xdut.xaac.xac) - v(xdut.xaac.fdrn))
let follower_source = abs(v(xdut.xaac.xac) - v(xdut.xaac.hold))
let follower_bulk = abs(v(xdut.xaac.xac) - v(vss_macro))
let oxide_core = max(core_drain, core_source)
let oxide_pair = max(max(pair_a_source, pair_a_drain), max(pair_b_source, pair_b_drain))
let oxide_follower = max(max(follower_drain, follower_source), follower_bulk)
meas tran ox_core max oxide_core from=$&pulse_from to=$&oxide_to
meas tran ox_pair max oxide_pair from=$&pulse_from to=$&oxide_to
meas tran ox_follower max oxide_follower from=$&pulse_from to=$&oxide_to
echo "largest oxide voltage: core $&ox_core V, buffer pair $&ox_pair V, detector follower $&ox_follower V"
let oxide_max_v = max(max(ox_core, ox_pair), ox_follower)
print oxide_max_v

* Set voltage before the pulse, its extremes while the supply rings, and at
* the end. REF_OK is judged against the middle of the ringing supply, as the
* sequencer's input sees it.
let vset = v(xdut.xaac.aref) - v(xdut.xaac.replica)
let ref_ok_v = v(xdut.ref_ok) - (v(vdd_macro) + v(vss_macro)) / 2
let before_from = tzap - 400e-9
let ring_to = tzap + 2e-6
let end_from = tend - 100 * 40e-9
meas tran vset_before_v avg vset from=$&before_from to=$&pulse_from
meas tran vset_ring_min_v min vset from=$&pulse_from to=$&ring_to
meas tran vset_ring_max_v max vset from=$&pulse_from to=$&ring_to
meas tran vset_after_v avg vset from=$&end_from to=$&tend
meas tran ref_ok_margin_v min ref_ok_v from=$&pulse_from to=$&tend
let vset_after_ratio = vset_after_v / vset_before_v
print vset_before_v vset_ring_min_v vset_ring_max_v vset_after_v vset_after_ratio ref_ok_margin_v

* Resample on a uniform grid for the cycle measures, which starts a new plot
linearize v(xin) v(tzap_ref) iclamp
let tzap = v(tzap_ref)[0]
let tend = tzap + 102e-9 + 300 * 40e-9
let period = 40e-9
let step = time[1] - time[0]
let per_cycle = floor(period / step + 0.5)
let first = floor((tend - 100 * period) / step + 0.5)
let first_before = floor((tzap - 20 * period) / step + 0.5)

* Mean clamp current before and after the pulse
let clamp_before_ua = mean(iclamp[first_before, first_before + 20 * per_cycle]) * 1e6
let clamp_after_ua = mean(iclamp[first, first + 100 * per_cycle]) * 1e6

* Peak-to-peak of XIN over 20 cycles before the pulse and the last 100 after it
let xin_vpp_before = vecmax(v(xin)[first_before, first_before + 20 * per_cycle]) - vecmin(v(xin)[first_before, first_before + 20 * per_cycle])
let xin_vpp_after_min = 10
let xin_vpp_after_max = 0
let k = 0
repeat 100
  let begin = first + k * per_cycle
  let piece = v(xin)[begin, begin + per_cycle]
  let vpp = vecmax(piece) - vecmin(piece)
  if vpp < xin_vpp_after_min
    let xin_vpp_after_min = vpp
  end
  if vpp > xin_vpp_after_max
    let xin_vpp_after_max = vpp
  end
  let k = k + 1
end
print clamp_before_ua clamp_after_ua xin_vpp_before xin_vpp_after_min xin_vpp_after_max
.endc

.end
