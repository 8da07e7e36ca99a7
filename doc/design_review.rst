Design review
=============

The plan was reviewed before any circuit was drawn, by reading the kit's model
cards and the process specification and by hand calculation. No circuit was
simulated for the review. Every fix below is part of the plan as built. No limit
of the specification was eased.

The last column says whether the test that covers a finding exists in this
tree, and where it runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test, and whether it exists
   * - DR1
     - The sequencer waited for AMP_OK before releasing aac_rst, while aac_rst
       held the detector discharged, so CLK_OUT never toggled and the
       unregulated core grew XIN past 1.0 Vpp at ff.
     - serious
     - aac_rst only forces full core current. The detector, AMP_OK and AMP_REG
       keep running, and the hold capacitor is discharged only while EN is low.
     - hold at tt with SETTLE = 16 exists and runs in CI (READY and CLK_OUT
       are printed, and the clock and duty figures are not printed when no
       cycle is released, so their rows fail). The ff_cold run is part of the
       hold rows at every corner. seqbench (CI, no corners) checks that
       aac_rst falls once AMP_OK is synchronised, with the detector running.
   * - DR2
     - One minimum npn13G2 emitter leaks about 50 nA a stage at ff_hot, so a
       chain of several emitters a stage would exceed 100 nA.
     - serious
     - n = 3 stages with one minimum emitter each, SCR junctions under 15 nA.
       n = 4 is the fallback if clampleak misses.
     - clampleak at ff_hot exists and prints the chain current separately.
   * - DR3
     - At ss_hot with wcs capacitors, 3.8 mS of gm gave 255 to 281 ohm, and the
       worst of 100 samples fell under 250 ohm.
     - serious
     - gm of at least 4.5 mS at ss_hot, output conductance near 5% of gm, bias
       K pair of at least 20 um2 a device.
     - negres exists, prints gm and output conductance, and runs at every
       corner and in 100 samples at ss_hot.
   * - DR4
     - A DC-coupled buffer saw the slow XIN to XOUT offset after release and
       gave 55.6 to 59% duty cycle.
     - serious
     - Both buffer inputs are AC-coupled through about 0.5 pF, biased from one
       reference through equal rhigh resistors.
     - hold exists and prints the per-cycle mean of V(XIN) minus V(XOUT)
       beside the duty cycle, at every corner.
   * - DR5
     - The core is in triode at the XIN crest, so clipping rather than the
       loop could set the amplitude.
     - serious as reported, kept as a hazard
     - Kept, with a check. The fallback is an AC-coupled core gate.
     - hold prints the minimum of XOUT, the mean ICORE voltage and the
       steering current at every corner, and the project row loop_in_control
       holds the steering current above 2 uA.
   * - DR6
     - EN falling while clk_raw is high left the clock gate transparent and
       CLK_OUT high or mid-rail.
     - serious
     - EN low forces clk_raw low.
     - powerdown exists, with EN falling once in each phase of clk_raw.
   * - DR7
     - A supply ramp with EN tied high left the sequencer unreset.
     - serious
     - The sequencer is reset by EN low or BIAS_OK low.
     - make ramp runs the whole circuit through a supply ramp with EN tied
       high, recorded in design_notes.rst. seqbench runs a supply ramp with EN
       tied high and the Icarus reset test (CI, rows sequencer_bench and
       sequencer_reset).
   * - DR8
     - The 50 ohm pulse source left on XIN stopped the oscillator after the
       pulse.
     - serious
     - The bench source connects through a bench switch that opens after the
       pulse.
     - esd exists, with zap_xout = 0 and 1, at every corner.
   * - DR9
     - The pulse budget left out the bench supply leads, 4.2 V against the
       source's ground.
     - serious
     - The pad is measured against the macro's own VSS node, and also printed
       against the source's ground.
     - esd exists and prints both.
   * - DR10
     - A PTAT reference set at 27 C gave 0.87 Vpp at 100 C.
     - minor
     - Set point 0.70 Vpp at 50 C.
     - hold at every corner prints the held amplitude, and setpoint_mismatch
       bounds the balance point at ff_hot over 30 samples.
   * - DR11
     - A 100 ps step shifts the crystal by 21 ppm (trapezoidal) or 82 ppm
       (gear).
     - minor
     - Trapezoidal integration at a 50 ps maximum step.
     - hold uses it. The 50 ps against 25 ps comparison at tt gave -24.72 and
       -21.41 ppm, recorded in design_notes.rst.
   * - DR12
     - Five hold runs, ten esd runs and 100 samples take 110 to 170 CPU
       minutes.
     - minor
     - Corners and samples run side by side, and planted faults aim at short
       benches.
     - The wall and CPU time of CI are recorded below. The budget is missed:
       a hold run of 14.4 us now takes about 20 CPU minutes, over the 8
       minutes that the plan budgets, and the miss stays open in
       signoff/pending.

