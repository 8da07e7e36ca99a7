* Cobtrel pad clamp

.model scr_pad scr

.subckt xo_clamp PAD VDD VSS

* Forward SCR, anode at the pad, N-well on VDD
* 50 um holds +1 A near 2.1 V at DC and adds 44 fF at a 0.6 V pad bias
Nscr PAD VDD VSS VSS scr_pad w=50u la=1.2u lk=1.2u lnw=3u

* Reversed SCR, anode on VSS, cathode at the pad, N-well on the leaf's trigger
* 30 um holds -1 A near -2.7 V at DC and adds 29 fF at a 0.6 V pad bias
Nrev VSS WELL VSS PAD scr_pad w=30u la=1.2u lk=1.2u lnw=3u

* Drawn leaf: both trigger chains, the well resistor and the pad, anode and cathode metal
Xleaf PAD VDD VSS WELL xo_clampleaf

.ends xo_clamp
