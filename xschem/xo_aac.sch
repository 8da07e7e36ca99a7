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
C {devices/ipin.sym} -200 220 0 0 {name=p12 lab=BIAS_OK}
C {devices/opin.sym} -200 240 0 0 {name=p13 lab=REF_OK}
T {Cobtrel amplitude loop} 200 -120 0 0 0.4 0.4 {}
T {Peak detector and replica} 200 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 lab=FDRN}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=XAC}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 lab=HOLD}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=VSS}
T {W/L = 40 keeps the follower in weak inversion, so its loss stays small} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M2 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l5 lab=HOLD}
C {devices/lab_pin.sym} 500 200 0 0 {name=l6 lab=NLOW}
C {devices/lab_pin.sym} 540 230 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 540 200 0 0 {name=l8 lab=VSS}
T {3 uA droop, about 22 mV a cycle on the hold capacitor} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=C1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 0 {name=l9 lab=HOLD}
C {devices/lab_pin.sym} 840 230 0 0 {name=l10 lab=VSS}
T {hold capacitor, 5.4 pF, dominant pole of the loop} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l11 lab=HOLD}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l12 lab=EN_B}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l14 lab=VSS}
T {clears the hold capacitor only while disabled} 1200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1480 200 0 0 {name=R1 w=0.5e-6 l=74e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l15 lab=VB}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l16 lab=XDC}
T {200 kOhm with C2 gives 0.1 us, which takes the ripple off XDC and still settles before HOLD does after EN} 1520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l17 lab=XDC}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M4 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 180 400 0 0 {name=l20 lab=XDC}
C {devices/lab_pin.sym} 220 430 0 0 {name=l21 lab=REPLICA}
C {devices/lab_pin.sym} 220 400 0 0 {name=l22 lab=VSS}
T {replica of M1 at the detector's mean current, so the two gate-source voltages cancel} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M5 l=2u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 0 {name=l23 lab=REPLICA}
C {devices/lab_pin.sym} 500 400 0 0 {name=l24 lab=NLOW}
C {devices/lab_pin.sym} 540 430 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 540 400 0 0 {name=l26 lab=VSS}
T {3 uA for M4 plus the 6 uA set current from M6} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=M43 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 0 {name=l27 lab=VB}
C {devices/lab_pin.sym} 820 400 0 0 {name=l28 lab=PBIAS}
C {devices/lab_pin.sym} 860 370 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 860 400 0 0 {name=l30 lab=VDD}
T {one unit, 10 uA into the bias diode} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=M44 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 370 0 0 {name=l31 lab=VB}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l32 lab=VB}
C {devices/lab_pin.sym} 1180 430 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l34 lab=VSS}
T {detector bias near 0.7 V, tracks the follower Vth. L = 4 um lifts HOLD and AREF, so the steering tail keeps 0.17 V at ss_cold} 1200 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 400 0 0 {name=C8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 370 0 0 {name=l35 lab=XIN}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l36 lab=XAC}
T {0.15 pF couples XIN, whose DC sits too low for the follower} 1520 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 400 0 0 {name=R4 w=0.5e-6 l=170e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l37 lab=VB}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l38 lab=XAC}
T {500 kOhm, 0.25 us with C8} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l39 lab=XAC}
C {devices/lab_pin.sym} 180 600 0 0 {name=l40 lab=EN_B}
C {devices/lab_pin.sym} 220 630 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 0 {name=l42 lab=VSS}
T {holds the follower gate low while disabled, so a ringing crystal draws nothing through M1} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=R5 w=0.5e-6 l=10e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 520 570 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 520 630 0 0 {name=l44 lab=FDRN}
T {5 kOhm and C9 hold the follower drain through a supply spike of a few ns, so its gate oxide stays under 3.6 V when a pad is pulsed negative} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 600 0 0 {name=C9 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 0 {name=l45 lab=FDRN}
C {devices/lab_pin.sym} 840 630 0 0 {name=l46 lab=VSS}
T {Set voltage} 200 840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=M6 l=2u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l47 lab=AREF}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l48 lab=PREF}
C {devices/lab_pin.sym} 220 970 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l50 lab=VDD}
T {6 uA of reference current through R2 and R3 lifts AREF by V_SET, 0.197 V at tt} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1000 0 0 {name=R2 w=0.5e-6 l=31.8e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 520 970 0 0 {name=l51 lab=TAP}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l52 lab=REPLICA}
T {V_SET is the reference current times rppd, so the resistor's spread cancels} 560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1000 0 0 {name=R3 w=0.5e-6 l=31.8e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 840 970 0 0 {name=l53 lab=AREF}
C {devices/lab_pin.sym} 840 1030 0 0 {name=l54 lab=TAP}
T {TAP at half of V_SET, where AMP_OK rises near 75% of the set amplitude} 880 1040 0 0 0.2 0.2 {}
T {Steering} 200 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=M39 l=2u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l55 lab=NLOW}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l56 lab=PREF}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l58 lab=VDD}
T {6 uA of reference current sets every NLOW device} 240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=M40 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l59 lab=NLOW}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l60 lab=NLOW}
C {devices/lab_pin.sym} 540 1430 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l62 lab=VSS}
T {1 um fingers everywhere on NLOW, because narrow fingers shift Vth} 560 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1370 0 0 {name=l63 lab=NLOW}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l64 lab=EN_B}
C {devices/lab_pin.sym} 860 1430 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1400 0 0 {name=M7 l=2u w=38u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1370 0 0 {name=l67 lab=TAIL}
C {devices/lab_pin.sym} 1140 1400 0 0 {name=l68 lab=NLOW}
C {devices/lab_pin.sym} 1180 1430 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l70 lab=VSS}
T {57 uA at tt. The core's full current is 8 times this, and its settled share stays under 55% at every corner} 1200 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1400 0 0 {name=M8 l=0.5u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1370 0 0 {name=l71 lab=ICORE}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l72 lab=AREF}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=l73 lab=TAIL}
C {devices/lab_pin.sym} 1500 1400 0 0 {name=l74 lab=VSS}
T {weak inversion pair, the whole tail moves over about 0.2 V. W = 80 um raises the loop gain at ss_hot} 1520 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=M9 l=0.5u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l75 lab=STEER}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l76 lab=HOLD}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l77 lab=TAIL}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l78 lab=VSS}
T {4 um fingers, as in the replica M12 and M13} 1840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l79 lab=STEER}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l80 lab=RST}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l81 lab=SW}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l82 lab=VDD}
T {RST opens the steered branch, so the whole tail is drawn from ICORE} 240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=M46 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1630 0 0 {name=l83 lab=SW}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l84 lab=REF_OK_B}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 540 1600 0 0 {name=l86 lab=VDD}
T {so does REF_OK low: the loop steers nothing until V_SET is good} 560 1640 0 0 0.2 0.2 {}
T {Amplitude flags} 200 1840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=M11 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l89 lab=TAILR}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l90 lab=NLOW}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l92 lab=VSS}
T {replica of the steering pair at a tenth} 240 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2000 0 0 {name=M12 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1970 0 0 {name=l93 lab=CORE_COPY}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l94 lab=AREF}
C {devices/lab_pin.sym} 540 2030 0 0 {name=l95 lab=TAILR}
C {devices/lab_pin.sym} 540 2000 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2000 0 0 {name=M42 l=1u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2030 0 0 {name=l97 lab=CORE_COPY}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l98 lab=CORE_COPY}
C {devices/lab_pin.sym} 860 1970 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 860 2000 0 0 {name=l100 lab=VDD}
T {a tenth of the core diode, so M12 sees the drain voltage of M8 and DIBL cancels} 880 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2000 0 0 {name=M13 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1970 0 0 {name=l101 lab=DEMAND}
C {devices/lab_pin.sym} 1140 2000 0 0 {name=l102 lab=HOLD}
C {devices/lab_pin.sym} 1180 2030 0 0 {name=l103 lab=TAILR}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2000 0 0 {name=M14 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 2030 0 0 {name=l105 lab=DEMAND}
C {devices/lab_pin.sym} 1460 2000 0 0 {name=l106 lab=PREF}
C {devices/lab_pin.sym} 1500 1970 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1500 2000 0 0 {name=l108 lab=VDD}
T {0.6 uA, a tenth of the replica tail from the same reference, so AMP_REG falls once the core takes about 90%} 1520 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=M15 l=2u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=l109 lab=HYSR}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l110 lab=PREF}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=l112 lab=VDD}
T {0.4 uA more while AMP_REG is low, so it rises once the core's share falls to about 75%} 1840 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2200 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2230 0 0 {name=l113 lab=DEMAND}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l114 lab=AMP_REG}
C {devices/lab_pin.sym} 220 2170 0 0 {name=l115 lab=HYSR}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2200 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2230 0 0 {name=l117 lab=QREG}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l118 lab=DEMAND}
C {devices/lab_pin.sym} 540 2170 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 540 2200 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2200 0 0 {name=M18 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2170 0 0 {name=l121 lab=QREG}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l122 lab=NBIAS}
C {devices/lab_pin.sym} 860 2230 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 860 2200 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1160 2200 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 2170 0 0 {name=l125 lab=QREG}
C {devices/lab_pin.sym} 1160 2230 0 0 {name=l126 lab=VSS}
T {0.15 pF filters the 25 MHz ripple} 1200 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2200 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 2170 0 0 {name=l127 lab=QREG_B}
C {devices/lab_pin.sym} 1460 2200 0 0 {name=l128 lab=QREG}
C {devices/lab_pin.sym} 1500 2230 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 1500 2200 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2200 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=l131 lab=QREG_B}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l132 lab=QREG}
C {devices/lab_pin.sym} 1820 2170 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1820 2200 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l135 lab=AMP_REG}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l136 lab=QREG_B}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l139 lab=AMP_REG}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l140 lab=QREG_B}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 540 2400 0 0 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2400 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2430 0 0 {name=l143 lab=DEMAND}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l144 lab=REF_OK}
C {devices/lab_pin.sym} 860 2370 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 860 2400 0 0 {name=l146 lab=VDD}
T {REF_OK low holds both flags low, so V_SET = 0 never reads as regulated} 880 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2400 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 2370 0 0 {name=l147 lab=QREG}
C {devices/lab_pin.sym} 1140 2400 0 0 {name=l148 lab=REF_OK_B}
C {devices/lab_pin.sym} 1180 2430 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=M25 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l153 lab=TAILK}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l154 lab=NLOW}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=M26 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2570 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l158 lab=TAP}
C {devices/lab_pin.sym} 220 2630 0 0 {name=l159 lab=TAILK}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=M27 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2570 0 0 {name=l161 lab=LEVEL}
C {devices/lab_pin.sym} 500 2600 0 0 {name=l162 lab=HOLD}
C {devices/lab_pin.sym} 540 2630 0 0 {name=l163 lab=TAILK}
C {devices/lab_pin.sym} 540 2600 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2600 0 0 {name=M28 l=2u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2630 0 0 {name=l165 lab=LEVEL}
C {devices/lab_pin.sym} 820 2600 0 0 {name=l166 lab=PREF}
C {devices/lab_pin.sym} 860 2570 0 0 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 860 2600 0 0 {name=l168 lab=VDD}
T {2.7 uA, 45% of the tail, where AMP_OK falls} 880 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2600 0 0 {name=M29 l=2u w=0.54u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 2630 0 0 {name=l169 lab=HYSK}
C {devices/lab_pin.sym} 1140 2600 0 0 {name=l170 lab=PREF}
C {devices/lab_pin.sym} 1180 2570 0 0 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l172 lab=VDD}
T {0.54 uA more while AMP_OK is low, so it rises at 54%} 1200 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2600 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 2630 0 0 {name=l173 lab=LEVEL}
C {devices/lab_pin.sym} 1460 2600 0 0 {name=l174 lab=AMP_OK}
C {devices/lab_pin.sym} 1500 2570 0 0 {name=l175 lab=HYSK}
C {devices/lab_pin.sym} 1500 2600 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2600 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2630 0 0 {name=l177 lab=QOK}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=l178 lab=LEVEL}
C {devices/lab_pin.sym} 1820 2570 0 0 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 1820 2600 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2800 0 0 {name=M32 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2770 0 0 {name=l181 lab=QOK}
C {devices/lab_pin.sym} 180 2800 0 0 {name=l182 lab=NBIAS}
C {devices/lab_pin.sym} 220 2830 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 220 2800 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 2800 0 0 {name=C5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2770 0 0 {name=l185 lab=QOK}
C {devices/lab_pin.sym} 520 2830 0 0 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2800 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2770 0 0 {name=l187 lab=QOK_B}
C {devices/lab_pin.sym} 820 2800 0 0 {name=l188 lab=QOK}
C {devices/lab_pin.sym} 860 2830 0 0 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 860 2800 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2800 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 2830 0 0 {name=l191 lab=QOK_B}
C {devices/lab_pin.sym} 1140 2800 0 0 {name=l192 lab=QOK}
C {devices/lab_pin.sym} 1180 2770 0 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2800 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 2770 0 0 {name=l195 lab=AMP_OK}
C {devices/lab_pin.sym} 1460 2800 0 0 {name=l196 lab=QOK_B}
C {devices/lab_pin.sym} 1500 2830 0 0 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 1500 2800 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2800 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2830 0 0 {name=l199 lab=AMP_OK}
C {devices/lab_pin.sym} 1780 2800 0 0 {name=l200 lab=QOK_B}
C {devices/lab_pin.sym} 1820 2770 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 1820 2800 0 0 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3000 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3030 0 0 {name=l203 lab=LEVEL}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l204 lab=REF_OK}
C {devices/lab_pin.sym} 220 2970 0 0 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 220 3000 0 0 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3000 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2970 0 0 {name=l207 lab=QOK}
C {devices/lab_pin.sym} 500 3000 0 0 {name=l208 lab=REF_OK_B}
C {devices/lab_pin.sym} 540 3030 0 0 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 540 3000 0 0 {name=l210 lab=VSS}
T {Set-voltage reference} 200 3240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3400 0 0 {name=M61 l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3430 0 0 {name=l213 lab=BGA}
C {devices/lab_pin.sym} 180 3400 0 0 {name=l214 lab=PREF}
C {devices/lab_pin.sym} 220 3370 0 0 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 220 3400 0 0 {name=l216 lab=VDD}
T {5 uA a branch, 1 uA/um like every PREF copy} 240 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3400 0 0 {name=M62 l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 3430 0 0 {name=l217 lab=BGB}
C {devices/lab_pin.sym} 500 3400 0 0 {name=l218 lab=PREF}
C {devices/lab_pin.sym} 540 3370 0 0 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 540 3400 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/npn13G2.sym} 840 3400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 860 3370 0 0 {name=l221 lab=BGA}
C {devices/lab_pin.sym} 820 3400 0 0 {name=l222 lab=BGA}
C {devices/lab_pin.sym} 860 3430 0 0 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 860 3400 0 0 {name=l224 lab=VSS}
T {unit diode at the centre of the array. Self-heating is off in Q1 to Q3, because the kit's thermal node stalls the time step at zero current and when cold} 880 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1160 3400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1180 3370 0 0 {name=l225 lab=QE}
C {devices/lab_pin.sym} 1140 3400 0 0 {name=l226 lab=QE}
C {devices/lab_pin.sym} 1180 3430 0 0 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l228 lab=VSS}
T {eight emitters, so Q1 and Q2 differ by Ut ln 8} 1200 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 3400 0 0 {name=R6 w=0.5e-6 l=65e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1480 3370 0 0 {name=l229 lab=BGB}
C {devices/lab_pin.sym} 1480 3430 0 0 {name=l230 lab=QE}
T {PTAT current, 1.6 uA at tt} 1520 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 3400 0 0 {name=R7 w=0.5e-6 l=394e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1800 3370 0 0 {name=l231 lab=BGA}
C {devices/lab_pin.sym} 1800 3430 0 0 {name=l232 lab=VSS}
T {CTAT current Vbe / R7, 3.4 uA at tt. R6 against R7 sets the slope, chosen so that the settled amplitude stays flat over temperature} 1840 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 3600 0 0 {name=R8 w=0.5e-6 l=394e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 200 3570 0 0 {name=l233 lab=BGB}
C {devices/lab_pin.sym} 200 3630 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3600 0 0 {name=M47 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 3570 0 0 {name=l235 lab=AMPTAIL}
C {devices/lab_pin.sym} 500 3600 0 0 {name=l236 lab=NBIAS}
C {devices/lab_pin.sym} 540 3630 0 0 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 540 3600 0 0 {name=l238 lab=VSS}
T {1.2 uA at tt} 560 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3600 0 0 {name=M48 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3570 0 0 {name=l239 lab=AMPMIR}
C {devices/lab_pin.sym} 820 3600 0 0 {name=l240 lab=BGB}
C {devices/lab_pin.sym} 860 3630 0 0 {name=l241 lab=AMPTAIL}
C {devices/lab_pin.sym} 860 3600 0 0 {name=l242 lab=VSS}
T {BGB on the mirror side, so PREF rises when BGB is above BGA} 880 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 3600 0 0 {name=M49 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 3570 0 0 {name=l243 lab=PREF}
C {devices/lab_pin.sym} 1140 3600 0 0 {name=l244 lab=BGA}
C {devices/lab_pin.sym} 1180 3630 0 0 {name=l245 lab=AMPTAIL}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 3600 0 0 {name=M50 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 3630 0 0 {name=l247 lab=AMPMIR}
C {devices/lab_pin.sym} 1460 3600 0 0 {name=l248 lab=AMPMIR}
C {devices/lab_pin.sym} 1500 3570 0 0 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 1500 3600 0 0 {name=l250 lab=VDD}
T {the density of M61, so AMPMIR sits at PREF and the offset stays under 1.5 mV} 1520 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3600 0 0 {name=M51 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 3630 0 0 {name=l251 lab=PREF}
C {devices/lab_pin.sym} 1780 3600 0 0 {name=l252 lab=AMPMIR}
C {devices/lab_pin.sym} 1820 3570 0 0 {name=l253 lab=VDD}
C {devices/lab_pin.sym} 1820 3600 0 0 {name=l254 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 3800 0 0 {name=C10 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 3770 0 0 {name=l255 lab=PREF}
C {devices/lab_pin.sym} 200 3830 0 0 {name=l256 lab=VDD}
T {0.15 pF, dominant pole of the reference} 240 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 3800 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 540 3770 0 0 {name=l257 lab=SENSE}
C {devices/lab_pin.sym} 500 3800 0 0 {name=l258 lab=BGA}
C {devices/lab_pin.sym} 540 3830 0 0 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 540 3800 0 0 {name=l260 lab=VSS}
T {copies Q1's current, which flows only once the reference runs: zero and the low state with both diodes off read as not good} 560 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3800 0 0 {name=M52 l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3830 0 0 {name=l261 lab=SENSE}
C {devices/lab_pin.sym} 820 3800 0 0 {name=l262 lab=PBIAS}
C {devices/lab_pin.sym} 860 3770 0 0 {name=l263 lab=VDD}
C {devices/lab_pin.sym} 860 3800 0 0 {name=l264 lab=VDD}
T {about 0.3 uA from the bias, a fifth of Q1's current} 880 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 3800 0 0 {name=C11 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 3770 0 0 {name=l265 lab=SENSE}
C {devices/lab_pin.sym} 1160 3830 0 0 {name=l266 lab=VSS}
T {0.15 pF keeps REF_OK high through the supply ring of a pad pulse, which lifted SENSE for 9 ns} 1200 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 3800 0 0 {name=M53 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 3830 0 0 {name=l267 lab=SENSE}
C {devices/lab_pin.sym} 1460 3800 0 0 {name=l268 lab=BIAS_OK}
C {devices/lab_pin.sym} 1500 3770 0 0 {name=l269 lab=VDD}
C {devices/lab_pin.sym} 1500 3800 0 0 {name=l270 lab=VDD}
T {BIAS_OK low forces REF_OK low. L = 4 um, so a ringing supply cannot pull SENSE up past C11} 1520 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3800 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 3770 0 0 {name=l271 lab=REF_OK}
C {devices/lab_pin.sym} 1780 3800 0 0 {name=l272 lab=SENSE}
C {devices/lab_pin.sym} 1820 3830 0 0 {name=l273 lab=VSS}
C {devices/lab_pin.sym} 1820 3800 0 0 {name=l274 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4000 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 4030 0 0 {name=l275 lab=REF_OK}
C {devices/lab_pin.sym} 180 4000 0 0 {name=l276 lab=SENSE}
C {devices/lab_pin.sym} 220 3970 0 0 {name=l277 lab=VDD}
C {devices/lab_pin.sym} 220 4000 0 0 {name=l278 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4000 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 3970 0 0 {name=l279 lab=REF_OK_B}
C {devices/lab_pin.sym} 500 4000 0 0 {name=l280 lab=REF_OK}
C {devices/lab_pin.sym} 540 4030 0 0 {name=l281 lab=VSS}
C {devices/lab_pin.sym} 540 4000 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 4000 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 4030 0 0 {name=l283 lab=REF_OK_B}
C {devices/lab_pin.sym} 820 4000 0 0 {name=l284 lab=REF_OK}
C {devices/lab_pin.sym} 860 3970 0 0 {name=l285 lab=VDD}
C {devices/lab_pin.sym} 860 4000 0 0 {name=l286 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 4000 0 0 {name=M58 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 3970 0 0 {name=l287 lab=PREF}
C {devices/lab_pin.sym} 1140 4000 0 0 {name=l288 lab=SENSE}
C {devices/lab_pin.sym} 1180 4030 0 0 {name=l289 lab=KICK}
C {devices/lab_pin.sym} 1180 4000 0 0 {name=l290 lab=VSS}
T {start-up: pulls PREF down while Q3 carries no current. SENSE and not REF_OK drives it, so no logic gain closes a loop with the kick below 0.8 V} 1200 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 4000 0 0 {name=M59 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 3970 0 0 {name=l291 lab=KICK}
C {devices/lab_pin.sym} 1460 4000 0 0 {name=l292 lab=EN}
C {devices/lab_pin.sym} 1500 4030 0 0 {name=l293 lab=VSS}
C {devices/lab_pin.sym} 1500 4000 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4000 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 4030 0 0 {name=l295 lab=PREF}
C {devices/lab_pin.sym} 1780 4000 0 0 {name=l296 lab=EN}
C {devices/lab_pin.sym} 1820 3970 0 0 {name=l297 lab=VDD}
C {devices/lab_pin.sym} 1820 4000 0 0 {name=l298 lab=VDD}
T {turns the reference off while disabled} 1840 4040 0 0 0.2 0.2 {}
