Oscillator model
================

The model in model/ describes the Pierce oscillator by its small-signal
two-node circuit, a describing function of the core, the crystal's envelope
equation and the amplitude loop. Every parameter comes from block simulations
that the same sign-off run makes at the same corner, through two command
benches of signoff/cobtrel.toml:

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Rows
   * - model
     - ``python3 -m model.bench``
     - model_agreement, model_startup, phase_noise (stretch)
   * - loop
     - ``python3 -m model.loop``
     - loop_stability

Both run their decks in ngspice with the corner's models and netlists
($SIGNOFF_HEADER and $SIGNOFF_NETLIST: the drawn core, bias and clamp leaf as
extracted, the amplitude loop and clock buffer as schematics), and stop with a
non-zero exit when a simulation fails or a result cannot be read. Only the
crystal (Lm, Cm, Rm, C0) is taken as data, from benches/board.spice. The model
bench writes model.json and the loop bench loop.json in the run's folder, for
the datasheet's plots. Run one corner while you work:

.. code-block:: sh

   signoff sim signoff/cobtrel.toml model --corner tt --samples 0 -j 1
   signoff sim signoff/cobtrel.toml loop --corner tt --samples 0 -j 1

Negative resistance
-------------------

The port is reduced to three branches and the core's transconductance. Y1
joins XIN to ground, Y2 joins XOUT to ground, and Y3 joins the two pads, each
a conductance and a capacitance. The motional arm sees

.. math::

   Z_c = \frac{Y_1 + Y_2 + g_m}{Y_1 Y_2 + Y_3 (Y_1 + Y_2 + g_m)},
   \qquad R_{neg} = -\mathrm{Re}\, Z_c

and the XIN voltage per unit of motional current is Y2 divided by the same
denominator. Each branch is summed from blocks simulated alone in
benches/model_port.spice, each in a circuit of its own with its own supply:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - gm, go, Rfb conductance, input conductance
     - core with its bias and amplitude loop (RST high), two-port at 1 MHz
   * - core capacitances at XIN, XOUT and across
     - the same two-port at 25 MHz
   * - buffer loading
     - clock buffer with its own bias, pads held at the port's DC levels, 25 MHz
   * - clamp loading
     - xo_clamp at each pad's DC level, 25 MHz
   * - pad and board capacitor
     - bondpad and one 101.6 um cap_cmim alone, 25 MHz
   * - C0
     - 2 pF from the board deck, in Y3

The transistors' figure is the real part of the port impedance at 25 MHz of
the whole loaded port with C0, exactly as benches/negres.spice takes it, run in
the same deck. The row model_agreement holds the difference within 10%. Note
that the kit's bondpad model is a placeholder with no capacitance, so the pad
adds nothing to either figure.

Start-up from noise
-------------------

The envelope A of XIN grows as

.. math::

   \frac{dA}{dt} = A\,\frac{R_{neg}(A) - R_m}{2 L_m},
   \qquad \tau = \frac{2 L_m}{R_{neg} - R_m}

integrated in ln A. Rneg(A) uses the core's describing function: the port of
negres without the clock buffer is driven by a 25 MHz current in place of the
motional arm at five amplitudes (0.2 to 1.8 mA, ramped over 200 ns, 1.2 us
runs at a 400 ps step), the fundamental of the port voltage gives Zc, and the
two-node formula is solved for an effective Gm(A). The model then puts Gm(A)
into the whole port, buffer included, and interpolates linearly in A from the
small-signal gm at zero amplitude.

