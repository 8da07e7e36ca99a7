Cobtrel datasheet
=================

Cobtrel is a 25 MHz Pierce crystal oscillator hard macro on IHP SG13G2 that
gives a processor its reference clock. An NMOS core amplifier with a PMOS
current-source load drives the crystal between the XIN and XOUT pads. A
constant-gm beta multiplier sets the start-up current, and a peak-detector
amplitude loop lowers that current once XIN reaches about 0.75 Vpp. An
AC-coupled differential-to-CMOS buffer squares XIN against XOUT, and a wake-up
sequencer holds CLK_OUT low until the amplitude is steady.

The loop's set voltage comes from its own reference, a Banba-type sum of a
PTAT and a CTAT current from npn13G2 diodes in rppd resistors, so it moves
little with process and temperature. The loop model, on the extracted leaves,
puts the settled XIN amplitude at 0.763 Vpp at tt and 0.70 to 0.82 Vpp over
the five corners (CI of 8dcf822).

Each pad carries a local diode-triggered SCR clamp whose N-well is tied to
VDD, so its anode junction is reverse-biased and adds little capacitance. A
reversed SCR beside it takes pulses that drive the pad below VSS. The SCRs are
instances of the project's two-transistor Verilog-A model (doc/scr_model.rst).

Block diagram
-------------

::

            VDD ──────────────┬───────────────────────────────┐
                              │                               │
     XIN pad ──┬── xo_clamp ──┤    xo_bias ── PBIAS, NBIAS, BIAS_OK ──► xo_aac ── ICORE ──┐
               │   (SCRs+leaf)│       ▲ ANALOG_EN                       ▲ RST  │AMP_OK   │
               ├── C1 (board) │       │                                 │      ▼AMP_REG  ▼
               ├──────────────┼───► gate    xo_core    drain ◄──────────────────────────┐
               │              │     (NMOS gm, PMOS load, Rfb XIN–XOUT)                   │
    crystal    │              │                                                          │
    (board)    │   XOUT pad ──┴── xo_clamp ── C2 (board) ────────────────────────────────┘
               │                                                                         │
               └──► xo_clkbuf (AC-coupled PMOS pair, XIN against XOUT) ── clk_raw ───────┤
                                                                                         ▼
     EN, REF_OK, AMP_OK, AMP_REG, SETTLE[1:0] ───► xo_seq ── clk_en ──► sg13g2_lgcp_1 ──► CLK_OUT
                                                     │ aac_rst, READY, analog_hold
                                                     ▼
                          ANALOG_EN = EN or analog_hold (held until the clock gate has closed)

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V. VSS is also the substrate tie.
   * - XIN, XOUT
     - analog pad
     - Crystal and load capacitors, placed on the board. Each pad is a kit
       bondpad with its own SCR clamp.
   * - EN
     - input
     - High runs the macro. Low stops CLK_OUT after a whole pulse, then
       powers the macro down and resets the sequencer.
   * - SETTLE1, SETTLE0
     - input
     - Settle count, the clock cycles of steady amplitude before release
       (see below).
   * - CLK_OUT
     - output
     - Gated 25 MHz clock, driven by sg13g2_buf_4.
   * - READY
     - output
     - High once CLK_OUT is released, driven by sg13g2_buf_2.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 100 C
   * - Crystal
     - 25 MHz at 8 pF load, 50 ohm ESR, 5 fF motional and 2 pF shunt
       capacitance (Lm = 8.110 mH)
   * - Load
     - 16 pF at each pad, so 8 pF in series. The benches place 15.5 pF of
       cap_cmim at each pad, and the pad, clamp, core and buffer add about
       0.5 pF.
   * - Board supply
     - 0.5 ohm and 1 nH of bond wire to each of VDD and VSS
   * - CLK_OUT load
     - one sg13g2_buf_4 input and 50 fF of wire

Use
---

