# Bias block layout

drc off
snap internal
file delete -force xo_bias.mag
load xo_bias -silent
tech unlock *

# Shared geometry and routing procedures
source [file join [file dirname [info script]] procs.tcl]

# Vertical metal 4 stubs to the channel tracks, drawn once the channel is placed
set stubs {}

# Device cells
set nmos_unit [magic::gencell_makecell sg13g2::sg13_lv_nmos w 10 l 1 nf 1 m 1 guard 0 topc 0 botc 1]
set pmos_unit [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2 l 2 nf 1 m 1 guard 0 topc 0 botc 1]
set pmos_half [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 l 2 nf 1 m 1 guard 0 topc 0 botc 1]
set segment [magic::gencell_makecell sg13g2::rppd w 1 l 4.73 m 1 nx 1 guard 0 bar 0]
set capacitor [magic::gencell_makecell sg13g2::cap_cmim w 18 l 18 m 1]

# ---------------------------------------------------------------------
# K = 4 array: M1, M2 and M5 as 36 units of 10u/1u in two rows, with a
# dummy row above and below and a dummy column at each end. M5 is in the
# array with M1 and M2 because PBIAS comes from M5 driven by the gate of
# M1: a gradient between M1 and M5 moves the output current as much as a
# gradient between M1 and M2 moves IREF. The pattern is unchanged by a half
# turn about the array's centre, so every device has its centroid there,
# and each device has half its units with the drain on either side.
# ---------------------------------------------------------------------
set pitch 2.28       ;# 1.68 um unit and a 0.6 um gap that takes a trunk
set row_pitch 12.2   ;# room for a tie strip and a gate line between rows
set array_x 1.5
set array_y 1.5
set columns 20
set rows 4
set track_y {VSS 1.0 NA 2.6 D2 4.2 NR 5.8 D5 7.4 NR2 9.0}   ;# 0.4 um metal 3 carries microamperes
set unit_nets {A {NA VSS} B {D2 NR} C {D5 NR2}}

proc unit_x {column} {
    return [expr {$::array_x + $column * $::pitch}]
}
proc unit_y {row} {
    return [expr {$::array_y + $row * $::row_pitch}]
}

# Unit kind: A (M1), B (M2), C (M5) or D (dummy)
proc unit_kind {row column} {
    if {$row == 0 || $row == $::rows - 1 || $column == 0 || $column == $::columns - 1} {
        return D
    }
    set p [expr {$row - 1}]
    set k [expr {$column - 1}]
    if {$k == 8 || $k == 9} {
        return A
    }
    return [expr {($p + $k) % 2 == 0 ? "B" : "C"}]
}

set array_right [expr {[unit_x [expr {$columns - 1}]] + 1.68}]
set array_top [expr {[unit_y [expr {$rows - 1}]] + 10.55}]

for {set row 0} {$row < $rows} {incr row} {
    set y0 [unit_y $row]
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [unit_x $column]
        set kind [unit_kind $row $column]
        place $nmos_unit xa_${row}_$column [expr {$x0 + 0.84}] [expr {$y0 + 5.275}]
        set left_x [expr {$x0 + 0.15}]
        set right_x [expr {$x0 + 1.53}]
        if {$kind == "D"} {
            # Tie gate, source and drain together in metal 1
            rect m1 $x0 [expr {$y0 + 0.045}] [expr {$x0 + 1.68}] [expr {$y0 + 0.49}]
            set ty [expr {$y0 + [dict get $track_y VSS]}]
            rect m2 [expr {$left_x - 0.15}] [expr {$ty - 0.2}] [expr {$left_x + 0.15}] [expr {$ty + 0.2}]
            via 2 $left_x $ty 0 0
            continue
        }

        # Drain on the left in the left half, on the right in the right half
        lassign [dict get $unit_nets $kind] drain source
        if {$column <= 9} {
            set nets [list $drain $source]
        } else {
            set nets [list $source $drain]
        }
        foreach strip_x [list $left_x $right_x] net $nets {
            set ty [expr {$y0 + [dict get $track_y $net]}]
            rect m2 [expr {$strip_x - 0.15}] [expr {$ty - 0.2}] [expr {$strip_x + 0.15}] [expr {$ty + 0.2}]
            via 2 $strip_x $ty 0 0
        }

        # Gate down to the row's gate line
        rect m2 [expr {$x0 + 0.45}] [expr {$y0 - 0.55}] [expr {$x0 + 1.23}] [expr {$y0 + 0.3}]
    }

    # Tracks across the row, the ground track over the ring at both ends
    set first [unit_x 0]
    set last [expr {[unit_x [expr {$columns - 1}]] + 1.68}]
    if {$row == 0 || $row == $rows - 1} {
        set names {VSS}
    } else {
        set names [dict keys $track_y]
        rect m2 [expr {[unit_x 1] + 0.45}] [expr {$y0 - 0.55}] [expr {[unit_x [expr {$columns - 2}]] + 1.23}] [expr {$y0 - 0.25}]
    }
    foreach net $names {
        set ty [expr {$y0 + [dict get $track_y $net]}]
        if {$net == "VSS"} {
            rect m3 [expr {$first - 1.25}] [expr {$ty - 0.2}] [expr {$last + 1.25}] [expr {$ty + 0.2}]
            stack 1 3 [expr {$first - 1.25}] $ty
            stack 1 3 [expr {$last + 1.25}] $ty
        } else {
            rect m3 [expr {$first - 0.2}] [expr {$ty - 0.2}] [expr {$last + 0.2}] [expr {$ty + 0.2}]
        }
    }
}

