Design notes
============

Each entry records a design failure met while building Cobtrel, its cause, the
fix and the run that showed it.

Core amplifier output conductance
---------------------------------

The first sizing of the gm device (L = 0.13 um) gave an output conductance of
5.8% of gm, because the core self-biases through Rfb, so the drain sits at only
Vds = Vgs, about 0.34 V. L = 0.6 um with W = 120 um gives 5.7 mS and 4.6% for
the NMOS alone at tt (hand-run ngspice sweeps of the single device at 400 uA,
Vds = Vgs, schematic). With the PMOS load (L = 1 um, 54 uS) the core sits near
5%. A longer L was not taken, because its gate capacitance adds to C1.
The gm device was later shortened to L = 0.5 um and W = 100 um to take pad
capacitance out. In the negres bench of the CI sign-off run (schematic, full
current, amplitude loop reset) the core then gives gm = 5.75 mS with an output
conductance of 5.1% of gm at tt, and 4.62 mS with 5.7% at ss_hot. That misses
the 5% target of the plan, while the negative resistance still meets its row
(480 ohm at tt, 348 ohm at ss_hot). The output conductance target stays open
for the drawn core.

SCR model on-state
------------------

The first SCR model let each transistor's gain fall at high current as in a
lone transistor, so at 1 A the pad rose to 57 V and the current ran through
the N-well resistance into VDD. In a latched SCR each base is flooded by the
other transistor's collector, so the base current is divided by the same
high-current factor as the collector current. The device then conducts like a
P-i-N diode, with 0.75 ohm from 0.5 to 1 A (model alone, 60 um, hand-run
ngspice DC sweep). No parameter value changed.

Clamp leakage operating point
-----------------------------

With the pad held at VDD by an ideal source, the operating point found the
latched state (71 mA), because the holding voltage (1.05 V at 100 C) lies below
VDD. Leakage is therefore taken from a transient that ramps the supply and the
pad up from 0 V. The same fact is a hazard in use: a clamp that fires while a
stiff source holds its pad at VDD stays latched. Neither pad can supply the 9 to
33 mA holding current, which the esd bench checks.

Bias leakage and mirror accuracy
--------------------------------

With EN low the bias drew 230 nA, because the multiplier devices (Vth about
0.22 V) leaked at Vgs = 0 into the pulled-up nodes. NMOS switches gated by EN in
their drains brought it to 0.35 nA. The PMOS and NMOS unit currents first
differed by 12% at ff_hot, because the PBIAS copy mirrored the weak-inversion
diode at a different drain voltage. A copy of the K-side device with its own
trimmed resistor fixed it. A single 10 um start-up sink fought the sense device
at ff_cold (68 uA); two in series with a stronger sense device fixed it. These
were seen in schematic runs of the startup bench and hand-run operating points.

Amplitude loop headroom and mirror ratios
-----------------------------------------

The steering tail got 43 uA instead of 50 uA at tt (hand-run detector deck
with a 25 MHz sine on XIN, schematic), because HOLD and AREF near
0.5 V left the tail 0.2 V. A local tail bias at a quarter of the unit current
density fixed it. Narrow fingers (0.15 to 0.25 um) shifted Vth and put the
mirror ratios 20 to 25% off, so every NLOW device now uses 1 um fingers. AMP_REG
first tripped at 50% of the demand, because DIBL differed between the steering
pair and its replica. A small PMOS diode now sets the replica's drain at the
level of ICORE.

Amplitude detector at the real XIN level
----------------------------------------

In the first whole-circuit hold run at tt (schematic) AMP_OK and AMP_REG never
rose, although XIN held 0.56 Vpp, so the sequencer never released the clock.
The detector's follower took its gate straight from XIN, whose DC level is the
core's Vgs of 0.31 V and falls further with the class-C shift, so the follower
and its replica had no headroom. The follower now takes XIN through 0.49 pF of
cap_cmim, biased at about 0.58 V from a local NMOS diode that tracks its Vth, and
the replica's gate is biased from the same node. The next hold run at tt
released CLK_OUT at 2.05 us.

Powered-down current of the amplitude loop
------------------------------------------

After EN fell in a running circuit the supply drew 15 uA at tt (hand-run
whole-circuit transient, schematic), almost all in
the amplitude loop, because the crystal keeps ringing for hundreds of
microseconds and the follower conducted at each XIN crest into the discharged
hold capacitor. An NMOS switch now holds the follower's gate low while EN is
low, and the powerdown bench then gave 0.024 uA at tt in both clock phases
(CI sign-off run, schematic).

Clock buffer duty cycle
-----------------------

The first buffer gave 45.5% duty at tt, because the inverter's threshold (about
0.65 V) sat high on the slow swing of the amplifier output. A threshold near
0.4 V and a wider series PMOS in the NOR gave 49.6%. A 16/0.5 um pair loaded
its two gate nodes unequally with its state and moved the crossing by 0.3 ns; a
4/0.25 um pair removed it. These are hand-run ngspice decks with bench sines at
0.6 Vpp in antiphase.

Sequencer in co-simulation
--------------------------

The input bridge reports its undefined band as x, so a 4-state clock saw two
rising edges on every real edge and the counter ran twice as fast. The
sequencer's inputs and flops are therefore 2-state and every flop resets to 0.
The d_cosim link passes an output only when it changes, so an aac_rst that was
high from time 0 never reached ngspice. aac_rst is therefore low while EN or
BIAS_OK is low, when the loop is off anyway. A second transient or a reset in
one deck fails with d_cosim, because Icarus cannot restart, so the powerdown
bench runs both of its cases in one transient.

Crystal start in the benches
----------------------------

The first hold bench started the crystal by an initial current in Lm with
`uic`, so every node started at 0 V and XIN swung below ground while its DC
level crept up through Rfb for the whole run. The benches now compute the
operating point, enable the macro at 100 or 200 ns and charge Cm with a 1 ns, 7 pC
bench current at 1 us, which starts the crystal at 0.7 Vpp from the real bias
point.

Clock frequency after an early release
--------------------------------------

The first hold runs at tt that released the clock measured its frequency from
the release to the end of a 15 us run and gave -175 to -180 ppm (schematic,
`signoff sim ... hold --corner tt`). Taking out 0.7 pF of pad capacitance (the
buffer's and the detector's coupling capacitors, and a shorter gm device) moved
it by under 5 ppm, and a resistor from XIN to VSS that raised the XOUT level
moved it by 4 ppm, so neither the static load nor the triode region of the core
was the cause. The frequency, taken over each microsecond, settles with the
amplitude loop: -855 ppm at 4 us, when the loop has cut the core current
furthest, then -465, -249, -141 and -70 ppm at 7, 9, 11 and 14 us, while ICORE
and the XIN level settle. With SETTLE = 16 the clock is released at 2 us, well
inside that transient.

The hold bench therefore runs for 20 us and takes the clock frequency over the
last 100 cycles, with the loop settled, as clk_ppm (-24.7 ppm at tt, and
-17.5 ppm with a 200 kOhm Rfb). It also prints the frequency over the first
100 cycles after release as clk_ppm_release (-321 ppm at tt), which is not a
row. This is one more reason why SETTLE = 16 is only a test setting. The
release frequency error of the product settings is not measured yet.

Trigger chain stalls the solver at ss_hot
-----------------------------------------

The hold bench at ss_hot stopped at 1.25 us with "Timestep too small" in the
first npn13G2 of the XIN clamp's trigger chain (first whole sign-off run,
schematic). The kit's VBIC card carries a thermal node, and with only
nanoamperes in the chain that node stalls the time step. The three chain
devices now have self-heating turned off (selft = 0), which changes nothing at
their operating current.

Integration step of the crystal benches
---------------------------------------

The hold bench was run once at tt with a 50 ps and once with a 25 ps maximum
step, both with trapezoidal integration (`signoff sim signoff/cobtrel.toml hold
--corner tt`, schematic, outside CI). clk_ppm was -24.72 ppm at 50 ps and
-21.41 ppm at 25 ps, a difference of 3.3 ppm, inside the 5 ppm that the plan
allows for the step. The amplitude and duty figures agreed within 0.3 mV and
0.01 points. The benches keep the 50 ps step.

Amplitude flags with the crystal at rest
----------------------------------------

With the crystal at rest, AMP_REG was high from 0.46 to 2.98 us and AMP_OK
from 0.64 to 3.02 us after EN rose at tt (flags bench, schematic). The
replica's gate filter (200 kOhm with 9.6 pF, 2 us) let XDC, and with it AREF,
lag the hold node, which settles in about 0.25 us, so HOLD sat above AREF for
the first microseconds. The filter capacitor is now 0.49 pF (0.1 us), which
still takes the 25 MHz ripple off XDC, and AREF now leads HOLD by 0.15 to
0.2 V from the moment the bias starts. The flags bench then gave a flag peak
of 0.004 to 0.006% of VDD over the 8 us after EN at all five corners
(`signoff sim signoff/cobtrel.toml flags`, drawn core and bias, schematic for
the rest). The same slow filter had kept the set amplitude creeping up for
more than 10 us after every start.

Hold run started at the operating point
---------------------------------------

The hold bench now starts from the operating point with EN high and kicks the
crystal 2 us later, so it runs 14.4 us in place of 20 us. Its first run at tt
missed the clock row with -123 ppm over the last 100 cycles (`signoff sim
signoff/cobtrel.toml hold --corner tt`, schematic, Rfb of 500 kOhm). The
per-cycle mean of V(XIN) minus V(XOUT) fell from 633 to 44 mV with a time
constant near 6 us, and the clock frequency followed it from -357 ppm at 5 us
to -35 ppm at 19 us (the same run carried on to 20 us in a copy of the bench).
Once the crystal swings, the core's mean current rises and the DC levels of
both pads must move apart and back through Rfb and the 16 pF load, and the
core's phase, and so the frequency, move with them. Rfb is now 200 kOhm
(seven rhigh bars of 10 um), which sets that time constant near 2.5 us and
adds about 3 ohm of loss at the port. The next run at tt gave -35.4 ppm with
the DC difference down to 9 mV by 13 us (same command, drawn core and bias).

Extracted fingers and simulation time
-------------------------------------

