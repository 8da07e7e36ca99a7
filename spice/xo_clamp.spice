* Cobtrel pad clamp

.model scr_pad scr

.subckt xo_clamp PAD VDD VSS

* SCR, N-well on VDD
Nscr PAD VDD VSS VSS scr_pad w=60u la=1.2u lk=1.2u lnw=3u

* Trigger chain
Xtrig VDD VSS xo_trigger

* Pad-to-anode wiring, an estimate until the clamp's metal is drawn
Xw_pad PAD VSS cparasitic C=20f

.ends xo_clamp
