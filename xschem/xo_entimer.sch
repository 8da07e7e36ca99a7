v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Cobtrel EN timer} -400 -200 0 0 0.2 0.2 {}
T {EN_DELAYED follows EN up at once and falls about 1 us after it, so that the sequencer's hold ends even if clk_raw has stopped} -400 -170 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=EN_B}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=EN_DELAYED}
T {Charge at once while EN is high} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xinv VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=EN}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 lab=EN_N}
T {Smallest kit inverter; it drives one gate} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l4 lab=EN_N}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 lab=RC}
C {devices/lab_pin.sym} 20 200 0 0 {name=l6 lab=VDD}
T {W charges 1.35 pF within about 15 ns of EN rising} 60 150 0 0 0.2 0.2 {}
T {Discharge slowly into EN once it falls} 700 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 0 0 0 {name=R1 w=0.5e-6 l=370e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} 700 30 0 0 {name=l8 lab=RC}
T {1 MOhm with C1 reaches the buffer's threshold 1.1 us after EN falls at tt and 0.65 us at ff_hot, over three times the five clock edges (200 ns) that a stop takes} 760 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=C1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 0 {name=l9 lab=RC}
C {devices/lab_pin.sym} 700 230 0 0 {name=l10 lab=VSS}
T {1.35 pF} 760 150 0 0 0.2 0.2 {}
T {Empty the capacitor once the analog is off} 1400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l11 lab=RC}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l12 lab=EN_B}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l14 lab=VSS}
T {A node left to creep down through R1 would hold the buffer's input near its threshold for microseconds and draw about 0.6 uA} 1460 -50 0 0 0.2 0.2 {}
T {Output} 1400 130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1400 200 0 0 {name=xbuf VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l15 lab=RC}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l16 lab=EN_DELAYED}
T {Squares up the slow RC edge for the sequencer} 1460 150 0 0 0.2 0.2 {}