Tie the crystal between XIN and XOUT and place a load capacitor from each pad
to ground. Raise EN to start the macro. The bias starts first, then the loop's
set-voltage reference, and REF_OK (BIAS_OK and the reference's own current
sense) releases the sequencer, which holds the core at full current so that
the amplitude grows from noise. Until REF_OK rises, both amplitude flags are
held low and the loop steers no current away from the core. Once AMP_OK is
synchronised to the crystal clock, the amplitude loop takes over. After the number of cycles that SETTLE selects
with the amplitude steady, the clock gate passes the next whole cycle to
CLK_OUT and READY rises. Do not use CLK_OUT before READY is high.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - SETTLE1, SETTLE0
     - Cycles
     - Use
   * - 0, 0
     - 16
     - Test setting. The clock is released inside the loop's settling and
       runs 342 to 421 ppm low for its first 100 cycles.
   * - 0, 1
     - 1024
     - Product setting
   * - 1, 0
     - 2048
     - Product setting
   * - 1, 1
     - 4096
     - Product setting

After a release at 16 cycles from the hold bench's kick, the clock comes within
100 ppm of its settled frequency 3.7 to 6.2 us (92 to 156 cycles) later at
the five corners (whole circuit, 40 us hold runs of ``make settle`` at
revision 79050da). Every product setting waits at least 1024 cycles, so
CLK_OUT is released with XIN inside 0.5 to 1.0 Vpp and the clock within
100 ppm. The amplitude loop itself settles with a time constant of 51 to
83 us (model, and 72 us in the long run at ss_hot), so at the longest code
the amplitude is still a few percent from its final value at release.

Lowering EN stops CLK_OUT first and then powers the macro down. The
sequencer takes EN through a two-flop synchroniser on the crystal clock and
drops clk_en and READY on a rising edge. The clock gate closes in the low
phase that follows, so the last CLK_OUT pulse is whole, and one edge later the
sequencer lets the analog enable fall: the bias, the core, the buffer and
the amplitude loop power down, clk_raw goes low and the sequencer is reset.
The last CLK_OUT pulse starts two or three clock edges after EN falls, the analog powers down
120 to 160 ns after EN, and at every phase of EN each CLK_OUT pulse and gap
keeps the length that the duty cycle gives it. If EN falls before the clock
is released, the macro powers down at once. If clk_raw has stopped while the
clock is released, an RC timer on EN powers the macro down 0.65 to 1.7 us
after EN falls (1.1 us at tt).

An EN pulse too short to power the macro down still stops CLK_OUT, and the
sequencer starts again from its first state, so READY rises only after a new
settle count. You can raise EN again while the crystal still rings, and READY
then rises only after the amplitude flags are true again. Note that a supply
ramp with EN tied high also starts the macro, because the sequencer stays in
reset until REF_OK rises.

Results
-------

The locked rows come first, then the project's own. Every figure is the
worst that the CI run of 8dcf822 (``signoff run signoff/cobtrel.toml`` on a
clean clone) printed for the row, over the five corners (tt, ss_hot, ss_cold,
ff_hot, ff_cold) unless the row names fewer. In that run every leaf (core,
bias, amplitude loop, clock buffer, clamp leaf, EN timer) was simulated from
its extracted layout (capacitance only), the kit's standard cells of the top
level from the kit's own layout, extracted, and the SCRs from the project's
Verilog-A model at the sizes measured in the clamp leaf's GDS. In the source
column, *extracted* names the drawn leaf that carries the figure, *whole
circuit* means the whole macro so built, and *model* means the Python model
with its parameters from block simulations of the same corner on the same
extracted leaves. README.md lists how drawing the loop, the buffer, the EN
timer and the SCRs moved each row.

