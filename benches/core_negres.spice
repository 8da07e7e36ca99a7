* Cobtrel core_negres: core port impedance at 25 MHz from a bench ICORE current

.param vdd=1.2

Vsup vdd 0 {vdd}

* Enable through 1 kOhm
Ven en_src 0 {vdd}
Ren en_src en 1k
Venb en_b_src 0 0
Renb en_b_src en_b 1k

Xcore vdd 0 xin xout icore en en_b xg xo_core

* Full start-up current: 50 uA from the diode sets 400 uA in the load
Iicore icore 0 dc 50u

* Load capacitors and the crystal's shunt capacitance, no pads
Xc1 xin 0 cap_cmim w=101.6u l=101.6u
Xc2 xout 0 cap_cmim w=101.6u l=101.6u
C0 xin xout 2p

* Test current into XIN, out of XOUT
Iport xout xin dc 0 ac 1

* Single-ended test currents for the core's admittances, off until used
Iin 0 xin dc 0 ac 0
Iout 0 xout dc 0 ac 0

.control
set num_threads=1
op
let xin_dc_v = v(xin)
print xin_dc_v

* Port impedance seen by the motional arm
ac lin 1 25meg 25meg
let rneg_ohm = -real(v(xin) - v(xout))
let xport_ohm = imag(v(xin) - v(xout))
print rneg_ohm xport_ohm

* Take gm and the output conductance from the two-port admittances at 1 MHz,
* where the capacitors add no real part. The probes work on the extracted
* netlist too, whose devices are renumbered.
alter iport acmag = 0
alter iin acmag = 1
ac lin 1 1meg 1meg
alter iin acmag = 0
alter iout acmag = 1
ac lin 1 1meg 1meg
let z11 = ac2.v(xin)
let z21 = ac2.v(xout)
let z12 = ac3.v(xin)
let z22 = ac3.v(xout)
let det = z11*z22 - z12*z21
let gm_ms = 1e3*real((z12 - z21)/det)
let go_ms = 1e3*real((z11 - z12)/det)
let go_pct = 100*go_ms/gm_ms
print gm_ms go_ms go_pct
.endc
