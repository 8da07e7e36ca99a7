* Cobtrel ds_diodeiv: 100 ns pulse I-V of kit dual-diode pad protection, running

.param vdd=1.32
.param vzap=52.5
.param pairs=6
.param vpad=0.6

* Supply through the bond wires
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd_bond 0.5
Lvdd vdd_bond vdd_macro 1n
Rvss vss_macro vss_bond 0.5
Lvss vss_bond 0 1n

* Decoupling of spice/cobtrel.spice, 44 pF damped by about 11 Ohm
Xdecap1 vdd_macro damp cap_cmim w=86u l=86u
Xdecap2 vdd_macro damp cap_cmim w=86u l=86u
Xdecap3 vdd_macro damp cap_cmim w=86u l=86u
Xdecap4 vdd_macro damp cap_cmim w=86u l=86u
Xdamp damp vss_macro vss_macro rppd w=30u l=1u

* Pulsed pad with up to eight pairs of diodevdd_2kv and diodevss_2kv. Pairs
* past the count hang on 1 TOhm, so they neither conduct nor load the pad.
Xpad pad bondpad size=80u
Rlink1 pad link1 {pairs >= 1 ? 1m : 1e12}
Xup1 vdd_macro link1 vss_macro diodevdd_2kv
Xdown1 vdd_macro link1 vss_macro diodevss_2kv
Rlink2 pad link2 {pairs >= 2 ? 1m : 1e12}
Xup2 vdd_macro link2 vss_macro diodevdd_2kv
Xdown2 vdd_macro link2 vss_macro diodevss_2kv
Rlink3 pad link3 {pairs >= 3 ? 1m : 1e12}
Xup3 vdd_macro link3 vss_macro diodevdd_2kv
Xdown3 vdd_macro link3 vss_macro diodevss_2kv
Rlink4 pad link4 {pairs >= 4 ? 1m : 1e12}
Xup4 vdd_macro link4 vss_macro diodevdd_2kv
Xdown4 vdd_macro link4 vss_macro diodevss_2kv
Rlink5 pad link5 {pairs >= 5 ? 1m : 1e12}
Xup5 vdd_macro link5 vss_macro diodevdd_2kv
Xdown5 vdd_macro link5 vss_macro diodevss_2kv
Rlink6 pad link6 {pairs >= 6 ? 1m : 1e12}
Xup6 vdd_macro link6 vss_macro diodevdd_2kv
Xdown6 vdd_macro link6 vss_macro diodevss_2kv
Rlink7 pad link7 {pairs >= 7 ? 1m : 1e12}
Xup7 vdd_macro link7 vss_macro diodevdd_2kv
Xdown7 vdd_macro link7 vss_macro diodevss_2kv
Rlink8 pad link8 {pairs >= 8 ? 1m : 1e12}
Xup8 vdd_macro link8 vss_macro diodevdd_2kv
Xdown8 vdd_macro link8 vss_macro diodevss_2kv

* Pulse from 50 ohm, stepped by its open-circuit voltage
Vzap zap_src 0 pulse(0 {vzap} 10n 1n 1n 100n 1)
Rzap zap_src zap_r 50
Vmeter zap_r pad 0

* Second pad at the clamp capacitance row's bias, for the pairs' capacitance
Vcap cap_src 0 dc {vpad} ac 1
Rcap cap_src cap_r 50
Vmeter_cap cap_r cap 0
Rcap1 cap clink1 {pairs >= 1 ? 1m : 1e12}
Xcup1 vdd_macro clink1 vss_macro diodevdd_2kv
Xcdown1 vdd_macro clink1 vss_macro diodevss_2kv
Rcap2 cap clink2 {pairs >= 2 ? 1m : 1e12}
Xcup2 vdd_macro clink2 vss_macro diodevdd_2kv
Xcdown2 vdd_macro clink2 vss_macro diodevss_2kv
Rcap3 cap clink3 {pairs >= 3 ? 1m : 1e12}
Xcup3 vdd_macro clink3 vss_macro diodevdd_2kv
Xcdown3 vdd_macro clink3 vss_macro diodevss_2kv
Rcap4 cap clink4 {pairs >= 4 ? 1m : 1e12}
Xcup4 vdd_macro clink4 vss_macro diodevdd_2kv
Xcdown4 vdd_macro clink4 vss_macro diodevss_2kv
Rcap5 cap clink5 {pairs >= 5 ? 1m : 1e12}
Xcup5 vdd_macro clink5 vss_macro diodevdd_2kv
Xcdown5 vdd_macro clink5 vss_macro diodevss_2kv
Rcap6 cap clink6 {pairs >= 6 ? 1m : 1e12}
Xcup6 vdd_macro clink6 vss_macro diodevdd_2kv
Xcdown6 vdd_macro clink6 vss_macro diodevss_2kv
Rcap7 cap clink7 {pairs >= 7 ? 1m : 1e12}
Xcup7 vdd_macro clink7 vss_macro diodevdd_2kv
Xcdown7 vdd_macro clink7 vss_macro diodevss_2kv
Rcap8 cap clink8 {pairs >= 8 ? 1m : 1e12}
Xcup8 vdd_macro clink8 vss_macro diodevdd_2kv
Xcdown8 vdd_macro clink8 vss_macro diodevss_2kv