Second review cases
-------------------

Two more cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test, and whether it exists
   * - DR13
     - AMP_OK is a level at 75% of the set amplitude and stays high while the
       amplitude still grows, so a count of 16 cycles from noise releases the
       clock near 0.45 Vpp, below row 3.
     - serious
     - The settle count runs only while AMP_REG is high, which the loop raises
       once it has taken control at the set amplitude. SETTLE = 16 is a test
       setting. The product settings must cover the envelope's settling time.
     - The sequencer counts on AMP_REG. make smallstart starts the crystal at
       0.05 Vpp at ss_cold with SETTLE = 16, recorded in design_notes.rst.
   * - DR14
     - The only drawn clamp part is the trigger chain, which has no pad
       terminal, so an extracted clamp capacitance would leave out the pad to
       anode metal.
     - serious
     - The clamp's pad to anode and cathode metal, with a pad pin, are drawn
       in the trigger chain's layout, and clampcap uses that extracted pad
       capacitance in place of the 20 fF estimate.
     - The clamp leaf is drawn with its pad pin and metal, and clampcap runs
       on its extraction (see DR18 and DR19).

Review of the first cut and of the layout plan
----------------------------------------------

The first cut was read as built, with its waveforms at tt on the schematic,
and five defects were measured (RV1 to RV5). The plan was then changed for the
reverse path, the flags, the layout, the CPU budget and the hold start, and
read once more by hand calculation from the kit's model cards (DR15 to DR19).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test, and whether it exists
   * - RV1
     - With the crystal at rest, AMP_REG and AMP_OK were high from about 0.5
       to 3.0 us after EN, because the replica's 2 us gate filter let AREF lag
       the hold node. A re-enable while the crystal rings would leave START
       on false flags.
     - serious
     - The replica's filter capacitor is 0.49 pF (0.1 us), so AREF leads HOLD
       from the start.
     - flags (crystal at rest, 8 us after EN) is a project row at every
       corner (flags_at_rest). powerdown raises EN again 3 to 4 us after a
       release with the crystal ringing and prints the delay from the later
       flag to READY, a project row at tt (ready_after_flags).
   * - RV2
     - A -1 A pulse into a pad had no path to VSS and drove XIN to -52.5 V.
     - serious
     - Each pad carries a reversed SCR (30 um, described by the project's SCR
       model) whose N-well is triggered by two diodes to the pad. The core's
       gate takes XIN through 300 ohm of rppd with an NMOS clamp to VSS, and
       the buffer's coupled gates have NMOS and PMOS clamps to the rails.
     - esdneg (-1 A, the pulse and 200 ns after it) is a project row at every
       corner on both pads (esd_negative_clamp_voltage). Both esd benches
       print the largest gate-oxide voltage on the pad branches, project
       rows esd_oxide_voltage and esd_negative_oxide_voltage.
   * - RV3
     - The hold bench kicked the crystal while the core was still
       self-biasing and the false flags were high, so its first 10 us were a
       recovery that set the duty and frequency figures.
     - serious
     - hold starts from the operating point with EN high and kicks the crystal
       2 us later. Rfb is 200 kOhm, so the pads' DC levels settle near 2.5 us
       after the kick and the run is 14.4 us.
     - hold prints XIN's offset from its operating point at the kick
       (xin_kick_offset_mv, a project row at every corner, within 20 mV).
   * - RV4
     - The bias was shown to start on one 10 us ramp only.
     - minor
     - None needed.
     - startup takes the worst ratio over a 1 us ramp, a 1 ms ramp and a dip
       to 0.5 V with EN high, at every corner (bias_startup), and on the
       drawn bias alone in signoff/xo_bias.toml.
   * - RV5
     - No print of the steering current, no supply ramp with EN tied high,
       no start from below AMP_OK.
     - minor
     - None needed.
     - hold prints the steering current. make ramp and make smallstart are
       recorded in design_notes.rst.
   * - DR15
     - A kit diodevss of about 80 um2 (62 fF) is needed to hold -1 A above
       -3.6 V, which with a 40 to 60 um SCR and 30 fF of metal passes 120 fF.
     - serious
     - The reversed SCR adds 29 fF. The forward SCR is 50 um (44 fF), and the
       drawn leaf adds 34 fF, so the clamp adds 106 fF.
     - clampcap on the extracted leaf at every corner (clamp_capacitance) and
       in signoff/xo_clampleaf.toml; esd and esdneg on both pads.
   * - DR16
     - A negative pulse put 4.5 to 4.9 V across the core's gate to drain and
       about 4.3 V across the buffer's coupled gates.
     - serious
     - Gate resistor and clamps as in RV2. A negative pulse also rings the
       supply through the VSS bond wire, so the decoupling is 44 pF damped by
       about 11 ohm and the detector follower's drain is fed through 5 kOhm
       with 0.49 pF.
     - esd_oxide_voltage and esd_negative_oxide_voltage at every corner on
       both pads.
   * - DR17
     - At ss_cold the core needs 9 to 11 us to self-bias from EN, so a fixed
       kick time after EN leaves XIN short of its bias.
     - serious
     - hold starts from the operating point (RV3).
     - xin_kick_offset_mv at every corner.
   * - DR18
     - Extracting the bondpad with the clamp leaf would add at least 34 fF
       that the clamp does not add.
     - minor
     - The bondpad stays in the top level.
     - clampcap on the extracted leaf, which holds no bondpad.
   * - DR19
     - A drawn chain alone would let clampcap pass with the reverse path and
       the metal missing.
     - minor
     - make draws the whole leaf (both trigger chains, the well resistor,
       the pad, anode and cathode metal).
     - clampcap exits with an error when the extracted leaf draws under 10 uA
       from a pad held at -2 V, that is, when the reverse trigger is missing.

