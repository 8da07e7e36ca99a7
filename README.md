# Cobtrel

Cobtrel is a 25 MHz Pierce crystal oscillator hard macro on IHP SG13G2 for a
processor's reference clock. An NMOS core amplifier with a PMOS current-source
load drives the crystal between the XIN and XOUT pads. A constant-gm beta
multiplier sets its start-up current, and a peak-detector amplitude loop lowers
that current once XIN reaches its set amplitude of about 0.75 Vpp. An AC-coupled
differential-to-CMOS buffer squares XIN against XOUT, and a wake-up sequencer
gates the clock until the amplitude is steady.

The loop compares the detected peak with a set voltage V_SET from its own
reference, a Banba-type sum of a PTAT and a CTAT current from npn13G2 diodes
in rppd resistors. The same current sets the loop's steering tail, so the core's
full current no longer follows the constant-gm bias, and V_SET is a current
times an rppd resistor, so the resistor's spread cancels. Its start-up and
current sense give REF_OK, which is BIAS_OK and V_SET good together. REF_OK
releases the sequencer and enables the amplitude flags, so a reference that
sits at zero after a ramp or a dip never reads the crystal at rest as
regulated.

Each pad carries a local diode-triggered SCR clamp whose N-well (G2) is tied to
VDD. The anode junction is then reverse-biased and adds little capacitance, and
the thin-oxide core never sees a supply clamp's trigger voltage. A reversed SCR
beside it, triggered by two diodes from its N-well to the pad, takes pulses
that drive the pad below VSS. The SCR has no kit model, so both are instances
of a two-transistor Verilog-A model whose parameters come from published
sources (doc/scr_model.rst). The core's gate takes XIN through 300 ohm with a
clamp to VSS, and the buffer's coupled gates are clamped to both rails. Under
a 1 A pulse of either polarity, the gates that the esd rows measure (the
core's gm device, the buffer's input pair and the detector follower) see at
most 3.6 V across their oxides. The core's PMOS load, with its gate on ICORE
and its drain on XOUT, is not among them and fails that bar. At the leading
edge of a -1 A pulse into XOUT it briefly sees more than 3.6 V from gate to
drain.

Every leaf is drawn by a Magic script in layout/: the core amplifier, the
bias, the amplitude loop, the clock buffer, the EN timer and the clamp leaf
(both trigger chains, the well resistor, the two SCRs as cells of their own
and the pad metal over them). The whole-circuit benches simulate their
extracted netlists, and the kit's standard cells of the top level from the
kit's own layout, extracted.

