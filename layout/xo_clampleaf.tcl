# Cobtrel clamp leaf

# Read the kit's fixed cells with their own layers
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Diffusion stripe with its contacts and Metal1, y mirrored when side is -1.
# A tap takes its contacts in a 0.44 um band at its high or low edge only,
# which keeps its Metal1 away from the pad's stripe.
proc stripe {diffusion contact x1 y1 x2 y2 side {band all}} {
    set low $y1
    set high $y2
    if {$band == "high"} {
        set low [expr {$y2 - 0.44}]
    } elseif {$band == "low"} {
        set high [expr {$y1 + 0.44}]
    }
    if {$side < 0} {
        foreach name {y1 y2 low high} {
            set $name [expr {-[set $name]}]
        }
        lassign [list $y2 $y1 $high $low] y1 y2 low high
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$low + 0.07}] [expr {$x2 - 0.07}] [expr {$high - 0.07}]
    rect metal1 $x1 $low $x2 $high
}

# SCR as a cell of its own, origin at the N-well edge that faces the
# cathode, N-well above the edge (side 1) or below it (side -1). The anode
# and cathode stripes are w long and la and lk wide, and the N-well is lnw
# across. SG13G2 Layout Rules, section 5.1: NW.c 0.31 encloses the anode,
# NW.d 0.31 keeps the cathode out, NW.e 0.24 encloses the N-well tap.
# Section 5.5, Act.b 0.21, with room for the anode's pSD, sets the 0.36 gaps.
proc scr {name w la lk lnw side} {
    set edge 0.31
    set tie 0.24
    set gap 0.36
    set tap [expr {$lnw - $edge - $la - $gap - $tie}]
    if {$tap < 0.44} {
        error "$name: an N-well of $lnw um leaves no room for its tap"
    }
    file delete -force $name.mag
    load $name -force

    # Anode and N-well tap inside the N-well
    set nwell [expr {$side * $lnw}]
    rect nwell -$edge [expr {min(0, $nwell)}] [expr {$w + $edge}] [expr {max(0, $nwell)}]
    stripe pdiff pdc 0 $edge $w [expr {$edge + $la}] $side
    stripe nsd nsc 0 [expr {$edge + $la + $gap}] $w [expr {$edge + $la + $gap + $tap}] $side high

    # Cathode and substrate tap outside it
    set cathode [expr {-$edge - $lk}]
    stripe ndiff ndc 0 $cathode $w -$edge $side
    stripe psd psc 0 [expr {$cathode - $gap - 0.62}] $w [expr {$cathode - $gap}] $side low
}

# Draw both SCRs at the sizes of the leaf's schematic
set forward 50.0
set reverse 30.0
scr scr_forward $forward 1.2 1.2 3.0 1
scr scr_reverse $reverse 1.2 1.2 3.0 -1

# Start from an empty cell, not from the last run's .mag
file delete -force xo_clampleaf.mag
load xo_clampleaf -force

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
set fwd_end [expr {4.0 + $forward}]
set rev_start [expr {$fwd_end + 4.0}]
set rev_end [expr {$rev_start + $reverse}]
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

# Place the SCRs with their N-well edges on one line, so the forward
# anode and the reversed cathode share the pad row from 54.4 um to 55.6 um
set edge 54.09
foreach {cell x} [list scr_forward 4.0 scr_reverse $rev_start] {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${edge}um
}

# VDD from the chain top to the forward N-well tap
rect metal2 0.5 30.0 8.4 30.8
rect metal2 0.5 30.0 1.5 56.85
rect metal1 0.5 56.41 4.0 56.85
rect via1 0.56 56.47 1.44 56.79

# Forward cathode and substrate tap joined on Metal1
rect metal1 4.0 51.6 $fwd_end 53.78

# WELL from the reverse chain and resistor to the reversed N-well tap
rect metal2 $right 30.0 [expr {$resistor + 0.5}] 30.8
rect metal2 $right 30.0 [expr {$right + 1.0}] 52.22
rect metal1 $rev_end 51.33 [expr {$right + 1.0}] 52.22
rect via1 [expr {$right + 0.06}] 51.39 [expr {$right + 0.94}] 52.16

# Reversed anode and substrate tap joined on Metal1 past the cathode's end
set join [expr {$rev_end + 0.4}]
rect metal1 $rev_end 52.58 [expr {$join + 1.0}] 53.78
rect metal1 $rev_end 56.14 [expr {$join + 1.0}] 56.58
rect metal1 $join 52.58 [expr {$join + 1.0}] 56.58

# Pad from the reverse chain's last emitter, on Metal3 round the plates
set riser [expr {$q5 + 3.8}]
emitter $q5 $chain
tower $riser [expr {$chain - 0.4}] [expr {$q5 + 4.6}] [expr {$chain + 0.4}] 2 3
rect metal3 $riser $chain [expr {$q5 + 4.6}] 55.2
rect metal3 [expr {$rev_end - 2.0}] 54.4 [expr {$q5 + 4.6}] 55.2
tower [expr {$rev_end - 2.0}] 54.4 $rev_end 55.6 1 3

# Pad tower on the pad row, widened from Metal5 over the N-well tap or
# substrate tap, because TopVia1 needs 1.32 um and TopVia2 1.9 um. On the
# 1.2 um stripe its Via1 to Via4 arrays hold 15 cuts, one fewer than a 2 um
# square.
proc pad_tower {x} {
    tower [expr {$x - 1.0}] 54.4 [expr {$x + 1.0}] 55.6 1 5
    tower [expr {$x - 1.0}] 54.4 [expr {$x + 1.0}] 56.4 5 7
}

# VSS tower from the stripe below the pad row to the VSS plate. It steps
# down on Metal2, because TopVia1 needs 1.32 um inside the plate, and its
# Metal3 to Metal5 stay 1.6 um clear of the pad row.
proc vss_tower {x bottom} {
    tower [expr {$x - 1.0}] $bottom [expr {$x + 1.0}] 53.78 1 2
    tower [expr {$x - 1.0}] 50.4 [expr {$x + 1.0}] 52.8 2 5
    tower [expr {$x - 1.0}] 50.4 [expr {$x + 1.0}] $::vss_top 5 6
}

# Pad and VSS towers every 10 um, staggered, so no stripe carries its
# current more than 5 um along its length
set vss_top 52.76
for {set x 7.0} {$x < $fwd_end} {set x [expr {$x + 10.0}]} {
    pad_tower $x
    vss_tower [expr {$x + 5.0}] 51.6
}
for {set x [expr {$rev_start + 3.0}]} {$x < $rev_end - 4.0} {set x [expr {$x + 10.0}]} {
    pad_tower $x
    vss_tower [expr {$x + 5.0}] 52.58
}

# Pad and VSS plates for 1 A for 100 ns. SG13G2 Process Specification,
# section 2.15: JMAXM7 16 mA/um on TopMetal2 and JMAXM6 15 mA/um on
# TopMetal1 need 62.5 um and 67 um across the current, which enters and
# leaves along the plates' long edges. These are limits for 11 years at
# 105 C, so a 100 ns pulse sits well inside them. The towers carry 200 to
# 330 mA each during the pulse, above the DC limits of section 2.15 for
# their vias, which a 100 ns pulse tolerates. The VSS plate stops 1.64 um
# short of the pad towers' TopMetal1 (SG13G2 Layout Rules, section 5.22,
# TM1.b).
rect metal7 4.0 53.0 $rev_end 57.0
rect metal6 0.0 36.0 $right $vss_top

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