Review of the sequencer's settle codes and the model
----------------------------------------------------

The plan's settle codes, the sequencer's sequences and the model's parameters
were read against the measured waveforms of the hold and settle runs and the
sequencer testbench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test, and whether it exists
   * - DR20
     - SETTLE = 1 counted 64 cycles (2.6 us), while the clock takes up to
       5.6 us (139 cycles) after release to come within 100 ppm of its
       settled frequency (settle run at ss_hot, revision 0ec7400).
     - serious
     - SETTLE selects 16, 1024, 2048 or 4096 cycles. 16 is a test setting.
     - seqbench checks the count of every code (CI). make settle records the
       settling at the five corners in design_notes.rst.
   * - DR21
     - EN falling in the high half of clk_raw cuts the last CLK_OUT pulse
       to 2 to 11 ns, because EN forces clk_raw low (DR6).
     - minor
     - Accepted at first with a datasheet warning, then mended under RV7.
     - See RV7.
   * - DR22
     - Row 3's 300 cycles end 12 us after the kick, while the loop settles
       with a time constant near 70 us. At ff_hot the settle run still rises
       at 40 us toward about 1.0 Vpp, and the loop bench settles it at
       1.020 Vpp.
     - serious
     - Mended under RV6.
     - See RV6.

Review of the drawn and modelled macro
--------------------------------------

