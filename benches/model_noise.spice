* Cobtrel model_noise: noise of the loaded port with the core at its regulated current

* The loaded port of negres, loop released. The steering's share of the
* tail is replaced by a bench current out of the core's ICORE diode at the
* held point, and the loop's own ICORE branch ends in a copy of that diode.
Vsup vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5
Rvss vss 0 0.5
Ven en_src 0 {vdd}
Ren en_src en 1k
Vrst rst_src 0 0
Rrst rst_src rst 1k
Xpad_xin xin bondpad size=80u
Xpad_xout xout bondpad size=80u
Xclamp_xin xin vdd vss xo_clamp
Xclamp_xout xout vdd vss xo_clamp
Xbias vdd vss en en_b pbias nbias bias_ok xo_bias
Xcore vdd vss xin xout icore en en_b xgate xo_core
Iicore icore vss dc {icore_ref}
Xaac vdd vss xgate icore_loop rst amp_ok amp_reg pbias nbias en en_b bias_ok ref_ok xo_aac
Xdiode icore_loop icore_loop vdd vdd sg13_lv_pmos w=24u l=1u ng=4
Xclkbuf vdd vss xin xout clk_raw pbias nbias en en_b xo_clkbuf
Xicg clk_gated clk_raw vss vdd vss sg13g2_lgcp_1
Xc1 xin 0 cap_cmim w=101.6u l=101.6u
Xc2 xout 0 cap_cmim w=101.6u l=101.6u
C0 xin xout 2p
Iport xout xin dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let icore_v = v(icore)
print icore_v
noise v(xin, xout) iport dec 10 1k 100meg
setplot previous
wrdata noise_regulated.dat onoise_spectrum inoise_spectrum
.endc