# Ground ring, with a tie strip between rows so no unit is 20 um from a tie
ring p [expr {$array_x - 1.5}] [expr {$array_y - 1.5}] [expr {$array_right + 1.5}] [expr {$array_top + 1.5}] 0.5
for {set row 0} {$row < $rows - 1} {incr row} {
    set y1 [expr {[unit_y $row] + 10.85}]
    tie p [expr {$array_x - 1.5}] $y1 [expr {$array_right + 1.5}] [expr {$y1 + 0.5}]
}

# Trunks in the gaps between columns, one per net
set trunk_column {NR 1 D2 4 NA 7 VSS 11 D5 14 NR2 17}
foreach {net column} $trunk_column {
    set x [expr {[unit_x $column] + 1.98}]
    set low {}
    for {set row 0} {$row < $rows} {incr row} {
        set real [expr {$row > 0 && $row < $rows - 1}]
        if {$real || $net == "VSS"} {
            set ty [expr {[unit_y $row] + [dict get $track_y $net]}]
            via 3 $x $ty 0 0.3
            if {$low == {}} {
                set low $ty
            }
        }
        if {$real && $net == "NA"} {
            stack 2 4 $x [expr {[unit_y $row] - 0.4}]
        }
    }
    if {$net == "NA"} {
        set low [expr {[unit_y 1] - 0.4}]
    }
    stub $net $x $low
}

# ---------------------------------------------------------------------
# R1 and R2: eight and seven equal segments of 4.73u interleaved, with a
# dummy at each end. 8 x 4.73 = 37.84u and 7 x 4.73 = 33.11u, both within
# 1% of the schematic's 38u and 33u.
# ---------------------------------------------------------------------
set segment_pitch 1.88
set segments 17
set resistor_x [expr {$array_right + 1.5 + 2.0 + 1.2 + 0.7}]
set resistor_y 12.0
set head 2.605
set link 3.6

proc segment_x {index} {
    return [expr {$::resistor_x + $index * $::segment_pitch}]
}

for {set index 0} {$index < $segments} {incr index} {
    place $segment xr_$index [segment_x $index] $resistor_y
}

# Link R1 in metal 3 and R2 in metal 2, alternately at the top and the bottom
foreach {first second side} {1 3 1  3 5 -1  5 7 1  7 9 -1  9 11 1  11 13 -1  13 15 1} {
    set hy [expr {$resistor_y + $side * $head}]
    set ly [expr {$resistor_y + $side * $link}]
    foreach index [list $first $second] {
        set x [segment_x $index]
        via 2 $x $hy 0 0.4
        rect m3 [expr {$x - 0.15}] $hy [expr {$x + 0.15}] $ly
    }
    rect m3 [expr {[segment_x $first] - 0.15}] [expr {$ly - 0.15}] [expr {[segment_x $second] + 0.15}] [expr {$ly + 0.15}]
}
foreach {first second side} {2 4 1  4 6 -1  6 8 1  8 10 -1  10 12 1  12 14 -1} {
    set hy [expr {$resistor_y + $side * $head}]
    set ly [expr {$resistor_y + $side * $link}]
    foreach index [list $first $second] {
        set x [segment_x $index]
        rect m2 [expr {$x - 0.15}] $hy [expr {$x + 0.15}] $ly
    }
    rect m2 [expr {[segment_x $first] - 0.15}] [expr {$ly - 0.15}] [expr {[segment_x $second] + 0.15}] [expr {$ly + 0.15}]
}

