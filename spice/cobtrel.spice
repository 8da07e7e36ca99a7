* Cobtrel top level

.include xo_clamp.spice
.include xo_seq.spice

.subckt cobtrel VDD VSS XIN XOUT EN SETTLE1 SETTLE0 CLK_OUT READY

* Pads and clamps
Xpad_xin XIN bondpad size=80u
Xpad_xout XOUT bondpad size=80u
Xclamp_xin XIN VDD VSS xo_clamp
Xclamp_xout XOUT VDD VSS xo_clamp

* Analog enable
* EN raises it at once. Once the clock is released, the sequencer's hold
* keeps it up after EN falls until the clock gate has closed.
Xanalog_en analog_en EN analog_hold VDD VSS sg13g2_or2_1

* EN timer, which ends the hold should clk_raw stop while released
Xentimer VDD VSS EN en_b en_delayed xo_entimer

* Analog blocks
Xbias VDD VSS analog_en en_b pbias nbias bias_ok xo_bias
Xcore VDD VSS XIN XOUT icore analog_en en_b xgate xo_core
Xaac VDD VSS xgate icore aac_rst amp_ok amp_reg pbias nbias analog_en en_b bias_ok ref_ok xo_aac
Xclkbuf VDD VSS XIN XOUT clk_raw pbias nbias analog_en en_b xo_clkbuf

* Wake-up sequencer
Xseq VDD VSS clk_raw EN en_delayed ref_ok amp_ok amp_reg SETTLE1 SETTLE0 aac_rst clk_en ready_int
+ analog_hold xo_seq_cosim

* Clock gate and output drivers
Xicg clk_gated clk_raw clk_en VDD VSS sg13g2_lgcp_1
Xclk_drv CLK_OUT clk_gated VDD VSS sg13g2_buf_4
Xready_drv READY ready_int VDD VSS sg13g2_buf_2

* Wiring estimates of the routes between the leaves, which are not drawn
Xw_clk_raw clk_raw VSS cparasitic C=20f
Xw_clk_gated clk_gated VSS cparasitic C=10f
Xw_en_delayed en_delayed VSS cparasitic C=10f
Xw_icore icore VSS cparasitic C=10f
Xw_amp_ok amp_ok VSS cparasitic C=10f
Xw_amp_reg amp_reg VSS cparasitic C=10f

* Decoupling, 44 pF at typical, damped by about 11 Ohm. A pad pulse returns
* through the VSS bond wire, whose 1 nH rings with an undamped decoupling
* capacitor and drove VDD to 3.9 V over VSS for a nanosecond
Xdecap1 VDD damp cap_cmim w=86u l=86u
Xdecap2 VDD damp cap_cmim w=86u l=86u
Xdecap3 VDD damp cap_cmim w=86u l=86u
Xdecap4 VDD damp cap_cmim w=86u l=86u
Xdamp damp VSS VSS rppd w=30u l=1u

.ends cobtrel
