Oscillator model
================

The model in model/ describes the Pierce oscillator by its small-signal
two-node circuit, a describing function of the core, the crystal's envelope
equation and the amplitude loop. Every parameter comes from block simulations
that the same sign-off run makes at the same corner, through three command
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
     - loop_stability, settled_amplitude, loop_share_margin
   * - loop_settled
     - ``python3 -m model.loop settled``
     - settled_amplitude_mismatch (30 samples)

All three run their decks in ngspice with the corner's models and netlists
($SIGNOFF_HEADER and $SIGNOFF_NETLIST: the drawn core, bias and clamp leaf as
extracted, the amplitude loop and clock buffer as schematics), and stop with a
non-zero exit when a simulation fails or a result cannot be read. Only the
crystal (Lm, Cm, Rm, C0) is taken as data, from benches/board.spice. The model
bench writes model.json, the loop bench loop.json and loop_settled
settled.json in the run's folder, for the datasheet's plots. Run one corner
while you work:

.. code-block:: sh

   signoff sim signoff/cobtrel.toml model --corner tt --samples 0 -j 1
   signoff sim signoff/cobtrel.toml loop --corner tt --samples 0 -j 1
   signoff sim signoff/cobtrel.toml loop_settled --corner ff_hot --samples 3 -j 1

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
.noise, in Leeson's form:

.. math::

   \mathcal{L}(f_m) = \frac{F k T}{2 P_s}
   \left[1 + \left(\frac{f_0}{2 Q_L f_m}\right)^2\right]
   \left(1 + \frac{f_c}{f_m}\right)

It is taken where the product runs, at the loop's settled amplitude A0 and
with the core at its regulated current I0, both from the loop analysis below,
which the model bench runs for itself. If the start stalls before the flags
rise, as with the planted fault aac_tail_half, the loop never takes over and
the estimate is taken at the stall amplitude with the core at its full
current. benches/model_noise.spice holds the
loaded port of negres (pads, clamps, clock buffer, board capacitors and C0)
with the loop released and the core's ICORE diode fed by a bench current of
I0, and runs .noise about that operating point. F k T is the port's
open-circuit noise density at 25 MHz, plus 4kTRm, over 4 Rm. Ps is
Im^2 Rm / 2 with Im the motional current that gives A0 at XIN, QL is omega Lm
over Rm plus the port's passive loss, and fc is the corner below which the
port's input-referred noise doubles (none was found below 25 MHz at any
corner, so fc is zero). With QL near 15,000 the resonator's corner lies near
800 Hz, so at 10 kHz the estimate sits on the floor. Note that the bench
current carries no noise, so the steering tail's own noise, which reaches the
core through its 8:1 mirror, is left out. At the regulated current the
port's open-circuit noise at 25 MHz is about 8 dB below its level at the
start-up bias (6.1 against 15.2 nV/sqrt(Hz) at tt), where the estimate missed
the stretch row at four corners.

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
   * - steering curve ICORE(A), full current, k_det (HOLD per Vpp at XIN), g_steer (ICORE current per HOLD volt), AMP_REG's share
     - loop_detector: amplitude loop and bias with the core's ICORE diode, XIN held at 0.3 Vpp, ramped to 1.3 Vpp at 13 mV a cycle, then held for 15 cycles
   * - the held point A0, I0, dR/dA and dR/dI
     - loop_describing: core with pads, clamps, load capacitors and C0 at a bench ICORE current, driven at 25 MHz, with the pads' DC settled
   * - p_hold
     - loop_detector held at A0 with a 3% step up and back; the slower of the two 63% times, at least one cycle

HOLD trails the ramp, because the detector's follower must charge the hold
capacitor further each cycle. On the plateau HOLD settles within 10 cycles,
and its rise there, over the detector's gain, gives the lag as an amplitude
(21 to 34 mVpp at the five corners). Each ramp cycle's HOLD and ICORE are
therefore taken at its envelope less the lag. A run held at 0.58 Vpp at
ss_cold gives the same ICORE within 0.2 uA. ICORE follows HOLD at once, so
the core's share at AMP_REG's rise needs no such correction. It is the ramp's
ICORE at the instant AMP_REG crosses half the supply, over the full current
held at 0.3 Vpp. AMP_REG's own filter lets the ramp move on for about
0.7 cycle first, so this share reads about 2 percentage points below a slow
ramp's, on the safe side of the margin.