.. list-table::
   :header-rows: 1
   :widths: 27 15 18 16 24

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
   * - negres_extracted, negative resistance
     - at least 250 ohm
     - 359.7 ohm
     - ss_hot
     - whole circuit
   * - negres_mismatch, 100 samples
     - at least 250 ohm
     - 340.1 ohm
     - ss_hot, sample 30
     - whole circuit
   * - xin_amplitude_low, 300 cycles after the bench's 7.0 pC kick
     - at least 0.5 Vpp
     - 0.642 Vpp
     - ss_hot
     - whole circuit
   * - xin_amplitude_high, the same cycles, largest at the start
     - at most 1.0 Vpp
     - 0.825 Vpp
     - ff_cold
     - whole circuit
   * - duty_cycle
     - 45 to 55%
     - 49.3 to 53.5%
     - ss_cold
     - whole circuit
   * - clock_typical
     - within 100 ppm
     - -29.3 ppm
     - tt
     - whole circuit
   * - clock_corners
     - within 100 ppm
     - -57.8 ppm
     - ss_cold
     - whole circuit
   * - clamp_capacitance
     - at most 120 fF
     - 108.8 fF
     - ss_hot
     - extracted clamp leaf with the SCR model
   * - clamp_leakage
     - at most 100 nA
     - 34.8 nA
     - ff_hot
     - extracted clamp leaf with the SCR model
   * - esd_clamp_voltage, 1 A pulse, pad against the macro's VSS
     - at most 3.6 V
     - 2.81 V
     - ff_cold, XOUT
     - whole circuit
   * - esd_no_latch
     - at most 10 uA
     - 0.019 uA
     - ff_cold, XIN
     - whole circuit
   * - esd_recovery_low
     - at least 0.5 Vpp
     - 0.643 Vpp
     - ss_hot, XOUT
     - whole circuit
   * - esd_recovery_high
     - at most 1.0 Vpp
     - 0.776 Vpp
     - ff_cold, XIN
     - whole circuit
   * - supply_running
     - at most 1000 uA
     - 455.7 uA
     - tt
     - whole circuit
   * - supply_powerdown
     - at most 2 uA
     - 0.034 uA
     - tt
     - whole circuit
   * - bias_startup, 1 us and 1 ms ramps and a dip to 0.5 V
     - 0.9 to 1.1
     - 1.000
     - every corner
     - extracted bias
   * - loop_stability
     - at least 45 deg
     - 115.1 deg
     - ff_cold
     - model
   * - model_startup, EN to READY from noise, SETTLE = 4096
     - at most 3 ms
     - 1.04 ms
     - ss_hot
     - model
   * - model_agreement
     - at most 10%
     - 0.32%
     - ss_hot
     - model against the negres bench
   * - phase_noise, stretch
     - at most -140 dBc/Hz
     - -143.8 dBc/Hz
     - ff_hot
     - model, estimate from .noise
   * - sequencer_bench
     - 0 failures
     - 0
     - no corner
     - logic in Icarus
   * - sequencer_reset
     - 0 unknowns
     - 0
     - no corner
     - logic in Icarus
   * - flow_routing
     - 0 violations
     - 0
     - no corner
     - stock OpenROAD flow
   * - flow_setup_slack, 5% derate
     - at least 0 ns
     - 23.00 ns
     - slow Liberty
     - stock OpenROAD flow
   * - flow_hold_slack, 5% derate
     - at least 0 ns
     - 0.166 ns
     - fast Liberty
     - stock OpenROAD flow
   * - settled_amplitude
     - 0.605 to 0.895 Vpp
     - 0.699 to 0.815 Vpp
     - ss_hot, ff_cold
     - model
   * - settled_amplitude_mismatch, 30 samples
     - 0.505 to 0.995 Vpp
     - 0.649 Vpp
     - ss_hot, sample 30
     - model
   * - loop_share_margin
     - at least 10 points
     - 14.7 points
     - ss_cold
     - model
   * - settled_bracket_high, fall from 0.9 Vpp beyond ripple
     - at least 0 mV
     - 2.70 mV
     - ff_cold
     - whole circuit
   * - settled_bracket_low, rise from 0.6 Vpp beyond ripple
     - at least 0 mV
     - 2.09 mV
     - ss_hot
     - whole circuit
   * - clock_stop, shortest CLK_OUT pulse and gap, EN at eight phases
     - at least 45%
     - 47.4%
     - tt
     - whole circuit
   * - vset_startup, 1 us and 1 ms ramps and a dip to 0.5 V
     - 0.9 to 1.1
     - 1.000
     - every corner
     - extracted loop and bias
   * - flags_at_rest, crystal at rest for 8 us after EN
     - at most 10% of VDD
     - 0.039%
     - ff_hot
     - whole circuit
   * - duty_mismatch, buffer alone, 30 samples
     - 45 to 55%
     - 47.8%
     - ff_cold, sample 22
     - extracted buffer
   * - setpoint_mismatch, 30 samples
     - 0.5 to 1.0 Vpp
     - 0.668 Vpp
     - ss_hot, sample 30
     - extracted loop and bias
   * - esd_negative_clamp_voltage, -1 A pulse, pad against the macro's VSS
     - at least -3.6 V
     - -3.02 V
     - ss_cold, XIN
     - whole circuit
   * - esd_oxide_voltage, 1 A pulse, the same gates as below
     - at most 3.6 V
     - 2.71 V
     - ff_cold, XOUT
     - whole circuit
   * - esd_negative_oxide_voltage, -1 A pulse, gates of the core's gm
       device, the buffer's input pair and the detector follower
     - at most 3.6 V
     - 3.37 V. The core's PMOS load, which the row does not measure,
       exceeds 3.6 V from gate to drain, briefly, at the leading edge of a
       pulse into XOUT, so it fails this bar.
     - ss_cold, XOUT
     - whole circuit
   * - hold_kick_offset
     - within 20 mV
     - 0.67 mV
     - ff_hot
     - whole circuit
   * - loop_in_control, steered current
     - at least 2 uA
     - 15.4 uA
     - ss_cold
     - whole circuit
   * - reenable_ready_after_flags
     - at least 0 ns
     - 730 ns
     - tt
     - whole circuit

