* Cobtrel model_port: small-signal parameters of the crystal port, start-up bias

* Each block sits in a circuit of its own with its own supply, so that every
* admittance below is that block's alone. Circuit a is the negres bench.

* a: loaded port, amplitude loop reset, as in negres
Vsup_a vdd_src_a 0 {vdd}
Rvdd_a vdd_src_a vdd_a 0.5
Rvss_a vss_a 0 0.5
Ven_a en_src_a 0 {vdd}
Ren_a en_src_a en_a 1k
Vrst_a rst_src_a 0 {vdd}
Rrst_a rst_src_a rst_a 1k
Xpad_xin_a xin_a bondpad size=80u
Xpad_xout_a xout_a bondpad size=80u
Xclamp_xin_a xin_a vdd_a vss_a xo_clamp
Xclamp_xout_a xout_a vdd_a vss_a xo_clamp
Xbias_a vdd_a vss_a en_a en_b_a pbias_a nbias_a bias_ok_a xo_bias
Xcore_a vdd_a vss_a xin_a xout_a icore_a en_a en_b_a xgate_a xo_core
Xaac_a vdd_a vss_a xgate_a icore_a rst_a amp_ok_a amp_reg_a pbias_a nbias_a en_a en_b_a bias_ok_a ref_ok_a xo_aac
Xclkbuf_a vdd_a vss_a xin_a xout_a clk_raw_a pbias_a nbias_a en_a en_b_a xo_clkbuf
Xicg_a clk_gated_a clk_raw_a vss_a vdd_a vss_a sg13g2_lgcp_1
Xc1_a xin_a 0 cap_cmim w=101.6u l=101.6u
Xc2_a xout_a 0 cap_cmim w=101.6u l=101.6u
C0_a xin_a xout_a 2p
Iport_a xout_a xin_a dc 0 ac 1

* b: core with its bias and amplitude loop, ports free
Vsup_b vdd_src_b 0 {vdd}
Rvdd_b vdd_src_b vdd_b 0.5
Rvss_b vss_b 0 0.5
Ven_b en_src_b 0 {vdd}
Ren_b en_src_b en_b 1k
Vrst_b rst_src_b 0 {vdd}
Rrst_b rst_src_b rst_b 1k
Xbias_b vdd_b vss_b en_b en_b_b pbias_b nbias_b bias_ok_b xo_bias
Xcore_b vdd_b vss_b xin_b xout_b icore_b en_b en_b_b xgate_b xo_core
Xaac_b vdd_b vss_b xgate_b icore_b rst_b amp_ok_b amp_reg_b pbias_b nbias_b en_b en_b_b bias_ok_b ref_ok_b xo_aac
Iin_b 0 xin_b dc 0 ac 1
Iout_b 0 xout_b dc 0 ac 0

* c: clock buffer with its own bias, pads held at the port's levels
Vsup_c vdd_src_c 0 {vdd}
Rvdd_c vdd_src_c vdd_c 0.5
Rvss_c vss_c 0 0.5
Ven_c en_src_c 0 {vdd}
Ren_c en_src_c en_c 1k
Xbias_c vdd_c vss_c en_c en_b_c pbias_c nbias_c bias_ok_c xo_bias
Xclkbuf_c vdd_c vss_c xin_c xout_c clk_raw_c pbias_c nbias_c en_c en_b_c xo_clkbuf
Xicg_c clk_gated_c clk_raw_c vss_c vdd_c vss_c sg13g2_lgcp_1
Vxin_c xin_c 0 dc 0.35 ac 1
Vxout_c xout_c 0 dc 0.35 ac 0

* d: one clamp at each pad's level
Vsup_d vdd_d 0 {vdd}
Xclamp_xin_d xin_d vdd_d 0 xo_clamp
Xclamp_xout_d xout_d vdd_d 0 xo_clamp
Vxin_d xin_d 0 dc 0.35 ac 1
Vxout_d xout_d 0 dc 0.35 ac 1

* e: bondpad
Xpad_e pad_e bondpad size=80u
Vpad_e pad_e 0 dc 0 ac 1

* f: board load capacitor
Xc_f board_f 0 cap_cmim w=101.6u l=101.6u
Vboard_f board_f 0 dc 0 ac 1

