* Cobtrel ds_negres: core port negative resistance against the bench ICORE current

.param vdd=1.2
.param icore=50u

Vsup vdd 0 {vdd}

* Enable through 1 kOhm
Ven en_src 0 {vdd}
Ren en_src en 1k
Venb en_b_src 0 0
Renb en_b_src en_b 1k

Xcore vdd 0 xin xout icore en en_b xg xo_core

* Bench ICORE, which the core mirrors about 8:1 into its load
Iicore icore 0 dc {icore}

* Load capacitors and the crystal's shunt capacitance, no pads
Xc1 xin 0 cap_cmim w=101.6u l=101.6u
Xc2 xout 0 cap_cmim w=101.6u l=101.6u
C0 xin xout 2p

* Test current into XIN, out of XOUT
Iport xout xin dc 0 ac 1

.control
set num_threads=1
op

* Core current, the supply current less the bench ICORE that its mirror diode takes
let icore_ua = @iicore[dc] * 1e6
let idd_core_ua = -i(vsup) * 1e6 - icore_ua
print icore_ua idd_core_ua

* Port impedance seen by the motional arm
ac lin 1 25meg 25meg
let rneg_ohm = -real(v(xin) - v(xout))
let xport_ohm = imag(v(xin) - v(xout))
print rneg_ohm xport_ohm
.endc

.end