The landed design of revision 33ea590 was read with its waveforms, and the
plan, changed for a new set-voltage reference, a clock stop and a CPU budget
in hold runs, was read once more by hand calculation. RV6 to RV9 were
measured on the design, DR23 to DR27 were found in the changed plan. The
figures in the last column come from ``signoff sim`` runs of the named bench
at revision c677ff7 (extracted core, bias and clamp leaf, the amplitude loop,
clock buffer and kit cells from their schematics) unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test, and whether it exists
   * - RV6
     - Row 3's 300 cycles end 12 us after the kick, long before the loop
       settles. At ff_hot a run kicked to 1.0 Vpp still fell 1.8 mV/us at
       18 us toward 1.02 Vpp, at ss_cold the loop settled near 0.56 Vpp.
       V_SET was IREF x R of the constant-gm bias, which follows 1/(mobility
       x R).
     - serious
     - V_SET and the steering tail come from a Banba-type reference of
       npn13G2 diodes inside xo_aac (design_notes.rst, Set-voltage
       reference). V_SET is 194 to 198 mV from 0 to 100 C at tt.
     - settled_amplitude (loop model, every corner, 0.6 to 0.9 Vpp less a
       5 mVpp tolerance): 0.678 to 0.781 Vpp, and 0.692 to 0.777 Vpp at the
       five crossings. settled_amplitude_mismatch (30 samples at ss_hot):
       0.646 to 0.738 Vpp. The bracket rows of DR24. Long runs outside CI
       (``make settled``): 0.779 Vpp at ff_cold, 0.680 Vpp at ss_hot.
   * - RV7
     - EN falling in the high half of clk_raw cut the last CLK_OUT pulse to
       2 to 11 ns, accepted at first under DR21.
     - serious
     - The sequencer synchronises EN, drops clk_en on a rising edge and
       keeps the analog enabled through analog_hold until the clock gate has
       closed. An RC timer on EN ends the hold if clk_raw stops while
       released.
     - powerdown drops EN at eight phases of the period at tt (clock_stop,
       at least 45% of a period): shortest pulse 49.6%, shortest gap 47.5%.
       seqbench (CI) sweeps sixteen phases, both clock edges, short EN
       pulses and a stalled clk_raw.
   * - RV8
     - The same clean clone took 135 CPU minutes on one machine and 322 on
       another, so an absolute CPU budget says little.
     - minor
     - CI is counted in units of its own hold run at tt (DR27).
     - hold prints analysis_cpu_s. CI time, below.
   * - RV9
     - hold's 300 cycles started at the kick, so the kick's own cycle
       counted or not with the crossing level (0.894 against 0.840 Vpp at
       ff_cold).
     - minor
     - The window starts exactly one nominal period after the kick, and
       each held cycle lasts one nominal period, so no crossing level enters
       the window.
     - tests/test_measure.py, on a case in tests/cases where the two
       readings differ.
   * - DR23
     - A higher set point at ss_cold needs 78 to 90% of the steering tail,
       above AMP_REG's threshold near 77%, so READY never rises from noise.
     - serious
     - The reference also sets the tail (50 to 70 uA over the corners), and
       AMP_REG's pull-ups come from the same current.
     - loop_share_margin (loop model, every corner, at least 10 points):
       23.4 points at ss_cold, settled share 39.6 to 54.3%. make smallstart
       at ss_cold reached READY at 170 us with XIN at 0.586 Vpp
       (design_notes.rst).
   * - DR24
     - Runs started 0.15 Vpp either side of the model's figure show only
       that the settled point lies within 0.15 Vpp of it.
     - serious
     - The bracket bench starts the whole circuit at the window's edges and
       judges the envelope's last 50 cycles, at least 10 us after aac_rst
       falls, with XIN's DC moving under 1 mV there.
     - settled_bracket_high at ff_cold: falls 3.95 mV from 0.877 Vpp.
       settled_bracket_low at ss_hot: rises 1.72 mV from 0.614 Vpp.
   * - DR25
     - A reference stuck at zero after a dip would read the crystal at rest
       as regulated and release a clock of about 0.1 Vpp.
     - serious
     - The reference has its own start-up, gated by its current sense.
       REF_OK (BIAS_OK and the sense) holds both flags low, opens the steered
       branch and holds the sequencer in reset.
     - startup (vset_startup, 1 us and 1 ms ramps and a dip to 0.5 V, every
       corner): 1.000. flags_at_rest at every corner. esd prints V_SET and
       REF_OK's margin after the pulse.
   * - DR26
     - The model's describing runs were read 0.6 to 1.2 us into the drive,
       before the pads' DC settles, 0.03 to 0.06 Vpp off at the ff corners.
     - serious
     - Each describing point starts from the pad levels that a lead run
       heads for and is corrected until it drifts under 1 mV. The detector's
       lag on its ramp is taken off the steering curve.
     - The loop bench (every corner). The long runs settle within 2.4 mVpp
       of the model at ff_cold and ss_hot (design_notes.rst, Settled
       amplitude from long runs), so the model's rows carry a 5 mVpp
       tolerance.
   * - DR27
     - 322 CPU minutes on two cores is at least 161 minutes, over CI's 120.
     - serious
     - Budget CI at 8 of its own hold runs at tt. KLU in the transient
       benches and the hold kick 0.25 us after the operating point, each
       shown at tt to leave every figure within its last digit.
     - CI time, below. The budget is missed (signoff/pending, ci_time).