The esd rows are taken at 1.32 V at every corner, with the pulse on each pad
in turn. The clamp voltage rows give the pad against the macro's VSS, which is
what the gates inside see. Against the board's ground, the pad also carries
the voltage across the VSS bond wire, through which the pulse returns, so a
reading at the package pins lies further from zero. In the CI run of bca43dd
(whole circuit, every leaf extracted) the pad reached 3.63 to 3.69 V on XIN
and 3.70 to 4.03 V on XOUT against the board's ground under 1 A, the highest
at ff_cold on XOUT, where it read 2.81 V against the macro's VSS. Under
-1 A it reached -4.12 to -4.21 V on XIN and -3.23 to -3.68 V on XOUT.

Curves
------

The curves below are drawn by ``make datasheet`` (doc/datasheet/plot.py) from
the run folders that ``make datasheet-runs`` writes, and each names its run
and revision in its lower left corner. The benches are in runs/datasheet.toml,
which CI does not read. The PNG files are generated, so do not edit them.

Negative resistance
~~~~~~~~~~~~~~~~~~~

.. figure:: datasheet/negres.png

   Negative resistance of the core alone at its port, against the core
   current set by the bench ICORE current (10 to 80 uA, mirrored about 8:1),
   at 0, 27 and 100 C. Extracted core, tt process and 1.2 V, bench
   ds_negres, run negres at revision a0f8752.

At the start-up current of the macro (50 uA of ICORE, 406 uA in the core) the
core alone gives 524, 491 and 409 ohm at 0, 27 and 100 C. Interpolated between
the swept points, the core keeps 250 ohm down to about 130 uA of core current
at 0 C, 140 uA at 27 C and 190 uA at 100 C.

XIN amplitude and duty cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: datasheet/hold.png

   Left, XIN peak-to-peak of every cycle from the kick at 0.25 us to 40 us.
   Middle and right, the XIN range over the 300 cycles that row 3 holds and
   the CLK_OUT duty cycle range after release, at each corner's temperature
   (ss corners drawn left, ff corners right of their temperature). Whole
   circuit with every leaf extracted, long hold runs of ``signoff sim
   runs/cobtrel_runs.toml settle`` at revision 9e08364.