* i: whole clamp at a 0.6 V pad bias from 50 Ohm, as clampcap measures it
Vsup_i vdd_src_i 0 {vdd}
Rvdd_i vdd_src_i vdd_i 0.5
Lvdd_i vdd_i vdd_clamp_i 1n
Vpad_i pad_src_i 0 dc 0.6 ac 1
Rpad_i pad_src_i pad_i 50
Vmeter_i pad_i pad_dut_i 0
Xclamp_i pad_dut_i vdd_clamp_i 0 xo_clamp

* g: six pairs of the kit's ESD diodes at 0.6 V, the dual-diode alternative
Vsup_g vdd_g 0 {vdd}
Vpad_g pad_g 0 dc 0.6 ac 1
Xdvdd1_g vdd_g pad_g 0 diodevdd_2kv
Xdvdd2_g vdd_g pad_g 0 diodevdd_2kv
Xdvdd3_g vdd_g pad_g 0 diodevdd_2kv
Xdvdd4_g vdd_g pad_g 0 diodevdd_2kv
Xdvdd5_g vdd_g pad_g 0 diodevdd_2kv
Xdvdd6_g vdd_g pad_g 0 diodevdd_2kv
Xdvss1_g vdd_g pad_g 0 diodevss_2kv
Xdvss2_g vdd_g pad_g 0 diodevss_2kv
Xdvss3_g vdd_g pad_g 0 diodevss_2kv
Xdvss4_g vdd_g pad_g 0 diodevss_2kv
Xdvss5_g vdd_g pad_g 0 diodevss_2kv
Xdvss6_g vdd_g pad_g 0 diodevss_2kv

* h: the same six pairs carrying 1 A from the pad into VDD
Vsup_h vdd_h 0 {vdd}
Ipulse_h 0 pad_h dc 1
Xdvdd1_h vdd_h pad_h 0 diodevdd_2kv
Xdvdd2_h vdd_h pad_h 0 diodevdd_2kv
Xdvdd3_h vdd_h pad_h 0 diodevdd_2kv
Xdvdd4_h vdd_h pad_h 0 diodevdd_2kv
Xdvdd5_h vdd_h pad_h 0 diodevdd_2kv
Xdvdd6_h vdd_h pad_h 0 diodevdd_2kv
Xdvss1_h vdd_h pad_h 0 diodevss_2kv
Xdvss2_h vdd_h pad_h 0 diodevss_2kv
Xdvss3_h vdd_h pad_h 0 diodevss_2kv
Xdvss4_h vdd_h pad_h 0 diodevss_2kv
Xdvss5_h vdd_h pad_h 0 diodevss_2kv
Xdvss6_h vdd_h pad_h 0 diodevss_2kv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Hold the buffer and clamps at the loaded port's own levels
op
let xin_dc = v(xin_a)
let xout_dc = v(xout_a)
let diodes_v_1a = v(pad_h)
print xin_dc xout_dc diodes_v_1a
alter vxin_c dc = xin_dc
alter vxout_c dc = xout_dc
alter vxin_d dc = xin_dc
alter vxout_d dc = xout_dc

* Drive each block's XIN side, then its XOUT side
ac lin 25 1meg 25meg
wrdata port_xin.dat v(xin_a) v(xout_a) v(xin_b) v(xout_b) i(vxin_c) i(vxout_c) i(vxin_d) i(vxout_d) i(vpad_e) i(vboard_f) i(vpad_g) i(vmeter_i) v(pad_i)
alter iin_b acmag = 0
alter iout_b acmag = 1
alter vxin_c acmag = 0
alter vxout_c acmag = 1
ac lin 25 1meg 25meg
wrdata port_xout.dat v(xin_b) v(xout_b) i(vxin_c) i(vxout_c)

* Noise at the loaded port, amplitude loop reset
noise v(xin_a) iport_a lin 3 24.9meg 25.1meg
setplot previous
wrdata noise_xin.dat onoise_spectrum
noise v(xin_a, xout_a) iport_a dec 10 1k 100meg
setplot previous
wrdata noise_port.dat onoise_spectrum inoise_spectrum
.endc
