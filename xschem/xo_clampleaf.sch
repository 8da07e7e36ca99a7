v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Cobtrel clamp leaf} 0 -160 0 0 0.4 0.4 {}
T {Trigger chain} 0 -80 0 0 0.3 0.3 {}
T {The chain sits across the supply, so it leaks all the time the macro is powered.} 0 -50 0 0 0.2 0.2 {}
T {Self-heating is off in the three devices. They carry nanoamperes in operation, and the kit thermal node stalls the time step at ss_hot.} 0 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 120 70 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 80 100 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 120 130 0 0 {name=l12 lab=MID1}
C {devices/lab_pin.sym} 120 100 0 0 {name=l13 lab=VSS}
T {n = 3, one minimum emitter a stage: about 50 nA at 0.44 V a stage at ff_hot. n = 2 leaks tens of uA, n = 4 would lift the unpowered trigger near 4 V} 140 90 0 0 0.2 0.2 {}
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
T {Reverse path} 700 -80 0 0 0.3 0.3 {}
T {Trigger of the reversed SCR, whose cathode junction sits at the pad} 700 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 720 270 0 0 {name=l50 lab=WELL}
C {devices/lab_pin.sym} 680 300 0 0 {name=l51 lab=WELL}
C {devices/lab_pin.sym} 720 330 0 0 {name=l52 lab=MID3}
C {devices/lab_pin.sym} 720 300 0 0 {name=l53 lab=VSS}
T {two diodes from the N-well to the pad pull the well below VSS once the pad falls under about -1.6 V, so the SCR fires near -2.4 V. Both stay reverse-biased while the pad is at or above VSS} 740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 450 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 720 420 0 0 {name=l60 lab=MID3}
C {devices/lab_pin.sym} 680 450 0 0 {name=l61 lab=MID3}
C {devices/lab_pin.sym} 720 480 0 0 {name=l62 lab=PAD}
C {devices/lab_pin.sym} 720 450 0 0 {name=l63 lab=VSS}
C {sg13g2_pr/rhigh.sym} 700 600 0 0 {name=R1 w=0.5e-6 l=0.96e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 700 570 0 0 {name=l70 lab=WELL}
C {devices/lab_pin.sym} 700 630 0 0 {name=l71 lab=VSS}
T {holds the well at VSS in use. The kit's fixed rhigh cell, about 3 kOhm, so the chain needs only 0.2 mA to lift it} 720 590 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=PAD}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} 0 60 0 0 {name=p4 lab=WELL}
T {SCRs} 350 -80 0 0 0.3 0.3 {}
T {Drawn cells scr_forward and scr_reverse. Sizes as drawn, checked against the GDS by layout/scr_sizes.py} 350 -50 0 0 0.2 0.2 {}
C {xschem/scr.sym} 400 100 0 0 {name=Nscr model=scr_pad w=50u la=1.2u lk=1.2u lnw=3u}
C {devices/lab_pin.sym} 400 70 0 0 {name=l80 lab=PAD}
C {devices/lab_pin.sym} 420 100 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 380 100 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 400 130 0 0 {name=l83 lab=VSS}
T {forward, 50 um, anode at the pad, N-well on VDD} 430 60 0 0 0.2 0.2 {}
C {xschem/scr.sym} 400 300 0 0 {name=Nrev model=scr_pad w=30u la=1.2u lk=1.2u lnw=3u}
C {devices/lab_pin.sym} 400 270 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l91 lab=WELL}
C {devices/lab_pin.sym} 380 300 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 400 330 0 0 {name=l93 lab=PAD}
T {reversed, 30 um, cathode at the pad, N-well on WELL} 430 260 0 0 0.2 0.2 {}