The set point is where the steering leaves the core half of its full
current. Three describing runs about it, at 0.9 and 1.1 times the amplitude
with 0.85 times the current and at the set point with 1.15 times, give a
plane Rneg(A, I), read 0.6 to 1.2 us into the drive. That plane only finds a
first crossing with the steering curve, where Rneg equals Rm, and gives
dR/dI for small moves onto the curve. Two points on the steering curve are
then taken with the pads' DC settled: the first at that crossing, the second
where the first plane's slope along the curve puts the crossing, at least 3%
of the amplitude away. Each point's Rneg is carried along ICORE onto the
curve at its own amplitude, and A0 is where the straight line between the two
gives Rm, with I0 the curve's current there. The curve is taken as a parabola
within 0.05 Vpp of each amplitude. The loop bench settles a third point at A0
with 1.15 times I0, and its offset from the line gives dR/dI at the held
point, and the line's slope less dR/dI times the curve's slope gives dR/dA.
At ss_cold a plane through all three settled points puts A0 within 0.13 mVpp
of the line's.

The pads' DC follows the drive through Rfb and the core with a time constant
of about 1 us at ff_hot and 3 us at ss_cold, and in that time Rneg moves by
7 to 14 ohm, which is worth 30 mVpp of A0. A settled point therefore
starts from a lead run of 1.68 us from the operating point, whose pad levels
over four windows of 8 cycles, from 0.4 us on, are carried to where they head
for by Aitken's extrapolation. Later runs of 1.36 us start there through
.ic on both pads. The drive starts at its crest, so the port's capacitors
take no DC step from it. Each run's gap is the mean of a pad over its first
window less the level that its three windows head for, and the start moves
back by the gap over alpha, the gap per volt of start, which two runs
measure. The first correction takes alpha as one. A point counts as settled
when the correction is within 1 mV on both pads, with alpha taken as 0.1
until it is measured, so that a first run passes only with a gap under
0.1 mV. That tolerance is worth about 0.2 ohm or 0.5 mVpp of A0. The
point's fundamentals are then taken over the settled run's last 24 cycles.
A point that has not settled after five runs stops the bench. From the
second point on, alpha and the offset between the lead run's guess and the
settled start carry over, so a point takes two to five runs. The settled state agrees with a 20 us run from the operating point
within 0.1 ohm at ff_hot (43.26 ohm at 1.015 Vpp and 38.7 uA), and within
0.2 ohm at ss_cold, where that run still creeps at its end. At tt and ss_cold
two forms of drive (a sine ramped in over 200 ns and a cosine from its crest)
give the same A0 within 0.3 mVpp.

The settled share is I0 over the full current, and loop_share_margin is
AMP_REG's share less that, in percentage points. The phase margin is
180 degrees plus the phase of T at the crossover, and 180 degrees when the
gain never reaches one. ``python3 -m model.loop settled`` runs the same
steps up to A0 and leaves out the third settled point and the hold pole, for
the mismatch samples of settled_amplitude_mismatch.

Results
-------

These figures come from the model with parameters from the drawn core, bias
and clamp leaf as extracted and the amplitude loop and buffer as schematics,
in ``signoff sim signoff/cobtrel.toml model`` and ``loop`` at each corner, one
ngspice run at a time per bench, at revision c677ff7.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Rneg, model (ohm)
     - 519.3
     - 361.6
     - 445.5
     - 542.5
     - 656.0
   * - Rneg, transistors (ohm)
     - 518.5
     - 360.4
     - 444.9
     - 541.1
     - 655.1
   * - rneg_error_pct
     - 0.17
     - 0.34
     - 0.13
     - 0.27
     - 0.12
   * - start-up time constant (us)
     - 34.6
     - 52.1
     - 41.0
     - 32.9
     - 26.8
   * - noise at XIN (uVpp)
     - 0.26
     - 0.18
     - 0.20
     - 0.32
     - 0.34
   * - AMP_OK reached (ms)
     - 0.54
     - 0.85
     - 0.68
     - 0.51
     - 0.41
   * - startup_ms, EN to READY
     - 0.73
     - 1.01
     - 0.86
     - 0.68
     - 0.60
   * - ppm_per_ff
     - -0.0131
     - -0.0112
     - -0.0111
     - -0.0155
     - -0.0155
   * - clamp (fF, ppm)
     - 106.5, -1.41
     - 108.5, -1.22
     - 107.8, -1.21
     - 105.5, -1.65
     - 104.8, -1.65
   * - six diode pairs (fF, ppm)
     - 311, -4.1
     - 329, -3.7
     - 310, -3.5
     - 318, -4.9
     - 301, -4.7
   * - pn_10k_dbc, estimate
     - -145.3
     - -145.7
     - -146.4
     - -143.7
     - -144.6
   * - steady set point (Vpp)
     - 0.712
     - 0.704
     - 0.695
     - 0.749
     - 0.731
   * - detector lag on the ramp (mVpp)
     - 23.6
     - 32.1
     - 25.7
     - 23.4
     - 18.7
   * - settled_vpp, A0 (Vpp)
     - 0.735
     - 0.678
     - 0.698
     - 0.771
     - 0.781
   * - core current at A0, I0 (uA)
     - 25.4
     - 26.3
     - 23.4
     - 30.1
     - 25.3
   * - settled share of the tail (%)
     - 45.5
     - 54.3
     - 49.2
     - 46.8
     - 39.6
   * - AMP_REG's share (%)
     - 77.3
     - 79.5
     - 72.6
     - 84.4
     - 78.6
   * - share_margin_pct (points)
     - 31.8
     - 25.2
     - 23.4
     - 37.6
     - 39.0
   * - envelope pole (krad/s)
     - 5.7
     - 4.9
     - 6.0
     - 5.2
     - 5.9
   * - loop gain at DC
     - 1.94
     - 1.45
     - 1.72
     - 1.78
     - 2.30
   * - crossover (krad/s)
     - 9.4
     - 5.2
     - 8.4
     - 7.6
     - 12.3
   * - phase_margin_deg
     - 120.9
     - 133.6
     - 125.6
     - 124.2
     - 115.7
   * - 1/(p_env (1 + T0)) (us)
     - 60
     - 83
     - 61
     - 69
     - 51

