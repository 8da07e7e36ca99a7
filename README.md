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
the thin-oxide core never sees a supply clamp's trigger voltage. The SCR has no
kit model, so it is a two-transistor Verilog-A model whose parameters come from
published sources (doc/scr_model.rst).

```
          VDD ──────────────┬───────────────────────────────┐
                            │                               │
   XIN pad ──┬── xo_clamp ──┤    xo_bias ── PBIAS, NBIAS, BIAS_OK ──► xo_aac ── ICORE ──┐
             │   (SCR+chain)│       ▲ EN                              ▲ RST  │AMP_OK   │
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

RESULTS_TABLE

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, OpenVAF, Icarus
Verilog, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off
command. Only a run whose last line is `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make sim` | builds the netlists, the SCR model and the sequencer, runs the hold bench at tt and prints its figures |
| `make test` | builds everything, runs the tests of the bench measures, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

Open rows, unbuilt parts and their best figures are listed in signoff/pending,
which `make test` prints.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: xo_core, xo_bias, xo_aac, xo_clkbuf, xo_trigger |
| spice/ | hand-written parents: the clamp, the sequencer's ngspice wrapper, the top level |
| veriloga/ | the SCR model |
| rtl/ | the wake-up sequencer |
| benches/ | ngspice testbenches, one a row group, and the waveform measures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | SCR model, design review, design notes |
| tests/ | tests of the waveform measures |
