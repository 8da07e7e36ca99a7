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
       hold rows at every corner. The seqbench case is not written yet.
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
     - hold exists and prints the minimum of XOUT and the mean ICORE voltage,
       which gives the core current, at every corner. A direct print of the
       steering current is not written yet.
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
     - The Icarus reset case and the whole-circuit supply ramp are not written
       yet and are listed in signoff/pending.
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
     - hold at every corner prints the held amplitude. The loop bench is not
       written yet.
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
     - The wall time of CI is recorded below. A hold run of 20 us takes
       about 14 CPU minutes, over the 8 minutes that the plan budgets, because
       the clock frequency is taken once the amplitude loop has settled.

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
     - The sequencer counts on AMP_REG. The start-from-noise case at 0 C is
       not written yet and is listed in signoff/pending.
   * - DR14
     - The only drawn clamp part is the trigger chain, which has no pad
       terminal, so an extracted clamp capacitance would leave out the pad to
       anode metal.
     - serious
     - The clamp's pad to anode and cathode metal, with a pad pin, are drawn
       in the trigger chain's layout, and clampcap uses that extracted pad
       capacitance in place of the 20 fF estimate.
     - Not built yet. The layout is listed in signoff/pending, with this rule
       in its reason.

CI time
-------

DR12 asks for the wall time of the whole CI run on 8 cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - ``.ci/run`` on a clean clone of f69e6d4, 8 cores, empty HOME
     - 1594 s (26.6 minutes), of which the sign-off took 1589 s
