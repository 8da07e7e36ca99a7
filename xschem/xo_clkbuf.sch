v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Cobtrel clock buffer} -400 -200 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=XIN}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=XOUT}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=CLK_RAW}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=PBIAS}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=NBIAS}
C {devices/ipin.sym} -400 140 0 0 {name=p8 lab=EN}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=EN_B}
T {Input coupling} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=GA}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=XIN}
T {0.24 pF, bottom plate on the pad, where its parasitic loads the low-impedance side. Kept small because pad capacitance pulls the crystal} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l3 lab=GB}
C {devices/lab_pin.sym} 0 230 0 0 {name=l4 lab=XOUT}
T {Equal to C1 so both inputs attenuate alike} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R1 w=0.5e-6 l=169e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 0 370 0 0 {name=l5 lab=GA}
C {devices/lab_pin.sym} 0 430 0 0 {name=l6 lab=REF}
T {500 kOhm with C1 gives 0.12 us, so a DC step between the pads is gone in well under 1 us} 60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R2 w=0.5e-6 l=169e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 0 570 0 0 {name=l7 lab=GB}
C {devices/lab_pin.sym} 0 630 0 0 {name=l8 lab=REF}
T {Equal to R1 so both gates rest at REF} 60 550 0 0 0.2 0.2 {}
T {Gate reference} 700 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l13 lab=REF}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=l15 lab=PBIAS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l16 lab=VDD}
T {One bias unit, 10 uA} 760 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=R3 w=0.5e-6 l=38.5e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 700 170 0 0 {name=l17 lab=REF}
C {devices/lab_pin.sym} 700 230 0 0 {name=l18 lab=VSS}
T {20 kOhm puts REF at 0.2 V, low enough that the tail keeps 0.4 V at 1.08 V} 760 150 0 0 0.2 0.2 {}
T {Comparator} 1400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M2 l=2u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l21 lab=PBIAS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l22 lab=VDD}
T {Three bias units, 30 uA tail} 1460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M3 l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l23 lab=MIR}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l24 lab=TAIL}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l25 lab=GA}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l26 lab=TAIL}
T {Small gate area so the gate load stays equal on both sides whatever the pair state. Bulk on TAIL for headroom} 1460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=M4 l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l28 lab=TAIL}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l29 lab=GB}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l30 lab=TAIL}
T {Matched to M3} 1460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l31 lab=MIR}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l33 lab=MIR}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l34 lab=VSS}
T {Short and narrow so MIR follows M3 within about 0.2 ns} 1460 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l37 lab=MIR}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=M14 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l39 lab=MIR}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l41 lab=NBIAS}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l42 lab=VSS}
T {Equal 10 uA bleeds on MIR and OUT pull MIR down fast when M3 turns off and leave the balance point unchanged} 1460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=M15 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l45 lab=NBIAS}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l49 lab=EN_B}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l50 lab=VSS}
T {Holds OUT low while the tail is off, so the inverter draws no crowbar current} 1460 950 0 0 0.2 0.2 {}
T {Output stage} 2100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l53 lab=OUTB}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l56 lab=VDD}
T {Weak PMOS puts the threshold near 0.4 V, mid-swing of OUT, where both edges of OUT are fast} 2160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l57 lab=OUTB}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l59 lab=OUT}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=M10 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l61 lab=NOR1}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l63 lab=EN_B}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l64 lab=VDD}
T {NOR with EN_B forces CLK_RAW low when EN is low. Wide series PMOS matches the rise to the fall} 2160 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M11 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l65 lab=CLK_RAW}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l66 lab=NOR1}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l67 lab=OUTB}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=M12 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l69 lab=CLK_RAW}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l71 lab=OUTB}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=M13 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l73 lab=CLK_RAW}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l75 lab=EN_B}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l76 lab=VSS}
T {Gate clamps} 0 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=lM160 lab=GA}
C {devices/lab_pin.sym} -20 1300 0 0 {name=lM161 lab=VSS}
C {devices/lab_pin.sym} 20 1330 0 0 {name=lM162 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 0 {name=lM163 lab=VSS}
T {A pad step couples to the gate at 85 to 90%, so each gate is clamped to both rails to keep the pair oxide under 3.6 V} 60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=lM170 lab=GA}
C {devices/lab_pin.sym} -20 1500 0 0 {name=lM171 lab=VDD}
C {devices/lab_pin.sym} 20 1470 0 0 {name=lM172 lab=VDD}
C {devices/lab_pin.sym} 20 1500 0 0 {name=lM173 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 0 {name=lM180 lab=GB}
C {devices/lab_pin.sym} -20 1700 0 0 {name=lM181 lab=VSS}
C {devices/lab_pin.sym} 20 1730 0 0 {name=lM182 lab=VSS}
C {devices/lab_pin.sym} 20 1700 0 0 {name=lM183 lab=VSS}
T {Same clamps on GB, so both gates load alike} 60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 0 {name=lM190 lab=GB}
C {devices/lab_pin.sym} -20 1900 0 0 {name=lM191 lab=VDD}
C {devices/lab_pin.sym} 20 1870 0 0 {name=lM192 lab=VDD}
C {devices/lab_pin.sym} 20 1900 0 0 {name=lM193 lab=VDD}