.. list-table::
   :header-rows: 1
   :widths: 16 24 22 20 18

   * - Corner
     - XIN over 300 cycles
     - Duty cycle
     - Clock, last 100 cycles
     - Supply current
   * - tt
     - 0.698 to 0.754 Vpp
     - 49.6 to 52.6%
     - -18.8 ppm
     - 455.7 uA
   * - ss_hot
     - 0.642 to 0.691 Vpp
     - 50.4 to 53.4%
     - -34.6 ppm
     - 421.3 uA
   * - ss_cold
     - 0.645 to 0.693 Vpp
     - 49.7 to 53.5%
     - -29.9 ppm
     - 410.6 uA
   * - ff_hot
     - 0.759 to 0.821 Vpp
     - 50.3 to 52.2%
     - -8.0 ppm
     - 529.6 uA
   * - ff_cold
     - 0.762 to 0.825 Vpp
     - 49.3 to 51.9%
     - -5.6 ppm
     - 482.0 uA

Each run starts the crystal with a kick that puts 7.0 pC onto Cm, the same at
every corner. The kick starts XIN above 0.7 Vpp at tt and the ff corners, and
at every corner XIN then falls for several microseconds while the amplitude
loop takes over (left). The upper end of each XIN range above therefore comes
from the start, not from a rise over the 300 cycles.

The clock figure of these runs is taken over the last 100 of the 969 cycles
after release, at 36 to 40 us, where it drifts by under 0.2 ppm/us. The
first 300 cycles equal those of the hold bench, whose runs end at 12.65 us.
The envelope is still moving at 40 us, toward the settled amplitude that the
loop model gives (0.699 Vpp at ss_hot to 0.815 Vpp at ff_cold, every leaf
extracted). Two runs of 300 us (``make settled``) on the circuit of c677ff7,
with the loop and buffer still schematics, followed it until it settled: at
ss_hot at 0.680 Vpp with a time constant of 72 us, against 0.678 Vpp from the
model of that circuit, and at ff_cold at 0.779 Vpp with 45 us against
0.781 Vpp. With every leaf extracted, the 300 us run at ss_hot (revision
9e08364) settles at 0.699 Vpp with 77 us, against 0.699 Vpp from the model;
the run at ff_cold has not been completed. The model's rows
of the settled amplitude therefore hold it within the window less a
tolerance of 5 mVpp, and the bracket rows check the transistors in CI from
each edge of the 0.6 to 0.9 Vpp window.

Pad clamp
~~~~~~~~~

.. figure:: datasheet/clamp.png

   Left, pulse I-V of XIN's clamp: a 100 ns pulse with 1 ns edges from
   50 ohm, stepped from 0.6 to 57.5 V of source voltage in both signs, with
   the pad voltage to the macro's VSS and the pad current averaged over 80
   to 95% of the pulse. Right, the same points with the current's magnitude
   on a log scale, and the DC I-V (dotted) from a current stepped from 1 nA
   to 100 mA. Stars mark the trigger points. Extracted clamp leaf with the
   SCR model (spice/xo_clamp.spice), both pads' clamps and bondpads, and the
   macro's decoupling network, tt at 27 C. Running means VDD at 1.32 V
   through the bond wires, unpowered means VDD not driven. The kit's dual
   diodes are six pairs of diodevdd_2kv and diodevss_2kv on the same running
   bench. Benches ds_clampiv, ds_clampdc and ds_diodeiv, runs clampiv and
   diodeiv at revision a0f8752 and clampdc at revision acb37e2.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, tt
     - SCR clamp, running
     - SCR clamp, unpowered
     - Six kit diode pairs, running
   * - DC trigger, positive
     - 2.11 V at 0.25 mA
     - 3.05 V at 0.13 mA
     - no snapback
   * - DC trigger, negative
     - -1.71 V at 0.63 mA
     - -1.71 V at 0.63 mA
     - no snapback
   * - Pulse trigger, positive
     - 2.10 V at 0.11 mA
     - none, conducts from 0.98 V at 0.4 mA
     - no snapback
   * - Pulse trigger, negative
     - -2.12 V at 1.5 mA
     - -2.12 V at 1.5 mA
     - no snapback
   * - Pad at +1 A, end of pulse
     - 2.14 V
     - 2.14 V
     - 4.21 V
   * - Pad at -1 A, end of pulse
     - -2.70 V
     - -2.70 V
     - -2.01 V
   * - Highest pad voltage, 57.5 V source (+1.09 A)
     - 2.75 V
     - 2.22 V
     - 5.45 V
   * - Capacitance at a 0.6 V pad bias
     - 108.5 fF (clamp_capacitance row)
     -
     - 306.7 fF at 1.32 V