# Ground ring around the resistors
set resistor_left [expr {[segment_x 0] - 0.7 - 1.2}]
set resistor_right [expr {[segment_x [expr {$segments - 1}]] + 0.7 + 1.2}]
set resistor_bottom [expr {$resistor_y - $link - 1.0}]
set resistor_top [expr {$resistor_y + $link + 1.0}]
ring p $resistor_left $resistor_bottom $resistor_right $resistor_top 0.5

# Grounded heads strapped to the ring: the dummies, R1's foot and R2's top
foreach {index side} {0 1  0 -1  16 1  16 -1  15 -1  14 1} {
    set x [segment_x $index]
    set hy [expr {$resistor_y + $side * $head}]
    set ry [expr {$side > 0 ? $resistor_top - 0.25 : $resistor_bottom + 0.25}]
    rect m2 [expr {$x - 0.15}] $hy [expr {$x + 0.15}] $ry
    via 1 $x $ry 0 0.4
}

# R1 and R2 ends to the channel
foreach {index net} {1 NR 2 NR2} {
    set x [segment_x $index]
    set hy [expr {$resistor_y - $head}]
    via 2 $x $hy 0 0.4
    via 3 $x $hy 0 0.4
    stub $net $x $hy
}
stack 1 4 [expr {$resistor_left + 0.25}] [expr {$resistor_top - 0.25}]
stub VSS [expr {$resistor_left + 0.25}] [expr {$resistor_top - 0.25}]

# ---------------------------------------------------------------------
# Small devices: switches, the EN inverter, the NBIAS diode, and the
# start-up and bias_ok devices, away from the matched devices
# ---------------------------------------------------------------------

# NMOS row: name, w, l, nets (left, gate, right)
set small_nmos {
    M25 1 0.13 {PM EN D2}
    M26 1 0.13 {PBIAS EN D5}
    M22 0.5 0.13 {NA EN_B VSS}
    M23 0.5 0.13 {NBIAS EN_B VSS}
    M8 0.5 2 {NBIAS NBIAS VSS}
    M18 1 0.13 {EN_B EN VSS}
    M24 0.5 0.13 {SENSE EN_B VSS}
    M12 0.5 0.13 {SENSE_B SENSE VSS}
    M14 0.5 0.13 {BIAS_OK SENSE_B VSS}
    M16 0.3 1 {PM SENSE_B KICK}
    M17 0.3 1 {KICK EN VSS}
}
set small_y [expr {$array_top - 0.5}]
set small_tie [expr {$small_y - 1.6}]
set small_left [expr {[segment_x 3] - 0.6}]
set x $small_left
foreach {name w l nets} $small_nmos {
    set x [expr {$x + [reach $w $l] + 0.9}]
    small_device [small_cell nmos $w $l top] x$name $x $small_y $w $l $nets VSS $small_tie 1
    set x [expr {$x + [reach $w $l] + 0.9}]
}
set small_right $x
tie p $small_left [expr {$small_tie - 0.5}] $small_right $small_tie
stack 1 4 [expr {$small_left + 0.25}] [expr {$small_tie - 0.25}]
stub VSS [expr {$small_left + 0.25}] [expr {$small_tie - 0.25}]

