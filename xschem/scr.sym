v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=scr
format="@name @pinlist @model w=@w la=@la lk=@lk lnw=@lnw"
template="name=N1
model=scr_pad
w=50u
la=1.2u
lk=1.2u
lnw=3u
"
}
V {}
S {}
E {}
L 4 0 -30 0 -10 {}
L 4 0 10 0 30 {}
L 4 -10 -10 10 -10 {}
L 4 -10 -10 0 10 {}
L 4 0 10 10 -10 {}
L 4 -10 10 10 10 {}
L 4 -20 0 -5 0 {}
L 4 5 0 20 0 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=anode dir=inout sim_pinnumber=1}
B 5 17.5 -2.5 22.5 2.5 {name=g2 dir=inout sim_pinnumber=2}
B 5 -22.5 -2.5 -17.5 2.5 {name=g1 dir=inout sim_pinnumber=3}
B 5 -2.5 27.5 2.5 32.5 {name=cathode dir=inout sim_pinnumber=4}
T {@name} 15 -30 0 0 0.2 0.2 {}
T {w=@w} 15 10 0 0 0.15 0.15 {}
