Bias and set-voltage start-up after fast and slow supply ramps and a supply dip

* Supply shape for each case: a ramp over tramp, then with dip = 1 a fall to
* 0.5 V 29 us later, 10 us there, and a rise back, each edge in 1 us
.param tramp=1u dip=0
.param tdip={tramp + 29u}
.param vlow={vdd - dip*(vdd - 0.5)}
VSUP supply 0 dc {vdd} pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+1u} {vlow} {tdip+11u} {vlow} {tdip+12u} {vdd})
RSUP supply vdd_lead 0.5
LSUP vdd_lead vdd 1n
REN vdd en 1k

Xbias vdd 0 en en_b pbias nbias bias_ok xo_bias

* Amplitude loop with its set-voltage reference, the core's diode on ICORE
* and XIN held at its operating level through the core's 300 Ohm
Xaac vdd 0 xg icore 0 amp_ok amp_reg pbias nbias en en_b bias_ok ref_ok xo_aac
Xdiode icore icore vdd vdd sg13_lv_pmos w=24u l=1u ng=4
VXIN xin_src 0 0.35
Xgate xin_src xg 0 rppd w=4e-6 l=4.6e-6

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

* Use gear: the trapezoidal step stalled in the reference's npn13G2 at
* ss_hot in the 1 ms ramp near 0.62 V, where REF_OK first switches
.options method=gear
.options klu

.control
set num_threads=1
save v(vdd) v(pbias) v(bias_ok) i(vlp1) i(vln1) i(vsup) v(xaac.aref) v(xaac.replica) v(ref_ok)

* Operating point with the supply at its final value
op
let op_vdd = v(vdd)
let op_pbias = v(pbias)
let op_bias_ok = v(bias_ok)
let iref_ua = i(vlp1) * 1e6
let in_ua = i(vln1) * 1e6
let ibias_ua = -i(vsup) * 1e6 - 2 * iref_ua - 2 * in_ua
let vset_v = v(xaac.aref) - v(xaac.replica)
let op_ref_ok = v(ref_ok)
print op_vdd op_pbias op_bias_ok op_ref_ok
print iref_ua in_ua ibias_ua vset_v

* Keep the case results in the constants plot, which every transient sees
setplot const
let op_iref_ua = op1.iref_ua
let op_good = 0
if op1.op_bias_ok > 0.9 * op1.op_vdd & op1.op_pbias > 0.1 & op1.iref_ua > 1
  let op_good = 1
else
  echo operating point not converged
end
let op_vset = op1.vset_v
let op_vset_good = 0
if op1.op_ref_ok > 0.9 * op1.op_vdd & op1.vset_v > 0.05
  let op_vset_good = 1
else
  echo set voltage not good at the operating point
end

* Stop each case 20 us after the supply has settled. The 1 ms ramp takes
* steps of at most 200 ns while the supply creeps up: at 1 us the step
* collapsed in the reference's npn13G2 near 0.6 V with the bias's fingers
* apart (ff_hot), and with reltol 1e-4 at tt with them joined.
let case_stop = vector(3) * 0
let case_step = vector(3) * 0
let case_stop[0] = 21u
let case_step[0] = 20n
let case_stop[1] = 1.02m
let case_step[1] = 200n
let case_stop[2] = 62u
let case_step[2] = 20n

* The current has settled when its mean over the last 2 us of a case is
* within 0.2% of its mean over the 2 us before
let settle_tolerance = 0.002
let case_ratio = vector(3) * 0
let case_iref_ua = vector(3) * 0
let case_vset_ratio = vector(3) * 0
let case_vset_v = vector(3) * 0
let case_ref_ok_v = vector(3) * 0

