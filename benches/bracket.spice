* Cobtrel bracket: whole circuit started at an edge of the settled amplitude's window

.include ../spice/cobtrel.spice
.include board.spice

* The product's longest settle count keeps CLK_OUT gated through the run,
* so its edges do not cut the time step
.param vdd=1.2
.param settle_code1=1 settle_code0=1

* Start from the operating point with EN high and kick the crystal at once.
* A row sets the kick for its edge of the window.
.param tkick=0.3u tstop=12.6u
Ven en_src 0 {vdd}
Ren en_src en 1k

* Take the amplitude alone, so a 200 ps step serves
.options method=trap klu
.save v(xin) v(xdut.aac_rst)
.tran 200p {tstop} 0 200p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata bracket.dat v(xin) v(xdut.aac_rst)
.endc