The trigger voltage of a diode-triggered SCR is about (n + 1) x 0.8 V, which
is 3.2 V for the three trigger diodes. With VDD not driven the DC trigger lies
at 3.05 V. In a 100 ns pulse the unpowered clamp does not reach that voltage,
because the anode junction forward-biases into an N-well that the 44 pF of
decoupling holds near VSS, and the substrate resistance then turns the SCR on
from about 1 V. Running, the N-well sits at VDD and the clamp triggers near
VDD + 0.8 V.

The kit's dual diodes are sized as they would be to hold a 1 A pulse near
3.6 V. Between ideal rails at 1.32 V, five, six and seven pairs hold +1 A at
3.99, 3.71 and 3.51 V and -1 A at -2.21, -2.01 and -1.86 V, and add 256, 307
and 358 fF. On the running bench the positive current returns through the VDD
bond wire, so six pairs hold the pad at 4.21 V at the end of the pulse. A
supply clamp inside the macro would take out up to the 0.5 V of that wire.
Note that this bench has no load capacitor on the pulsed pad, so its highest
pad voltage lies above the whole-circuit esd row's.

Start-up from noise
~~~~~~~~~~~~~~~~~~~

.. figure:: datasheet/startup.png

   Left, the model's XIN envelope from noise after EN at each corner, with
   the release of CLK_OUT marked, at SETTLE = 4096. Right, the envelopes of
   the 40 us hold runs (dashed), aligned at the release. The model's
   envelope ends where the settle count starts, 164 us before the release,
   so none of it falls inside the right panel's window. Model run at the five corners at revision f3ee763 (``make
   datasheet-runs-model``) and hold runs of ``make settle`` at revision
   9e08364, both with every leaf extracted, as the figure's footnote names
   them.

The model starts from the noise at XIN that .noise gives over the crystal's
bandwidth (0.16 to 0.29 uVpp), grows it with the negative resistance of a
describing function of the core taken from short transistor runs, and adds
the synchroniser, the loop's capture and the settle count. The start-up from
EN to READY is 0.75 ms at tt, 1.04 ms at ss_hot, 0.90 ms at ss_cold, 0.70 ms
at ff_hot and 0.62 ms at ff_cold, of which 164 us is the settle count (model
run at revision f3ee763, every leaf extracted).
doc/model.rst gives the equations and what is simulated for each parameter.

Frequency pulling
~~~~~~~~~~~~~~~~~

.. figure:: datasheet/pulling.png

   Shift of the load frequency with capacitance added at each pad, from the
   model, with the SCR clamp (dots) and six pairs of the kit's dual diodes
   (squares) marked at their capacitance at a 0.6 V pad bias. The legend
   gives the slope and the frequency error of the unloaded pad at each
   corner.

Added at both pads, 1 fF moves the clock by -0.011 to -0.016 ppm. The clamp's
105 to 109 fF costs 1.2 to 1.7 ppm, and the six diode pairs' 301 to 329 fF
would cost 3.4 to 4.9 ppm (model run at revision f3ee763, every leaf
extracted). The frequency error that remains comes mostly from
the corners of the load capacitors, which the benches draw from the kit's
cap_cmim.

