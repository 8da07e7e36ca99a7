* Linear stand-in for the core amplifier and the kit's MIM capacitor

.subckt xo_core VDD VSS XIN XOUT ICORE EN EN_B XG
Rfb XOUT XIN 500k
Rgate XIN XG 300
Gm XOUT VSS XG VSS {gm}
Rout XOUT VSS {rout}
Rdiode ICORE VDD 10k
.ends

.subckt cap_cmim 1 2 w=1u l=1u
C1 1 2 15.5p
.ends
