v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Cobtrel core amplifier} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M1 l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=lM10 lab=XOUT}
C {devices/lab_pin.sym} 80 300 0 0 {name=lM11 lab=XG}
C {devices/lab_pin.sym} 120 330 0 0 {name=lM12 lab=VSS}
C {devices/lab_pin.sym} 120 300 0 0 {name=lM13 lab=VSS}
T {W sets gm = 5.6 mS at 400 uA, L = 0.5 um holds gds near 5% of gm at Vds = Vgs} 140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M2 l=1u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 0 {name=lM20 lab=XOUT}
C {devices/lab_pin.sym} 80 100 0 0 {name=lM21 lab=ICORE}
C {devices/lab_pin.sym} 120 70 0 0 {name=lM22 lab=VDD}
C {devices/lab_pin.sym} 120 100 0 0 {name=lM23 lab=VDD}
T {load, 8 diode units, L = 1 um for low gds, Vdsat 0.21 V} 140 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M3 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=lM30 lab=ICORE}
C {devices/lab_pin.sym} 580 100 0 0 {name=lM31 lab=ICORE}
C {devices/lab_pin.sym} 620 70 0 0 {name=lM32 lab=VDD}
C {devices/lab_pin.sym} 620 100 0 0 {name=lM33 lab=VDD}
T {diode unit, 50 uA sunk by the AAC sets 400 uA in M2} 640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 300 0 0 {name=R1 w=0.5e-6 l=70e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 600 270 0 0 {name=lR1p lab=XOUT}
C {devices/lab_pin.sym} 600 330 0 0 {name=lR1m lab=XIN}
T {Rfb about 200 kOhm, so the DC levels settle with Rfb C1 of 3 us after a start or a pulse} 620 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=lM40 lab=XOUT}
C {devices/lab_pin.sym} 980 300 0 0 {name=lM41 lab=EN_B}
C {devices/lab_pin.sym} 1020 330 0 0 {name=lM42 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 0 {name=lM43 lab=VSS}
T {power-down clamp of XOUT} 1040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=lM50 lab=ICORE}
C {devices/lab_pin.sym} 980 100 0 0 {name=lM51 lab=EN}
C {devices/lab_pin.sym} 1020 70 0 0 {name=lM52 lab=VDD}
C {devices/lab_pin.sym} 1020 100 0 0 {name=lM53 lab=VDD}
T {power-down pull-up of ICORE, turns the load off} 1040 90 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=XIN}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=XOUT}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=ICORE}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} -200 120 0 0 {name=p7 lab=EN_B}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R2 w=4e-6 l=4.6e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 600 470 0 0 {name=lR2p lab=XIN}
C {devices/lab_pin.sym} 600 530 0 0 {name=lR2m lab=XG}
T {300 Ohm between the pad and the gate, 2.5 mA/um at a -3.6 V pad} 620 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=lM60 lab=XG}
C {devices/lab_pin.sym} 980 500 0 0 {name=lM61 lab=VSS}
C {devices/lab_pin.sym} 1020 530 0 0 {name=lM62 lab=VSS}
C {devices/lab_pin.sym} 1020 500 0 0 {name=lM63 lab=VSS}
T {gate clamp, off in use, holds XG near -1.4 V while the pad sits at -3.6 V} 1040 490 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=XG}