* Pairs held at +1 A and -1 A between ideal rails, for their DC clamp voltage
Ipos 0 dcpos dc 1
Ineg 0 dcneg dc -1
Rpos1 dcpos poslink1 {pairs >= 1 ? 1m : 1e12}
Xposup1 vdd_src poslink1 0 diodevdd_2kv
Xposdown1 vdd_src poslink1 0 diodevss_2kv
Rneg1 dcneg neglink1 {pairs >= 1 ? 1m : 1e12}
Xnegup1 vdd_src neglink1 0 diodevdd_2kv
Xnegdown1 vdd_src neglink1 0 diodevss_2kv
Rpos2 dcpos poslink2 {pairs >= 2 ? 1m : 1e12}
Xposup2 vdd_src poslink2 0 diodevdd_2kv
Xposdown2 vdd_src poslink2 0 diodevss_2kv
Rneg2 dcneg neglink2 {pairs >= 2 ? 1m : 1e12}
Xnegup2 vdd_src neglink2 0 diodevdd_2kv
Xnegdown2 vdd_src neglink2 0 diodevss_2kv
Rpos3 dcpos poslink3 {pairs >= 3 ? 1m : 1e12}
Xposup3 vdd_src poslink3 0 diodevdd_2kv
Xposdown3 vdd_src poslink3 0 diodevss_2kv
Rneg3 dcneg neglink3 {pairs >= 3 ? 1m : 1e12}
Xnegup3 vdd_src neglink3 0 diodevdd_2kv
Xnegdown3 vdd_src neglink3 0 diodevss_2kv
Rpos4 dcpos poslink4 {pairs >= 4 ? 1m : 1e12}
Xposup4 vdd_src poslink4 0 diodevdd_2kv
Xposdown4 vdd_src poslink4 0 diodevss_2kv
Rneg4 dcneg neglink4 {pairs >= 4 ? 1m : 1e12}
Xnegup4 vdd_src neglink4 0 diodevdd_2kv
Xnegdown4 vdd_src neglink4 0 diodevss_2kv
Rpos5 dcpos poslink5 {pairs >= 5 ? 1m : 1e12}
Xposup5 vdd_src poslink5 0 diodevdd_2kv
Xposdown5 vdd_src poslink5 0 diodevss_2kv
Rneg5 dcneg neglink5 {pairs >= 5 ? 1m : 1e12}
Xnegup5 vdd_src neglink5 0 diodevdd_2kv
Xnegdown5 vdd_src neglink5 0 diodevss_2kv
Rpos6 dcpos poslink6 {pairs >= 6 ? 1m : 1e12}
Xposup6 vdd_src poslink6 0 diodevdd_2kv
Xposdown6 vdd_src poslink6 0 diodevss_2kv
Rneg6 dcneg neglink6 {pairs >= 6 ? 1m : 1e12}
Xnegup6 vdd_src neglink6 0 diodevdd_2kv
Xnegdown6 vdd_src neglink6 0 diodevss_2kv
Rpos7 dcpos poslink7 {pairs >= 7 ? 1m : 1e12}
Xposup7 vdd_src poslink7 0 diodevdd_2kv
Xposdown7 vdd_src poslink7 0 diodevss_2kv
Rneg7 dcneg neglink7 {pairs >= 7 ? 1m : 1e12}
Xnegup7 vdd_src neglink7 0 diodevdd_2kv
Xnegdown7 vdd_src neglink7 0 diodevss_2kv
Rpos8 dcpos poslink8 {pairs >= 8 ? 1m : 1e12}
Xposup8 vdd_src poslink8 0 diodevdd_2kv
Xposdown8 vdd_src poslink8 0 diodevss_2kv
Rneg8 dcneg neglink8 {pairs >= 8 ? 1m : 1e12}
Xnegup8 vdd_src neglink8 0 diodevdd_2kv
Xnegdown8 vdd_src neglink8 0 diodevss_2kv

* Gear, because trapezoidal stalled on the VSS bond wire at the falling edge (7 pairs, 30 V)
.options method=gear
.save v(dcpos) v(dcneg) v(pad) v(vdd_macro) v(vss_macro) v(zap_src) i(vmeter) i(vmeter_cap) v(cap)

.control
set num_threads=1

* DC clamp voltage and capacitance of the pairs at 25 MHz
op
let dc_pos_v = v(dcpos)
let dc_neg_v = v(dcneg)
print dc_pos_v dc_neg_v
ac lin 1 25meg 25meg
let pairs_cap_ff = imag(i(vmeter_cap) / v(cap)) / (2 * pi * 25e6) * 1e15
print pairs_cap_ff

tran 20p 140n 0 20p
let vpad = v(pad) - v(vss_macro)
let vsupply = v(vdd_macro) - v(vss_macro)
let ipad = i(vmeter)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ds_diodeiv.dat vpad ipad v(zap_src) vsupply
.endc

.end
