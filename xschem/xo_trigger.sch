v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Cobtrel clamp trigger chain} 0 -120 0 0 0.4 0.4 {}
T {The chain sits across the supply, so it leaks all the time the macro is powered.} 0 -80 0 0 0.2 0.2 {}
T {n = 3: n = 2 leaks tens of uA at ff_hot, n = 4 would lift the unpowered trigger near 4 V} 0 -60 0 0 0.2 0.2 {}
T {Self-heating is off in the three devices. They carry nanoamperes in operation, and the kit thermal node stalls the time step at ss_hot.} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 120 70 0 0 {name=l10 lab=G2}
C {devices/lab_pin.sym} 80 100 0 0 {name=l11 lab=G2}
C {devices/lab_pin.sym} 120 130 0 0 {name=l12 lab=MID1}
C {devices/lab_pin.sym} 120 100 0 0 {name=l13 lab=VSS}
T {one minimum emitter a stage, about 50 nA at 0.44 V a stage at ff_hot} 140 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 250 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 120 220 0 0 {name=l20 lab=MID1}
C {devices/lab_pin.sym} 80 250 0 0 {name=l21 lab=MID1}
C {devices/lab_pin.sym} 120 280 0 0 {name=l22 lab=MID2}
C {devices/lab_pin.sym} 120 250 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 120 370 0 0 {name=l30 lab=MID2}
C {devices/lab_pin.sym} 80 400 0 0 {name=l31 lab=MID2}
C {devices/lab_pin.sym} 120 430 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 120 400 0 0 {name=l33 lab=VSS}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=G2}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=VSS}
