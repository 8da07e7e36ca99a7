# Cobtrel clamp leaf

# Read the kit's fixed cells with their own layers
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
# Start from an empty cell, not from the last run's .mag
file delete -force xo_clampleaf.mag
load xo_clampleaf -force
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Metal from one level to another over a rectangle. Each cut area is
# shrunk by the enclosure that Magic's cut border leaves out (V1.c1 to
# V4.c1 0.05, TV1.d 0.42 less its 0.1 border); TopVia2's border is the
# whole TV2.c, so its area needs 1.9 um.
proc tower {x1 y1 x2 y2 bottom top} {
    for {set level $bottom} {$level <= $top} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    set shrink {0 0.06 0.06 0.06 0.06 0.45 0.0}
    for {set level $bottom} {$level < $top} {incr level} {
        set s [lindex $shrink $level]
        rect via$level [expr {$x1 + $s}] [expr {$y1 + $s}] [expr {$x2 - $s}] [expr {$y2 - $s}]
    }
}

proc npn {x y} {
    box 0 0 0 0
    getcell npn13G2 child 0 0 parent ${x}um ${y}um
}

# Join a diode-connected npn13G2's base and collector beside its emitter,
# and bring the node up to a via at height top
proc diode {x y top} {
    npn $x $y
    rect metal1 [expr {$x - 0.925}] [expr {$y - 1.26}] [expr {$x - 0.6}] [expr {$y + 1.25}]
    rect metal1 [expr {$x - 0.4}] [expr {$y + 1.01}] [expr {$x + 0.4}] [expr {$y + $top}]
    tower [expr {$x - 0.4}] [expr {$y + $top - 0.8}] [expr {$x + 0.4}] [expr {$y + $top}] 1 2
}

# Take an emitter out to the right on Metal2
proc emitter {x y} {
    rect metal2 [expr {$x + 0.8}] [expr {$y - 0.4}] [expr {$x + 4.6}] [expr {$y + 0.4}]
}

# Join an emitter to the next stage's base and collector
proc stage {x y next} {
    emitter $x $y
    rect metal2 [expr {$x + 4.0}] [expr {$y - 0.4}] [expr {$x + 4.6}] [expr {$y + 5.0}]
    rect metal2 [expr {$x + 4.0}] [expr {$y + 4.2}] [expr {$next + 0.4}] [expr {$y + 5.0}]
}

set chain 24.0
set forward 50.0
set fwd_end [expr {4.0 + $forward}]
set rev_start [expr {$fwd_end + 4.0}]
set rev_end [expr {$rev_start + 30.0}]
set right [expr {$rev_end + 2.0}]

# Forward trigger chain, VDD to VSS
diode 8 $chain 6.8
diode 18 $chain 5.0
diode 28 $chain 5.0
stage 8 $chain 18
stage 18 $chain 28
emitter 28 $chain
rect metal2 32.0 14.0 32.6 [expr {$chain + 0.4}]

# Reverse trigger chain, N-well to pad, right of the plates
set q4 [expr {$right + 6.0}]
set q5 [expr {$q4 + 10.0}]
set resistor [expr {$q5 + 8.0}]
diode $q4 $chain 6.8
diode $q5 $chain 5.0
stage $q4 $chain $q5

# Well resistor, the kit's 3 kOhm rhigh cell, WELL to VSS
box 0 0 0 0
getcell rhigh child 0 0 parent ${resistor}um 22um
rect metal1 $resistor 14.0 [expr {$resistor + 0.5}] 21.85
rect metal1 $resistor 23.11 [expr {$resistor + 0.5}] 30.8
tower $resistor 30.0 [expr {$resistor + 0.5}] 30.8 1 2

# Substrate tie under the VSS rail, and the rail up to TopMetal1
rect psd 3.0 14.0 [expr {$resistor + 4.0}] 15.0
rect psc 3.07 14.07 [expr {$resistor + 3.93}] 14.93
rect metal1 3.0 14.0 [expr {$resistor + 4.0}] 15.0
rect via1 3.06 14.06 [expr {$resistor + 3.94}] 14.94
rect metal2 3.0 14.0 [expr {$resistor + 4.0}] 15.0
rect metal2 44.0 14.0 46.0 40.0
tower 44.0 36.0 46.0 40.0 2 6