# M10 over M11 in one column, turned so the 10u gates run vertically. A
# clockwise turn puts each gate contact on the right and M10's source on
# its bottom, facing M11's drain.
set long [small_cell nmos 0.15 10 top]
set column_x [expr {$small_right + 2.0}]
set m11_y [expr {$resistor_bottom + 6.5}]
set m10_y [expr {$m11_y + 11.5}]
foreach {name cy} [list M10 $m10_y M11 $m11_y] {
    box values 0 0 0 0
    getcell $long 90 child 0 0 parent [snapped $column_x]um [snapped $cy]um
    identify x$name
    rect m1 [expr {$column_x + 0.125}] [expr {$cy - 2.515}] [expr {$column_x + 0.385}] [expr {$cy + 2.515}]
    via 1 [expr {$column_x + 0.255}] $cy 0 0
}
set sink_bottom [expr {$m10_y - 5.35}]
set sink_top [expr {$m11_y + 5.35}]
rect m1 [expr {$column_x - 0.23}] $sink_top [expr {$column_x + 0.03}] $sink_bottom
rect m2 [expr {$column_x + 0.105}] [expr {$m11_y - 0.15}] [expr {$column_x + 0.405}] [expr {$m10_y + 0.15}]
rect m2 [expr {$column_x + 0.105}] [expr {$m10_y - 0.15}] [expr {$column_x + 1.15}] [expr {$m10_y + 0.15}]
stack 2 4 [expr {$column_x + 1.0}] $m10_y
stub EN [expr {$column_x + 1.0}] $m10_y

# SENSE from the top of M10
set top_y [expr {$m10_y + 5.09}]
rect m1 [expr {$column_x - 0.23}] $top_y [expr {$column_x + 0.03}] [expr {$top_y + 0.46}]
via 1 [expr {$column_x - 0.1}] [expr {$top_y + 0.26}] 0 0
rect m2 [expr {$column_x - 0.25}] [expr {$top_y + 0.11}] [expr {$column_x + 0.05}] [expr {$top_y + 0.8}]
stack 2 4 [expr {$column_x - 0.1}] [expr {$top_y + 0.6}]
stub SENSE [expr {$column_x - 0.1}] [expr {$top_y + 0.6}]

# M11's source to a tie that runs down the column's left side and under it
set foot_y [expr {$m11_y - 5.35}]
rect m1 [expr {$column_x - 0.23}] [expr {$foot_y + 0.26}] [expr {$column_x + 0.03}] [expr {$foot_y - 1.0}]
tie p [expr {$column_x - 1.6}] [expr {$foot_y - 1.5}] [expr {$column_x + 1.6}] [expr {$foot_y - 1.0}]
tie p [expr {$column_x - 1.6}] [expr {$foot_y - 1.5}] [expr {$column_x - 1.1}] [expr {$top_y + 0.5}]
stack 1 4 [expr {$column_x - 1.35}] [expr {$top_y + 0.2}]
stub VSS [expr {$column_x - 1.35}] [expr {$top_y + 0.2}]

set bottom_top [expr {max($array_top + 1.5, $small_y + 1.8, $top_y + 1.0)}]

proc clashes {net x y} {
    lassign [span $net $x $y] low high
    set found {}
    foreach entry $::stubs {
        lassign $entry other_net other_x other_y
        lassign [span $other_net $other_x $other_y] other_low other_high
        if {$other_net != $net && abs($other_x - $x) < 0.52 && $low < $other_high && $other_low < $high} {
            lappend found "$other_net at $other_x"
        }
    }
    return $found
}

# ---------------------------------------------------------------------
# Channel: one metal 5 track per net, reached by metal 4 stubs
# ---------------------------------------------------------------------
set channel_nets {VSS NR NR2 D2 D5 KICK EN_B BIAS_OK SENSE EN NA PM SENSE_B NBIAS PBIAS VDD}
set track_width {VSS 1.0 VDD 1.0 PBIAS 0.9 NBIAS 0.9}   ;# PBIAS and NBIAS land a TopVia1 from the capacitors
set channel_bottom [expr {$bottom_top + 1.0}]
set y $channel_bottom
foreach net $channel_nets {
    set width [expr {[dict exists $track_width $net] ? [dict get $track_width $net] : 0.4}]
    dict set track $net [snapped [expr {$y + $width / 2.0}]]
    dict set track_half $net [expr {$width / 2.0}]
    set y [expr {$y + $width + 0.4}]
}
set channel_top $y

