# Cobtrel core amplifier layout

units microns
drc off

# Start from an empty cell, not from the view that the last run saved
file delete -force xo_core.mag
load xo_core -silent
box values 0 0 0 0

# Paint one rectangle (um)
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Drop a via with both metals around it, each reaching 0.05 um past the cut
# along the given axis (the IHP endcap rule)
proc via {cut x1 y1 x2 y2 {axis y}} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3}} $cut]
    set ex [expr {$axis eq "x" ? 0.05 : 0.0}]
    set ey [expr {$axis eq "y" ? 0.05 : 0.0}]
    foreach metal $metals {
        rect $metal [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

# Drop a Metal1 to Metal3 stack on a source or drain strip; its Metal2 landing
# reaches 0.15 um past the cuts to make the Metal2 minimum area
proc stack {x1 y1 x2 y2} {
    rect m2 $x1 [expr {$y1 - 0.15}] $x2 [expr {$y2 + 0.15}]
    rect via1 $x1 $y1 $x2 $y2
    via via2 $x1 $y1 $x2 $y2
}

# Place a kit device centred on (x, y)
proc place {name device x y args} {
    box position 0 0
    magic::gencell sg13g2::$device $name {*}$args doports 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

# Label a port on metal
proc pin {name layer x y index} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Set the device centres
set gx 30.0; set gy 16.0
set mx 30.0; set my 27.0
set rx 14.0; set ry 16.0
set sx 22.0; set sy 4.0
set cx 27.8; set cy 4.0
set px 38.0; set py 18.3
set ux 54.4; set uy 33.8

# Gm device M1: ten 10 um fingers in one device inside its own ptap ring,
# drains on the five inner strips so that XOUT sees the smaller junction
place MG sg13_lv_nmos $gx $gy w 10 l 0.5 nf 10 guard 1 viasrc 0 viadrn 0 viagl 100 viagr 100
set gpitch 0.88

# Load mirror M2 and M3: 38 units of 6/1 um in one N-well with its ntap ring,
# 32 load units and 4 diode units on shared drains, one dummy at each end
place MM sg13_lv_pmos $mx $my w 6 l 1 nf 38 guard 1 viasrc 0 viadrn 0 viagl 100 viagr 100
set mpitch 1.38

# Rfb R1: 7 straight rhigh bars of 10 um, 70 um in all; the odd count puts
# XOUT and XIN at opposite ends
place R1 rhigh $rx $ry w 0.5 l 10 nx 7 bar 0 guard 0
set rpitch 0.98

# Gate resistor R2 and clamp M6 beside the gm gate
place R2 rppd $sx $sy w 4 l 4.6 bar 0 guard 0
place M6 sg13_lv_nmos $cx $cy w 5 l 0.13 nf 2 guard 1 conn_gates 1 viagate 0 viagl 100 viagr 100

# Power-down switches M4 (XOUT to VSS) and M5 (ICORE to VDD)
place M4 sg13_lv_nmos $px $py w 2 l 0.13 nf 1 guard 1 viagl 100 viagr 100
place M5 sg13_lv_pmos $ux $uy w 2 l 0.13 nf 1 guard 1 viagl 100 viagr 100

# Locate strips and fingers of the gm device and the mirror
proc gstrip {i} { expr {$::gx + ($i - 5) * $::gpitch} }
proc gfinger {k} { expr {$::gx + ($k - 4.5) * $::gpitch} }
proc mstrip {i} { expr {$::mx + ($i - 19) * $::mpitch} }
proc mfinger {k} { expr {$::mx + ($k - 18.5) * $::mpitch} }

# Join the gm gates on their bottom contacts
rect m1 [expr {[gfinger 0] - 0.215}] [expr {$gy - 5.325}] [expr {[gfinger 9] + 0.215}] [expr {$gy - 5.115}]

# Stretch the kit's gate landing pads outwards to the Metal2 minimum area
for {set k 0} {$k < 10} {incr k} {
    set x [gfinger $k]
    rect m2 [expr {$x - 0.14}] [expr {$gy + 5.075}] [expr {$x + 0.14}] [expr {$gy + 5.6}]
    rect m2 [expr {$x - 0.14}] [expr {$gy - 5.6}] [expr {$x + 0.14}] [expr {$gy - 5.075}]
}
foreach {x y} [list $px $py $ux $uy] {
    rect m2 [expr {$x - 0.1}] [expr {$y - 1.8}] [expr {$x + 0.1}] [expr {$y - 1.075}]
}

# Tie the gm sources and ring to VSS, 1 um of Metal3 for 560 uA (2 mA/um)
set vss_lo [expr {$gy - 3.0}]; set vss_hi [expr {$gy - 2.0}]
rect m3 [expr {$gx - 5.055}] $vss_lo [expr {$gx + 5.055}] $vss_hi
foreach i {0 2 4 6 8 10} {
    stack [expr {[gstrip $i] - 0.1}] [expr {$vss_lo + 0.05}] [expr {[gstrip $i] + 0.1}] [expr {$vss_hi - 0.05}]
}
foreach side {-1 1} {
    set rail [expr {$gx + $side * 4.91}]
    via via2 [expr {$rail - 0.1}] [expr {$vss_lo + 0.05}] [expr {$rail + 0.1}] [expr {$vss_hi - 0.05}]
}

# Collect the gm drains on XOUT, 0.6 um of Metal3 for 560 uA, no wider to
# keep the pad light
set xo_lo [expr {$gy + 2.0}]; set xo_hi [expr {$gy + 2.6}]
rect m3 [expr {[gstrip 1] - 0.15}] $xo_lo [expr {$px - 0.1}] $xo_hi
foreach i {1 3 5 7 9} {
    stack [expr {[gstrip $i] - 0.1}] [expr {$xo_lo + 0.05}] [expr {[gstrip $i] + 0.1}] [expr {$xo_hi - 0.05}]
}

# Run the mirror buses, XOUT nearest the gm device and VDD above it
set mxo_lo [expr {$my - 2.5}]; set mxo_hi [expr {$my - 1.9}]
set vdd_lo [expr {$my + 0.5}]; set vdd_hi [expr {$my + 1.5}]
rect m3 [expr {$rx - 8 * $rpitch - 0.2}] $mxo_lo [expr {[mstrip 36] + 0.15}] $mxo_hi
rect m3 [expr {$mx - 26.875}] $vdd_lo [expr {$mx + 26.875}] $vdd_hi

# Tap the strips, with the diode units on the drains between fingers 9-10
# and 27-28
set diode_strips {10 28}
for {set i 0} {$i <= 38} {incr i} {
    set x [mstrip $i]
    if {$i % 2 == 1 || $i == 0 || $i == 38} {
        stack [expr {$x - 0.1}] [expr {$vdd_lo + 0.05}] [expr {$x + 0.1}] [expr {$vdd_hi - 0.05}]
    } elseif {$i in $diode_strips} {
        rect m1 [expr {$x - 0.15}] [expr {$my + 2.9}] [expr {$x + 0.15}] [expr {$my + 3.2}]
    } else {
        stack [expr {$x - 0.1}] [expr {$mxo_lo + 0.05}] [expr {$x + 0.1}] [expr {$mxo_hi - 0.05}]
    }
}
foreach side {-1 1} {
    set rail [expr {$mx + $side * 26.73}]
    via via2 [expr {$rail - 0.1}] [expr {$vdd_lo + 0.05}] [expr {$rail + 0.1}] [expr {$vdd_hi - 0.05}]
}

# Join the mirror gates on their top contacts, dummies to their outer strips
rect m1 [expr {[mfinger 1] - 0.44}] [expr {$my + 3.115}] [expr {[mfinger 36] + 0.44}] [expr {$my + 3.325}]
rect m1 [expr {[mstrip 0] - 0.15}] [expr {$my + 2.9}] [expr {[mfinger 0] - 0.37}] [expr {$my + 3.325}]
rect m1 [expr {[mfinger 37] + 0.37}] [expr {$my + 2.9}] [expr {[mstrip 38] + 0.15}] [expr {$my + 3.325}]

# Take XOUT from the gm drains up to the mirror
rect m3 [expr {$gx - 0.3}] $xo_lo [expr {$gx + 0.3}] $mxo_hi

# Chain the Rfb bars, XOUT at the top of bar 0 and XIN at the foot of bar 6
for {set j 0} {$j < 6} {incr j} {
    set x1 [expr {$rx + ($j - 3) * $rpitch - 0.23}]
    set x2 [expr {$x1 + $rpitch + 0.46}]
    foreach metal {m1 m2} {
        if {$j % 2 == 0} {
            rect $metal $x1 [expr {$ry - 5.385}] $x2 [expr {$ry - 5.095}]
        } else {
            rect $metal $x1 [expr {$ry + 5.095}] $x2 [expr {$ry + 5.385}]
        }
    }
}
set rfb_out [expr {$rx - 3 * $rpitch}]
set rfb_in [expr {$rx + 3 * $rpitch}]
rect m2 [expr {$rfb_out - 0.18}] [expr {$ry + 5.055}] [expr {$rfb_out + 0.18}] [expr {$ry + 5.5}]
via via2 [expr {$rfb_out - 0.1}] [expr {$ry + 5.14}] [expr {$rfb_out + 0.1}] [expr {$ry + 5.34}] x
rect m3 [expr {$rfb_out - 0.2}] [expr {$ry + 5.0}] [expr {$rfb_out + 0.2}] $mxo_hi

# Widen both R2 heads outwards to two rows of Via1 and Via2 over the kit's
# single row of contacts, because R2 passes about 10 mA for 100 ns from a
# pulsed pad
foreach {head_lo head_hi cut_lo cut_hi} [list \
        [expr {$sy + 2.395}] [expr {$sy + 3.6}] [expr {$sy + 2.86}] [expr {$sy + 3.48}] \
        [expr {$sy - 3.6}] [expr {$sy - 2.395}] [expr {$sy - 3.48}] [expr {$sy - 2.86}]] {
    rect m1 [expr {$sx - 1.93}] $head_lo [expr {$sx + 1.93}] $head_hi
    rect m2 [expr {$sx - 1.93}] $head_lo [expr {$sx + 1.93}] $head_hi
    rect via1 [expr {$sx - 1.83}] $cut_lo [expr {$sx + 1.83}] $cut_hi
    rect via2 [expr {$sx - 1.83}] $cut_lo [expr {$sx + 1.83}] $cut_hi
}

# Put the XIN pin over the top R2 head and run XIN on to the foot of Rfb
rect m3 [expr {$sx - 1.93}] [expr {$sy + 2.3}] [expr {$sx + 1.93}] [expr {$sy + 3.6}]
rect m2 [expr {$rfb_in - 0.18}] [expr {$sy + 2.5}] [expr {$rfb_in + 0.18}] [expr {$ry - 5.1}]
rect m2 [expr {$rfb_in - 0.18}] [expr {$sy + 2.5}] [expr {$sx - 1.9}] [expr {$sy + 3.0}]

# Run XG from the bottom R2 head over the clamp drain, 1.1 um of Metal3
# wherever the 10 mA pulse flows, then on to the gm gate
rect m3 [expr {$sx - 1.93}] [expr {$sy - 3.6}] [expr {$cx + 0.1}] [expr {$sy - 2.1}]
rect m3 [expr {$cx - 1.0}] [expr {$sy - 3.6}] [expr {$cx + 0.1}] [expr {$cy + 2.3}]
rect m3 [expr {$cx - 0.1}] [expr {$cy + 2.3}] [expr {$cx + 0.1}] [expr {$gy - 7.0}]
via via2 [expr {$cx - 0.1}] [expr {$cy - 2.2}] [expr {$cx + 0.1}] [expr {$cy + 2.2}]
set exit [gfinger 2]
rect m2 [expr {$exit - 0.14}] [expr {$gy - 7.6}] [expr {$exit + 0.14}] [expr {$gy - 5.1}]
via via2 [expr {$exit - 0.1}] [expr {$gy - 7.5}] [expr {$exit + 0.1}] [expr {$gy - 7.3}]

# Tie the clamp gate and sources to VSS
rect m1 [expr {$cx - 0.66}] [expr {$cy + 2.4}] [expr {$cx - 0.36}] [expr {$cy + 2.8}]
rect m1 [expr {$cx + 0.36}] [expr {$cy + 2.4}] [expr {$cx + 0.66}] [expr {$cy + 2.8}]
via via2 [expr {$cx + 0.41}] [expr {$cy - 2.2}] [expr {$cx + 0.61}] [expr {$cy + 2.2}]
via via2 [expr {$cx + 0.92}] [expr {$cy - 2.2}] [expr {$cx + 1.12}] [expr {$cy + 2.2}]
rect m3 [expr {$cx + 0.41}] [expr {$cy - 3.0}] [expr {$gx + 4.0}] [expr {$cy + 3.0}]
rect m3 [expr {$gx + 3.0}] [expr {$cy - 3.0}] [expr {$gx + 4.0}] $vss_hi

# Tie the pull-down ring to the gm ring
rect m2 [expr {$gx + 4.765}] [expr {$py - 1.3}] [expr {$px - 0.62}] [expr {$py - 0.7}]

# Wire the pull-down: drain on the XOUT bus, source to its ring, EN_B up
via via2 [expr {$px - 0.355}] [expr {$xo_lo + 0.05}] [expr {$px - 0.155}] [expr {$xo_hi - 0.05}]
rect m1 [expr {$px + 0.385}] [expr {$py - 0.5}] [expr {$px + 0.7}] [expr {$py + 0.5}]
rect m2 [expr {$px - 0.1}] [expr {$py + 1.075}] [expr {$px + 0.1}] [expr {$py + 2.7}]

# Wire the pull-up: drain to ICORE, source to its ring, EN up, ring to the
# mirror ring
via via2 [expr {[mfinger 36] - 0.1}] [expr {$my + 3.12}] [expr {[mfinger 36] + 0.1}] [expr {$my + 3.32}] x
rect m3 [expr {$ux - 0.405}] [expr {$my + 3.07}] [expr {$ux - 0.105}] [expr {$uy + 0.75}]
via via2 [expr {$ux - 0.355}] [expr {$uy - 0.7}] [expr {$ux - 0.155}] [expr {$uy + 0.7}]
rect m1 [expr {$ux + 0.385}] [expr {$uy - 0.5}] [expr {$ux + 0.7}] [expr {$uy + 0.5}]
rect m2 [expr {$ux - 0.1}] [expr {$uy + 1.075}] [expr {$ux + 0.1}] [expr {$uy + 2.8}]
rect m2 [expr {$ux + 0.62}] [expr {$my + 4.2}] [expr {$ux + 0.91}] [expr {$uy - 1.0}]
rect m2 [expr {$ux + 0.62}] [expr {$my + 4.2}] [expr {$mx + 26.875}] [expr {$my + 4.5}]
rect m2 [expr {$mx + 26.585}] [expr {$my + 3.0}] [expr {$mx + 26.875}] [expr {$my + 4.5}]

# Label the ports
pin VDD metal3 $mx [expr {$my + 1.0}] 1
pin VSS metal3 $gx [expr {$gy - 2.5}] 2
pin XIN metal3 $sx [expr {$sy + 2.9}] 3
pin XOUT metal3 $gx [expr {$gy + 7.0}] 4
pin ICORE metal3 [expr {$ux - 0.255}] [expr {$my + 4.5}] 5
pin EN metal2 $ux [expr {$uy + 2.6}] 6
pin EN_B metal2 $px [expr {$py + 2.5}] 7
pin XG metal3 $cx [expr {$gy - 8.0}] 8

# Write the views
writeall force xo_core {*}[cellname list children xo_core]
gds write xo_core.raw.gds
quit -noprompt