Each corner of the model bench takes 51 to 62 s of CPU and each corner of the
loop bench 34 to 38 s, by the benches' own cpu_s, with several benches
running side by side. Each sample of loop_settled takes about 19 s, of which
the detector run takes 8.5 s.

Every corner meets settled_amplitude (0.678 to 0.781 Vpp) and
loop_share_margin (23.4 points or more). The five crossings of
runs/crossings.toml give 0.692 to 0.777 Vpp with share margins of 24.9 points
or more and phase margins of 118.7 to 129.4 degrees (``signoff sim
runs/crossings.toml loop`` at each crossing, revision c677ff7), and the 30
mismatch samples of loop_settled at ss_hot give 0.646 to 0.738 Vpp.

Before the set-voltage reference, on the circuit of revision 1cf3e28, this
model put A0 at 0.718, 0.700, 0.566, 0.975 and 0.771 Vpp and the share margin
at 14.1, 10.9, 8.4, 23.5 and 19.2 points, and the loop bench of the first
describing window (0.6 to 1.2 us into the drive, no lag correction) put A0
at 0.733, 0.721, 0.556, 1.020 and 0.791 Vpp. On that circuit the settled pads
moved A0 by +3, +0, +28, -33 and -4 mVpp, and the detector's lag, with the
held point found on the steering curve, by -19, -21, -16, -12 and -15 mVpp.

The envelope pole dominates the loop, and the detector follows a step within
one cycle, so the margin stays near 90 degrees plus the angle that the
envelope pole leaves. The loop's describing runs leave out the clock buffer
and the detector's loading at XIN. Against the transistors, A0 at tt is
0.735 Vpp, and loop_step held 0.721 Vpp on the circuit before the reference
(below). The bracket runs and long runs of the next section compare the
model with the transistors at ff_cold and ss_hot.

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
     - Model (loop bench, 1cf3e28)
     - Model (loop bench, 871de7a)
     - Transistors (loop_step)
   * - amplitude shift for 2 uA
     - 14.8 mVpp
     - 15.5 mVpp
     - 14.8 mVpp
   * - time constant
     - 72 us
     - 78 us
     - 68 us
   * - overshoot
     - none (phase margin 122 degrees)
     - none (phase margin 118 degrees)
     - none
   * - held amplitude
     - 0.718 Vpp
     - 0.733 Vpp
     - 0.721 Vpp

The transistor run took 27 minutes of CPU (revision 3e68cd8 with the fit of
the following commit). Every run in this table precedes the set-voltage
reference, and the step has not been run again on the present circuit. Note that the loop settles with a time constant near
70 us, so the 300 cycles (12 us) of the hold bench end well before the
amplitude has settled, and a SETTLE count of 4096 cycles (164 us) covers
about two time constants.

Settled amplitude on transistors
--------------------------------