Review of the drawn leaves
--------------------------

The loop, the buffer, the EN timer and the SCRs were drawn, and the figures
that the drawing moves were read against the same benches on the schematics.
Figures come from ``signoff run`` of each leaf's configuration and from
``signoff sim signoff/cobtrel.toml BENCH --corner CORNER`` runs at revisions
180643f to cd37dfc (design_notes.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test, and whether it exists
   * - RV10
     - The first drawn loop set XIN at 0.868 Vpp against 0.699 Vpp on its
       schematic at tt, because 80 fF of wiring on XAC divides the swing
       that C8 couples from XIN.
     - serious
     - XAC on a short track 1 um from its neighbours, 21 fF.
     - set point row of signoff/xo_aac.toml, every corner: 0.718 to
       0.758 Vpp extracted, 30 to 40 mVpp above the schematic.
       setpoint_mismatch: 0.668 Vpp at ss_hot (exists).
   * - RV11
     - The extracted buffer's duty moved with the wiring on OUT and OUTB,
       and GA and GB first differed by 3 fF, 1.73 fF of it coupled from
       CLK_RAW into GB alone.
     - minor
     - GA and GB at the foot of the channel between the supply tracks, the
       OUT and OUTB devices grouped.
     - duty row of signoff/xo_clkbuf.toml: 48.9 to 50.8%. duty_mismatch:
       47.8% at ff_cold (exists).
   * - RV12
     - signoff refuses the SCR model in the clamp leaf's schematic (lvs) and
       in a netlist of the project's own (pex); with the SCRs left out, the
       leaf's row passed at 40 fF with no SCR junction.
     - serious
     - The SCRs stand beside the extracted leaf at the sizes that
       layout/scr_sizes.py measures in the GDS.
     - tests/test_scr_sizes.py and make pex fail unless the drawn sizes
       equal the schematic's; the lvs row is pending with a 'tool:' reason.
   * - RV13
     - With the loop extracted, half the setpoint mismatch samples at ss_hot
       found no operating point under KLU.
     - serious
     - The setpoint bench uses Sparse.
     - setpoint_mismatch, 30 of 30 samples run (exists).
   * - RV14
     - The whole-circuit rows printed "met on the schematic" while any kit
       standard cell came from its CDL.
     - minor
     - signoff/cobtrel.toml gives the kit cells of the top level the kit's
       GDS, which signoff extracts.
     - Every whole-circuit row in CI (exists).
   * - RV15
     - Documents put every pad-branch gate under 3.6 V, while the core's
       PMOS load, which esdneg does not measure, exceeds it.
     - minor
     - README.md and the datasheet name the measured gates and this case.
     - None, documents only.

CI time
-------

DR12 asks for the wall time of the whole CI run on 8 cores. The plan first
budgeted 30 minutes and 120 CPU minutes; since DR27 it budgets 30 minutes on
8 cores and 8 units, a unit being the analysis CPU time of the same CI's own
hold run at tt (analysis_cpu_s, which the hold bench prints from ngspice's
`rusage`), so that runs on different machines compare. Each run below is
``.ci/run`` on a clean clone with an empty HOME, timed by ``/usr/bin/time``
(user plus system time of every process it started). The first four runs
came before the hold bench printed its own CPU time, so they have no unit.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
     - Wall time
     - CPU time
   * - clean clone of f69e6d4 (first cut, schematic)
     - passed, SIGNOFF OPEN
     - 1594 s (26.6 minutes)
     - 184 minutes, recorded by the first cut
   * - clean clone of 8ffda9d (drawn leaves)
     - failed: three hold runs hit the 30 minute limit, one esd run stalled
     - 2502 s (41.7 minutes)
     - 296 minutes
   * - clean clone of 9c516d8 (drawn leaves)
     - passed, SIGNOFF OPEN, with only the rows of signoff/pending open
     - 2593 s (43.2 minutes)
     - 290 minutes
   * - clean clone of 936342c (esd at trtol 7), beside one small-start run
     - passed, SIGNOFF OPEN, with only the rows of signoff/pending open
     - 2311 s (38.5 minutes)
     - 267 minutes
   * - clean clone of 4c2cb15 (set-voltage reference, clock stop, settled
       rows; KLU and the early kick), nothing else running
     - failed: cobtrel SIGNOFF PASS with its four faults caught, xo_clampleaf
       and xo_core SIGNOFF PASS, xo_bias SIGNOFF FAIL (its start-up bench no
       longer found the loop's subcircuit, design_notes.rst)
     - 1790 s (29.8 minutes)
     - 10,704 s (178 minutes); the hold run at tt took 813.4 s of analysis,
       so 13.2 units
   * - clean clone of 7df7f93 (xo_bias mended), nothing else running
     - passed: cobtrel, xo_bias, xo_clampleaf and xo_core SIGNOFF PASS, the
       four faults of cobtrel caught, every row's figure as in the run of
       4c2cb15
     - 2031 s (33.9 minutes)
     - 12,192 s (203 minutes); the hold run at tt took 919.7 s of analysis,
       so 13.3 units
   * - clean clone of b763f2a (clean clock stop, EN timer as a schematic
       leaf), nothing else running
     - passed: cobtrel, xo_bias, xo_clampleaf and xo_core SIGNOFF PASS, the
       four faults of cobtrel caught
     - 1845 s (30.7 minutes)
     - 11,285 s (188 minutes); the hold run at tt took 885.2 s of analysis,
       so 12.7 units
   * - clean clone of a717449 (every leaf drawn and extracted), nothing
       else running
     - failed: cobtrel SIGNOFF FAIL, the loop detector deck of the model and
       loop benches found no operating point at ss_hot and ss_cold under KLU,
       so those rows gave no value and the set-string fault could not be
       judged (design_notes.rst, Whole circuit on extracted leaves); xo_aac,
       xo_bias, xo_clkbuf, xo_core and xo_entimer SIGNOFF PASS, xo_clampleaf
       SIGNOFF OPEN on its pending lvs row
     - 2901 s (48.4 minutes)
     - 18,958 s (316 minutes); the hold run at tt took 1063.3 s of analysis,
       so 17.8 units
   * - clean clone of a333fde (loop detector deck on Sparse)
     - failed: cobtrel SIGNOFF FAIL on its faults only, the set-string
       fault's set point lying past the end of the model's detector ramp at
       two corners (design_notes.rst, Whole circuit on extracted leaves); every
       row of cobtrel met; xo_aac, xo_bias, xo_clkbuf, xo_core and xo_entimer
       SIGNOFF PASS, xo_clampleaf SIGNOFF OPEN on its pending lvs row
     - 3979 s (66.3 minutes), as the run printed it
     - not read: of this run only its last lines were kept, without its CPU
       time or the hold run's analysis time
   * - clean clone of 8dcf822 (the model's detector ramp to 1.3 Vpp),
       nothing else running
     - passed: cobtrel SIGNOFF PASS with its four faults caught, xo_aac,
       xo_bias, xo_clkbuf, xo_core and xo_entimer SIGNOFF PASS, xo_clampleaf
       SIGNOFF OPEN on its pending lvs row; cobtrel's spec check took 3260 s
       and its faults 752 s
     - 4281 s (71.4 minutes)
     - 25,213 s (420 minutes); the hold run at tt took 1242.1 s of analysis,
       so 20.3 units
   * - clean clone of bca43dd (documents only), nothing else running
     - passed: cobtrel SIGNOFF PASS with its four faults caught, xo_aac,
       xo_bias, xo_clkbuf, xo_core and xo_entimer SIGNOFF PASS, xo_clampleaf
       SIGNOFF OPEN on its pending lvs row; cobtrel's spec check took 2656 s
       and its faults 819 s
     - 3720 s (62.0 minutes)
     - 20,653 s (344 minutes); the hold run at tt took 975.6 s of analysis,
       so 21.2 units

The run of 4c2cb15 met 30 minutes on 8 cores and missed 8 units by 5.2; the
run of 7df7f93, on the same machine, took 13.3 units and 33.9 minutes, with
its hold run at tt 13% slower than before, so the machine's speed moved the
minutes while the ratio stayed. In the run of 4c2cb15 the
five hold runs took 4,130 s of analysis together (5.1 units, 809 to 857 s
each), so hold alone leaves under 3 units for every other bench; by the runs
of the benches alone at revision 8db7590 (design_notes.rst, CI time), one esd
run costs about 0.6 units and there are ten. The two savings of DR27 (KLU and
the early kick, 21% of a hold run) are in that figure; fewer devices in the
loop's comparators was not tried. The run of b763f2a took 12.7 units and
30.7 minutes, the best ratio so far. With every leaf drawn, the hold run at
tt itself took 20% longer (1063.3 s against 885.2 s), and the whole run of
a717449 took 17.8 units, so the extracted loop and buffer cost the other
benches more than they cost hold. The passing run of 8dcf822 took 20.3 units
and 71.4 minutes; its hold run at tt took 1242.1 s of analysis against
1063.3 s in the run of a717449 on the same deck, 17% longer, which points
to the machine's speed rather than the design, and the set-string fault, whose five loop runs now ramp
further, alone took 742 s of wall time. The run of bca43dd, with the same
circuit and benches, took 21.2 units and 62.0 minutes. The miss stays open in
signoff/pending (ci_time) with the best figure.

The budget in CPU minutes was missed too, and stayed open after three
attempts. In the run of 936342c the five hold runs took 163 minutes of
wall time summed over their runs and the ten esd runs 94, with eight runs side
by side. hold needs its 50 ps step (DR11) over 300 cycles at five corners, and
one hold run at tt costs about 20 CPU minutes, so the hold runs alone need
about 99 of the 120 CPU minutes. The measures behind these figures, and the
steps that were taken to save time (fingers joined, hold from its operating
point in 14.4 us, esd at 200 ps with its pulse at 1 us, esd at ngspice's
default truncation tolerance), are in design_notes.rst under CI time. No row
was dropped or weakened. Meeting the budget would need fewer whole-circuit
runs, a shorter held window or a coarser step in hold, each of which weakens
a row, or a cheaper transistor model than the kit's.
