* Cobtrel ds_clampdc: DC I-V of the pad clamp, running or unpowered

.include ../spice/xo_clamp.spice

.param vdd=1.32
.param powered=1

* Supply through its lead resistance, or left open before power-up
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd_macro {powered > 0.5 ? 1 : 1e12}
Rvss vss_macro 0 1

* Pads and clamps of the macro, XOUT held near VSS by 1 MOhm in place of the core
Xpad_xin xin bondpad size=80u
Xpad_xout xout bondpad size=80u
Xclamp_xin xin vdd_macro vss_macro xo_clamp
Xclamp_xout xout vdd_macro vss_macro xo_clamp
Rxout xout 0 1meg

* Pad current, stepped in the control block
Ipad 0 xin dc 0

.control
set num_threads=1

* Step the pad current from 1 nA to 100 mA in both signs, ten steps a decade
let count = 71
let k = 0
repeat 142
  let step = k % count
  let sign = 1 - 2 * floor(k / count)
  let current = sign * 1e-9 * 10 ^ (step / 10)
  alter ipad dc = $&current
  op
  if length(v(xin)) < 1
    echo "error: no operating point at $&current A"
    quit 1
  end
  let vpad = v(xin) - v(vss_macro)
  let vsupply = v(vdd_macro) - v(vss_macro)
  echo "dc point: $&current A, pad $&vpad V, supply $&vsupply V"
  let k = k + 1
end
.endc

.end
