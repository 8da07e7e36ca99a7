* Cobtrel -1 A pulse into a running pad

.include ../spice/cobtrel.spice
.include board.spice

.param vdd=1.32
.param zap_xout=0
.param settle_code1=0 settle_code0=0

* No kick, the crystal rests at the operating point
.param tkick=10u

* Pulse timing and source voltage, -1 A into a pad clamped near -2.5 V
.param tzap=20n
.param vzap=-52.5

* EN high from the operating point
Ven en_src 0 {vdd}
Ren en_src en 1k

* Pulse source, 50 ohm
Vzap zap_src 0 pulse(0 {vzap} {tzap} 1n 1n 100n 1)
Rzap zap_src zap_r 50

* Connect the source only around the pulse
Vswitch_xin switch_xin 0 pwl(0 0 {tzap-3n} 0 {tzap-2n} {1-zap_xout} {tzap+104n} {1-zap_xout} {tzap+105n} 0)
Vswitch_xout switch_xout 0 pwl(0 0 {tzap-3n} 0 {tzap-2n} {zap_xout} {tzap+104n} {zap_xout} {tzap+105n} 0)
Aswitch_xin %vd(switch_xin 0) %gd(zap_r xin) zap_switch
Aswitch_xout %vd(switch_xout 0) %gd(zap_r xout) zap_switch
.model zap_switch aswitch(cntl_off=0 cntl_on=1 r_off=1e12 r_on=0.1 log=TRUE limit=TRUE)

* Timing read back in the control block
Vtzap tzap_ref 0 {tzap}
Vselect select_ref 0 {zap_xout}

.options method=trap
.options klu
.save v(xin) v(xout) v(vdd_macro) v(vss_macro) v(zap_src) v(zap_r) v(tzap_ref) v(select_ref)
+ v(xdut.xgate) v(xdut.xclkbuf.ga) v(xdut.xclkbuf.gb) v(xdut.xclkbuf.tail) v(xdut.xclkbuf.mir)
+ v(xdut.xclkbuf.out) v(xdut.xaac.xac) v(xdut.xaac.hold) v(xdut.xaac.fdrn)

.control
set num_threads=1

* Run the pulse and 200 ns after it, at most 50 ps a step
tran 50p 322n 0 50p

let tzap = v(tzap_ref)[0]
let select = v(select_ref)[0]

* Pad voltage against the macro's VSS and against the source's ground
let vpad = (1 - select) * v(xin) + select * v(xout)
let vpad_vss = vpad - v(vss_macro)
let izap = (v(zap_src) - v(zap_r)) / 50
meas tran vpad_min_v min vpad_vss
meas tran vpad_gnd_min_v min vpad
let flat_from = tzap + 10e-9
let flat_to = tzap + 100e-9
meas tran izap_a avg izap from=$&flat_from to=$&flat_to
echo "pulse current $&izap_a A, pad $&vpad_min_v V to VSS, $&vpad_gnd_min_v V to ground"

* Gate oxides on the pad branches
let core_drain = abs(v(xdut.xgate) - v(xout))
let core_source = abs(v(xdut.xgate) - v(vss_macro))
let pair_a_source = abs(v(xdut.xclkbuf.ga) - v(xdut.xclkbuf.tail))
let pair_a_drain = abs(v(xdut.xclkbuf.ga) - v(xdut.xclkbuf.mir))
let pair_b_source = abs(v(xdut.xclkbuf.gb) - v(xdut.xclkbuf.tail))
let pair_b_drain = abs(v(xdut.xclkbuf.gb) - v(xdut.xclkbuf.out))
let follower_drain = abs(v(xdut.xaac.xac) - v(xdut.xaac.fdrn))
let follower_source = abs(v(xdut.xaac.xac) - v(xdut.xaac.hold))
let follower_bulk = abs(v(xdut.xaac.xac) - v(vss_macro))
let ox_core = max(vecmax(core_drain), vecmax(core_source))
let ox_pair = max(max(vecmax(pair_a_source), vecmax(pair_a_drain)), max(vecmax(pair_b_source), vecmax(pair_b_drain)))
let ox_follower = max(max(vecmax(follower_drain), vecmax(follower_source)), vecmax(follower_bulk))
echo "largest oxide voltage: core $&ox_core V, buffer pair $&ox_pair V, detector follower $&ox_follower V"
let oxide_max_v = max(max(ox_core, ox_pair), ox_follower)
print oxide_max_v
.endc

.end