# ---------------------------------------------------------------------
# PMOS mirror row above the channel: M3 and M4 as a common-centroid pair
# in the middle, M7 and M9 either side, M6 at one end, a dummy at each end
# ---------------------------------------------------------------------
set row_y [expr {$channel_top + 3.0}]
set unit_step 3.4   ;# 2.68 um unit with room for a metal 2 pad either side
set row_x [expr {$array_x + 5.0}]
set row_units {D M6 M9 M7 M4 M3 M3 M4 M7 M9 D}
set row_drain {M3 NA M4 PM M7 NBIAS M9 SENSE M6 PBIAS}
set vdd_y [expr {$row_y + 0.6}]
set row_count [llength $row_units]
set row_last [expr {$row_x + ($row_count - 1) * $unit_step}]

set u 0
foreach device $row_units {
    set x [expr {$row_x + $u * $unit_step}]
    set half [expr {$u < $row_count / 2 ? -1 : 1}]
    if {$device == "M6"} {
        place $pmos_half x${device}_$u $x $row_y
    } else {
        place $pmos_unit x${device}_$u $x $row_y
    }
    if {$device == "D"} {
        rect m1 [expr {$x - 1.34}] [expr {$row_y - 1.23}] [expr {$x + 1.34}] [expr {$row_y - 0.78}]
        rect m2 [expr {$x - 1.34}] [expr {$vdd_y - 0.2}] [expr {$x - 1.04}] [expr {$vdd_y + 0.2}]
        via 2 [expr {$x - 1.19}] $vdd_y 0 0
        incr u
        continue
    }

    # Drain on the outer side of each half, source to the supply track
    set drain_x [expr {$x + $half * 1.19}]
    set source_x [expr {$x - $half * 1.19}]
    rect m2 [expr {$source_x - 0.15}] [expr {$vdd_y - 0.2}] [expr {$source_x + 0.15}] [expr {$vdd_y + 0.2}]
    via 2 $source_x $vdd_y 0 0
    set dy [expr {$device == "M6" ? $row_y - 0.07 : $row_y - 0.45}]
    rect m2 [expr {$drain_x - 0.15}] [expr {$dy - 0.2}] [expr {$drain_x + 0.15}] [expr {$dy + 0.2}]
    via 2 $drain_x $dy 0 0.4
    via 3 $drain_x $dy 0 0.3
    stub [dict get $row_drain $device] $drain_x $dy

    # Gate: M6 to its own stub, the rest to the PM gate line below the row
    if {$device == "M6"} {
        stack 2 4 $x [expr {$row_y - 0.625}]
        stub PBIAS $x [expr {$row_y - 0.625}]
    } else {
        rect m2 [expr {$x - 0.89}] [expr {$row_y - 1.75}] [expr {$x + 0.89}] [expr {$row_y - 0.98}]
    }
    incr u
}
set gate_first [expr {$row_x + 2 * $unit_step}]
set gate_last [expr {$row_x + ($row_count - 2) * $unit_step}]
rect m2 [expr {$gate_first - 0.3}] [expr {$row_y - 1.75}] [expr {$gate_last + 0.3}] [expr {$row_y - 1.45}]
set gate_tap [expr {$row_x + ($row_count - 1) / 2.0 * $unit_step}]
stack 2 4 $gate_tap [expr {$row_y - 1.6}]
stub PM $gate_tap [expr {$row_y - 1.6}]

# ---------------------------------------------------------------------
# Small PMOS beside the row, in the same well
# ---------------------------------------------------------------------
set small_pmos {
    M20 0.5 0.13 {PM EN VDD}
    M21 0.5 0.13 {PBIAS EN VDD}
    M19 2 0.13 {EN_B EN VDD}
    M13 1 0.13 {SENSE_B SENSE VDD}
    M15 1 0.13 {BIAS_OK SENSE_B VDD}
}
set ntap_y [expr {$row_y + 2.0}]
set x [expr {$row_last + 1.65}]
foreach {name w l nets} $small_pmos {
    set x [expr {$x + [reach $w $l] + 0.9}]
    small_device [small_cell pmos $w $l bottom] x$name $x $row_y $w $l $nets VDD $ntap_y -1
    set x [expr {$x + [reach $w $l] + 0.9}]
}
set well_right [expr {$x + 0.5}]