let index = 0
while index < 3

  * Set the supply shape and start from every node at 0 V
  if index = 0
    alterparam tramp=1u
    alterparam dip=0
  end
  if index = 1
    alterparam tramp=1m
    alterparam dip=0
  end
  if index = 2
    alterparam tramp=1u
    alterparam dip=1
  end
  reset
  let tstop = case_stop[index]
  let tmax = case_step[index]
  let t_last = tstop - 2u
  let t_before = tstop - 4u
  tran $&tmax $&tstop 0 $&tmax uic

  * Measure the current, leaving 0 where a measure failed
  let iref_last = 0
  let iref_before = 0
  meas tran iref_last avg i(vlp1) from=$&t_last to=$&tstop
  meas tran iref_before avg i(vlp1) from=$&t_before to=$&t_last
  let case_iref_ua[index] = iref_last * 1e6
  if index = 2
    meas tran vdd_dip_v min v(vdd) from=10u to=$&tstop
  end

  * Measure the set voltage and REF_OK the same way
  let vset = v(xaac.aref) - v(xaac.replica)
  let vset_last = 0
  let vset_before = 0
  let ref_ok_end = 0
  let vdd_end = 0
  meas tran vset_last avg vset from=$&t_last to=$&tstop
  meas tran vset_before avg vset from=$&t_before to=$&t_last
  meas tran ref_ok_end min v(ref_ok) from=$&t_last to=$&tstop
  meas tran vdd_end avg v(vdd) from=$&t_last to=$&tstop
  let case_vset_v[index] = vset_last
  let case_ref_ok_v[index] = ref_ok_end

  * Judge the case: its settled current over the operating point's, or 0
  * where the operating point failed, a measure failed or the current moves
  let case_ratio[index] = 0
  if op_good = 1 & iref_last > 0
    if abs(iref_last - iref_before) < settle_tolerance * iref_last
      let case_ratio[index] = iref_last * 1e6 / op_iref_ua
    else
      echo case $&index has not settled
    end
  end

  * Judge the set voltage: its settled value over the operating point's, or 0
  * where REF_OK is low at the end, a measure failed or V_SET moves
  let case_vset_ratio[index] = 0
  if op_vset_good = 1 & vset_last > 0 & ref_ok_end > 0.9 * vdd_end
    if abs(vset_last - vset_before) < settle_tolerance * vset_last
      let case_vset_ratio[index] = vset_last / op_vset
    else
      echo set voltage of case $&index has not settled
    end
  end

  destroy
  setplot const
  let index = index + 1
end

* Report each case
let ratio_ramp_1us = case_ratio[0]
let ratio_ramp_1ms = case_ratio[1]
let ratio_dip = case_ratio[2]
let iref_ramp_1us_ua = case_iref_ua[0]
let iref_ramp_1ms_ua = case_iref_ua[1]
let iref_dip_ua = case_iref_ua[2]
print ratio_ramp_1us ratio_ramp_1ms ratio_dip
print iref_ramp_1us_ua iref_ramp_1ms_ua iref_dip_ua

* Pick the ratio farthest from 1
let iref_ratio = case_ratio[0]
let index = 1
while index < 3
  if abs(case_ratio[index] - 1) > abs(iref_ratio - 1)
    let iref_ratio = case_ratio[index]
  end
  let index = index + 1
end
print iref_ratio

* Report the set voltage and REF_OK of each case
let vset_ratio_ramp_1us = case_vset_ratio[0]
let vset_ratio_ramp_1ms = case_vset_ratio[1]
let vset_ratio_dip = case_vset_ratio[2]
let vset_ramp_1us_v = case_vset_v[0]
let vset_ramp_1ms_v = case_vset_v[1]
let vset_dip_v = case_vset_v[2]
let ref_ok_ramp_1us_v = case_ref_ok_v[0]
let ref_ok_ramp_1ms_v = case_ref_ok_v[1]
let ref_ok_dip_v = case_ref_ok_v[2]
print vset_ratio_ramp_1us vset_ratio_ramp_1ms vset_ratio_dip
print vset_ramp_1us_v vset_ramp_1ms_v vset_dip_v
print ref_ok_ramp_1us_v ref_ok_ramp_1ms_v ref_ok_dip_v

* Pick the set-voltage ratio farthest from 1
let vset_ratio = case_vset_ratio[0]
let index = 1
while index < 3
  if abs(case_vset_ratio[index] - 1) > abs(vset_ratio - 1)
    let vset_ratio = case_vset_ratio[index]
  end
  let index = index + 1
end
print vset_ratio
.endc
.end