The start is the noise at XIN, from .noise of the loaded port at 25 MHz
integrated over the crystal's noise bandwidth (pi/2) f0/Q with Q = omega Lm /
Rm. AMP_OK and AMP_REG are read off a detector run
(benches/loop_detector.spice, the loop released, XIN ramped from 0.3 to
1.1 Vpp through the core's gate resistor). READY follows once the envelope
has reached both flags' amplitudes, after two synchroniser cycles, the settle
count and two register cycles. The count is 4096 cycles, the largest product
code, and can be changed with the environment variable COBTREL_SETTLE_CYCLES.
If the envelope stops growing before the flags rise, READY never rises, and
startup_ms prints the model's horizon of 100 ms with a line that says so.

As a check, the model at ss_cold takes 266 us to grow from 0.05 to
0.534 Vpp, against 231 us in the whole-circuit run of doc/design_notes.rst
(Start from a small amplitude).

Frequency pulling
-----------------

The oscillation frequency is where the motional reactance cancels the port's:

.. math::

   \omega L_m - \frac{1}{\omega C_m} + \mathrm{Im}\, Z_c(\omega) = 0

solved with gm scaled down until Rneg equals Rm, as the loop holds it. Without
gm this is the load resonance 1 / (2 pi sqrt(Lm Cm CL / (Cm + CL))) with
CL = C3 + C1 C2 / (C1 + C2). The model sweeps the capacitance added at each
pad from 0 to 500 fF, and prints the slope (ppm_per_ff, per fF at both pads)
and what the clamp and a dual-diode protection cost. The clamp is taken at a
0.6 V pad bias from 50 ohm, as clampcap takes it. The alternative is six
pairs of the kit's diodevdd_2kv and diodevss_2kv, the set that reaches about
3.6 V at 1 A by DC into VDD in the same deck (diodes_v_at_1a, 3.59 V at tt).

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise is an estimate from
.noise at the start-up operating point, in Leeson's form:

.. math::

   \mathcal{L}(f_m) = \frac{F k T}{2 P_s}
   \left[1 + \left(\frac{f_0}{2 Q_L f_m}\right)^2\right]
   \left(1 + \frac{f_c}{f_m}\right)

F k T is the open-circuit noise density of the port at 25 MHz, plus 4kTRm,
over 4 Rm. Ps is Im^2 Rm / 2 at the set amplitude, QL is omega Lm over Rm plus
the port's passive loss, and fc is the corner below which the port's
input-referred noise doubles (none was found below 25 MHz at any corner, so
fc is zero). With QL near 15,000 the resonator's corner lies near 800 Hz, so
at 10 kHz the estimate sits on the floor.

Amplitude loop
--------------

Around the held amplitude A0 the loop is a product of block gains:

.. math::

   T(s) = \frac{k_{det}\, g_{steer}\, \partial R/\partial I}{|\partial R/\partial A|}
   \cdot \frac{1}{(1 + s/p_{env})(1 + s/p_{hold})},
   \qquad p_{env} = \frac{A_0\, |\partial R/\partial A|}{2 L_m}

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - k_det (HOLD per Vpp at XIN), g_steer (ICORE current per HOLD volt)
     - loop_detector: amplitude loop and bias with the core's ICORE diode, XIN ramped
   * - dR/dI, dR/dA and the held point A0, I0
     - loop_describing: core with pads, clamps, load capacitors and C0 at a bench ICORE current, driven at 25 MHz. Three runs around the set point give a plane in amplitude and current, crossed with the steering line, and three more around that crossing give the slopes and the held point
   * - p_hold
     - loop_detector held at A0 with a 3% step up and back; the slower of the two 63% times, at least one cycle

The phase margin is 180 degrees plus the phase of T at the crossover, and
180 degrees when the gain never reaches one.

Results
-------

These figures come from the model with parameters from the drawn core, bias
and clamp leaf as extracted and the amplitude loop and buffer as schematics,
in `signoff sim signoff/cobtrel.toml model --samples 0 -j 1` at revision
bdc3809 and the same command for loop at the revision that carries this
document, one corner after another.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Rneg, model (ohm)
     - 475.5
     - 345.4
     - 337.5
     - 574.1
     - 613.2
   * - Rneg, transistors (ohm)
     - 473.7
     - 344.0
     - 335.9
     - 572.8
     - 611.3
   * - rneg_error_pct
     - 0.37
     - 0.41
     - 0.47
     - 0.24
     - 0.31
   * - start-up time constant (us)
     - 38.1
     - 54.9
     - 56.4
     - 30.9
     - 28.8
   * - noise at XIN (uVpp)
     - 0.22
     - 0.17
     - 0.15
     - 0.32
     - 0.28
   * - AMP_OK reached (ms)
     - 0.64
     - 0.95
     - 1.02
     - 0.51
     - 0.48
   * - startup_ms, EN to READY
     - 0.83
     - 1.11
     - 1.19
     - 0.70
     - 0.67
   * - ppm_per_ff
     - -0.0129
     - -0.0110
     - -0.0109
     - -0.0150
     - -0.0153
   * - clamp (fF, ppm)
     - 106.5, -1.38
     - 108.5, -1.20
     - 107.8, -1.19
     - 105.5, -1.60
     - 104.8, -1.62
   * - six diode pairs (fF, ppm)
     - 311, -4.0
     - 329, -3.6
     - 310, -3.4
     - 318, -4.8
     - 301, -4.6
   * - pn_10k_dbc, estimate
     - -137.8
     - -140.2
     - -139.3
     - -137.2
     - -135.9
   * - held amplitude A0 (Vpp)
     - 0.733
     - 0.721
     - 0.556
     - 1.020
     - 0.791
   * - loop gain at DC
     - 2.14
     - 1.33
     - 1.30
     - 2.05
     - 2.99
   * - crossover (krad/s)
     - 7.7
     - 3.9
     - 4.1
     - 8.8
     - 11.0
   * - phase_margin_deg
     - 117.8
     - 138.9
     - 140.2
     - 119.3
     - 109.5

Each corner of the model bench takes about 65 s of CPU and each corner of
the loop bench about 47 s (tt, one ngspice at a time).

The envelope pole (3.9 to 4.9 krad/s) dominates the loop, and the detector follows
a step within one cycle, so the margin stays near 90 degrees plus the angle
that the envelope pole leaves. The model's held amplitude is not the hold
bench's: 1.02 against 0.76 to 0.82 Vpp at ff_hot and 0.56 against 0.64 to
0.69 Vpp at ss_cold. The loop's describing runs leave out the buffer and the
detector's loading and take a plane through four points, so A0 is only a
guide to the operating point and hold remains the amplitude's judge. Note
also that hold ends 12 us after its kick, well inside the loop's settling
(below), so part of that difference is the hold bench's own.

Step response on transistors
----------------------------

benches/loop_step.spice checks the loop once outside CI, at tt: the core,
bias, amplitude loop, clamps, pads, load capacitors and the crystal (no clock
buffer or sequencer) start at 0.73 Vpp with the loop released, and a 2 uA
bench current is added to ICORE at 80 us. benches/loop_step.py fits the XIN
envelope from 20 us on with one time constant for both the start's drift and
the step. Run it with:

.. code-block:: sh

   signoff sim runs/cobtrel_runs.toml loopstep --corner tt --samples 0 -j 1

For a current step ΔI the model gives a first-order answer, since the
detector's pole lies far above the crossover:

.. math::

   \Delta A = \frac{(\partial R/\partial I)\, \Delta I}{|\partial R/\partial A|\,(1 + T_0)},
   \qquad \tau_{cl} = \frac{1}{p_{env}\,(1 + T_0)}

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Model (loop bench)
     - Transistors (loop_step)
   * - amplitude shift for 2 uA
     - 15.5 mVpp
     - 14.8 mVpp
   * - time constant
     - 78 us
     - 68 us
   * - overshoot
     - none (phase margin 118 degrees)
     - none
   * - held amplitude
     - 0.733 Vpp
     - 0.721 Vpp

The transistor run took 27 minutes of CPU (revision 3e68cd8 with the fit of
the following commit). Note that the loop settles with a time constant near
70 us, so the 300 cycles (12 us) of the hold bench end well before the
amplitude has settled, and a SETTLE count of 4096 cycles (164 us) covers
about two time constants.

Phase noise misses the stretch row's -140 dBc/Hz at four corners. It is the
port's open-circuit noise at 25 MHz with the core at full start-up current.
