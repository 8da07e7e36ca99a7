* Cobtrel wake-up sequencer in ngspice

.subckt xo_seq_cosim VDD VSS CLK EN EN_DELAYED BIAS_OK AMP_OK AMP_REG SETTLE1 SETTLE0 AAC_RST CLK_EN READY
+ ANALOG_HOLD

* Sense the logic inputs against the macro's own ground
aseq_in [%vd(CLK VSS) %vd(EN VSS) %vd(EN_DELAYED VSS) %vd(BIAS_OK VSS) %vd(AMP_OK VSS)
+ %vd(AMP_REG VSS) %vd(SETTLE1 VSS) %vd(SETTLE0 VSS)]
+ [d_clk d_en d_en_delayed d_bias_ok d_amp_ok d_amp_reg d_settle1 d_settle0] seq_sense
.model seq_sense adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)

* Run the RTL in Icarus
* The vector order follows the port order of module xo_seq, and settle is
* passed most significant bit first.
aseq [d_clk d_en d_en_delayed d_bias_ok d_amp_ok d_amp_reg d_settle1 d_settle0]
+ [d_aac_rst d_clk_en d_ready d_analog_hold] seq_logic
.model seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/xo_seq.vvp"] delay=100p)

* Drive the outputs as logic levels
aseq_out [d_aac_rst d_clk_en d_ready d_analog_hold]
+ [%vd(aac_rst_level VSS) %vd(clk_en_level VSS) %vd(ready_level VSS) %vd(analog_hold_level VSS)]
+ seq_drive
.model seq_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=50p t_fall=50p)

* Buffer each output with a kit cell for real edges and drive
xaac_rst AAC_RST aac_rst_level VDD VSS sg13g2_buf_1
xclk_en CLK_EN clk_en_level VDD VSS sg13g2_buf_1
xready READY ready_level VDD VSS sg13g2_buf_1
xanalog_hold ANALOG_HOLD analog_hold_level VDD VSS sg13g2_buf_1

.ends xo_seq_cosim