Magic extracts every finger of a multi-finger device as a device of its own,
so the drawn core came out as 52 transistors in place of 6 and the bias as
109 in place of 26, dummies included. A 0.5 us piece of the hold bench took
53 s of CPU in place of 34 s (hand-run ngspice with rusage, tt), which would
have put the five hold runs alone near 125 CPU minutes. The kit's PSP card
also treats ng = 1 and ng = 10 differently for the same total width and
junction areas: a 100/0.5 um NMOS at 0.35 V showed 68.6 fF at its drain as
ten single-finger devices and 50.1 fF as one ten-finger device (hand-run AC
deck, tt), so the split also simulates each finger as a lone transistor.
`make pex` therefore takes signoff's extraction of each drawn leaf
(`signoff extract` against the leaf's own configuration) and joins fingers
with equal length, width, gate, bulk and the same pair of drain and source
nets into one device with ng fingers and the summed junction areas, and drops
devices whose four terminals sit on one net (layout/merge_fingers.py). The
wiring capacitance is kept as extracted. signoff/cobtrel.toml simulates that
netlist (extracted = path, matched against the schematic by signoff's LVS),
while each leaf's own configuration simulates signoff's netlist as it is. On
the core alone at tt core_negres reads 483.8 ohm on signoff's netlist,
490.7 ohm on the joined fingers and 485.9 ohm on the schematic (`signoff sim
... core_negres --corner tt`, 200 kOhm Rfb).

Core layout
-----------

The first rebuilds of the core layout showed DRC errors where the script no
longer drew anything, because Magic's load found the xo_core.mag of the last
run in build/layout and the script painted over it. The script now deletes
its own view before it loads. With the generator's guard rings around the
rhigh and rppd resistors the kit deck reported Rhi.d and Rppd.c at every ring
contact, since layout/fix_resistors.py builds EXTBlock from the resistor
cell's whole pSD, ring included, so the resistors are drawn without rings.
Dropping the unused gate contacts of the mirror left pSD too close to the
gates and moved each device off the centre of its box, so they stay, with
their Metal2 landings stretched to the minimum area. With the generator's
Metal2 and Via1 over every source and drain strip the extracted XOUT carried
48.5 fF, mostly strip to strip. Strips in Metal1 only, with via stacks where
the Metal3 buses cross, gave 28.4 fF (`signoff extract signoff/xo_core.toml`),
and rneg at tt rose from 483.9 to 484.7 ohm. Each step was seen in
`signoff run signoff/xo_core.toml --only drc,lvs`.

Bias layout
-----------

The generator's own vias on devices with L = 0.13 um or W = 0.15 um, and the
10 um gate contacts of the start-up sinks, failed M1.b, M1.d, M2.b and M2.d.
Those devices are drawn without the generator's vias and get their own pads.
The first LVS reported the ground rings apart from VSS, because the via stack
stopped one metal below the track. A short PM gate line left M9's gate open.
Each was seen in `signoff run signoff/xo_bias.toml --only drc,lvs`.

The drawn bias gives 9.60 uA a unit at tt against 10.03 uA on the schematic
(7.05 against 7.34 uA at ss_cold), because the kit's rppd model adds about
35 ohm at each end of every segment, so R1's eight and R2's seven segments add
about 5% (startup bench on both netlists). LVS needs the segments within 1% of
the schematic's length, so this is not trimmed. The core's gm falls by about
3% with it, and negres stays met.

Tying the injector's gate to VSS in copies of the startup deck (schematic, tt,
ss_hot, ss_cold, ff_cold) still gave a ratio of 1.000000 in all three cases,
so leakage alone starts the multiplier on these ramps and the bench does not
show that the injector is needed. In the dip to 0.5 V at tt BIAS_OK stayed
high, because the loop kept running at about 0.9 uA, so such a dip does not
reset the sequencer.

Reverse path of the clamp
-------------------------

A reversed SCR with its N-well tied straight to VDD did not fire: a -1 A pulse
from 50 ohm held the pad near -51 V (hand-run deck of the clamp with the board
leads, schematic, tt), and a DC sweep showed it firing only near -70 V,
because the model's only path from the substrate tap to the cathode junction
is the substrate resistance of about 17 kOhm. Two diode-connected npn13G2 from
the reversed SCR's N-well to the pad, with the well on a 3 kOhm rhigh to VSS,
make it fire near -2.4 V, and esdneg then gave -2.83 V at tt. The kit diode was
not taken, because holding -3.6 V needs both its 35 and 70 um2 cells, about
82 fF.

The reversed SCR's cathode was first drawn as a kit dantenna, so that its
junction would come from the extraction. The esd bench then stopped with
"Timestep too small" at the dantenna's internal node just after the crystal
kick (`signoff sim signoff/cobtrel.toml esd --corner tt`), and a 1 us run did
not finish in 250 s. The card's 700 ns transit time causes it: with it set to
zero in a scratch copy the same run finished in 25 s. The cathode junction
therefore stays in the SCR model, the leaf draws the reverse trigger and the
metal, and clampcap fails when the extracted leaf draws under 10 uA from a pad
held at -2 V.

The first leaf carried 40.7 fF of pad metal and 133 fF in all, from a wide
TopMetal2 plate, a 60 um anode stripe and a long Metal3 route under the VSS
plate. A narrower plate, SCRs of 50 um and 30 um and the reverse chain moved
beside the plates gave 106.5 fF at tt (`signoff run
signoff/xo_clampleaf.toml`), and the positive pulse at 50 um stayed at 2.64 V
(tt, XIN) and 2.51 V (ss_cold, XOUT).

Supply spike of a negative pulse
--------------------------------

A -1 A pulse returns through the VSS bond wire, and its 1 nH rang with the
undamped 22 pF decoupling capacitor, so VDD rose to 3.87 V over VSS for about
a nanosecond. That put 4.17 V across the detector follower's gate to drain
(XIN pulsed) and 3.65 V across the core's gate to drain (XOUT pulsed), over
the 3.6 V that the esdneg oxide row allows (`signoff sim
signoff/cobtrel.toml esdneg --corner tt --at vdd=1.32 --at zap_xout=0,1`,
schematic). A bigger capacitor alone does not help, since the spike follows
the bond wire's resonance. The decoupling is now 44 pF in series with about
11 ohm of rppd, which brought the spike to 3.23 V, and the follower's drain is
fed from VDD through 5 kOhm with 0.49 pF, which holds it through the spike.
The same command at all five corners then gave at most 3.35 V on any pad
branch oxide (XOUT pulsed at ss_cold) and a lowest pad of -3.02 V.

Crossings of the ranges
-----------------------

Each block's shortest bench, and the hold bench for the whole circuit, ran
once at the crossings that the specification's ranges allow (`make
crossings`, runs/crossings.toml, drawn core, bias and clamp leaf, the rest
schematic). Every row was met, so no block needed mending. The hold and esdneg
benches ran at each crossing's own supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.08 V, 0 C
     - ff, 1.08 V, 100 C
     - ss, 1.32 V, 0 C
     - ss, 1.08 V, 100 C, passives bcs
     - ff, 1.32 V, 0 C, passives wcs
   * - negres rneg_ohm
     - 402
     - 537
     - 390
     - 483
     - 443
   * - startup iref_ratio
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - flags flag_peak_pct
     - 0.005
     - 0.007
     - 0.005
     - 0.005
     - 0.004
   * - dutymm duty_pct
     - 50.1 to 50.3
     - 49.6 to 49.7
     - 49.2 to 49.3
     - 50.3 to 50.4
     - 48.6 to 48.8
   * - clampcap cadd_ff
     - 107.6
     - 108.0
     - 105.3
     - 108.0
     - 105.3
   * - clampleak ileak_na
     - 0.17
     - 3.19
     - 0.32
     - 3.19
     - 0.32
   * - esdneg vpad_min_v, XIN and XOUT
     - -2.99 and -2.24
     - -2.77 and -1.82
     - -3.02 and -2.24
     - -2.77 and -1.83
     - -3.00 and -2.21
   * - esdneg oxide_max_v, XIN and XOUT
     - 3.08 and 3.34
     - 2.45 and 2.96
     - 3.14 and 3.35
     - 2.49 and 3.03
     - 2.98 and 3.25
   * - hold xin_vpp_min to xin_vpp_max
     - 0.686 to 0.759
     - 0.761 to 0.822
     - 0.640 to 0.700
     - 0.759 to 0.839
     - 0.645 to 0.697
   * - hold duty_pct
     - 50.9 to 53.5
     - 50.7 to 52.8
     - 49.2 to 52.0
     - 50.6 to 53.3
     - 48.9 to 51.5
   * - hold clk_ppm
     - -42.3
     - -3.3
     - -60.0
     - -3.9
     - -75.6
   * - hold steer_ua
     - 25.7
     - 28.9
     - 17.9
     - 29.5
     - 15.6

Supply ramp with EN tied high
-----------------------------

`make ramp` ramps VDD from 0 to 1.2 V in 10 us with EN tied to the supply
through 1 kOhm and every node at 0 V, and kicks the crystal at 14 us (tt,
drawn core, bias and clamp leaf, the rest schematic, revision 9c516d8).
BIAS_OK rose at 5.0 us, the sequencer left reset with aac_rst high at 7.0 us,
READY rose at 14.85 us and the first CLK_OUT edge followed at 14.89 us.
Before READY, CLK_OUT stayed below 0.07 V and READY below 0.15 V, so no runt
clock left the macro during the ramp.

Start from a small amplitude
----------------------------

`make smallstart` starts the whole circuit from its operating point with EN
high, kicks the crystal to 0.05 Vpp at XIN at 2 us, below AMP_OK, and runs at
ss_cold with SETTLE = 16 and a 200 ps maximum step (drawn core, bias and clamp
leaf, the rest schematic). The first run stopped at 200 us with XIN at only
0.47 Vpp, so AMP_OK never rose and none of its measures found anything: the
envelope grows with a time constant near 88 us at ss_cold, which from
0.05 Vpp needs about 230 us to reach the set amplitude. The bench now runs up
to 400 us and stops once READY rises. A second run of that bench was cut off
when its session ended, before it printed anything.

The third run (revision 75ef730, under two hours on one core) reached
READY: AMP_REG rose at 228.1 us, AMP_OK at 233.6 us with XIN at 0.534 Vpp,
aac_rst fell at 233.7 us and READY rose at 234.4 us with XIN at 0.541 Vpp,
inside row 3's window by 41 mV. So READY rose only once XIN was in row 3's
amplitude, as DR13 asks. The amplitude was still growing at that moment, since
hold holds 0.635 to 0.69 Vpp at ss_cold, which is why SETTLE = 16 is a test
setting: the product codes must cover the envelope's settling.

With the set-voltage reference (revision ad8d668, the circuit of c677ff7) the
same bench reached READY sooner: AMP_OK rose at 147.2 us with XIN at
0.529 Vpp, aac_rst fell at 147.3 us, AMP_REG rose at 169.4 us and READY at
170.2 us with XIN at 0.586 Vpp (2,916 s of CPU on one core, beside other
runs). AMP_REG rose 22 us after aac_rst fell, as the envelope grew toward
the set amplitude, and the core's settled share of 49% at ss_cold leaves
AMP_REG's threshold 23 points away (loop_share_margin), so the start from noise cannot wait in
regulation for ever (DR23).

ESD bench time step at the pulse edge
-------------------------------------

In the first whole CI run of this revision the esd run at ss_hot with XOUT
pulsed stopped with "Timestep too small" at 1.00036 us, inside the pulse's
rising edge. The bench then forced a breakpoint every 5 to 20 ps around each
edge to resolve the clamp's turn-on. A gmin of 1e-11 S cured ss_hot but moved
the stall to the start of the pacing at ss_cold (0.996 us, `signoff sim
signoff/cobtrel.toml esd --at vdd=1.32 --at zap_xout=0,1`). Without any pacing
no case stalled, but the pad peak at tt on XOUT read 2.61 V in place of
2.70 V, because the 200 ps step no longer resolved the edge. Breakpoints every
25 ps for 12 ns around each edge, with the default gmin, ran all ten cases
through the pulse and gave the same peaks as the finer pacing within 3 mV
(runs cut at 1.3 us in a copy of the bench).

Set point of the amplitude loop
-------------------------------

The setpoint bench finds the XIN amplitude at which the steering pair takes
half of its tail. It reads 0.708 Vpp at tt, 0.578 at ss_cold and 0.958 at
ff_hot (`signoff sim signoff/cobtrel.toml setpoint`, drawn bias, the rest
schematic), a wider spread than the PTAT reference alone gives, and over 30
mismatch samples at ff_hot it reaches 0.988 Vpp (first whole CI run of this
revision). The loop does not sit at that point: it regulates where the steered
share gives the core the current it needs, 24% of the tail at ff_hot, where
hold holds 0.76 to 0.82 Vpp, and 62% at ss_cold, where it holds 0.63 to
0.69 Vpp (hold in the second whole CI run of this revision). The set point row therefore bounds the balance point by row 3's
window at ff_hot, whose margin to 1.0 Vpp is the smallest, and the held
amplitude is judged by hold at every corner. Narrowing the spread of the set
point is left to the loop analysis that comes with the model.

CI time
-------

The plan budgets the whole CI at 30 minutes on 8 cores and 120 CPU minutes.
It was missed in each of the recorded runs (doc/design_review.rst, DR12), and
the measures below show why it cannot be met with the rows as they stand.
Each figure comes from ngspice's `rusage` on the extracted core, bias and
clamp leaf with the rest schematic, at revision 75ef730 unless named: the hold
run from `signoff sim signoff/cobtrel.toml hold --corner tt` on a copy of the
bench with `rusage` added, the others from decks that `signoff sim` had
generated, run again by hand.

- One hold run at tt took 1186 s of analysis on a machine with two other
  ngspice runs: 318,164 time points (13,287 of them rejected), 922,567 Newton
  iterations, 870 equations, 907 s in loading the devices and 180 s in
  factoring the matrix. `perf record` of the same circuit put 42% of the time
  in the PSP model's evaluation and another 16% in the maths library that it
  calls, so about 60% lies in the 140 or so PSP transistors of the whole
  circuit.
- Five hold runs therefore need about 99 CPU minutes at 50 ps, before any
  other bench runs. The step (DR11), the 300 held cycles and the five
  corners are fixed by the rows.
- The extracted leaves cost 15% over their schematics in a 4 us piece of
  hold (354 against 308 s), nearly all of it in factoring (52 against 18 s),
  from the extracted coupling capacitances.
- ngspice lowers its truncation-error tolerance trtol from 7 to 1 once any
  XSPICE device is present (the sequencer's bridges, the esd bench's
  switch). With `set xtrtol=7` the esd run at tt took 400 s in place of
  531 s (94,272 against 136,996 points), with the pad peak at 2.598 against
  2.601 V, the recovered XIN at 0.7084 to 0.7125 against 0.7084 to 0.7127 Vpp
  and the clamp current after the pulse within 0.02 uA of zero in both. The
  esd bench keeps 7. In 4 us of hold it saved only 2%, so hold keeps ngspice's
  setting, which DR11 was measured with.
- Eight copies of a 0.5 us piece of the small-start deck side by side took
  1.0 to 1.4 times the 29 s of CPU that one took alone, so running the
  corners side by side adds about a fifth.

Three attempts were recorded: the drawn leaves with Magic's fingers apart
(clean clone of 8ffda9d, 296 CPU minutes, failed on time-outs), with the
fingers joined, hold from its operating point in 14.4 us and esd at 200 ps
(9c516d8, 290 CPU minutes), and with esd at trtol 7 (936342c, 267 CPU minutes and 2311 s on 8 cores,
with one small-start run on a ninth process beside it). Meeting
120 CPU minutes would need fewer whole-circuit runs, a shorter held window or
a coarser step in hold, each of which would weaken a row, or a cheaper
transistor model than the kit's.

CI is now counted in units of one hold run at tt, taken from the hold run of
the same CI, so that records from different machines compare. The hold bench
prints ngspice's analysis time (analysis_cpu_s, from `rusage`) with its time
points and Newton iterations. Two savings were kept, each checked on
`signoff sim signoff/cobtrel.toml hold --corner tt` (extracted core, bias and
clamp leaf, the rest schematic, held cycles of one nominal period), run on
this machine beside one other ngspice run of the same size:

.. list-table::
   :header-rows: 1

   * - Hold run at tt
     - Analysis CPU
     - Time points
     - Newton iterations
   * - before the clock stop, Sparse, kick at 2 us
     - 896.8 s
     - 318,164
     - 922,251
   * - clock stop, Sparse, kick at 2 us
     - 970.9 s
     - 320,570
     - 928,479
   * - clock stop, KLU, kick at 2 us
     - 803.9 s
     - 320,530
     - 928,527
   * - clock stop, KLU, kick at 0.25 us
     - 762.5 s
     - 285,559
     - 858,403

.. list-table::
   :header-rows: 1

   * - Figure
     - Sparse, 2 us
     - KLU, 2 us
     - KLU, 0.25 us
   * - xin_vpp_min, xin_vpp_max
     - 0.697200, 0.755912 V
     - 0.697201, 0.755912 V
     - 0.697205, 0.755884 V
   * - xdiff_mean_mv_min, xdiff_mean_mv_max
     - 5.897, 634.73 mV
     - 5.899, 634.73 mV
     - 5.894, 634.37 mV
   * - steer_ua, idd_run_ua
     - 22.1317, 369.901 uA
     - 22.1317, 369.901 uA
     - 22.1322, 369.897 uA
   * - clk_ppm_release, clk_ppm
     - -382.852, -34.686 ppm
     - -382.863, -34.674 ppm
     - -382.917, -34.678 ppm
   * - duty_pct
     - 49.832 to 52.549%
     - 49.832 to 52.548%
     - 49.833 to 52.548%
   * - xin_kick_offset_mv
     - 0.350
     - 0.350
     - 0.155

KLU in place of Sparse took 17% less analysis time with the same points and
iterations within 0.02%. The kick 0.25 us after the operating point in place
of 2 us took 5% less again. It drops 11% of the time points, but the points
before the kick are the cheapest of the run, with few iterations each. Every
figure moved within the noise of its last printed digit, apart from
xin_kick_offset_mv, which measures the time before the kick itself and
stays far inside its 20 mV. Together the two save 21% of a hold run. The clock
stop's cells (the OR gate, the EN timer and a fourth sequencer output) cost
8% of the same run, with 0.8% more time points.

The same bench at the four other corners took 681 to 724 s (ss_hot to
ss_cold), with xin_kick_offset_mv at most 0.84 mV (ss_hot, 0.14 mV at
ss_cold, where the core self-biases slowest), so the operating point is the
state that the core settles to and the early kick leaves hold_kick_offset far
inside its 20 mV. With the EN timer's resistor as one bar (revision
8db7590) the hold run at tt took 670.3 s of analysis, 283,941 time points and
854,728 iterations, which is the unit of CI on this machine. On that
revision the powerdown bench took 270 s at tt (0.40 units), against 176 s
for the bench of two EN phases that it replaced, and esd 387 to 415 s for
both pads at each corner.

The other transient benches of signoff/cobtrel.toml ran at tt once with
Sparse and once with KLU (`signoff sim signoff/cobtrel.toml BENCH --corner
tt`, esd and esdneg at 1.32 V on both pads). CPU is that of the whole
command, from /usr/bin/time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Sparse
     - KLU
     - Figures
   * - powerdown
     - 357 s
     - 321 s
     - idd_ua 0.02715 and 0.02717, clk_stop_min_pct 49.608 and 49.612,
       47.486 and 47.479, ready_after_flags_ns 744.71 and 744.70
   * - setpoint, 30 samples
     - 464 s
     - 393 s
     - every figure the same
   * - dutymm, 30 samples
     - 278 s
     - 237 s
     - duty_pct 48.2735 to 50.3485 in both, no sample apart by more than
       0.03 points
   * - esd, both pads
     - see below
     - 441 s
     - XIN pulsed: vpad_max_v 2.1785, oxide_max_v 2.2192 and
       xin_vpp_after 0.7082 to 0.7124 V in both
   * - esdneg, both pads
     - 33 s
     - 27 s
     - vpad_min_v -2.8190 and -2.8189, every other figure the same
   * - flags, startup, clampleak
     - 22, 4.4, 1.9 s
     - 22, 4.6, 1.9 s
     - every figure the same, except iscr_na (2.665 and 2.678 pA)

The esd run with XOUT pulsed stopped with Sparse at 3.53 us with "Timestep
too small", 2.5 us after the pulse, while the clock ran normally, on the
circuit with the clock stop's cells, and ran through with KLU. See EN timer
and the esd bench for the other corners.

CI of 4c2cb15 counted in hold runs: ``.ci/run`` on a clean clone with an
empty HOME, nothing else running, took 1790 s wall on 8 cores and 10,704 s of
CPU (user plus system, /usr/bin/time). Its own hold run at tt took 813.4 s of
analysis (282,740 time points, 852,300 iterations), so the whole CI was
13.2 units against 8; the five hold runs were 809 to 857 s each, 5.1 units
together. The analysis figure of the same bench rose from 670 s alone to
813 s with seven other runs beside it, which is why the unit is taken from
CI's own run. The run failed on xo_bias (see Bias start-up in its own
configuration). With that mended, the clean clone of 7df7f93 passed in
2031 s wall and 12,192 s of CPU, with its hold run at tt at 919.7 s of
analysis: 13.3 units. The miss stays open as ci_time in signoff/pending with
13.2 units as its best figure; the record is in design_review.rst under CI
time.

Settle codes
------------

The first settle decode (16, 64, 256 and 1024 cycles) was chosen before the
clock's settling had been measured. `make settle` runs the hold bench
stretched to 40 us at the five corners, released by SETTLE = 16 about 0.9 us
after the kick, and prints how long the clock, taken over 25 cycles, stays
more than 100 ppm away from its frequency over the last 100 cycles (revision
0ec7400, drawn core, bias and clamp leaf, the rest schematic). It took 5.1 us
(128 cycles) at tt, 5.6 us (139) at ss_hot, 5.3 us (133) at ss_cold, 3.5 us
(88) at ff_hot and 4.3 us (108) at ff_cold, and the frequency at the end
drifted by under 0.31 ppm/us, so it had settled at -23.3, -34.9, -44.4, +3.9
and -9.5 ppm. Over the first 100 cycles after release it was 318 to 424 ppm
low. XIN stayed inside row 3's window from the first held cycle at every
corner (0.634 to 0.894 Vpp, the highest in the cycle of the kick at ff_cold).
The hold bench's clk_ppm, taken over the last 100 of 300 cycles, lies within
20 ppm of these settled figures on the low side (-35.0 ppm at tt and
-64.4 ppm at ss_cold in the CI run of 936342c).
So 64 cycles is too short, and SETTLE now selects 16, 1024, 2048 or 4096
cycles (0.64, 41, 82 and 164 us), over seven times the longest settling
measured. 16 stays a test setting, which the whole-circuit benches use. READY
rises on the (N + 3)th rising edge of clk_raw after both flags are high with
aac_rst low (two for the synchroniser, one into the count), and the first
CLK_OUT edge follows one edge later.

Last clock pulse at EN falling
------------------------------

EN went straight to the analog blocks, and the clock buffer forces clk_raw
low while disabled, so when EN fell in the high half of the clock the last
CLK_OUT pulse ended one buffer delay after EN. The sequencer testbench cut it
to 2 to 11 ns (`make seqbench`), and in the third design review a
whole-circuit run at tt of revision 33ea590 with EN falling at five phases of
one period left last pulses of 21.0, 21.0, 5.8, 13.8 and 21.0 ns. No logic after the buffer can lengthen
such a pulse, and a runt clock can corrupt the state of the processor that
CLK_OUT drives.

The sequencer now stops the clock before the analog powers down. It takes EN
through a two-flop synchroniser on clk_raw, drops clk_en on a rising edge,
the clock gate closes in the low phase that follows, and one edge later its
hold output falls. The analog enable of the bias, core and buffer is EN ORed
with that hold (a kit sg13g2_or2_1), so it falls with clk_raw high and the
gate already closed. Before a release the hold is low and EN powers the
analog down at once. If clk_raw stops while the clock is released, no edge
can end the hold, so the hold is also gated by EN through an RC timer
(xschem/xo_entimer.sch). A finished stop resets the sequencer, so that a
short EN pulse, which stops the clock without powering down, starts it again
only through a whole settle count. The amplitude loop takes the analog
enable too, because its REF_OK holds the sequencer in reset: with EN on the
loop, REF_OK would fall with EN and reset the sequencer before the gate had
closed.

With these changes the testbench finds every CLK_OUT pulse and gap at 20 ns
for EN falling at sixteen phases of the period and just before both clock
edges, with the analog enable falling 120 to 160 ns (four clock edges) after
EN. The powerdown bench (`signoff sim signoff/cobtrel.toml powerdown --corner
tt`, extracted core, bias and clamp leaf, the rest schematic) drops EN at
eight phases of the period, from 11.4 to 98.9% in eighths, and gives a
shortest CLK_OUT pulse of 49.61% and a shortest gap of 47.49% of the period,
the latter in the first release after the kick, where the duty cycle is
still settling. The analog enable fell 121 to 156 ns after EN and 19 to
20 ns after the end of the last pulse.

Supply current of the EN timer
------------------------------

The first EN timer was a resistor from EN into a capacitor, read by a kit
buffer. After a normal stop its node crept down through the resistor for
microseconds, so the buffer's input sat near its threshold, and the powerdown
bench at tt gave 0.60 uA powered down in place of 0.025 uA. An NMOS driven by
EN_B now empties the capacitor once the analog is off (0.027 uA in the same
bench). A PMOS driven by the inverse of EN charges it at once when EN rises,
because through the resistor it would take 0.5 to 1.5 us, and a release with
SETTLE = 16 can come 1.15 us after EN rises. The timer reaches the buffer's
threshold 1.13 us after EN falls at tt, 1.66 us at ss_cold and 0.65 us at
ff_hot (hand-run deck of the resistors, capacitor and buffer alone), over
three times the 200 ns that a stop takes.

The timer was first a hand-written SPICE leaf inside spice/cobtrel.spice,
the one leaf of the macro outside xschem and outside the configurations'
cell lists. It is now xschem/xo_entimer.sch, netlisted like the other
leaves, with the same devices and a 10 fF estimate for the route from its
buffer to the sequencer. The powerdown bench at tt then gave 0.03214 uA
powered down, a shortest pulse and gap of 49.595% and 47.494% and READY
744.66 ns after the flags, against 0.03218 uA, 49.594%, 47.503% and 744.67 ns
before (`signoff sim signoff/cobtrel.toml powerdown --corner tt`, on the commit
that added xschem/xo_entimer.sch). The esd bench at ss_cold with XIN
pulsed at 1.32 V, the case that stalled in EN timer and the esd bench, ran
through: recovery 0.6489 to 0.6550 Vpp, oxide 2.217 V and the clamp current
after the pulse within 0.001 uA of zero, each as in the CI run of 7df7f93,
but the pad peak read 2.582 V against 2.178 V there (`signoff sim
signoff/cobtrel.toml esd --corner ss_cold --at vdd=1.32 --at zap_xout=0`).
A 10 fF change on a node far from the pad moved the peak by 0.40 V, so the
peak during the 1 ns edge depends on the steps taken there by that much
(ESD bench time step at the pulse edge); the row's 3.6 V stays 0.78 V above
the highest peak of the ten cases in that CI run (2.823 V, ss_cold, XOUT
pulsed).

EN timer and the esd bench
--------------------------

With the EN timer's 1 MOhm drawn as five rhigh bars in series, esd with KLU
stopped with "Timestep too small" at ss_cold with XIN pulsed, 0.28 ns into
the pulse's rising edge (`signoff sim signoff/cobtrel.toml esd --corner
ss_cold --at vdd=1.32 --at zap_xout=0,1`). Hand-run copies of that deck, cut
at 1.2 us, ran through the edge with Sparse, without the timer, without its
charging PMOS, and with the resistor as one bar of the same length. The stall
follows small changes to the matrix rather than one device, as the pacing of
this edge already showed (ESD bench time step at the pulse edge). The timer
now uses one bar, with the same delay, and esd with KLU then ran all ten
cases at the five corners (revision 8db7590). Its pad peaks moved by up to
30 mV against the runs with five bars (2.667 against 2.696 V at tt with XOUT
pulsed), which shows how finely the peak depends on the steps taken at the
edge.

Powerdown bench at other corners
--------------------------------

The powerdown bench's EN schedule is laid out for tt, where its rows lie.
At ss_cold the clock was released again 0.64 us after AMP_OK and AMP_REG
returned, too late by about 20 ns for the second fall, and at ff_hot AMP_REG
came back only 7 us after EN rose again at the end of the 3.5 us low, so
READY did not rise before the next fall. In both runs the measure stopped
with an error (revision 8db7590). The first stop was clean at both corners:
shortest pulse 52.0 and 53.1%, shortest gap 47.8 and 46.6% (the first
release), analog off 131 ns after EN and 19 ns after the last pulse. At
ff_hot the bench read 1.40 uA powered down, against 0.027 uA at tt.

Start of the held window
------------------------

The hold measure took its 300 cycles from the kick, bounded by rising
crossings of XIN - XOUT through the mean of the whole window. Whether the
first crossing fell inside the kick's own cycle therefore depended on that
level, and the kick's cycle swings highest at ff_cold: `make settle` at
revision 0ec7400 read 0.894 Vpp there, while the CI run of 936342c read
0.840 Vpp. The window now starts at the first rising crossing that comes a
nominal period or more after the kick, which the measure finds from the
bench's kick current, so the kick's cycle never counts. tests/cases holds a
case, written by held_window_case.py, in which a window started at the kick
reads 0.894 or 0.840 Vpp as the crossing level moves, and the held window
reads 0.840 Vpp both times.

The first hold runs with that start still bounded each held cycle by
crossings of the window's mean, and two runs at tt of circuits that differ
only away from the oscillator read 0.766 and 0.771 Vpp as their highest
cycle. In the second, the pads' DC step after aac_rst fell had kept one
cycle of XIN - XOUT above the mean, so two cycles merged into one whose
peak-to-peak spanned the step. Each held cycle now lasts one nominal period
from the first, and both runs read 0.697 to 0.756 Vpp. At the five corners
the hold bench then gives 0.635 (ss_cold) to 0.827 Vpp (ff_cold), against
0.635 to 0.840 Vpp in the CI run of 936342c.

That start was still a crossing of the mean over the rest of the run. In the
40 us settle runs of revision 79050da, whose first 300 cycles are those of
the hold runs, the pads' DC after the kick kept XIN - XOUT off that mean for
up to 19 cycles, and the window opened 81 to 761 ns after the kick, against
42 ns in the hold runs. Since each held cycle lasts one nominal period and
a peak-to-peak or a mean over a whole period needs no crossing, the window
now opens exactly one period after the kick, fixed by time. The hold runs of
the five corners then read within 2.5 mV of their earlier figures (0.642 to
0.826 Vpp), and the settle runs read the same 300 cycles as the hold runs.
tests/test_measure.py holds a case in which a DC step keeps the crossings
away for six cycles.

Icarus and unknown concatenations
---------------------------------

In Icarus Verilog 13, `$isunknown` of a concatenation of known bits returned
1 while the sequencer's reset test was written. Both testbenches therefore
compare each output bit on its own with `!==`.

Model against the transistors
-----------------------------

The model bench sums the port from blocks simulated alone (the core with its
bias and loop as a two-port, each pad's loading, the board capacitor and
bondpad) and gives 475.5, 345.4, 337.5, 574.1 and 613.2 ohm at tt, ss_hot,
ss_cold, ff_hot and ff_cold, within 0.47% of the transistors' port
impedance of the same corner (`make datasheet-runs-model`, five corners,
extracted core, bias and clamp leaf, loop and buffer schematic). Note that
the kit's bondpad model carries no capacitance, so no simulation of this
project holds the 34 fF or more that the bondpad extracts to. At the model's
-0.011 to -0.015 ppm/fF for both pads, that is under 0.6 ppm, and under 0.5%
of either Rneg figure.

The first describing-function runs kept the clock buffer, whose toggling made
a 4 us run cost 80 s in place of about 25 s. The describing runs now leave the
buffer out, and the model adds its loading back through the two-node formula.
An 8 us run at tt showed the describing function settled to within 1% after
the first microsecond, so each run lasts 1.2 us and is measured over its last
0.6 us.

Start-up margin at ss_cold
--------------------------

At full core current and 0.59 Vpp, just above AMP_OK (0.587 Vpp), the
describing function leaves the core 73 ohm against the crystal's 50 ohm at
ss_cold (model bench). Any loss of core current stalls the start there: with
the steering tail drawn with half its fingers (the planted fault
aac_tail_half), the envelope stalls before AMP_OK at ss_cold and at
0.654 Vpp at ss_hot, and model_startup reads the model's 100 ms horizon.

Amplitude loop settling
-----------------------

The loop bench gives an envelope pole of 3.9 to 4.9 krad/s, a DC loop gain of
1.3 to 3.0 and phase margins of 109.5 to 140.2 degrees at the five corners
(revision 871de7a). The closed loop settles with 1/(p_env (1 + T0)), about
78 us at tt. A transistor run outside CI (`signoff sim runs/cobtrel_runs.toml
loopstep --corner tt`, core, bias, loop, clamps, pads, board capacitors and
crystal, 27 CPU minutes) stepped ICORE by 2 uA at 80 us from a held
0.721 Vpp, and its amplitude moved by 14.8 mVpp with a time constant of
68 us and no overshoot, against 15.5 mVpp and 78 us from the model.

Held amplitude at ff_hot
------------------------

Row 3 is met over its 300 cycles from 0.7 Vpp, but those cycles end 12 us
after the kick, before the loop has settled. In the 40 us settle run at ff_hot
(revision 0ec7400) XIN rose from 0.766 Vpp at 9.7 us to 0.826 Vpp at 33.7 us,
by 15.7, 14.7 and 13.5 mV in successive 6 us, which extrapolates to about
1.0 Vpp. The loop bench puts the settled amplitude at 1.020 Vpp at ff_hot and
0.556 Vpp at ss_cold, where the settle run falls toward about 0.59 Vpp. The
cause is the set point's spread over process and temperature (the setpoint
bench's balance point runs from 0.578 Vpp at ss_cold to 0.958 Vpp at ff_hot),
which nearly fills the 0.5 to 1.0 Vpp window. Narrowing it needs a reference
with less process and temperature slope than IREF times R in the detector's
replica. That change is described under Set-voltage reference below.

Clamp trigger before power-up
-----------------------------

With VDD not driven, the DC I-V of the pad clamp triggers at 3.05 V at
0.13 mA, near the (n + 1) x 0.8 V = 3.2 V of three trigger diodes. In a
100 ns pulse with 1 ns edges the 44 pF of decoupling holds the N-well near
VSS, so the anode junction forward-biases into it and the substrate
resistance turns the SCR on from about 1 V, with no snapback. Running, it
triggers at 2.10 to 2.11 V, about VDD + 0.8 V (benches ds_clampdc and
ds_clampiv of runs/datasheet.toml at tt, revisions a0f8752 and acb37e2).
Six pairs of the kit's diodevdd_2kv and diodevss_2kv hold +1 A at 3.71 V
between ideal 1.32 V rails and add 306.7 fF, but behind the VDD bond wire of
the benches they hold 4.21 V, over row 6's 3.6 V.

Describing runs before the pads settle
--------------------------------------

The loop bench read each describing point 0.6 to 1.2 us into its drive, while
the pads' DC still moved through Rfb and the core. Driven at 1.45 mA with
38.7 uA of ICORE at ff_hot, Rneg fell from 50.7 to 43.3 ohm as XIN's DC rose
from 0.307 to 0.343 V with a time constant of about 1 us. At 0.86 mA and
19.2 uA at ss_cold it rose from 56.7 to 70.7 ohm as XIN's DC fell from 0.331
to 0.286 V, with a time constant of about 3 us (hand-run 20 us describing
decks with the loop bench's netlists of revision 33ea590). The held point was
33 mVpp too high at ff_hot and 28 mVpp too low at ss_cold. The describing
points of the loop model are now taken with the pads settled, each started
through .ic at the pad levels that a lead run heads for and corrected until
it no longer drifts (doc/model.rst, Amplitude loop).

Detector lag on the ramp
------------------------

The loop model read the steering curve off a ramp of 13 mV a cycle, and the
detector's HOLD trailed it. At ss_cold and 0.58 Vpp the ramp read 17.45 uA of
ICORE, ramps of 6.7, 3.3 and 1 mV a cycle read 16.59, 16.06 and 15.67 uA,
and XIN held at 0.58 Vpp for 3 us read 15.49 uA (hand-run loop_detector decks
with the netlists of revision 33ea590). The ramp reads each current about
30 mVpp of amplitude late, which put the held point 14 to 19 mVpp too high at
every corner. The detector run now holds its last amplitude for 15 cycles, and the
rise of HOLD there gives the lag that is taken off each ramp cycle.

Settled amplitude at the corners
--------------------------------

With the pads settled and the lag taken off, the loop model settles XIN at
0.718, 0.700, 0.566, 0.975 and 0.771 Vpp at tt, ss_hot, ss_cold, ff_hot and
ff_cold (loop bench, revision 1cf3e28), so settled_amplitude misses its 0.6 to
0.9 Vpp at ss_cold and ff_hot. At ss_cold the core keeps 57.1% of the
steering tail, and AMP_REG rises only below 65.5%, so loop_share_margin reads
8.4 points against 10. The transistors agree: started at 0.90 Vpp at ff_hot
the envelope rose by 2.3 mV over the last 2 us of a 12.6 us run, and started
at 0.60 Vpp at ss_cold it fell by 0.9 mV over the last 2 us of a 21 us run
(bracket bench, revision 9f01458), and a 36 us run at ff_hot fits to
0.976 Vpp (settled run, revision d2a2ea7). The cause is the set voltage's
spread over process and temperature, as in Held amplitude at ff_hot. Its fix
is the set-voltage reference below.

Settled amplitude from long runs
--------------------------------

`make settled` carries the two bracket runs on for 300 us and fits
A + B exp(-t / tau) to the per-cycle peak-to-peak from 25 us after aac_rst
falls (benches/bracket.py long). At revision c677ff7 (extracted core, bias
and clamp leaf, the rest schematic) the run at ff_cold from 0.856 Vpp settled
at 0.7786 Vpp with tau = 45 us, and the run at ss_hot from 0.620 Vpp at
0.6797 Vpp with tau = 72 us. Fitting only the later half of each run moved
the asymptote by 0.12 and 0.03 mVpp. The loop model gives 0.7810 and
0.6780 Vpp there, so it lies within 2.4 mVpp of the transistors, and its two
rows of the settled amplitude are narrowed by 5 mVpp at each edge. The runs
took 6,724 and 5,829 s of CPU, each on one core beside other runs. An earlier
36 us run at ff_hot on the circuit before the reference (revision d2a2ea7)
fitted 0.976 Vpp.

Kick and the pads' DC in the bracket runs
-----------------------------------------

The board's kick charges Cm in a nanosecond, so the motional current starts
as a sine and moves the pads' DC by about half the XIN amplitude, 0.3 V at
0.6 Vpp. The first bracket run at ss_cold (kick 6m, 16 us) judged 10 us
after aac_rst fell, and its measure stopped because XIN's DC still moved by
15.9 mV over the judged cycles. The DC settles with a time constant of about
3 us at ss_cold, so the low bracket run lasts 21 us and is judged over its
last 50 cycles, from 18.5 us after aac_rst falls. Over those cycles the DC
moved by 0.9 mV, inside the measure's 1 mV limit.

With the set-voltage reference the loop model puts the settled amplitude
highest at ff_cold and lowest at ss_hot, so the brackets moved there. The
high bracket at ff_cold, 12.6 us long with a kick of 8.2 mA, stopped the same
way: XIN's DC still moved by 1.27 mV over its last 50 cycles. At 16 us it
moved by 0.42 mV and the envelope fell from 0.877 Vpp by 3.95 mV beyond its
ripple. A kick of 8.5 mA put the judged cycles at 0.907 Vpp, and the
envelope fell there too, by 4.94 mV, but the measure counts a fall only below
0.9 Vpp and read -2.23 mV. The row therefore starts the run at 8.2 mA, whose
judged cycles lie just inside the window's edge. The low bracket at ss_hot (6.6 mA, 21 us)
rose from 0.614 Vpp by 1.72 mV beyond its ripple with the DC moving 0.32 mV
(`signoff sim signoff/cobtrel.toml bracket` at revision c677ff7).

Set-voltage reference
---------------------

The set voltage now comes from a reference inside xo_aac. Two npn13G2 diodes,
one emitter (Q1) and eight (Q2), sit in two branches of 5 uA, and an amplifier
holds their nodes equal, so each branch carries a PTAT current Ut ln 8 / R6
and a CTAT current Vbe / R7 (a Banba cell). A 6 uA copy through R2 and R3 gives
V_SET, a current times rppd, so the resistor's spread cancels. The same
current sets NLOW, so the steering tail no longer follows the constant-gm
bias: it ran from 33 uA (ss_cold) to 79 uA (ff_hot) and now from 50 to 70 uA,
and the core's settled share of it stays between 38% and 53%. R6 against R7
sets the slope. It was chosen by loop runs so that the settled amplitude
stays flat over temperature, because the detector's own loss and the core's
need both rise with temperature, and the result is a V_SET that falls by
about 4 mV from 0 to 100 C. Q3 copies Q1's current against 0.3 uA from the
bias, and REF_OK is that sense and BIAS_OK together. REF_OK low holds both
flags low, opens the steered branch and holds the sequencer in reset.

The failures met on the way, in order:

- A first reference without an amplifier held Q1's node with an NMOS and a
  PMOS mirror. Q1's collector was a node of tens of megaohms, and V_SET
  relaxed between 0.07 and 0.40 V (hand-run transient decks of the reference
  with the bias at tt, ss_hot and ff_hot, schematic). A 1 pF capacitor there
  settled it at tt, but after a weak kick it hung for microseconds in a low
  state. The amplifier form settles within 0.3 us without hunting.
- A sense on a copy of the amplifier's output current (PREF) is fooled by
  the start-up kick, which pulls the same node: REF_OK rose 5 ns after
  BIAS_OK with V_SET at 0.09 V, and the kick toggled. Q3 carries current
  only once the diodes conduct, so zero current and the low state with both
  diodes off and the resistors carrying everything both read as not good.
- The amplifier's mirror first ran at a different density from M61, so BGA
  sat 4 to 5 mV above BGB, about 8% of Ut ln 8. At M61's density the offset
  is under 1.5 mV at tt, ss_cold and ff_hot (hand-run operating points).
- With the tail at about 55 uA everywhere, the steering tail had only 0.11 V
  at ss_cold and gave 45 uA (operating point of the loop's detector deck).
  M44 at L = 4 um lifts VB by 0.09 to 0.18 V, and every NLOW device got
  twice the fingers, which gave 0.17 V and 49.5 uA.
- The loop gain at ss_hot was then 1.40, so 1/(p_env (1 + T0)) was 98 us.
  M8 and M9 at twice the width sit deeper in weak inversion and give 1.65
  and 90 us (loop bench, schematic).
- With the first comparator pull-ups from PREF, the setpoint ramp read
  AMP_REG rising at a core share of 68% at tt. Smaller pull-ups put it at
  68 to 76% at the five corners.
- The startup bench stopped in the 1 ms ramp with "Timestep too small" in
  Q1 at 0.54 to 0.56 ms (VDD near 0.67 V, tt, ss_hot and ff_cold), where the
  kick was gated by REF_OK and the two inverters closed a loop of high gain
  with the sense. The kick is now gated by the sense node itself, which let
  tt and ff_cold through, but ss_hot still stopped at 0.58 ms, near 0.62 V,
  where REF_OK first switches. With gear integration (the bench holds no
  crystal) the bench runs through at the five corners and the three
  crossings, with the same ratios as a trapezoidal run at a 0.2 us step.
  Below about 0.8 V the sense and the kick still balance, and REF_OK may sit
  between the rails, at a supply the macro is not specified for.
- With XIN pulsed at tt, the esd bench saw REF_OK fall for 9 ns while
  BIAS_OK stayed above 0.9 V: the supply ring pulled the sense node up, and
  such a glitch would reset the sequencer. 0.15 pF on SENSE and M53 at
  L = 4 um keep REF_OK above 0.6 V through the same pulse (hand-run copy of
  the esd deck cut at 3 us, schematic loop). The esd bench at tt then keeps
  REF_OK at least 0.29 V above the middle of the ringing supply with either
  pad pulsed, and V_SET returns to 0.1973 V against 0.1972 V before.

With the reference, the loop model of the first describing window put the
settled amplitude at 0.750, 0.696, 0.698, 0.809 and 0.800 Vpp at tt, ss_hot,
ss_cold, ff_hot and ff_cold, with loop gains of 1.65 to 3.66 and phase
margins of 105.8 to 127.4 degrees, and the setpoint bench's balance at 0.688
to 0.718 Vpp (revision b7b35fb). With the model's describing points taken
after the pads settle and the detector's lag taken off, the loop bench gives
0.735, 0.678, 0.698, 0.771 and 0.781 Vpp, settled shares of 39.6 to 54.3% of
the tail, AMP_REG's threshold at 72.6 to 84.4% and loop gains of 1.45 to 2.30
(revision c677ff7, doc/model.rst, Results). The loop settles with
1/(p_env (1 + T0)) of 51 to 83 us.

V_SET itself reads 198.2, 197.1, 196.3 and 194.4 mV at 0, 27, 50 and 100 C at
tt, and stays within 192.6 to 199.3 mV over the five corners' processes,
supplies and passives and the three crossings at those temperatures
(hand-run operating points of the bias and the loop, extracted bias). The
amplifier's offset stays within 1.3 mV there.

At the five crossings of runs/crossings.toml the loop bench gives 0.737 Vpp
(ss, 1.08 V, 0 C, typical passives), 0.756 Vpp (ff, 1.08 V, 100 C), 0.703 Vpp
(ss, 1.32 V, 0 C), 0.777 Vpp (ss_hot with bcs passives) and 0.692 Vpp
(ff_cold with wcs passives), with share margins of 24.9 to 37.7 points and
phase margins of 118.7 to 129.4 degrees (``signoff sim runs/crossings.toml
loop``, revision c677ff7).

With every leaf drawn and extracted the same command gives 0.767, 0.780,
0.730, 0.806 and 0.716 Vpp at those crossings, share margins of 17.7 to 31.5
points and phase margins of 120.2 to 135.6 degrees (revision 9e08364, whose
runs/crossings.toml lists every leaf's extracted layout). The other benches
of runs/crossings.toml were not run again with the drawn loop and buffer.

The whole circuit holds XIN at 0.698 to 0.772 Vpp at tt, 0.642 to 0.698 Vpp at
ss_hot and 0.760 to 0.833 Vpp at ff_hot over row 3's 300 cycles, steering 28.1,
23.2 and 38.3 uA, with the clock at -31.8, -52.9 and -10.9 ppm and a supply
of 423 uA at tt (`signoff sim signoff/cobtrel.toml hold`, schematic loop and
buffer, revision b7b35fb). Those 300 cycles still end before the loop
settles, so they bound the settled amplitude no better than before.

The loop now draws 52 uA of its own at tt with the crystal at rest (45 uA at
ss, 60 uA at ff), against 35 uA before and the plan's 40 uA, because the
reference's two 5 uA branches, its 6 uA copies and the 6 uA tails of the flags
come on top of the detector's 10 uA bias (hand-run operating point of the bias
and the loop). In regulation the steered current, 28 uA at tt, adds to it.
Halving the detector bias, with M44 at half the W/L so that VB stays put, and
the flags' tails with their pull-ups would bring it near 41 uA. That has not
been done yet (signoff/pending, aac_supply).

With the reference feeding the tail, the start-up current at ss_hot rose by
about 9%: negres reads 360 ohm there (343.7 ohm in the worst of 100 samples)
and 655 ohm at ff_cold. The planted fault aac_tail_half (the tail with half its
fingers) no longer stalls the start from noise: the model bench reaches READY
in 1.75 ms at ss_hot and 1.59 ms at ss_cold with it, so model_startup cannot
catch it. It takes the core's start-up negative resistance at ss_hot to
235.8 ohm, and the fault now names negres_extracted.

Bias start-up in its own configuration
--------------------------------------

The CI run of 4c2cb15 failed on signoff/xo_bias.toml: its one row runs the
start-up bench, which since the set-voltage reference also instantiates
xo_aac, and that configuration lists only xo_bias, so ngspice stopped on an
unknown subcircuit at every corner. The bench was run only through
signoff/cobtrel.toml while the reference was built. xo_bias.toml now includes
the loop's schematic netlist, so the drawn bias starts with the loop's load
on PBIAS and NBIAS, as in the product.

The bench then stopped at ff_hot in the 1 ms ramp with "Timestep too small"
in the reference's Q1 at 0.435 ms (VDD near 0.57 V): that configuration
simulates the bias as Magic extracts it, with its fingers apart, and the
1 us step that passed with the fingers joined did not. Hand runs of that
case alone from the decks that signoff had generated, at the five corners of
signoff/cobtrel.toml and the three of xo_bias.toml: reltol 1e-4 let ff_hot
through but stopped tt of cobtrel.toml at 0.589 ms; a 200 ns maximum step
ran through all eight, with every ratio at 1.0000, at 3 to 10 s more of CPU
a case. The 1 ms ramp now steps at most 200 ns. ``signoff run
signoff/xo_bias.toml`` passes, and ``signoff sim signoff/cobtrel.toml
startup --corner tt`` gives bias_startup 1 and vset_startup 0.9999998.


EN timer layout
---------------

The first drawing of the EN timer placed MP and MN (0.5 um wide) with the
kit's own guard rings and via pads. At that width the PCell puts its gate pads
0.1 um from the source and drain pads on Metal2, so KLayout's deck found 16
M2.b spacing and 6 M2.d area errors (`signoff run signoff/xo_entimer.toml`).
The two devices are now drawn without rings or pads, with the gate contacted
below and the drain above, a tie of their own beside each, and Metal2 landings
sized for the area rule. The configuration then passed with the EN_DELAYED
hold from 660 ns (ff_hot) to 1686 ns over the five corners, extracted, against
the 200 ns that a clock stop takes.

Amplitude loop layout
---------------------

layout/xo_aac.tcl draws the loop as two rows of single-finger units on
either side of one metal 5 channel, in the bias's stub and channel scheme.
Row A (NMOS, below the channel) holds the steering pair M8/M9 (ABBA five
times, 8 um fingers), the reference pair M12/M13 (ABBA, 4 um fingers) and
the follower M4 with its replica M1 (ABBA, 10 um fingers), each between
dummies and with every drain on the same side. Row B (above) holds the
comparator NMOS and, in one well, the PMOS, with M61/M62 interleaved between
dummies. The MIM capacitors sit over row A with a supply on every bottom
plate except C8's. C8, C9 and C2 lie over the follower pair that they load,
then C1 as four 30 x 30 um plates in parallel. Past the rows, R7 and R8
(twenty 19.7 um rppd segments each, interleaved, dummies at both ends), R6,
R2 and R3 sit below the passive tracks, and R4, R1 (rhigh) and R5 with the
npn13G2 array above them. The array is the kit's fixed cell in a 3 x 3
pattern with Q1 at the centre and Q2's eight units around it, Q3 beside it.
netgen matches Q2 Nx=8 against the eight drawn units, so the schematic keeps
Q2 as one device and V_SET did not move for LVS.

Some devices are drawn with fewer, wider fingers than the schematic gives,
with every total width kept: M8 and M9 as 10 x 8 um (schematic ng=20), M7
as 19 x 2 um (ng=38), and the other NLOW mirrors (M2, M5, M11, M25, M40)
in 2 um fingers. Every finger of the NLOW family has the same width, so
the mirror ratios stand. ``make pex`` joins all 62 MOS under their
schematic names (build/pex/xo_aac.spice), so XM7 and XM9 can be probed.

The wire-load estimates C3, C6 and C7 were taken out of the schematic, so
LVS sees no ideal element. They stood for the routes from the loop to the
core and the sequencer, which the top level holds, so their 10 fF on ICORE,
AMP_OK and AMP_REG are now wiring estimates in spice/cobtrel.spice.

Faults met while drawing, each from ``signoff run signoff/xo_aac.toml
--only drc,lvs`` unless named otherwise:

- LVS refused the schematic for its ideal elements C3, C6 and C7. They
  were removed as above.
- pSD.b between npn13G2 rows at a 7.2 um pitch. The fixed cell's implant is
  7.11 um tall, so the rows now sit 7.6 um apart.
- M1.d, M2.d and V2.c1 on every resistor head. The rppd and rhigh cells
  that Magic generates in this script carry no Via1 or Metal2 on their
  heads, although the same cells from a short script that reads no GDS
  did. Every head now gets its own Metal1 pad, Via1 and Metal2 pad.
- M1.b between the gate pad and the source of the row B NMOS. The MOS
  cells generated in this script have their active area centred on the
  cell's origin, while the bias's routing, copied here, assumes an offset
  of 0.095 um. The offset was dropped.
- TM1.b between a capacitor's top plate and the TopMetal1 pad on its
  bottom-plate tab. The generated top plate reaches to within 5 nm of the
  plate's edge, so the tab was lengthened to 4 um, which leaves 2.2 um.
- M4.b between two stubs of one net 0.49 um apart, one from each row. The
  stub check now refuses any two lanes closer than 0.52 um unless they are
  one lane.
- The set-point bench stopped with "no such vector as share" because it
  probes XM9 and XM7, which Magic's own extraction names X0 onwards.
  signoff/xo_aac.toml now simulates the joined netlist of ``make pex``
  through its pex entry, and the Makefile extracts this cell with that
  entry set empty.

Two figures moved between the schematic and the first extraction, both
from ``signoff sim signoff/xo_aac.toml setpoint --corner tt`` on the
extracted layout:

- The set point rose from 0.699 Vpp (schematic) to 0.868 Vpp, with 80 fF
  of wiring on XAC. C8 (10 x 10 um) couples XIN onto XAC, so every
  femtofarad there divides the swing that the follower sees. The same
  bench on the schematic with 60 fF added from XAC to VSS gives 0.918 Vpp
  at tt. XAC now runs on the second
  track, 1 um from its neighbours, from C8 at the end of row A to R4's end
  just past it, which leaves 21 fF and 0.738 Vpp.
- The tail current fell from 58.8 uA (schematic) to 52.7 uA with M6 and
  M39 drawn in 3 um fingers. The PREF mirrors (M61/M62) keep 1 um fingers,
  so the narrow-width shift of M39 against M61 moved NLOW. M6 and M39 are
  now 1 um fingers as in the schematic, and the tail reads 58.4 uA.

Results of ``signoff run signoff/xo_aac.toml -j 2`` at revision 7dfeda6
(SIGNOFF PASS: DRC 0, LVS match, pex), set point extracted against the
same bench on the loop's schematic (a scratch configuration of the same
corners with the bias's schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Set point, extracted (Vpp)
     - Set point, schematic (Vpp)
   * - tt
     - 0.738
     - 0.699
   * - ss_hot
     - 0.718
     - 0.688
   * - ss_cold
     - 0.728
     - 0.698
   * - ff_hot
     - 0.758
     - 0.718
   * - ff_cold
     - 0.758
     - 0.718

The bench ramps the amplitude by 10 mVpp a cycle, so the set point is
read to that step. The extracted loop sits 30 to 40 mVpp higher at every
corner, from the 21 fF left on XAC. The cell measures 330 x 82 um
(xo_aac.area_um2 27,137) and carries 1,693 fF of wiring
(xo_aac.wiring_fF).

Drawn SCRs in the clamp leaf
----------------------------

The two SCRs are drawn in the clamp leaf as cells scr_forward and
scr_reverse at the model's sizes (doc/scr_model.rst, Layout). The figures
below compare each step with the same bench on a clean copy of fff0d94, the
leaf with the SCR model beside it and no drawn diffusion, which gave
clamp_capacitance 106.53 fF at tt (``signoff sim signoff/xo_clampleaf.toml
clampcap``, extracted leaf, 34.15 fF of it from the leaf alone).

With the SCR instances in the leaf's schematic, ``signoff run
signoff/xo_clampleaf.toml -j 2`` failed lvs with "the schematic holds ideal
elements, which can't be drawn: Nscr, Nrev", while netgen, handed the
schematic without them, matched the rest uniquely. pex passed on Magic's
netlist, which holds no SCR, and the row then read 40.36 fF at ss_cold, a
pass that left out both SCR junctions. A netlist of the project's own with
the two instances added (``extracted`` in the configuration) was refused by
pex with "Nscr is no kit device, resistor or capacitor", and every clampcap
run gave no value, in this configuration and in ``signoff sim
signoff/cobtrel.toml clampcap --corner tt``, so every whole-circuit bench
would have stopped. The leaf's extraction therefore stays as Magic gives it,
and spice/xo_clamp.spice places the schematic's SCRs, at the sizes that
layout/scr_sizes.py reads from the GDS, beside it. The lvs row is pending
with its reason (signoff/pending), and the size check stands in for it.

The first drawing ran the N-well tap's Metal1 over its whole 0.89 um stripe,
0.36 um from the pad's anode stripe for 50 um, and widened the pad towers
over it from Metal2. The leaf alone rose to 40.15 fF and the row to
112.53 fF at tt (same bench), with the pad's coupling to VDD at 7.38 fF in
the extraction against 1.19 fF before. Each tap now has its contacts and
Metal1 in a 0.44 um band at its outer edge, and the pad towers widen only
from Metal5: 107.17 fF at tt, 4.08 fF to VDD.

On the 1.2 um stripe those towers hold 15 cuts in each of Via1 to Via4,
against 16 in the 2 um squares before, for 200 to 330 mA a tower during the
pulse. Towers 3.4 um along the stripe (24 cuts a level) were tried and cost
3.3 fF at tt (110.19 fF, c07632a), so they were not kept. The VSS towers
keep their Metal3 to Metal5 1.6 um clear of the pad row, which took 0.4 fF
off in that trial.

On ee02d5f, ``signoff run signoff/xo_clampleaf.toml -j 2`` gives DRC 0, lvs
open as pending, and clamp_capacitance, extracted leaf with the SCRs at
their drawn sizes, as below.

========= ========= ========= ========
Corner    fff0d94   ee02d5f   Change
========= ========= ========= ========
tt        106.53 fF 106.85 fF +0.32 fF
ss_cold   107.84 fF 108.16 fF +0.32 fF
ff_hot    105.46 fF 105.78 fF +0.32 fF
========= ========= ========= ========

The SCR junctions are unchanged (43.70 fF and 28.68 fF at tt), because the
drawn sizes equal the model's. In the extraction, the pad's coupling to VDD
rose from 1.19 fF to 4.08 fF, because the forward N-well tap runs beside
the anode inside the 3 um N-well, and to WELL from 0.23 fF to 0.60 fF,
while its coupling to VSS fell from 30.72 fF to 27.78 fF, with pad towers
1.2 um wide up to Metal5 in place of 2 um squares and the VSS metal laid
out anew round the stripes. That fall was not split further. ``signoff sim
signoff/cobtrel.toml clampcap`` gives 106.85 fF at tt and 108.78 fF at
ss_hot, where CI of the earlier leaf read 108.45 fF.

The first esd run with the SCRs drawn (``signoff sim signoff/cobtrel.toml esd
--corner tt``, before the tower changes) stopped with "Timestep too small" at
9.41 us in the XOUT case, 8.3 us after the pulse, with no device named. The
same case passed on a clean copy of fff0d94 (2.69 V at the pad). On c07632a
and on ee02d5f both cases ran through. On ee02d5f the pad reaches 2.18 V
(XIN) and 2.70 V (XOUT), an oxide sees 2.56 V at most, and the clamp draws
0.0024 uA and 0.0099 uA after the pulse, read through the probes at their
new path. The cause of the stop was not found, and it did not recur.

Clock buffer layout
-------------------

The clock buffer is drawn by layout/xo_clkbuf.tcl. The input pair sits in an
N-well of its own on TAIL as dummy, M3, M4, M4, M3, dummy, each unit 2/0.25 um
and all in one orientation. C1, R1 and the GA clamps M16 and M17 lie to the
left of the pair's axis, and C2, R2 and the GB clamps M18 and M19 at the
mirrored places to the right. R1 and R2 are fourteen rhigh bars of 12.07 um
each (168.98 um) with both ends at the head, and R3 is seven rppd bars of
5.5 um. The other devices form one NMOS row below a channel of Metal5 tracks
and one PMOS row above it, and C1 and C2 come down to their gate tracks in
TopMetal1. The schematic's wire estimates C3 to C6 are gone, and M3, M4, M10
and M11 carry the finger counts that are drawn (2, 2, 3 and 3). The block is
signed off alone by signoff/xo_clkbuf.toml, whose bench
(benches/clkbuf_duty.spice) biases it from the bias block's schematic and
loads CLK_RAW with the clock gate's input and 20 fF of wire, as in the macro.

The first runs of the script stopped on its own check, where a Metal4 stub
from the NMOS row would have run beside a stub of another net from the PMOS
row (CLK_RAW beside EN_B, GB beside EN_B, VSS and REF beside PBIAS). The
track order was changed, the NMOS clamps moved up beside the PMOS clamps at
the ends of the PMOS row, and the row tie and the resistor ends now take the
nearest free lanes, the resistor ends in mirrored pairs.

The first `signoff run signoff/xo_clkbuf.toml --only drc,lvs` failed M2.d at
the five resistor ends that no link joins, because the generator's Metal2 pad
on a head (0.36 by 0.37 um) is below the 0.144 um2 minimum. Those ends now get
a 0.4 um pad. The same run failed LU.a and NW.b1 at every PMOS outside the
input pair, because the VDD wells and their ties had dropped out of the
script, which left each device in the generator's own untied well. LVS
refused the schematic while it still held the cparasitic estimates.

The first extraction that passed LVS had GA and GB either side of REF in the
middle of the channel. GA carried 28.45 fF and GB 25.47 fF, and CLK_RAW
coupled 1.73 fF into GB and almost nothing into GA, because the stubs of M11
crossed GB on their way down to CLK_RAW (`make pex`, coupling capacitors of
build/pex/xo_clkbuf.spice summed by net). GA and GB now lie side by side at
the foot of the channel, between VSS and VDD tracks of the same length, so no
signal stub from the PMOS row crosses them. The loads of the final layout
(1503262, `make pex`) are:

=========  ==============  ==================================
Net        Wiring (fF)     Coupling from CLK_RAW (fF)
=========  ==============  ==================================
XIN        3.96            0
XOUT       3.96            0
GA         26.75           0.17
GB         25.97           0.16
=========  ==============  ==================================

XIN and XOUT see the bottom plates alone and are equal to the last digit. GA
and GB differ by 0.78 fF, 0.3% of the gate node with C1, mostly in their
capacitance to VSS and VDD.

The duty cycle was first read over the ten cycles after 0.3 us, where it was
still moving towards its settled value by 0.01 to 0.05% a cycle (extracted,
first sign-off run, at 12ca2f5, 49.67 to 49.82% at tt). It settles with about
0.18 us, so the bench now runs to 1.18 us and reads the ten cycles after
0.76 us.

Wiring moved the duty cycle away from the schematic's, most at the extreme
corners. Hand-run copies of the sign-off decks with 10 fF added to one node of
the schematic gave these shifts:

=========  ================  ================
Node       ff_cold (%)       ss_hot (%)
=========  ================  ================
OUT        -0.36             -0.19
OUTB       +0.10             +0.39
MIR        -0.06             -0.05
CLK_RAW    +0.01             +0.05
NOR1       0.00              0.00
=========  ================  ================

With OUT at 20.9 fF and OUTB at 23.7 fF (sign-off run at deb31ee) the
extracted duty spread from 48.95% at ff_cold to 51.01% at ss_hot, against
49.41 to 50.52% on the schematic. Grouping the devices on OUT and OUTB on the
right of the axis, with M8 and M11 above them, brought OUT to 17.4 fF and OUTB
to 14.2 fF, and the duty to 48.93 to 50.80%. What shift remains follows the
table, from OUT at ff_cold and from OUTB at ss_hot. A local OUT route in place
of its channel track would take most of it out.

=========  ========================  ========================
Corner     Extracted, 1503262 (%)    Schematic (%)
=========  ========================  ========================
tt         49.76 to 49.77            49.94 to 49.95
ss_hot     50.79 to 50.80            50.51 to 50.52
ss_cold    50.45 to 50.48            50.48 to 50.50
ff_hot     49.38                     49.52
ff_cold    48.93                     49.41
=========  ========================  ========================

The extracted column is from `signoff run signoff/xo_clkbuf.toml` (SIGNOFF
PASS, DRC 0, LVS match, 5660 um2, 198.2 fF of wiring). The schematic column
is from `signoff sim signoff/xo_clkbuf.toml clkbuf_duty --schematic` at the
five corners, now without any wire estimate. The row asks 45 to 55%. Note
that the whole-circuit benches of signoff/cobtrel.toml still simulate the
buffer's schematic, which has lost its estimates, until that configuration
lists the drawn buffer with its extracted netlist.

With the estimates gone, duty_mismatch of that configuration reads 48.17% in
its worst sample (sample 20 of 30 at ff_cold, schematic buffer, `signoff sim
signoff/cobtrel.toml dutymm --corner ff_cold --samples 30` at 4ffe1d0),
against 47.6% with them.

Whole circuit on extracted leaves
---------------------------------

With the loop, the buffer and the EN timer drawn, every leaf of the
whole-circuit benches is simulated from its extracted netlist, and the kit's
standard cells of the top level (the OR gate, the clock gate, the output
buffers and the sequencer's level buffers) from the kit's own layout,
extracted by signoff against the kit's CDL. The routes between the leaves
are not drawn, so their wiring estimates stay in spice/cobtrel.spice (10 fF
each on ICORE, AMP_OK, AMP_REG and EN_DELAYED, 20 fF on clk_raw and 10 fF
on clk_gated).

The setpoint bench with 30 mismatch samples at ss_hot (``signoff sim
signoff/cobtrel.toml setpoint --corner ss_hot``, extracted loop) failed in 15
samples with "Transient op failed, timestep too small", the operating point
stuck in the reference's npn13G2 Q1. The same deck of sample 2, run by hand
without ``.options klu``, found the operating point and gave a set point of
0.678 Vpp, while with KLU, with gear and reltol 1e-4, or with more gmin and
source steps it failed again. KLU took little time off this short bench, so
the bench now uses Sparse.

The planted faults of the loop (its steering tail in 1 um units in place of
2 um, its set string's upper resistor twice as long) and of the clamp leaf
(one trigger stage short) patched only the schematic or no longer applied to
the drawn leaf. Each now patches the layout script with the schematic, and
its build is ``make all``, so the whole circuit simulates the faulty drawn
leaf. Applied to a copy, each failed its row at one corner: negres_extracted
223.9 ohm at ss_hot, settled_amplitude 0.975 Vpp at tt, clamp_leakage
25,042 nA at ff_hot. A first tail fault that removed ten of the nineteen
units stopped the layout script, which found no place for the next unit.

The CI run of a717449 failed the same way in benches/loop_detector.spice,
which the model and loop benches run on the extracted loop: at ss_hot and
ss_cold, and in 19 of the 30 mismatch samples of loop_settled, the operating
point stalled in Q1 under KLU, so the model's rows gave no value and the
set-string fault could catch nothing. That deck now uses Sparse as well. On
001657d, ``signoff sim signoff/cobtrel.toml loop --corner ss_hot`` gave a
settled amplitude of 0.699 Vpp (0.678 Vpp on the schematic loop) and a share
margin of 19.4 points, and ``loop_settled --corner ss_hot`` ran all 30
samples, the lowest at 0.649 Vpp.

The CI run of a333fde then failed only on the set-string fault, which gave
no settled amplitude at two of the five corners: "the steering never takes
half of the tail". The loop model finds the set point on a ramp of the XIN
amplitude in benches/loop_detector.spice, and that ramp ended at 1.1 Vpp,
1.077 Vpp once the detector's lag of 24 mVpp is taken off. With the fault in
the drawn loop the set point lies at 1.096 Vpp at ff_hot (``signoff sim
signoff/cobtrel.toml loop --corner ff_hot`` on a copy with the patch), past
the ramp's end; on the schematic loop it had been 1.033 Vpp, inside it. The
ramp now runs to 1.3 Vpp over 3 us, at the same 13 mV a cycle, so the model
measures a set point up to 0.4 Vpp above the window's top. With it the
fault's copy gives 1.007 Vpp at ff_hot, outside the 0.605 to 0.895 Vpp row,
and the fault-free loop at tt settles at 0.763 Vpp with a share margin of
25.2 points.

With every leaf drawn, ``make settle`` (the five 40 us hold runs, revision
9e08364) gives XIN 0.698 to 0.754 Vpp at tt, 0.642 to 0.691 Vpp at ss_hot and
0.762 to 0.825 Vpp at ff_cold over the first 300 cycles, as the CI's hold
rows do, and the envelope still moves at 40 us. Of the two 300 us runs of
``make settled`` on the same revision, the one at ss_hot from 0.623 Vpp
settled at 0.6994 Vpp with tau = 76.9 us (fit rms 0.05 mVpp, 2.2 mVpp left
to go at 300 us), against 0.6987 Vpp from the loop model on the extracted
leaves, 0.7 mVpp apart. The run at ff_cold was stopped unfinished after
about 3 hours of wall time, at 200 ps steps on the extracted loop, so the
settled state at the upper edge has no transistor-level figure on the drawn
circuit yet; the loop model there (0.815 Vpp) and the bracket row from
0.9 Vpp in CI stand for it.
