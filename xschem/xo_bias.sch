v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=EN_B}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=PBIAS}
C {devices/opin.sym} -200 100 0 0 {name=p6 lab=NBIAS}
C {devices/opin.sym} -200 120 0 0 {name=p7 lab=BIAS_OK}
T {Beta multiplier K = 4, weak inversion, 5 uA a branch} 200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=NA}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=NA}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
T {40 um2 and W/L = 40 keep the pair in weak inversion with sigma(IREF) under 2%} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M2 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 0 {name=l5 lab=D2}
C {devices/lab_pin.sym} 500 100 0 0 {name=l6 lab=NA}
C {devices/lab_pin.sym} 540 130 0 0 {name=l7 lab=NR}
C {devices/lab_pin.sym} 540 100 0 0 {name=l8 lab=VSS}
T {K = 4 copies of M1} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 0 {name=l9 lab=PM}
C {devices/lab_pin.sym} 820 100 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 860 130 0 0 {name=l11 lab=D2}
C {devices/lab_pin.sym} 860 100 0 0 {name=l12 lab=VSS}
T {opens M2 when disabled, because its Vth of 0.22 V leaks 0.1 uA at Vgs = 0} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 100 0 0 {name=R1 w=1e-6 l=38e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1160 70 0 0 {name=l13 lab=NR}
C {devices/lab_pin.sym} 1160 130 0 0 {name=l14 lab=VSS}
T {sets 5 uA from n Ut ln 4 (53 mV at tt)} 1180 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 100 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l15 lab=NA}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l16 lab=PM}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1500 100 0 0 {name=l18 lab=VDD}
T {twice the unit width, so Vsg stays near 0.6 V and M2 keeps 0.3 V at 1.08 V} 1520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l19 lab=PM}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l20 lab=PM}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l23 lab=PBIAS}
C {devices/lab_pin.sym} 180 300 0 0 {name=l24 lab=EN}
C {devices/lab_pin.sym} 220 330 0 0 {name=l25 lab=D5}
C {devices/lab_pin.sym} 220 300 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=M5 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l27 lab=D5}
C {devices/lab_pin.sym} 500 300 0 0 {name=l28 lab=NA}
C {devices/lab_pin.sym} 540 330 0 0 {name=l29 lab=NR2}
C {devices/lab_pin.sym} 540 300 0 0 {name=l30 lab=VSS}
T {copy of M2 with its own resistor, so DIBL tracks M2} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 300 0 0 {name=R2 w=1e-6 l=33e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 840 270 0 0 {name=l31 lab=NR2}
C {devices/lab_pin.sym} 840 330 0 0 {name=l32 lab=VSS}
T {shorter than R1 to make up for the DIBL of M5 at its lower drain voltage} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 300 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 330 0 0 {name=l33 lab=PBIAS}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l34 lab=PBIAS}
C {devices/lab_pin.sym} 1180 270 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l36 lab=VDD}
T {half a PMOS unit at 5 uA, so a unit carries 10 uA} 1200 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 300 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l37 lab=NBIAS}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l38 lab=PM}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1500 300 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l41 lab=NBIAS}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l42 lab=NBIAS}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l44 lab=VSS}
T {half an NMOS unit at 5 uA} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 0 {name=l45 lab=PBIAS}
C {devices/lab_pin.sym} 200 530 0 0 {name=l46 lab=VDD}
T {0.5 pF holds PBIAS against gate kick from the mirrors} 220 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 500 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l47 lab=NBIAS}
C {devices/lab_pin.sym} 520 530 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 500 0 0 {name=M9 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l53 lab=SENSE}
C {devices/lab_pin.sym} 1460 500 0 0 {name=l54 lab=PM}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1500 500 0 0 {name=l56 lab=VDD}
T {5 uA against the sink, so SENSE sits near VDD when running} 1520 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l57 lab=SENSE}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l58 lab=EN}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l59 lab=SINK}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l60 lab=VSS}
T {two 10 um devices keep the sink under 1 uA at ff_cold} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l61 lab=SINK}
C {devices/lab_pin.sym} 180 700 0 0 {name=l62 lab=EN}
C {devices/lab_pin.sym} 220 730 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 220 700 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 670 0 0 {name=l65 lab=SENSE_B}
C {devices/lab_pin.sym} 500 700 0 0 {name=l66 lab=SENSE}
C {devices/lab_pin.sym} 540 730 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 540 700 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 700 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 730 0 0 {name=l69 lab=SENSE_B}
C {devices/lab_pin.sym} 820 700 0 0 {name=l70 lab=SENSE}
C {devices/lab_pin.sym} 860 670 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 860 700 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 700 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 670 0 0 {name=l73 lab=BIAS_OK}
C {devices/lab_pin.sym} 1140 700 0 0 {name=l74 lab=SENSE_B}
C {devices/lab_pin.sym} 1180 730 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 700 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l77 lab=BIAS_OK}
C {devices/lab_pin.sym} 1460 700 0 0 {name=l78 lab=SENSE_B}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1500 700 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=M16 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l81 lab=PM}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l82 lab=SENSE_B}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l83 lab=KICK}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l84 lab=VSS}
T {injector pulls PM low until SENSE rises} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M17 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l85 lab=KICK}
C {devices/lab_pin.sym} 180 900 0 0 {name=l86 lab=EN}
C {devices/lab_pin.sym} 220 930 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 220 900 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 900 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 870 0 0 {name=l91 lab=EN_B}
C {devices/lab_pin.sym} 820 900 0 0 {name=l92 lab=EN}
C {devices/lab_pin.sym} 860 930 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 860 900 0 0 {name=l94 lab=VSS}
T {drives every switch gate of the macro} 880 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 900 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 930 0 0 {name=l95 lab=EN_B}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l96 lab=EN}
C {devices/lab_pin.sym} 1180 870 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l101 lab=PM}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l102 lab=EN}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l105 lab=PBIAS}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l106 lab=EN}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l109 lab=NA}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l110 lab=EN_B}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1100 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l113 lab=NBIAS}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l114 lab=EN_B}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1100 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1070 0 0 {name=l117 lab=SENSE}
C {devices/lab_pin.sym} 1140 1100 0 0 {name=l118 lab=EN_B}
C {devices/lab_pin.sym} 1180 1130 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l120 lab=VSS}
