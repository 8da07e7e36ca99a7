* schematic of the finger case: the three-finger device, and a second device
* that the layout draws at twice its width
.subckt cell D G S VDD VSS
XM7 D G S VSS sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XM8 G G S VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
.ends