# Supply track through the row, out to a stub and up to the well tie
set well_left [expr {$row_x - 1.65 - 2.5}]
set vdd_x [expr {$well_left + 1.0}]
rect m3 [expr {$vdd_x - 0.2}] [expr {$vdd_y - 0.2}] [expr {$row_last + 1.4}] [expr {$vdd_y + 0.2}]
via 3 $vdd_x $vdd_y 0 0.3
stub VDD $vdd_x $vdd_y
rect m3 [expr {$vdd_x - 0.15}] $vdd_y [expr {$vdd_x + 0.15}] [expr {$ntap_y + 0.5}]
stack 1 3 $vdd_x [expr {$ntap_y + 0.5}]

# One well over the row and the small PMOS, tied along its top by a 1 um strip
tie n [expr {$well_left + 0.5}] $ntap_y [expr {$well_right - 0.5}] [expr {$ntap_y + 1.0}]
rect nwell $well_left [expr {$row_y - 1.3}] $well_right [expr {$ntap_y + 1.5}]

# ---------------------------------------------------------------------
# Decoupling capacitors: C1 from PBIAS to VDD, C2 from NBIAS to VSS, in the
# space between the resistors and the small devices. The bottom plates reach
# the channel through metal 4, the top plates in top metal 1 over the row.
# ---------------------------------------------------------------------
set cap_y [expr {($resistor_top + $small_tie - 0.5) / 2.0}]
set cap_x [expr {$resistor_left + 3.0 + 9.6}]
set landing {}
foreach {name top bottom} {C1 PBIAS VDD C2 NBIAS VSS} {
    place $capacitor x$name $cap_x $cap_y
    set plate_top [expr {$cap_y + 9.6}]
    set tab_x [free_lane $bottom [expr {$plate_top + 0.9}] [expr {$cap_x - 8.0}] [expr {$cap_x + 1.5}]]
    rect m5 [expr {$tab_x - 1.0}] $plate_top [expr {$tab_x + 1.0}] [expr {$plate_top + 1.5}]
    via 4 $tab_x [expr {$plate_top + 0.9}] 0.3 0
    stub $bottom $tab_x [expr {$plate_top + 0.9}]
    set ty [dict get $track $top]
    rect m6 [expr {$cap_x + 3.0}] [expr {$cap_y + 8.0}] [expr {$cap_x + 5.0}] [expr {$ty + 1.0}]
    rect m5 [expr {$cap_x + 3.59}] [expr {$ty - 0.41}] [expr {$cap_x + 4.41}] [expr {$ty + 0.41}]
    rect via5 [expr {$cap_x + 3.69}] [expr {$ty - 0.31}] [expr {$cap_x + 4.31}] [expr {$ty + 0.31}]
    dict lappend landing $top [expr {$cap_x + 4.0}]
    set cap_x [expr {$cap_x + 19.2 + 3.0}]
}

# ---------------------------------------------------------------------
# Stubs and tracks. Two stubs of different nets must not share a stretch
# of metal 4, so any such pair stops the script.
# ---------------------------------------------------------------------
foreach entry $stubs {
    lassign $entry net x y
    set ty [dict get $track $net]
    set crossing [clashes $net $x $y]
    if {$crossing != {}} {
        error "stub $net at $x crosses [join $crossing {, }]"
    }
    rect m4 [expr {$x - 0.15}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $ty) + 0.15}]
    via 4 $x $ty 0 0
    dict lappend reach_x $net $x
}
foreach net $channel_nets {
    if {![dict exists $reach_x $net]} {
        error "no stub reaches $net"
    }
    set xs [dict get $reach_x $net]
    if {[dict exists $landing $net]} {
        lappend xs {*}[dict get $landing $net]
    }
    set xs [lsort -real $xs]
    set ty [dict get $track $net]
    set half [dict get $track_half $net]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + 0.3}]
    rect m5 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
}

# ---------------------------------------------------------------------
# Ports on the channel tracks
# ---------------------------------------------------------------------
foreach net {VDD VSS EN EN_B PBIAS NBIAS BIAS_OK} {
    set x [expr {[lindex [lsort -real [dict get $reach_x $net]] 0]}]
    set ty [dict get $track $net]
    box values [snapped [expr {$x - 0.1}]]um [snapped [expr {$ty - 0.1}]]um [snapped [expr {$x + 0.1}]]um [snapped [expr {$ty + 0.1}]]um
    label $net c metal5
    port make
}

# Write the layout
select top cell
writeall force
gds write xo_bias.raw.gds
quit -noprompt
