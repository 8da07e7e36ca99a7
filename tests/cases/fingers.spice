* three fingers of one device, one of them drawn mirrored, a dummy and a bipolar
.subckt cell D G S VDD VSS
X0 D G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 G G S VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=0
X5 VDD VDD S VSS npn13g2 nx=1
X6 VSS VSS VSS rppd l=4u w=1u
Cw0 D VSS 1e-15
.ends
