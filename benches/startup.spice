Bias start-up after a supply ramp

* supply ramp and enable
VSUP supply 0 dc {vdd} pwl(0 0 10u {vdd})
RSUP supply vdd_lead 0.5
LSUP vdd_lead vdd 1n
REN vdd en 1k

Xbias vdd 0 en en_b pbias nbias bias_ok xo_bias

* PMOS unit loads into NMOS diodes
XLP1 lp1 pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1
VLP1 lp1 ld1 0
XLD1 ld1 ld1 0 0 sg13_lv_nmos w=1u l=2u ng=1
XLP2 lp2 pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XLD2 lp2 lp2 0 0 sg13_lv_nmos w=1u l=2u ng=1

* NMOS unit loads into PMOS diodes
XLN1 ln1 nbias 0 0 sg13_lv_nmos w=1u l=2u ng=1
VLN1 lu1 ln1 0
XLU1 lu1 lu1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XLN2 ln2 nbias 0 0 sg13_lv_nmos w=1u l=2u ng=1
XLU2 ln2 ln2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1

.control
set num_threads=1
save v(vdd) v(bias_ok) v(pbias) v(nbias) v(en_b) i(vlp1) i(vln1) i(vsup)

* operating point with the supply at its final value
op
let op_vdd = v(vdd)
let op_pbias = v(pbias)
let op_bias_ok = v(bias_ok)
let iref_ua = i(vlp1) * 1e6
let in_ua = i(vln1) * 1e6
let ibias_ua = -i(vsup) * 1e6 - 2 * iref_ua - 2 * in_ua
print op_vdd op_pbias op_bias_ok
print iref_ua in_ua ibias_ua

* ramp from every node at 0 V
tran 20n 40u uic
meas tran iref_ramp avg i(vlp1) from=38u to=40u
meas tran in_ramp avg i(vln1) from=38u to=40u
meas tran t_bias_ok when v(bias_ok)=0.6 rise=last
let iref_ramp_ua = iref_ramp * 1e6
let in_ramp_ua = in_ramp * 1e6
let t_bias_ok_us = t_bias_ok * 1e6

* fail the ratio when the operating point collapsed or fell back to a transient one
if op1.op_bias_ok > 0.9 * op1.op_vdd & op1.op_pbias > 0.1 & op1.iref_ua > 1
  let iref_ratio = iref_ramp_ua / op1.iref_ua
else
  echo operating point not converged
  let iref_ratio = 0
end
print iref_ratio iref_ramp_ua in_ramp_ua t_bias_ok_us
.endc
.end
