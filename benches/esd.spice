* Cobtrel 1 A pulse into a running pad

.include ../spice/cobtrel.spice
.include board.spice

.param vdd=1.32
.param zap_xout=0
.param settle_code1=0 settle_code0=0
.param tkick=1u

* Pulse timing and source voltage, 1 A into a pad clamped near 2 V plus 0.5 V of VSS lead
.param tzap=2u
.param vzap=52.5

* EN through 1 kOhm with a 1 ns edge
Ven en_src 0 pwl(0 0 200n 0 201n {vdd})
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

* Timing read back in the control block
Vtzap tzap_ref 0 {tzap}
Vselect select_ref 0 {zap_xout}

.options method=trap
.save v(xin) v(xout) v(vss_macro) v(zap_src) v(zap_r) v(tzap_ref) v(select_ref)
+ @n.xdut.xclamp_xin.nscr[iclamp] @n.xdut.xclamp_xout.nscr[iclamp]

.control
* Run 300 cycles past the pulse, which ends 102 ns after tzap
tran 50p 14.2u 0 50p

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
let iclamp = @n.xdut.xclamp_xin.nscr[iclamp] + @n.xdut.xclamp_xout.nscr[iclamp]
let pulse_from = tzap - 2e-9
let pulse_to = tzap + 150e-9
meas tran vpad_max_v max vpad_vss from=$&pulse_from to=$&pulse_to
meas tran vpad_gnd_max_v max vpad from=$&pulse_from to=$&pulse_to
let flat_from = tzap + 10e-9
let flat_to = tzap + 100e-9
meas tran izap_a avg izap from=$&flat_from to=$&flat_to
echo "pulse current $&izap_a A, pad $&vpad_max_v V to VSS, $&vpad_gnd_max_v V to ground"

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

* Peak-to-peak of XIN over the last 100 cycles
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
print clamp_before_ua clamp_after_ua xin_vpp_after_min xin_vpp_after_max
.endc

.end
