* Cobtrel pad clamp

.model scr_pad scr

* The leaf's two SCRs at their drawn sizes (make pex)
.include ../build/pex/xo_clampleaf_scr.spice

.subckt xo_clamp PAD VDD VSS

* Drawn leaf: the trigger chains, the well resistor, the diffusion of both
* SCRs and the pad, anode and cathode metal over them
Xleaf PAD VDD VSS WELL xo_clampleaf

* The SCRs of the leaf's schematic, placed beside its extracted netlist,
* which holds only kit devices. The forward SCR (50 um) holds +1 A near
* 2.1 V at DC and adds 44 fF at a 0.6 V pad bias, the reversed one (30 um)
* holds -1 A near -2.7 V and adds 29 fF.
Xscr PAD VDD VSS WELL xo_clampleaf_scr

.ends xo_clamp