Two whole-circuit runs check the model's settled amplitude against the
transistors, as rows of signoff/cobtrel.toml. benches/bracket.spice is the
hold bench's circuit and board from the operating point, with the kick at
0.3 us and SETTLE at its 4096-cycle code, so CLK_OUT stays gated and its
edges do not cut the 200 ps time step. Only XIN and aac_rst are saved.
benches/bracket.py takes the peak-to-peak of XIN in each whole cycle of the
run's last 50 cycles, fits a straight line through them, and calls the
largest departure from that line the ripple.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Start
     - Figure
   * - settled_bracket_high
     - ff_cold, where the model's A0 is highest
     - kick 8.2m, 0.877 Vpp when judged, 16 us run
     - fall_mv: fall below 0.9 Vpp less the ripple, at least 0
   * - settled_bracket_low
     - ss_hot, where the model's A0 is lowest
     - kick 6.6m, 0.614 Vpp when judged, 21 us run
     - rise_mv: rise above 0.6 Vpp less the ripple, at least 0

The fall counts from 0.9 Vpp at most and the rise from 0.6 Vpp at least, so
an envelope that is judged outside the window passes only once it has crossed
the edge. The measure fails when the last 50 cycles start less than 10 us
after aac_rst falls, or when XIN's DC still moves by more than 1 mV over
them. The kick shifts the pads' DC by about half the amplitude, which settles
through Rfb and the core with a time constant of about 1 us at ff_hot and
3 us at ss_cold, hence runs of 16 and 21 us. Each kick was chosen so
that the envelope enters the judged cycles at the window's edge, and must be
chosen again when the circuit moves the envelope's first microseconds.

.. list-table::
   :header-rows: 1

   * - Run (extracted core, bias and clamp leaf)
     - Judged from
     - Start
     - Change
     - Ripple
     - Row figure
   * - ff_cold, kick 8.2m, revision c677ff7
     - 14.00 us
     - 0.877 Vpp
     - -4.00 mV
     - 0.052 mV
     - fall_mv 3.95, met
   * - ss_hot, kick 6.6m, revision c677ff7
     - 19.00 us
     - 0.614 Vpp
     - +1.75 mV
     - 0.022 mV
     - rise_mv 1.72, met
   * - ff_hot, kick 8.2m, revision 9f01458, before the reference
     - 10.60 us
     - 0.898 Vpp
     - +2.31 mV
     - 0.013 mV
     - fall_mv -2.33, missed
   * - ss_cold, kick 6.6m, revision 9f01458, before the reference
     - 19.00 us
     - 0.596 Vpp
     - -0.94 mV
     - 0.028 mV
     - rise_mv -5.36, missed

On the present circuit both rows are met: the envelope falls from just
inside 0.9 Vpp at ff_cold and rises from just inside 0.6 Vpp at ss_hot. On
the circuit before the reference both missed, as the model of that circuit
said they must: at ff_hot the envelope rose from 0.90 Vpp toward the model's
0.975 Vpp, and at ss_cold it fell from 0.60 Vpp toward 0.566 Vpp.

Two long runs outside CI carry the bracket runs on for 300 us, about four of
the loop's time constants. ``benches/bracket.py long`` fits
A + B exp(-t / tau) to the per-cycle peak-to-peak from 25 us after aac_rst
falls, with tau on a fixed grid, and prints the asymptote as settled_vpp. Its
error, settled_error_mvpp, is the asymptote's change when only the later half
of the cycles is fitted, and left_mvpp is the part of the step still left at
the run's end. Each run takes about 1.2 CPU hours (14 s a microsecond):

.. code-block:: sh

   make settled-high      # ff_cold, into build/settled/high
   make settled-low       # ss_hot, into build/settled/low

SETTLED_RUN shortens them while you work. The full runs at revision c677ff7
(extracted core, bias and clamp leaf, the rest schematic) gave:

.. list-table::
   :header-rows: 1

   * - Run
     - settled_vpp
     - settled_error_mvpp
     - tau
     - Model's A0
     - CPU
   * - ff_cold, kick 8.2m, 300 us
     - 0.7786 Vpp
     - 0.12
     - 45 us
     - 0.7810 Vpp
     - 6,724 s
   * - ss_hot, kick 6.6m, 300 us
     - 0.6797 Vpp
     - 0.03
     - 72 us
     - 0.6780 Vpp
     - 5,829 s

The model lies within 2.4 mVpp of the transistors at both corners.
settled_amplitude and settled_amplitude_mismatch are therefore narrowed by a
tolerance of 5 mVpp, about twice that, to 0.605 to 0.895 Vpp and 0.505 to
0.995 Vpp.
