v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=XIN}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=ICORE}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=RST}
C {devices/opin.sym} -200 100 0 0 {name=p6 lab=AMP_OK}
C {devices/opin.sym} -200 120 0 0 {name=p7 lab=AMP_REG}
C {devices/ipin.sym} -200 140 0 0 {name=p8 lab=PBIAS}
C {devices/ipin.sym} -200 160 0 0 {name=p9 lab=NBIAS}
C {devices/ipin.sym} -200 180 0 0 {name=p10 lab=EN}
C {devices/ipin.sym} -200 200 0 0 {name=p11 lab=EN_B}
T {Cobtrel amplitude loop} 200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=FDRN}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=XAC}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=HOLD}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
T {W/L = 40 keeps the follower in weak inversion, so its loss stays small} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 0 {name=l5 lab=HOLD}
C {devices/lab_pin.sym} 500 100 0 0 {name=l6 lab=NLOW}
C {devices/lab_pin.sym} 540 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 540 100 0 0 {name=l8 lab=VSS}
T {2.5 uA droop, 7 mV a cycle on the hold capacitor} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 100 0 0 {name=C1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 70 0 0 {name=l9 lab=HOLD}
C {devices/lab_pin.sym} 840 130 0 0 {name=l10 lab=VSS}
T {hold capacitor, 5.4 pF, dominant pole of the loop} 860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 100 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 0 {name=l11 lab=HOLD}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l12 lab=EN_B}
C {devices/lab_pin.sym} 1180 130 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l14 lab=VSS}
T {clears the hold capacitor only while disabled} 1200 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1480 100 0 0 {name=R1 w=0.5e-6 l=74e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1480 70 0 0 {name=l15 lab=VB}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l16 lab=XDC}
T {200 kOhm with C2 gives 0.1 us, which takes the ripple off XDC and still settles before HOLD does after EN} 1500 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l17 lab=XDC}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M4 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 180 300 0 0 {name=l20 lab=XDC}
C {devices/lab_pin.sym} 220 330 0 0 {name=l21 lab=REPLICA}
C {devices/lab_pin.sym} 220 300 0 0 {name=l22 lab=VSS}
T {replica of M1 at the detector bias} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=M5 l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l23 lab=REPLICA}
C {devices/lab_pin.sym} 500 300 0 0 {name=l24 lab=NLOW}
C {devices/lab_pin.sym} 540 330 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 540 300 0 0 {name=l26 lab=VSS}
T {2.5 uA for M4 plus 5 uA from M6} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 300 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 330 0 0 {name=l27 lab=AREF}
C {devices/lab_pin.sym} 820 300 0 0 {name=l28 lab=PBIAS}
C {devices/lab_pin.sym} 860 270 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 860 300 0 0 {name=l30 lab=VDD}
T {5 uA through R2 and R3 lifts AREF by the set amplitude} 880 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 300 0 0 {name=R2 w=0.5e-6 l=45.4e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1160 270 0 0 {name=l31 lab=TAP}
C {devices/lab_pin.sym} 1160 330 0 0 {name=l32 lab=REPLICA}
T {IREF x R is PTAT, so the set amplitude follows temperature} 1180 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 300 0 0 {name=R3 w=0.5e-6 l=31.5e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1480 270 0 0 {name=l33 lab=AREF}
C {devices/lab_pin.sym} 1480 330 0 0 {name=l34 lab=TAP}
T {TAP at the AMP_OK level} 1500 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M39 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l35 lab=NLOW}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l36 lab=PBIAS}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l38 lab=VDD}
T {5 uA into a diode of four times the unit density, so the tails run at Vov/2 under HOLD and AREF} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M40 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l39 lab=NLOW}
C {devices/lab_pin.sym} 180 500 0 0 {name=l40 lab=NLOW}
C {devices/lab_pin.sym} 220 530 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 220 500 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 0 {name=l43 lab=NLOW}
C {devices/lab_pin.sym} 500 500 0 0 {name=l44 lab=EN_B}
C {devices/lab_pin.sym} 540 530 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 540 500 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 500 0 0 {name=M7 l=2u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 470 0 0 {name=l47 lab=TAIL}
C {devices/lab_pin.sym} 820 500 0 0 {name=l48 lab=NLOW}
C {devices/lab_pin.sym} 860 530 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 860 500 0 0 {name=l50 lab=VSS}
T {50 uA of full current at half the Vdsat of NMOS units} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 500 0 0 {name=M8 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 470 0 0 {name=l51 lab=ICORE}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l52 lab=AREF}
C {devices/lab_pin.sym} 1180 530 0 0 {name=l53 lab=TAIL}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l54 lab=VSS}
T {weak inversion pair, the whole tail moves over about 0.2 V} 1200 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 500 0 0 {name=M9 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l55 lab=STEER}
C {devices/lab_pin.sym} 1460 500 0 0 {name=l56 lab=HOLD}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l57 lab=TAIL}
C {devices/lab_pin.sym} 1500 500 0 0 {name=l58 lab=VSS}
T {4 um fingers, as in the replica M12 and M13} 1520 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l59 lab=STEER}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l60 lab=RST}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l62 lab=VDD}
T {RST opens the steered branch, so the whole tail is drawn from ICORE} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 700 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 200 670 0 0 {name=l63 lab=ICORE}
C {devices/lab_pin.sym} 200 730 0 0 {name=l64 lab=VSS}
T {wire to the core} 220 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=M11 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 670 0 0 {name=l65 lab=TAILR}
C {devices/lab_pin.sym} 500 700 0 0 {name=l66 lab=NLOW}
C {devices/lab_pin.sym} 540 730 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 540 700 0 0 {name=l68 lab=VSS}
T {replica of the steering pair at a tenth} 560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 700 0 0 {name=M12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 670 0 0 {name=l69 lab=CORE_COPY}
C {devices/lab_pin.sym} 820 700 0 0 {name=l70 lab=AREF}
C {devices/lab_pin.sym} 860 730 0 0 {name=l71 lab=TAILR}
C {devices/lab_pin.sym} 860 700 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 700 0 0 {name=M42 l=1u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 730 0 0 {name=l73 lab=CORE_COPY}
C {devices/lab_pin.sym} 1140 700 0 0 {name=l74 lab=CORE_COPY}
C {devices/lab_pin.sym} 1180 670 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l76 lab=VDD}
T {a tenth of the core diode, so M12 sees the drain voltage of M8 and DIBL cancels} 1200 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 700 0 0 {name=M13 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l77 lab=DEMAND}
C {devices/lab_pin.sym} 1460 700 0 0 {name=l78 lab=HOLD}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l79 lab=TAILR}
C {devices/lab_pin.sym} 1500 700 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=M14 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l81 lab=DEMAND}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l82 lab=PBIAS}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l84 lab=VDD}
T {0.95 uA at tt, narrow-width effect included} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M15 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 0 {name=l85 lab=HYSR}
C {devices/lab_pin.sym} 180 900 0 0 {name=l86 lab=PBIAS}
C {devices/lab_pin.sym} 220 870 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 220 900 0 0 {name=l88 lab=VDD}
T {0.48 uA more while AMP_REG is low, so it rises at 27% of the tail and falls at 18%} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 0 {name=l89 lab=DEMAND}
C {devices/lab_pin.sym} 500 900 0 0 {name=l90 lab=AMP_REG}
C {devices/lab_pin.sym} 540 870 0 0 {name=l91 lab=HYSR}
C {devices/lab_pin.sym} 540 900 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 900 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 930 0 0 {name=l93 lab=QREG}
C {devices/lab_pin.sym} 820 900 0 0 {name=l94 lab=DEMAND}
C {devices/lab_pin.sym} 860 870 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 860 900 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 900 0 0 {name=M18 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 870 0 0 {name=l97 lab=QREG}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l98 lab=NBIAS}
C {devices/lab_pin.sym} 1180 930 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1480 900 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 870 0 0 {name=l101 lab=QREG}
C {devices/lab_pin.sym} 1480 930 0 0 {name=l102 lab=VSS}
T {0.15 pF filters the 25 MHz ripple} 1500 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l103 lab=QREG_B}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l104 lab=QREG}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l107 lab=QREG_B}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l108 lab=QREG}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l111 lab=AMP_REG}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l112 lab=QREG_B}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1100 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l115 lab=AMP_REG}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l116 lab=QREG_B}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1100 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1130 0 0 {name=l119 lab=DEMAND}
C {devices/lab_pin.sym} 1140 1100 0 0 {name=l120 lab=EN}
C {devices/lab_pin.sym} 1180 1070 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1100 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l123 lab=QREG}
C {devices/lab_pin.sym} 1460 1100 0 0 {name=l124 lab=EN_B}
C {devices/lab_pin.sym} 1500 1130 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1500 1100 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=M25 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l127 lab=TAILK}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l128 lab=NLOW}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=l130 lab=VSS}
T {1 um fingers everywhere on NLOW, because narrow fingers shift Vth} 1840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=M26 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l132 lab=TAP}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l133 lab=TAILK}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=M27 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1270 0 0 {name=l135 lab=LEVEL}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l136 lab=HOLD}
C {devices/lab_pin.sym} 540 1330 0 0 {name=l137 lab=TAILK}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=M28 l=2u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1330 0 0 {name=l139 lab=LEVEL}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l140 lab=PBIAS}
C {devices/lab_pin.sym} 860 1270 0 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l142 lab=VDD}
T {2.4 uA, 45% of the tail, where AMP_OK falls} 880 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1300 0 0 {name=M29 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1330 0 0 {name=l143 lab=HYSK}
C {devices/lab_pin.sym} 1140 1300 0 0 {name=l144 lab=PBIAS}
C {devices/lab_pin.sym} 1180 1270 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l146 lab=VDD}
T {0.48 uA more while AMP_OK is low, so it rises at 54%} 1200 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1300 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l147 lab=LEVEL}
C {devices/lab_pin.sym} 1460 1300 0 0 {name=l148 lab=AMP_OK}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l149 lab=HYSK}
C {devices/lab_pin.sym} 1500 1300 0 0 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l151 lab=QOK}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l152 lab=LEVEL}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=M32 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l155 lab=QOK}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l156 lab=NBIAS}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 1500 0 0 {name=C5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l159 lab=QOK}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1500 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1470 0 0 {name=l161 lab=QOK_B}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l162 lab=QOK}
C {devices/lab_pin.sym} 860 1530 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1500 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1530 0 0 {name=l165 lab=QOK_B}
C {devices/lab_pin.sym} 1140 1500 0 0 {name=l166 lab=QOK}
C {devices/lab_pin.sym} 1180 1470 0 0 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1500 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l169 lab=AMP_OK}
C {devices/lab_pin.sym} 1460 1500 0 0 {name=l170 lab=QOK_B}
C {devices/lab_pin.sym} 1500 1530 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1500 1500 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l173 lab=AMP_OK}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l174 lab=QOK_B}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l177 lab=LEVEL}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l178 lab=EN}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1700 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1670 0 0 {name=l181 lab=QOK}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l182 lab=EN_B}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 540 1700 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 1700 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 840 1670 0 0 {name=l185 lab=AMP_OK}
C {devices/lab_pin.sym} 840 1730 0 0 {name=l186 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1160 1700 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1160 1670 0 0 {name=l187 lab=AMP_REG}
C {devices/lab_pin.sym} 1160 1730 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1900 0 0 {name=M43 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1930 0 0 {name=l189 lab=VB}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l190 lab=PBIAS}
C {devices/lab_pin.sym} 220 1870 0 0 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l192 lab=VDD}
T {one unit, 10 uA into the bias diode} 240 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1900 0 0 {name=M44 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1870 0 0 {name=l193 lab=VB}
C {devices/lab_pin.sym} 500 1900 0 0 {name=l194 lab=VB}
C {devices/lab_pin.sym} 540 1930 0 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 540 1900 0 0 {name=l196 lab=VSS}
T {detector bias near 0.5 V, tracks the follower Vth} 560 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1900 0 0 {name=C8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1870 0 0 {name=l197 lab=XIN}
C {devices/lab_pin.sym} 840 1930 0 0 {name=l198 lab=XAC}
T {0.15 pF couples XIN, whose DC sits too low for the follower} 860 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1160 1900 0 0 {name=R4 w=0.5e-6 l=170e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1160 1870 0 0 {name=l199 lab=VB}
C {devices/lab_pin.sym} 1160 1930 0 0 {name=l200 lab=XAC}
T {500 kOhm, 0.25 us with C8} 1180 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1900 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1870 0 0 {name=l201 lab=XAC}
C {devices/lab_pin.sym} 1460 1900 0 0 {name=l202 lab=EN_B}
C {devices/lab_pin.sym} 1500 1930 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 1500 1900 0 0 {name=l204 lab=VSS}
T {holds the follower gate low while disabled, so a ringing crystal draws nothing through M1} 1520 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2100 0 0 {name=R5 w=0.5e-6 l=10e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 200 2070 0 0 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 200 2130 0 0 {name=l206 lab=FDRN}
T {5 kOhm and C9 hold the follower drain through a supply spike of a few ns, so its gate oxide stays under 3.6 V when a pad is pulsed negative} 220 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 2100 0 0 {name=C9 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2070 0 0 {name=l207 lab=FDRN}
C {devices/lab_pin.sym} 520 2130 0 0 {name=l208 lab=VSS}
