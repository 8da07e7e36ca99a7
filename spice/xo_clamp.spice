* Cobtrel pad clamp

.model scr_pad scr

.subckt xo_clamp PAD VDD VSS

* Forward SCR, anode at the pad, N-well on VDD
* 50 um holds +1 A near 2.1 V at DC and adds 44 fF at a 0.6 V pad bias
Nscr PAD VDD VSS VSS scr_pad w=50u la=1.2u lk=1.2u lnw=3u

* Reversed SCR, anode on VSS, cathode at the pad, N-well on the leaf's trigger
* 30 um holds -1 A near -2.7 V at DC. Its cathode junction is drawn in the
* leaf and extracted there, so the instance leaves out its depletion charge.
Nrev VSS WELL VSS PAD scr_pad w=30u la=1.2u lk=1.2u lnw=3u cathode_charge=0

* Drawn leaf: both trigger chains, the reverse cathode, the well resistor and the metal
Xleaf PAD VDD VSS WELL xo_clampleaf

.ends xo_clamp