```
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
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, VSS is the substrate tie |
| XIN, XOUT | analog pad | crystal and load capacitors, off the macro |
| EN | input | 1 runs; 0 stops CLK_OUT after its current pulse, then powers down and resets the sequencer |
| SETTLE[1:0] | input | cycles of regulated amplitude before release: 16, 1024, 2048 or 4096 (16 is a test setting) |
| CLK_OUT | output | gated 25 MHz clock |
| READY | output | high once CLK_OUT is released |

EN falling first drops the clock gate's enable on a rising edge of the
crystal clock, so the last CLK_OUT pulse is whole, and the analog blocks power
down one edge later. Before the clock is released, EN powers the macro down at
once, and if the crystal clock has stopped while released, an RC timer on EN
does so after about 1 us.

## Results

doc/datasheet.rst is the user guide, with these results and the main curves.
The tables below are the worst figures that the CI run of 8dcf822 (a clean
clone, `.ci/run`, `signoff run signoff/cobtrel.toml`) printed for every row.
In that run every leaf of the macro (core, bias, amplitude loop, clock
buffer, clamp leaf, EN timer) was simulated from its extracted layout
(capacitance only, fingers joined by `make pex`), the kit's standard cells of
the top level from the kit's own layout, extracted, and the SCRs from the
project's Verilog-A model at the sizes measured in the clamp leaf's GDS.
*Extracted* names the drawn leaf that carries a figure, *whole circuit* means
the whole macro so built, and *model* means the Python model with its
parameters from block runs of the same corner on the same extracted leaves.
Each figure is the worst over the five corners (tt, ss_hot, ss_cold, ff_hot,
ff_cold) unless the row names fewer.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| negres_extracted, negative resistance | at least 250 ohm | 359.7 ohm (whole circuit) | ss_hot |
| negres_mismatch, 100 samples | at least 250 ohm | 340.1 ohm (whole circuit) | ss_hot, sample 30 |
| xin_amplitude_low, 300 cycles after the bench's 7.0 pC kick | at least 0.5 Vpp | 0.642 Vpp (whole circuit) | ss_hot |
| xin_amplitude_high, the same cycles, largest at the start | at most 1.0 Vpp | 0.825 Vpp (whole circuit) | ff_cold |
| duty_cycle | 45 to 55% | 49.3 to 53.5% (whole circuit) | ss_cold |
| clock_typical | within 100 ppm | -29.3 ppm (whole circuit) | tt |
| clock_corners | within 100 ppm | -57.8 ppm (whole circuit) | ss_cold |
| clamp_capacitance | at most 120 fF | 108.8 fF (extracted leaf with the SCR model) | ss_hot |
| clamp_leakage | at most 100 nA | 34.8 nA (extracted leaf with the SCR model) | ff_hot |
| esd_clamp_voltage, 1 A pulse, pad against the macro's VSS | at most 3.6 V | 2.81 V (whole circuit) | ff_cold, XOUT |
| esd_no_latch | at most 10 uA | 0.019 uA (whole circuit) | ff_cold, XIN |
| esd_recovery_low | at least 0.5 Vpp | 0.643 Vpp (whole circuit) | ss_hot, XOUT |
| esd_recovery_high | at most 1.0 Vpp | 0.776 Vpp (whole circuit) | ff_cold, XIN |
| supply_running | at most 1000 uA | 455.7 uA (whole circuit) | tt |
| supply_powerdown | at most 2 uA | 0.034 uA (whole circuit) | tt |
| bias_startup, worst of 1 us and 1 ms ramps and a dip to 0.5 V | 0.9 to 1.1 | 1.000 (extracted bias) | every corner |
| loop_stability, phase margin of the amplitude loop | at least 45 deg | 115.1 deg (model) | ff_cold |
| model_startup, EN to READY from noise, SETTLE = 4096 | at most 3 ms | 1.04 ms (model) | ss_hot |
| model_agreement, model against transistors on negative resistance | at most 10% | 0.32% (model against the negres bench) | ss_hot |
| phase_noise at 10 kHz, stretch, estimate from .noise | at most -140 dBc/Hz | -143.8 dBc/Hz (model) | ff_hot |
| sequencer_bench, failed checks | 0 | 0 (Icarus) | no corner |
| sequencer_reset, unknown outputs after reset | 0 | 0 (Icarus) | no corner |
| flow_routing, violations after detailed routing | 0 | 0 (stock OpenROAD flow) | no corner |
| flow_setup_slack, 5% derate | at least 0 ns | 23.00 ns | slow |
| flow_hold_slack, 5% derate | at least 0 ns | 0.166 ns | fast |

The project's own rows, from the same run:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| settled_amplitude, XIN where the loop model settles | 0.605 to 0.895 Vpp (0.6 to 0.9 less the model's tolerance) | 0.699 to 0.815 Vpp (model) | ss_hot, ff_cold |
| settled_amplitude_mismatch, 30 samples | 0.505 to 0.995 Vpp | 0.649 Vpp (model) | ss_hot, sample 30 |
| loop_share_margin, AMP_REG's threshold over the settled share of the tail | at least 10 points | 14.7 points (model) | ss_cold |
| settled_bracket_high, fall beyond ripple from 0.9 Vpp | at least 0 mV | 2.70 mV (whole circuit) | ff_cold |
| settled_bracket_low, rise beyond ripple from 0.6 Vpp | at least 0 mV | 2.09 mV (whole circuit) | ss_hot |
| clock_stop, shortest CLK_OUT pulse or gap, EN falling at eight phases | at least 45% of a period | 47.4% (whole circuit) | tt |
| vset_startup, V_SET after 1 us and 1 ms ramps and a dip to 0.5 V | 0.9 to 1.1 | 1.000 (extracted loop and bias) | every corner |
| flags_at_rest, flags with the crystal at rest for 8 us after EN | at most 10% of VDD | 0.039% (whole circuit) | ff_hot |
| duty_mismatch, buffer alone, 30 samples | 45 to 55% | 47.8% (extracted buffer) | ff_cold, sample 22 |
| setpoint_mismatch, amplitude where the steering balances, 30 samples | 0.5 to 1.0 Vpp | 0.668 Vpp (extracted loop and bias) | ss_hot, sample 30 |
| esd_negative_clamp_voltage, -1 A pulse, pad against the macro's VSS | at least -3.6 V | -3.02 V (whole circuit) | ss_cold, XIN |
| esd_oxide_voltage, 1 A pulse, the same gates as below | at most 3.6 V | 2.71 V (whole circuit) | ff_cold, XOUT |
| esd_negative_oxide_voltage, -1 A pulse, gates of the core's gm device, the buffer's input pair and the detector follower | at most 3.6 V | 3.37 V (whole circuit). The core's PMOS load, which the row does not measure, exceeds 3.6 V from gate to drain, briefly, at the leading edge of a pulse into XOUT, so it fails this bar | ss_cold, XOUT |
| hold_kick_offset, XIN at the kick against its operating point | within 20 mV | 0.67 mV (whole circuit) | ff_hot |
| loop_in_control, steered current in regulation | at least 2 uA | 15.4 uA (whole circuit) | ss_cold |
| reenable_ready_after_flags, EN raised again while the crystal rings | at least 0 ns | 730 ns (whole circuit) | tt |

The run's four planted faults each failed their row on a copy: the loop's
tail at half width gave 223.9 ohm at ss_hot, the loop's set string twice as
long a settled amplitude of 1.051 Vpp at ff_cold, the clamp leaf's trigger
chain a stage short 25,042 nA of leakage at ff_hot, and the sequencer's
settle count one cycle long 77 failed checks.

### What drawing the loop, buffer, EN timer and SCRs changed

Before them, the CI run of b763f2a simulated the core, the bias and the clamp
leaf from their extracted layouts and the amplitude loop, the clock buffer,
the EN timer and the kit's cells from their schematics. The rows that moved
most, CI against CI:

| Row | CI of b763f2a | CI of 8dcf822, every leaf extracted |
|---|---|---|
| negres_extracted | 360.3 ohm, ss_hot | 359.7 ohm, ss_hot |
| negres_mismatch | 343.6 ohm, ss_hot sample 45 | 340.1 ohm, ss_hot sample 30 |
| xin_amplitude_low and high | 0.642 to 0.826 Vpp | 0.642 to 0.825 Vpp |
| duty_cycle | 49.6 to 53.3% | 49.3 to 53.5% |
| clock_typical | -32.1 ppm | -29.3 ppm |
| supply_running | 423 uA | 455.7 uA |
| settled_amplitude | 0.678 to 0.781 Vpp | 0.699 to 0.815 Vpp |
| loop_share_margin | 23.4 points, ss_cold | 14.7 points, ss_cold |
| settled_bracket_high and low | 3.95 and 1.72 mV | 2.70 and 2.09 mV |
| esd_oxide_voltage | 2.57 V, ss_cold | 2.71 V, ff_cold |
| hold_kick_offset | 1.68 mV | 0.67 mV |
| loop_in_control | 18.9 uA | 15.4 uA |
| duty_mismatch | 47.6%, sample 21 (schematic) | 47.8%, sample 22 |
| setpoint_mismatch | 0.658 Vpp, sample 25 (schematic loop) | 0.668 Vpp, sample 30 |

The drawn loop's set point lies 30 to 40 mVpp above its schematic's, from
the 21 fF of wiring left on its detector's coupled node (doc/design_notes.rst,
Amplitude loop layout), the settled amplitude 20 to 35 mVpp above, and the
core then draws more current at tt. At ss_cold the model puts the core's
settled share of the steering tail at 52.2% and AMP_REG's rise at 66.9%, so
loop_share_margin reads 14.7 points against its 10 (loop bench, CI of
8dcf822).

Each leaf passes its own configuration with zero DRC errors and one row on
the block alone, simulated from its extracted layout. The clamp leaf's LVS
stays open: signoff refuses the SCR model in the schematic and in a netlist of
the project's own, so the SCRs are placed beside the extracted leaf at the
sizes measured in its GDS, and that measurement stands in for LVS
(signoff/pending).

| Leaf | Row on the block alone | Worst figure, extracted | Area (um2) |
|---|---|---|---|
| xo_core, core amplifier | port negative resistance with a bench ICORE of 50 uA, at least 250 ohm | 351.8 ohm, ss_hot | 1,968.6 |
| xo_bias, bias | bias ratio after 1 us and 1 ms ramps and a dip, 0.9 to 1.1 | 1.000 | 7,278.2 |
| xo_aac, amplitude loop | set point, XIN where the steering pair balances, 0.5 to 1.0 Vpp | 0.718 to 0.758 Vpp, ss_hot to ff_hot | 27,137 |
| xo_clkbuf, clock buffer | CLK_RAW duty from antiphase 0.7 Vpp sines, 45 to 55% | 48.9 to 50.8%, ff_cold the farthest | 5,660.1 |
| xo_clampleaf, clamp leaf with two SCRs (one for each pad) | clamp capacitance at 0.6 V, at most 120 fF | 108.2 fF, ss_cold (108.8 fF at ss_hot in the whole-circuit clampcap bench) | 5,089.5 |
| xo_entimer, EN timer | EN_DELAYED hold after EN falls, at least 200 ns | 660 ns, ff_hot | 1,924.4 |

The leaves cover 54,147 um2 in all, with the clamp leaf counted for both
pads. The top level (pads, decoupling, clock gate and sequencer) is not
drawn. The figures and areas (CELL.area_um2) are those of `signoff run
signoff/NAME.toml` in the CI run of 8dcf822.

Row 3's XIN figures come from the 300 held cycles after the hold bench's
kick, which puts 7.0 pC onto Cm at every corner (benches/board.spice). The
kick starts XIN above 0.7 Vpp at tt and the ff corners, and at every corner
XIN then falls for several microseconds while the amplitude loop takes over.
The largest of the 300 cycles, 0.825 Vpp at ff_cold among them (CI of
8dcf822, whole circuit), therefore comes from the start and not from a rise.
The fall shows in hold.png of doc/datasheet.rst, from the whole-circuit
settle runs at revision 9e08364, every leaf extracted.

The settled amplitude is the amplitude the product runs at for hours, while
row 3's 300 held cycles end 12 us after the kick, inside the loop's settling
(time constant 55 to 90 us). On the extracted leaves the loop model settles
XIN at 0.763 Vpp at tt and 0.699 to 0.815 Vpp over the corners (CI of
8dcf822), and at 0.716 to 0.806 Vpp at the five crossings of
runs/crossings.toml (revision 9e08364). The bracket runs show the whole
circuit moving inward from both edges of the 0.6 to 0.9 Vpp window. Two
300 us runs outside CI (`make settled`, doc/design_notes.rst) followed the
envelope until it settled on the circuit of c677ff7, with the loop and buffer
still schematics: 0.680 Vpp at ss_hot and 0.779 Vpp at ff_cold, within
2.4 mVpp of the model of that circuit. With every leaf drawn, the run at
ss_hot (revision 9e08364) settles at 0.699 Vpp with a time constant of 77 us,
0.7 mVpp from the model; the run at ff_cold was stopped unfinished
(doc/design_notes.rst). The model's rows are narrowed by a tolerance of
5 mVpp.

The clock frequency is taken over the last 100 of the 300 held cycles. With
SETTLE = 16 the clock is released about 0.9 us after the kick, and its
frequency over the first 100 cycles after release is several hundred ppm low
(clk_ppm_release), so that setting is only for testing. Every product setting
waits 1024 cycles or more.

CI is counted in units of its own hold run at tt. Its record, against the
budget of 8 units and 30 minutes on 8 cores, is in doc/design_review.rst (CI
time). Clean clones of 4c2cb15, 7df7f93 and b763f2a took 13.2, 13.3 and
12.7 units, and 29.8, 33.9 and 30.7 minutes on 8 cores. With every leaf
drawn, the clean clones of 8dcf822 and bca43dd passed in 20.3 and 21.2 units
and 71.4 and 62.0 minutes, with nothing else running. The budget is missed
and stays open in signoff/pending (ci_time).

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, OpenVAF, Icarus
Verilog, Magic, Netgen, Yosys, OpenROAD with its flow scripts under
`$FLOW_HOME` (default /opt/orfs/flow), Python 3 with NumPy, pytest,
matplotlib and the klayout module, and
`signoff`, the project's sign-off command. Only a run whose last line is
`SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make sim` | builds everything and runs the hold bench at tt |
| `make test` | builds everything, runs the tests of the project's own measurement and netlist code, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make layout` | draws every leaf into build/layout |
| `make pex` | extracts each drawn leaf with `signoff extract`, joins its fingers into build/pex, the netlists that signoff/cobtrel.toml simulates, and writes the clamp leaf's SCRs at the sizes measured in its GDS |
| `make plots` | redraws the layout views in doc/layout (generated files) |
| `make seqbench` | runs the sequencer's self-checking testbench and reset test in Icarus |
| `make flow` | runs the sequencer through the kit's stock OpenROAD flow into build/flow and prints its routing and slack figures |
| `make datasheet-runs`, `make datasheet` | runs the datasheet's benches and the model outside CI, then draws the curves of doc/datasheet.rst |
| `make ramp`, `make smallstart`, `make settle`, `make settled`, `make crossings` | runs outside CI, recorded in doc/design_notes.rst |

Open rows, unbuilt parts and their best figures are listed in signoff/pending,
which `make test` prints.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: xo_core, xo_bias, xo_aac, xo_clkbuf, xo_clampleaf, xo_entimer |
| layout/ | Magic scripts of the drawn leaves and their shared procedures, the resistor-layer fix, the finger merge, the SCR size measure and the layout plot |
| spice/ | hand-written parents: the clamp, the sequencer's ngspice wrapper, the top level |
| veriloga/ | the SCR model |
| rtl/ | the wake-up sequencer |
| model/ | the Python model of the oscillator and the amplitude loop (doc/model.rst) |
| flow/ | the sequencer's OpenROAD flow script, configuration and constraints |
| benches/ | ngspice testbenches, one a row group, and the waveform measures |
| signoff/ | the sign-off configurations (the whole macro, kind models, and each drawn leaf, kind analog), the locked limits and the pending list |
| runs/ | configurations of the recorded runs outside CI |
| doc/ | datasheet and its curves, model, SCR model, design review, design notes, layout views |
| tests/ | tests of the measures, the model, the flow figures, the datasheet measures and the finger merge, their cases, the sequencer's testbenches (tests/seq) and the planted faults |
