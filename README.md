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
clamp to VSS, and the buffer's coupled gates are clamped to both rails, so no
gate oxide on a pad's branches sees more than 3.6 V in either polarity.

The core amplifier, the bias and the clamp leaf (both trigger chains, the
well resistor and the pad metal) are drawn by Magic scripts in layout/, and
the whole-circuit benches simulate their extracted netlists.

```
          VDD ──────────────┬───────────────────────────────┐
                            │                               │
   XIN pad ──┬── xo_clamp ──┤    xo_bias ── PBIAS, NBIAS, BIAS_OK ──► xo_aac ── ICORE ──┐
             │   (SCRs+leaf)│       ▲ EN                              ▲ RST  │AMP_OK   │
             ├── C1 (board) │       │                                 │      ▼AMP_REG  ▼
             ├──────────────┼───► gate    xo_core    drain ◄──────────────────────────┐
             │              │     (NMOS gm, PMOS load, Rfb XIN–XOUT)                   │
  crystal    │              │                                                          │
  (board)    │   XOUT pad ──┴── xo_clamp ── C2 (board) ────────────────────────────────┘
             │                                                                         │
             └──► xo_clkbuf (AC-coupled PMOS pair, XIN against XOUT) ── clk_raw ───────┤
                                                                                       ▼
   EN, REF_OK, AMP_OK, AMP_REG, SETTLE[1:0] ───► xo_seq ── clk_en ──► sg13g2_lgcp_1 ──► CLK_OUT
                                                   │ aac_rst, READY
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, VSS is the substrate tie |
| XIN, XOUT | analog pad | crystal and load capacitors, off the macro |
| EN | input | 1 runs, 0 powers down and resets the sequencer |
| SETTLE[1:0] | input | cycles of regulated amplitude before release: 16, 1024, 2048 or 4096 (16 is a test setting) |
| CLK_OUT | output | gated 25 MHz clock |
| READY | output | high once CLK_OUT is released |

## Results

doc/datasheet.rst is the user guide, with these results and the main curves.
The figures below come from the whole sign-off run inside `.ci/run` on a clean
clone of revision 936342c, which ended SIGNOFF OPEN with every built row met
and only the rows of signoff/pending open. The core, the bias and the clamp
leaf are simulated from their extracted layouts (capacitance only, fingers
joined by `make pex`), and the amplitude loop, the clock buffer and the kit's
cells from their schematics, so each figure is marked extracted where a drawn
leaf carries it. Each is the worst over the five corners (tt, ss_hot,
ss_cold, ff_hot, ff_cold) unless the row names fewer. The circuits are
unchanged since that run. The model, loop, sequencer and flow rows come from
`signoff sim` runs of their benches at revisions ac010e8 (model) and e8e4d35
(loop, seqbench, flow), with the same benches and circuits.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| negres_extracted, negative resistance | at least 250 ohm | 335.9 ohm (extracted core) | ss_cold |
| negres_mismatch, 100 samples | at least 250 ohm | 334.1 ohm (extracted core) | ss_hot, sample 78 |
| xin_amplitude_low | at least 0.5 Vpp | 0.635 Vpp | ss_cold |
| xin_amplitude_high | at most 1.0 Vpp | 0.840 Vpp | ff_cold |
| duty_cycle | 45 to 55% | 49.7 to 53.3% | ff_cold, ss_cold |
| clock_typical | within 100 ppm | -35.0 ppm | tt |
| clock_corners | within 100 ppm | -64.4 ppm | ss_cold |
| clamp_capacitance | at most 120 fF | 108.5 fF (extracted leaf with the SCR model) | ss_hot |
| clamp_leakage | at most 100 nA | 34.8 nA | ff_hot |
| esd_clamp_voltage | at most 3.6 V | 2.82 V | ff_cold, XOUT |
| esd_no_latch | at most 10 uA | 0.013 uA | ff_cold, XOUT |
| esd_recovery_low | at least 0.5 Vpp | 0.641 Vpp | ss_cold, XOUT |
| esd_recovery_high | at most 1.0 Vpp | 0.790 Vpp | ff_hot, XIN |
| supply_running | at most 1000 uA | 370 uA | tt |
| supply_powerdown | at most 2 uA | 0.025 uA | tt |
| bias_startup, worst of 1 us and 1 ms ramps and a dip to 0.5 V | 0.9 to 1.1 | 1.000 | every corner |
| loop_stability, phase margin of the amplitude loop | at least 45 deg | 109.5 deg (model, extracted core, bias and clamp leaf) | ff_cold |
| model_startup, EN to READY from noise, SETTLE = 4096 | at most 3 ms | 1.19 ms (model) | ss_cold |
| model_agreement, model against transistors on negative resistance | at most 10% | 0.47% (model against extracted core) | ss_cold |
| phase_noise at 10 kHz, stretch, estimate from .noise | at most -140 dBc/Hz | -135.9 dBc/Hz (model), missed | ff_cold |
| sequencer_bench, failed checks | 0 | 0 (Icarus) | no corner |
| sequencer_reset, unknown outputs after reset | 0 | 0 (Icarus) | no corner |
| flow_routing, violations after detailed routing | 0 | 0 (stock OpenROAD flow) | no corner |
| flow_setup_slack, 5% derate | at least 0 ns | 23.09 ns | slow |
| flow_hold_slack, 5% derate | at least 0 ns | 0.204 ns | fast |

The project's own rows, from the same run:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| flags_at_rest, flags with the crystal at rest for 8 us after EN | at most 10% of VDD | 0.005% | tt |
| duty_mismatch, buffer alone, 30 samples | 45 to 55% | 47.6% | ff_cold, sample 21 |
| setpoint_mismatch, amplitude where the steering balances, 30 samples | 0.5 to 1.0 Vpp | 0.988 Vpp | ff_hot, sample 22 |
| esd_negative_clamp_voltage, -1 A pulse | at least -3.6 V | -3.02 V | ss_cold, XIN |
| esd_oxide_voltage, 1 A pulse | at most 3.6 V | 2.71 V | ff_cold, XOUT |
| esd_negative_oxide_voltage, -1 A pulse | at most 3.6 V | 3.35 V | ss_cold, XOUT |
| hold_kick_offset, XIN at the kick against its operating point | within 20 mV | 1.24 mV | ss_hot |
| loop_in_control, steered current in regulation | at least 2 uA | 16.9 uA | ss_hot |
| reenable_ready_after_flags, EN raised again while the crystal rings | at least 0 ns | 745 ns | tt |

Each drawn leaf also passes its own configuration (signoff/xo_core.toml,
xo_bias.toml and xo_clampleaf.toml, SIGNOFF PASS in the same CI run) with zero
DRC errors, an LVS match and one row on the block alone, simulated from
signoff's own extraction: the core's port negative resistance with a bench
ICORE current, the bias ratio after the three supply cases, and the clamp
capacitance of the leaf.

That CI run took 2311 s (38.5 minutes) on 8 cores and 267 CPU minutes, over
the 30 minutes and 120 CPU minutes that the plan budgets; the five hold runs
alone need about 99 CPU minutes. The miss stays open in signoff/pending, and
doc/design_review.rst (DR12) and doc/design_notes.rst (CI time) give the
measures.

The clock frequency is taken over the last 100 of the 300 held cycles. With
SETTLE = 16 the clock is released at about 2.9 us, 0.9 us after the kick, and
its frequency over the first 100 cycles after release is 318 to 424 ppm low
(clk_ppm_release), so that setting is only for testing. The clock comes within
100 ppm of its settled frequency 88 to 139 cycles after such a release
(`make settle`, 40 us runs at the five corners, revision 0ec7400), and every
product setting waits 1024 cycles or more. At ff_hot the held amplitude is
still rising at 40 us toward about 1.0 Vpp, an open item in signoff/pending
(doc/design_notes.rst, Held amplitude at ff_hot).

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
| `make layout` | draws the core, the bias and the clamp leaf into build/layout |
| `make pex` | extracts each drawn leaf with `signoff extract` and joins its fingers into build/pex, the netlists that signoff/cobtrel.toml simulates |
| `make plots` | redraws the layout views in doc/layout (generated files) |
| `make seqbench` | runs the sequencer's self-checking testbench and reset test in Icarus |
| `make flow` | runs the sequencer through the kit's stock OpenROAD flow into build/flow and prints its routing and slack figures |
| `make datasheet-runs`, `make datasheet` | runs the datasheet's benches and the model outside CI, then draws the curves of doc/datasheet.rst |
| `make ramp`, `make smallstart`, `make settle`, `make crossings` | runs outside CI, recorded in doc/design_notes.rst |

Open rows, unbuilt parts and their best figures are listed in signoff/pending,
which `make test` prints.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: xo_core, xo_bias, xo_aac, xo_clkbuf, xo_clampleaf |
| layout/ | Magic scripts of the drawn leaves, the resistor-layer fix, the finger merge and the layout plot |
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