# VDD from the chain top to the forward SCR's N-well tap
rect metal2 0.5 30.0 8.4 30.8
rect metal2 0.5 30.0 1.5 59.6

# WELL from the reverse chain and resistor to the reverse SCR's N-well tap
rect metal2 $right 30.0 [expr {$resistor + 0.5}] 30.8
rect metal2 $right 30.0 [expr {$right + 1.0}] 45.6

# Forward SCR: N-well tap, anode and cathode metal, P-substrate tap
tower 0.5 58.4 $fwd_end 59.6 1 2
rect metal1 4.0 54.4 $fwd_end 55.6
rect metal1 4.0 48.4 $fwd_end 49.6
rect psd 4.0 45.8 $fwd_end 46.8
rect psc 4.07 45.87 [expr {$fwd_end - 0.07}] 46.73
rect metal1 4.0 45.8 $fwd_end 46.8
rect metal1 4.0 45.8 5.0 49.6

# Reverse SCR, 30 um: cathode and anode metal, N-well tap, P-substrate tap
rect metal1 $rev_start 54.4 $rev_end 55.6
rect metal1 $rev_start 48.4 [expr {$right + 1.0}] 49.6
tower $rev_start 44.4 [expr {$right + 1.0}] 45.6 1 2
rect psd $rev_start 58.4 $rev_end 59.4
rect psc [expr {$rev_start + 0.07}] 58.47 [expr {$rev_end - 0.07}] 59.33
rect metal1 $rev_start 58.4 [expr {$right + 1.0}] 59.4
rect metal1 $right 48.4 [expr {$right + 1.0}] 59.4

# Pad from the reverse chain's last emitter, on Metal3 round the plates
set riser [expr {$q5 + 3.8}]
emitter $q5 $chain
tower $riser [expr {$chain - 0.4}] [expr {$q5 + 4.6}] [expr {$chain + 0.4}] 2 3
rect metal3 $riser $chain [expr {$q5 + 4.6}] 55.2
rect metal3 [expr {$rev_end - 2.0}] 54.4 [expr {$q5 + 4.6}] 55.2
tower [expr {$rev_end - 2.0}] 54.0 $rev_end 56.0 1 3

# Anode and cathode towers every 10 um, so no stripe carries its current
# more than 5 um along its length
for {set x 7.0} {$x < $fwd_end} {set x [expr {$x + 10.0}]} {
    tower [expr {$x - 1.0}] 54.0 [expr {$x + 1.0}] 56.0 1 7
    tower [expr {$x - 1.0}] 48.0 [expr {$x + 1.0}] 50.0 1 6
}
for {set x [expr {$rev_start + 3.0}]} {$x < $rev_end - 4.0} {set x [expr {$x + 10.0}]} {
    tower [expr {$x - 1.0}] 54.0 [expr {$x + 1.0}] 56.0 1 7
    tower [expr {$x - 1.0}] 48.0 [expr {$x + 1.0}] 50.0 1 6
}

# Pad and VSS plates for 1 A for 100 ns. SG13G2 Process Specification,
# section 2.15: JMAXM7 16 mA/um on TopMetal2 and JMAXM6 15 mA/um on
# TopMetal1 need 62.5 um and 67 um across the current, which enters and
# leaves along the plates' long edges. These are limits for 11 years at
# 105 C, so a 100 ns pulse sits well inside them. The towers carry 200 to
# 330 mA each during the pulse, above the DC limits of section 2.15 for
# their vias, which a 100 ns pulse tolerates.
rect metal7 4.0 53.0 $rev_end 57.0
rect metal6 0.0 36.0 $right 50.3

# Label the ports
foreach {name layer x y} [list PAD metal7 50.0 55.0 VDD metal2 1.0 40.0 VSS metal6 50.0 42.0 WELL metal2 [expr {$right + 0.5}] 38.0] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

select top cell
gds write xo_clampleaf.raw.gds
save xo_clampleaf
quit -noprompt
