# Cobtrel

Cobtrel is a 25 MHz Pierce crystal oscillator hard macro on IHP SG13G2 for a
processor's reference clock. An NMOS core amplifier with a PMOS current-source
load drives the crystal between the XIN and XOUT pads. A constant-gm beta
multiplier sets its start-up current, and a peak-detector amplitude loop lowers
that current once XIN reaches its set amplitude of about 0.7 Vpp. An AC-coupled
differential-to-CMOS buffer squares XIN against XOUT, and a wake-up sequencer
gates the clock until the amplitude is steady.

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
   EN, BIAS_OK, AMP_OK, AMP_REG, SETTLE[1:0] ──► xo_seq ── clk_en ──► sg13g2_lgcp_1 ──► CLK_OUT
                                                   │ aac_rst, READY
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, VSS is the substrate tie |
| XIN, XOUT | analog pad | crystal and load capacitors, off the macro |
| EN | input | 1 runs, 0 powers down and resets the sequencer |
| SETTLE[1:0] | input | cycles of regulated amplitude before release: 16, 64, 256 or 1024 (16 is a test setting) |
| CLK_OUT | output | gated 25 MHz clock |
| READY | output | high once CLK_OUT is released |

## Results

Every figure below comes from the schematic (the leaves netlisted from xschem,
with the kit's junction areas and estimated wire loads), none from an extracted
layout, because no block is drawn yet. Each is the worst over the five corners
(tt, ss_hot, ss_cold, ff_hot, ff_cold) unless the row names fewer. They come
from the whole sign-off run (`signoff run signoff/cobtrel.toml`) inside
`.ci/run` on a clean clone of revision f69e6d4, which ended SIGNOFF OPEN with every
built row met.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| negres_extracted, negative resistance | at least 250 ohm | 345 ohm (schematic, no layout yet) | ss_cold |
| negres_mismatch, 100 samples | at least 250 ohm | 338 ohm | ss_hot, sample 21 |
| xin_amplitude_low | at least 0.5 Vpp | 0.629 Vpp | ss_cold |
| xin_amplitude_high | at most 1.0 Vpp | 0.801 Vpp | ff_cold |
| duty_cycle | 45 to 55% | 49.7 to 53.5% | ff_cold, ss_hot |
| clock_typical | within 100 ppm | -24.7 ppm | tt |
| clock_corners | within 100 ppm | -59.4 ppm | ss_cold |
| clamp_capacitance | at most 120 fF | 76.0 fF (SCR model and a 20 fF wiring estimate, no layout yet) | ss_cold |
| clamp_leakage | at most 100 nA | 34.8 nA | ff_hot |
| esd_clamp_voltage | at most 3.6 V | 2.67 V | ss_cold, XIN |
| esd_no_latch | at most 10 uA | 0.008 uA | ff_cold, XIN |
| esd_recovery_low | at least 0.5 Vpp | 0.632 Vpp | ss_cold, XOUT |
| esd_recovery_high | at most 1.0 Vpp | 0.795 Vpp | ff_hot, XIN |
| supply_running | at most 1000 uA | 394 uA | tt |
| supply_powerdown | at most 2 uA | 0.024 uA | tt |
| bias_startup | 0.9 to 1.1 | 1.00 | every corner |
| loop_stability, model_startup, model_agreement, phase_noise | | not measured yet | signoff/pending |
| sequencer_bench, sequencer_reset, flow rows | | not measured yet | signoff/pending |

The clock frequency is taken over the last 100 cycles of a 20 us run, once the
amplitude loop has settled. With SETTLE = 16 the clock is released at about
2 us, and its frequency over the first 100 cycles after release is 126 to
438 ppm low (clk_ppm_release), so that setting is only for testing. Choose a
SETTLE count that covers the loop's settling in your application.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, OpenVAF, Icarus
Verilog, Magic, Netgen, Python 3 with NumPy, pytest and the klayout module, and
`signoff`, the project's sign-off command. Only a run whose last line is
`SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make sim` | builds everything and runs the hold bench at tt |
| `make test` | builds everything, runs the tests of the project's own measurement and netlist code, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make layout` | draws the core, the bias and the clamp leaf into build/layout |
| `make pex` | extracts each drawn leaf with `signoff extract` and joins its fingers into build/pex, the netlists that signoff/cobtrel.toml simulates |
| `make plots` | redraws the layout views in doc/layout (generated files) |
| `make ramp`, `make smallstart`, `make crossings` | runs outside CI, recorded in doc/design_notes.rst |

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
| benches/ | ngspice testbenches, one a row group, and the waveform measures |
| signoff/ | the sign-off configurations (the whole macro, kind models, and each drawn leaf, kind analog), the locked limits and the pending list |
| runs/ | configurations of the recorded runs outside CI |
| doc/ | SCR model, design review, design notes, layout views |
| tests/ | tests of the measures and the finger merge, their cases, and the planted faults |