Phase noise
~~~~~~~~~~~

.. figure:: datasheet/phase_noise.png

   Phase noise in Leeson's form from the noise of the loaded port with the
   core at its regulated current and XIN at the loop model's settled
   amplitude, with the crystal's loaded Q. An estimate from .noise, because
   ngspice has no periodic noise analysis. Model run at revision f3ee763,
   every leaf extracted.

At 10 kHz the estimate is -146.5 dBc/Hz at ss_cold to -143.8 dBc/Hz at
ff_hot, so the stretch row of -140 dBc/Hz is met at every corner. The
estimate takes the core at the current that the loop holds (24.8 to 31.6 uA
of ICORE) and XIN at the settled amplitude (0.699 to 0.815 Vpp), and a clocked buffer's noise is
not in it. Taken at the start-up bias on the circuit before the set-voltage
reference, the estimate read -135.9 to -140.2 dBc/Hz.

Layout
------

Every leaf of the macro is drawn by a Magic script (layout/) that places the
kit's devices and wires them, and the views below are generated by ``make
plots``. The top level, with its pads, decoupling capacitors, clock gate and
sequencer, is not drawn. Each area is CELL.area_um2 from the leaf's own
configuration, and the total counts the clamp leaf once for each pad.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Leaf
     - Area (um2)
     - Run
   * - xo_core, core amplifier
     - 1,968.6
     - signoff run signoff/xo_core.toml at f76ce7e
   * - xo_bias, bias
     - 7,278.2
     - signoff run signoff/xo_bias.toml at b763f2a
   * - xo_aac, amplitude loop
     - 27,137
     - signoff run signoff/xo_aac.toml at cd37dfc
   * - xo_clkbuf, clock buffer
     - 5,660.1
     - signoff run signoff/xo_clkbuf.toml at f76ce7e
   * - xo_clampleaf, clamp leaf with both SCRs (two)
     - 2 x 5,089.5
     - signoff run signoff/xo_clampleaf.toml at f76ce7e
   * - xo_entimer, EN timer
     - 1,924.4
     - signoff run signoff/xo_entimer.toml at edd1077
   * - Leaves in all
     - 54,147.3
     -

The matched devices are drawn as the circuit needs them. In the loop, the
detector follower and its replica, the steering pair and the reference pair
are each common-centroid with dummies at both ends, and the reference's
npn13G2 form a 3 x 3 array with the unit device at its centre and the eight
units of the ratioed device around it. In the buffer, the PMOS input pair is
common-centroid, and its coupling capacitors, bias resistors and gate clamps
are mirrored about the pair's axis, so XIN and XOUT each see 3.96 fF of
wiring. Each SCR is a cell of its own, drawn to the model's w, la, lk and
lnw under the pad metal (doc/scr_model.rst, Layout).

.. figure:: layout/xo_core.png

   Core amplifier, xo_core.

.. figure:: layout/xo_bias.png

   Bias, xo_bias.

.. figure:: layout/xo_aac.png

   Amplitude loop, xo_aac.

.. figure:: layout/xo_clkbuf.png

   Clock buffer, xo_clkbuf.

.. figure:: layout/xo_clampleaf.png

   Clamp leaf with its two SCRs, xo_clampleaf.

.. figure:: layout/xo_entimer.png

   EN timer, xo_entimer.

Reproducing the curves
----------------------

matplotlib draws the curves. It is installed with ``pip install
matplotlib``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - What it does
   * - ``make datasheet-runs``
     - runs the datasheet benches at tt and the model at the five corners
       into build/datasheet/, with a stamp.txt of the revision and command in
       each folder
   * - ``make datasheet SETTLE_RUN=FOLDER@REVISION``
     - draws every curve into doc/datasheet/ from those folders and from the
       long hold runs of ``signoff sim runs/cobtrel_runs.toml settle``
   * - ``make datasheet-runs-transistor``, ``make datasheet-transistor``
     - the same for the transistor curves alone
