# Cobtrel EN timer layout

units microns
drc off

# Read the kit's standard cells with their own layers
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# Start from an empty cell, not from the view that the last run saved
file delete -force xo_entimer.mag
load xo_entimer -silent
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Drop a via cut centred on (x, y); Magic grows it to the kit's cut with its border
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Substrate and well ties: contact strip inside its implant, Metal1 on top
proc tie {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# Stack vias from metal low up to metal high at (x, y), 0.4 um pads
proc stack {low high x y} {
    set metals {- m1 m2 m3 m4 m5}
    for {set n $low} {$n <= $high} {incr n} {
        rect [lindex $metals $n] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set n $low} {$n < $high} {incr n} {
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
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

# Place a standard cell with its origin at (x, y)
proc standard {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x y index} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Device centres
set row 1.89
set px 1.5
set sx 4.0
set nx 10.0
set rx 13.78; set ry 16.2
set cx 43.1; set cy 16.2
set bus_lo 4.8; set bus_hi 5.2

# Inverter and buffer abutted, rails at y = 0 and 3.78
standard sg13g2_inv_1 xinv $sx 0
standard sg13g2_buf_1 xbuf [expr {$sx + 1.44}] 0

# MP charges RC from VDD, MN empties it; gates contacted below, drains and
# sources above
place MP sg13_lv_pmos $px $row w 0.5 l 0.13 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
place MN sg13_lv_nmos $nx $row w 0.5 l 0.13 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0

# R1: 20 straight rhigh bars of 18.5 um, 370 um in all, both ends at the foot
place R1 rhigh $rx $ry w 0.5 l 18.5 nx 20 bar 0 guard 0
set rpitch 0.98

# C1, 30 x 30 um
place C1 cap_cmim $cx $cy w 30 l 30

# Rails: VSS along the cells' foot to MN's tie and C1, VDD from the cells to MP
rect m1 $sx -0.15 [expr {$cx + 0.2}] 0.15
rect m1 [expr {$px - 1.4}] 3.63 [expr {$sx + 0.1}] 3.93

# MP's well and its tie, MN's substrate tie
rect nwell [expr {$px - 1.65}] [expr {$row - 0.6}] [expr {$px + 0.715}] [expr {$row + 0.7}]
tie n [expr {$px - 1.4}] [expr {$row - 0.3}] [expr {$px - 0.9}] [expr {$row + 0.4}]
rect m1 [expr {$px - 1.4}] [expr {$row + 0.4}] [expr {$px - 0.9}] 3.93
tie p [expr {$nx + 1.0}] [expr {$row - 0.3}] [expr {$nx + 1.5}] [expr {$row + 0.4}]
rect m1 [expr {$nx + 1.0}] 0.0 [expr {$nx + 1.5}] [expr {$row - 0.3}]

# Sources: MP's up to VDD, MN's across to its tie
rect m1 [expr {$px + 0.125}] $row [expr {$px + 0.385}] 3.93
rect m1 [expr {$nx + 0.125}] [expr {$row - 0.085}] [expr {$nx + 1.0}] [expr {$row + 0.275}]

# Gates down to a via below each device
foreach x [list $px $nx] {
    rect m1 [expr {$x - 0.13}] [expr {$row - 1.0}] [expr {$x + 0.13}] [expr {$row - 0.36}]
    cut via1 $x [expr {$row - 0.85}]
}

# RC bus on Metal3 above the row, from MP's drain to C1's landing
set landing [expr {$cx - 17.1}]
rect m3 [expr {$px - 0.4}] $bus_lo [expr {$landing + 0.15}] $bus_hi
foreach x [list [expr {$px - 0.255}] [expr {$nx - 0.255}]] {
    rect m1 [expr {$x - 0.13}] $row [expr {$x + 0.13}] [expr {$row + 0.75}]
    cut via1 $x [expr {$row + 0.6}]
    rect m2 [expr {$x - 0.13}] [expr {$row + 0.45}] [expr {$x + 0.13}] $bus_hi
    cut via2 $x [expr {($bus_lo + $bus_hi) / 2.0}]
}

# Buffer input from the bus
set ax [expr {$sx + 1.44 + 0.4825}]
cut via1 $ax 2.095
rect m2 [expr {$ax - 0.15}] 1.98 [expr {$ax + 0.15}] $bus_hi
cut via2 $ax [expr {($bus_lo + $bus_hi) / 2.0}]

# Buffer output up to its pin
set xx [expr {$sx + 1.44 + 1.4475}]
cut via1 $xx 2.7
rect m2 [expr {$xx - 0.15}] 2.55 [expr {$xx + 0.15}] 4.3

# EN_N from the inverter, under the row on Metal3, to MP's gate
set yx [expr {$sx + 0.97}]
set en_n -0.65
set gate_via [expr {$row - 0.85}]
cut via1 $yx 0.77
rect m2 [expr {$yx - 0.1}] [expr {$en_n - 0.15}] [expr {$yx + 0.1}] 0.92
cut via2 $yx $en_n
rect m2 [expr {$px - 0.13}] [expr {$en_n - 0.15}] [expr {$px + 0.13}] [expr {$gate_via + 0.15}]
cut via2 $px $en_n
rect m3 [expr {$px - 0.15}] [expr {$en_n - 0.15}] [expr {$yx + 0.15}] [expr {$en_n + 0.15}]

# EN_B down from MN's gate to its pin
rect m2 [expr {$nx - 0.13}] [expr {$en_n - 0.15}] [expr {$nx + 0.13}] [expr {$gate_via + 0.15}]

# EN from the inverter input up to the foot of bar 0
set bar0 [expr {$rx - 9.5 * $rpitch}]
set foot [expr {$ry - 9.46}]
set ex [expr {$sx + 0.4675}]
cut via1 $ex 1.685
rect m2 [expr {$ex - 0.15}] 1.54 [expr {$ex + 0.15}] $foot
rect m2 [expr {$ex - 0.15}] [expr {$foot - 0.19}] [expr {$bar0 + 0.18}] [expr {$foot + 0.19}]

# Chain the bars, tops after even bars and feet after odd ones
for {set j 0} {$j < 19} {incr j} {
    set x1 [expr {$rx + ($j - 9.5) * $rpitch - 0.23}]
    set x2 [expr {$x1 + $rpitch + 0.46}]
    set y [expr {$j % 2 == 0 ? $ry + 9.46 : $ry - 9.46}]
    foreach metal {m1 m2} {
        rect $metal $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    }
}

# Foot of bar 19 down to the bus
set bar19 [expr {$rx + 9.5 * $rpitch}]
rect m2 [expr {$bar19 - 0.18}] $bus_lo [expr {$bar19 + 0.18}] $foot
cut via2 $bar19 [expr {($bus_lo + $bus_hi) / 2.0}]

# C1's top plate out to the left on TopMetal1, down to the bus
rect m6 [expr {$landing - 1.0}] [expr {$cy - 1.0}] [expr {$cx - 12.0}] [expr {$cy + 1.0}]
rect m5 [expr {$landing - 0.41}] [expr {$cy - 0.41}] [expr {$landing + 0.41}] [expr {$cy + 0.41}]
rect via5 [expr {$landing - 0.31}] [expr {$cy - 0.31}] [expr {$landing + 0.31}] [expr {$cy + 0.31}]
stack 3 5 $landing $cy
rect m3 [expr {$landing - 0.15}] $bus_lo [expr {$landing + 0.15}] $cy

# C1's bottom plate through a tab to the VSS rail
rect m5 [expr {$cx - 1.0}] -0.9 [expr {$cx + 1.0}] [expr {$cy - 15.0}]
stack 1 5 $cx 0.0

# Label the ports
pin VDD metal1 [expr {$sx - 1.0}] 3.78 1
pin VSS metal1 [expr {$sx + 3.0}] 0.0 2
pin EN metal2 $ex 3.0 3
pin EN_B metal2 $nx [expr {$en_n - 0.05}] 4
pin EN_DELAYED metal2 $xx 4.1 5

# Write the views
writeall force xo_entimer {*}[cellname list children xo_entimer]
gds write xo_entimer.raw.gds
quit -noprompt
