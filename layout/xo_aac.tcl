# Amplitude loop layout

drc off
snap internal

# Read the kit's fixed npn13G2 with its own layers
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

file delete -force xo_aac.mag
load xo_aac -silent
tech unlock *

# Shared geometry and routing procedures
source [file join [file dirname [info script]] procs.tcl]

# TopVia1 from a metal 5 pad into top metal 1
proc top_via {x y} {
    rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Vertical metal 4 stubs to the channel tracks, drawn once the channel is placed
set stubs {}

# Top metal 1 drops from the capacitors onto their tracks
set drops {}
proc drop {net x y} {
    lappend ::drops [list $net [snapped $x] [snapped $y]]
}

# ---------------------------------------------------------------------
# Transistor units, one finger each, routed to stubs as in the bias
# ---------------------------------------------------------------------
proc unit_cell {type w l gate} {
    if {$gate == "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set polycov [expr {$l > 4 ? 50 : 100}]
    return [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 m 1 guard 0 \
        {*}$contacts viasrc 0 viadrn 0 viagate 0 polycov $polycov]
}

# Route one unit with its active area centred on cx cy. Terminals on the
# rail go to the tie in metal 1, the others to their own stub. With s = 1 the gate contact
# is on top and stubs rise to the channel, with s = -1 the reverse.
proc unit_device {cell name cx cy w l nets rail tie_y s} {
    place $cell $name $cx $cy
    set g2p [expr {$w < 0.16 ? 0.23 : 0.22}]
    set ay $cy
    set sdx [contact_offset $w $l]
    set gy [expr {$w / 2.0 + $g2p}]
    set reach [reach $w $l]
    lassign $nets left gate right

    # Source and drain
    foreach side {-1 1} net [list $left $right] {
        set tx [expr {$cx + $side * $sdx}]
        set sx [expr {$cx + $side * $reach}]
        if {$net == $rail} {
            rect m1 [expr {$tx - 0.13}] $ay [expr {$tx + 0.13}] $tie_y
            continue
        }
        set vy [expr {$ay - 0.12 * $s}]
        rect m1 [expr {$tx - 0.13}] [expr {$ay - 0.35 * $s}] [expr {$tx + 0.13}] [expr {$ay + 0.08 * $s}]
        via 1 $tx $vy 0 0
        rect m2 [expr {$tx - 0.15}] [expr {$vy - 0.45 * $s}] [expr {$tx + 0.15}] [expr {$vy + 0.105 * $s}]
        set jy [expr {$vy - 0.3 * $s}]
        via 2 $tx $jy 0 0
        if {$side < 0} {
            rect m3 [expr {$sx - 0.15}] [expr {$jy - 0.15}] [expr {$tx + 0.105}] [expr {$jy + 0.15}]
        } else {
            rect m3 [expr {$tx - 0.105}] [expr {$jy - 0.15}] [expr {$sx + 0.15}] [expr {$jy + 0.15}]
        }
        via 3 $sx $jy 0 0.3
        stub $net $sx $jy
    }

    # Gate
    set gate_y [expr {$ay + $gy * $s}]
    set vy [expr {$gate_y + 0.12 * $s}]
    rect m1 [expr {$cx - 0.13}] [expr {$gate_y - 0.08 * $s}] [expr {$cx + 0.13}] [expr {$gate_y + 0.32 * $s}]
    via 1 $cx $vy 0 0
    rect m2 [expr {$cx - 0.15}] [expr {$vy - 0.105 * $s}] [expr {$cx + 0.15}] [expr {$vy + 0.45 * $s}]
    set py [expr {$vy + 0.3 * $s}]
    via 2 $cx $py 0 0
    rect m3 [expr {$cx - 0.15}] [expr {$py - 0.25}] [expr {$cx + 0.15}] [expr {$py + 0.25}]
    via 3 $cx $py 0 0.3
    stub $gate $cx $py
}

# Place a row of units from x, each entry {name w l nets}. With s = 1 the
# actives share their bottom edge at edge, with s = -1 their top edge.
proc unit_row {type units x edge rail tie_y s {avoid 0}} {
    set gate [expr {$s > 0 ? "top" : "bottom"}]
    set count 0
    foreach unit $units {
        lassign $unit name w l nets
        set cy [expr {$edge + $s * $w / 2.0}]
        set x [expr {$x + [reach $w $l] + 0.5}]
        if {$avoid} {
            set x [free_unit $x $edge $w $l $nets $rail]
        }
        unit_device [unit_cell $type $w $l $gate] x${name}_$count $x $cy $w $l $nets $rail $tie_y $s
        dict lappend ::unit_x $name $x
        set x [expr {$x + [reach $w $l] + 0.5}]
        incr count
    }
    return $x
}

set unit_x {}

# Move a unit right until none of its stubs would cross a stub already drawn
proc free_unit {x y w l nets rail} {
    set reach [reach $w $l]
    for {set step 0} {$step < 400} {incr step} {
        set found {}
        foreach net $nets dx [list [expr {-$reach}] 0 $reach] {
            if {$net != $rail} {
                lappend found {*}[clashes $net [snapped [expr {$x + $dx}]] $y]
            }
        }
        if {$found == {}} {
            return $x
        }
        set x [expr {$x + 0.1}]
    }
    error "no free place for a unit near $x"
}

# Expand {name w l count nets} into count units
proc units {args} {
    set result {}
    foreach {name w l count nets} $args {
        for {set k 0} {$k < $count} {incr k} {
            lappend result [list $name $w $l $nets]
        }
    }
    return $result
}

# A matched pair in the order of pattern (A, B or D for a dummy)
proc pair {pattern a b dummy} {
    set result {}
    foreach letter [split $pattern {}] {
        lappend result [dict get [list A $a B $b D $dummy] $letter]
    }
    return $result
}

proc clashes {net x y} {
    lassign [span $net $x $y] low high
    set found {}
    foreach entry $::stubs {
        lassign $entry other_net other_x other_y
        lassign [span $other_net $other_x $other_y] other_low other_high
        set apart [expr {abs($other_x - $x)}]
        if {($other_net != $net || $apart > 0.005) && $apart < 0.52 && $low < $other_high && $other_low < $high} {
            lappend found "$other_net at $other_x"
        }
    }
    return $found
}

# ---------------------------------------------------------------------
# Row A, NMOS below the channel. The follower M4 and its replica M1, the
# steering pair M8/M9 and the reference pair M12/M13 each sit in a common
# centroid pattern between dummies; every unit has its drain on the left.
# ---------------------------------------------------------------------
set follower [pair DABBAD {M1 10 0.5 {FDRN XAC HOLD}} {M4 10 0.5 {VDD XDC REPLICA}} {D1 10 0.5 {VSS VSS VSS}}]
set steering [pair DABBAABBAABBAABBAABBAD {M8 8 0.5 {ICORE AREF TAIL}} {M9 8 0.5 {STEER HOLD TAIL}} {D8 8 0.5 {VSS VSS VSS}}]
set reference [pair DABBAD {M12 4 0.5 {CORE_COPY AREF TAILR}} {M13 4 0.5 {DEMAND HOLD TAILR}} {D12 4 0.5 {VSS VSS VSS}}]
set row_a [concat \
    [units M25 2 2 2 {TAILK NLOW VSS}] \
    [units M47 0.5 10 1 {AMPTAIL NBIAS VSS} M48 4 2 1 {AMPMIR BGB AMPTAIL} M49 4 2 1 {PREF BGA AMPTAIL}] \
    [units M11 2 2 2 {TAILR NLOW VSS}] \
    $reference \
    [units M7 2 2 10 {TAIL NLOW VSS}] \
    $steering \
    [units M7 2 2 9 {TAIL NLOW VSS}] \
    [units M40 2 2 2 {NLOW NLOW VSS} M41 0.5 0.13 1 {NLOW EN_B VSS} M5 2 2 3 {REPLICA NLOW VSS} M2 2 2 1 {HOLD NLOW VSS}] \
    $follower \
    [units M3 0.5 0.13 1 {HOLD EN_B VSS} M45 0.5 0.13 1 {XAC EN_B VSS} M44 1 4 1 {VB VB VSS}]]

set row_a_x 2.0
set row_a_edge 0.0
set row_a_tie [expr {$row_a_edge - 1.0}]
set row_a_end [unit_row nmos $row_a $row_a_x $row_a_edge VSS $row_a_tie 1]
tie p [expr {$row_a_x - 1.5}] [expr {$row_a_tie - 0.5}] $row_a_end $row_a_tie
stack 1 4 [expr {$row_a_x - 1.0}] [expr {$row_a_tie - 0.25}]
stub VSS [expr {$row_a_x - 1.0}] [expr {$row_a_tie - 0.25}]
set channel_bottom [expr {$row_a_edge + 10.0 + 2.2}]

# ---------------------------------------------------------------------
# Channel: one metal 5 track per net. Nets that take a top metal 1 drop
# get 0.9 um tracks, to enclose the TopVia1. The passive nets take the
# lowest tracks, then the nets of row A alone, the shared nets and the nets
# of row B alone, so that few stubs from the two rows compete for a place.
# ---------------------------------------------------------------------
set channel_nets {
    VSS XAC BGB TAP REPLICA AREF BGA QE SENSE VB XDC FDRN
    AMPTAIL TAILR TAIL ICORE EN_B HOLD STEER NLOW CORE_COPY DEMAND TAILK PREF AMPMIR EN NBIAS REF_OK REF_OK_B
    KICK LEVEL QREG QREG_B AMP_REG QOK QOK_B AMP_OK HYSR HYSK PBIAS BIAS_OK RST SW XIN VSS_TOP VDD
}
set track_width {VSS 1.0 VSS_TOP 1.0 VDD 1.0 HOLD 0.9 XDC 0.9 FDRN 0.9 XIN 0.9 XAC 0.9 QREG 0.9 QOK 0.9 PREF 0.9 SENSE 0.9}
set track_gap {XAC 1.0}   ;# XAC sees only a little of its neighbours
set y $channel_bottom
foreach net $channel_nets {
    set width [expr {[dict exists $track_width $net] ? [dict get $track_width $net] : 0.3}]
    set gap [expr {[dict exists $track_gap $net] ? [dict get $track_gap $net] : 0.3}]
    set y [expr {$y + $gap - 0.3}]
    dict set track $net [snapped [expr {$y + $width / 2.0}]]
    dict set track_half $net [expr {$width / 2.0}]
    set y [expr {$y + $width + $gap}]
}
set channel_top $y

# ---------------------------------------------------------------------
# Row B above the channel: the reference and comparator NMOS, then the
# PMOS in one well. M61 and M62 interleave between dummies.
# ---------------------------------------------------------------------
set row_b_nmos [units \
    M58 0.3 2 1 {PREF SENSE KICK} \
    M59 0.3 2 1 {KICK EN VSS} \
    M54 0.5 0.13 1 {REF_OK SENSE VSS} \
    M56 0.5 0.13 1 {REF_OK_B REF_OK VSS} \
    M26 4 0.5 1 {VDD TAP TAILK} \
    M27 4 0.5 1 {LEVEL HOLD TAILK} \
    M18 0.15 2 1 {QREG NBIAS VSS} \
    M19 0.5 0.13 1 {QREG_B QREG VSS} \
    M21 0.5 0.13 1 {AMP_REG QREG_B VSS} \
    M24 0.5 0.13 1 {QREG REF_OK_B VSS} \
    M32 0.15 2 1 {QOK NBIAS VSS} \
    M33 0.5 0.13 1 {QOK_B QOK VSS} \
    M35 0.5 0.13 1 {AMP_OK QOK_B VSS} \
    M38 0.5 0.13 1 {QOK REF_OK_B VSS}]
set row_b_pmos [concat \
    [pair DABABABABABD {M61 1 2 {BGA PREF VDD}} {M62 1 2 {BGB PREF VDD}} {D61 1 2 {VDD VDD VDD}}] \
    [units \
        M50 0.6 2 1 {AMPMIR AMPMIR VDD} \
        M51 0.6 2 1 {PREF AMPMIR VDD} \
        M52 0.5 16 1 {SENSE PBIAS VDD} \
        M53 0.5 4 1 {SENSE BIAS_OK VDD} \
        M55 1 0.13 1 {REF_OK SENSE VDD} \
        M57 1 0.13 1 {REF_OK_B REF_OK VDD} \
        M60 0.5 0.13 1 {PREF EN VDD} \
        M14 0.6 2 1 {DEMAND PREF VDD} \
        M15 0.4 2 1 {HYSR PREF VDD} \
        M16 0.5 0.13 1 {DEMAND AMP_REG HYSR} \
        M17 2 0.13 1 {QREG DEMAND VDD} \
        M20 1 0.13 1 {QREG_B QREG VDD} \
        M22 1 0.13 1 {AMP_REG QREG_B VDD} \
        M23 0.5 0.13 1 {DEMAND REF_OK VDD} \
        M28 2.7 2 1 {LEVEL PREF VDD} \
        M29 0.54 2 1 {HYSK PREF VDD} \
        M30 0.5 0.13 1 {LEVEL AMP_OK HYSK} \
        M31 2 0.13 1 {QOK LEVEL VDD} \
        M34 1 0.13 1 {QOK_B QOK VDD} \
        M36 1 0.13 1 {AMP_OK QOK_B VDD} \
        M37 0.5 0.13 1 {LEVEL REF_OK VDD} \
        M43 2 2 1 {VB PBIAS VDD} \
        M6 1 2 6 {AREF PREF VDD} \
        M39 1 2 6 {NLOW PREF VDD} \
        M42 2.4 1 1 {CORE_COPY CORE_COPY VDD} \
        M10 4 0.13 1 {STEER RST SW} \
        M46 4 0.13 1 {SW REF_OK_B VDD}]]

set row_b_edge [expr {$channel_top + 4.0 + 2.0}]
set row_b_tie [expr {$row_b_edge + 1.0}]
set row_b_x 2.0
set nmos_b_end [unit_row nmos $row_b_nmos $row_b_x $row_b_edge VSS $row_b_tie -1 1]
tie p [expr {$row_b_x - 1.5}] $row_b_tie $nmos_b_end [expr {$row_b_tie + 0.5}]
stack 1 4 [expr {$row_b_x - 1.0}] [expr {$row_b_tie + 0.25}]
stub VSS_TOP [expr {$row_b_x - 1.0}] [expr {$row_b_tie + 0.25}]

set well_left [expr {$nmos_b_end + 2.0}]
set pmos_x [expr {$well_left + 2.5}]
set row_b_end [unit_row pmos $row_b_pmos $pmos_x $row_b_edge VDD $row_b_tie -1 1]
set well_right [expr {$row_b_end + 1.0}]
tie n [expr {$well_left + 0.5}] $row_b_tie [expr {$well_right - 0.5}] [expr {$row_b_tie + 1.0}]
rect nwell $well_left [expr {$row_b_edge - 4.0 - 1.4}] $well_right [expr {$row_b_tie + 1.5}]
stack 1 4 [expr {$well_left + 1.25}] [expr {$row_b_tie + 0.5}]
stub VDD [expr {$well_left + 1.25}] [expr {$row_b_tie + 0.5}]

set rows_end [expr {max($row_a_end, $row_b_end)}]
puts "rows end at $row_a_end (A) and $row_b_end (B)"

# ---------------------------------------------------------------------
# Poly resistors in straight segments joined in metal at their heads
# ---------------------------------------------------------------------
set segment_pitch 1.38

# Place segment index of a field; near is the side that faces the channel
proc segment {field index kind l} {
    upvar #0 $field f
    set x [expr {[dict get $f x] + $index * $::segment_pitch}]
    set s [dict get $f side]
    set head_near [dict get $f head]
    set cy [expr {$head_near - $s * ($l / 2.0 + 0.28)}]
    place [magic::gencell_makecell sg13g2::$kind w 0.5 l $l m 1 nx 1 guard 0 bar 0] x${field}_$index $x $cy

    # Heads up to metal 2
    foreach side {-1 1} {
        set hy [expr {$cy + $side * ($l / 2.0 + 0.28)}]
        rect m1 [expr {$x - 0.23}] [expr {$hy - 0.2}] [expr {$x + 0.23}] [expr {$hy + 0.2}]
        rect m2 [expr {$x - 0.18}] [expr {$hy - 0.23}] [expr {$x + 0.18}] [expr {$hy + 0.23}]
        via 1 $x $hy 0 0
    }
    dict set f seg_$index [list $x $head_near [expr {$cy - $s * ($l / 2.0 + 0.28)}]]
}

# Link a chain of segments alternately on the far and the near side, in
# metal 2 or metal 3, so that both its ends land on the near side
proc chain {field indices metal ends} {
    upvar #0 $field f
    set s [dict get $f side]
    set far 1
    for {set k 0} {$k < [llength $indices] - 1} {incr k} {
        lassign [dict get $f seg_[lindex $indices $k]] x1 near1 far1
        lassign [dict get $f seg_[lindex $indices [expr {$k + 1}]]] x2 near2 far2
        if {$far} {
            set hy $far1
            set ly [expr {$far1 - $s * 1.0}]
        } else {
            set hy $near1
            set ly [expr {$near1 + $s * 1.0}]
        }
        foreach x [list $x1 $x2] {
            if {$metal == "m3"} {
                via 2 $x $hy 0 0.4
            }
            rect $metal [expr {$x - 0.15}] $hy [expr {$x + 0.15}] $ly
        }
        rect $metal [expr {$x1 - 0.15}] [expr {$ly - 0.15}] [expr {$x2 + 0.15}] [expr {$ly + 0.15}]
        set far [expr {!$far}]
    }
    foreach index [list [lindex $indices 0] [lindex $indices end]] net $ends {
        lassign [dict get $f seg_$index] x near
        via 2 $x $near 0 0.4
        via 3 $x $near 0 0.4
        stub $net $x $near
    }
}

# Dummy segment with both heads on VSS
proc dummy_segment {field index kind l} {
    upvar #0 $field f
    segment $field $index $kind $l
    lassign [dict get $f seg_$index] x near far
    set net [expr {[dict get $f side] > 0 ? "VSS" : "VSS_TOP"}]
    foreach hy [list $near $far] {
        via 2 $x $hy 0 0.4
        via 3 $x $hy 0 0.4
        stub $net $x $hy
    }
}

# Past the rows the channel holds only the tracks of the passive nets, low
# down, so the resistors and the npn array sit both below the channel and
# above those tracks. Below: R6 in four segments of 16.25u, R2 and R3
# interleaved (two segments of 15.9u each), then R7 and R8 as twenty
# segments of 19.7u each, interleaved between dummies.
set passive_x [expr {$rows_end + 3.0}]
set band_top [expr {[dict get $track FDRN] + 0.45}]
set small_field [dict create x $passive_x side 1 head [expr {$channel_bottom - 2.6}]]
dummy_segment small_field 0 rppd 16.25
foreach index {1 2 3 4} {
    segment small_field $index rppd 16.25
}
foreach index {5 6 7 8} {
    segment small_field $index rppd 15.9
}
dummy_segment small_field 9 rppd 16.25
chain small_field {1 2 3 4} m2 {BGB QE}
chain small_field {5 7} m3 {TAP REPLICA}
chain small_field {6 8} m2 {AREF TAP}

set divider [dict create x [expr {$passive_x + 11 * $segment_pitch}] side 1 head [expr {$channel_bottom - 2.6}]]
dummy_segment divider 0 rppd 19.7
for {set index 1} {$index <= 40} {incr index} {
    segment divider $index rppd 19.7
}
dummy_segment divider 41 rppd 19.7
set odd {}
set even {}
for {set index 1} {$index <= 40} {incr index 2} {
    lappend odd $index
    lappend even [expr {$index + 1}]
}
chain divider $odd m3 {BGA VSS}
chain divider $even m2 {BGB VSS}

# Above the tracks, half a pitch across from the fields below: R4 and R1 in
# rhigh, then R5 in rppd. XAC takes the end nearest the follower, because
# every femtofarad on it divides the swing that C8 couples from XIN.
set rhigh_field [dict create x [expr {$passive_x + $segment_pitch / 2.0}] side -1 head [expr {$band_top + 2.6}]]
dummy_segment rhigh_field 0 rhigh 17
for {set index 1} {$index <= 10} {incr index} {
    segment rhigh_field $index rhigh 17
}
for {set index 11} {$index <= 14} {incr index} {
    segment rhigh_field $index rhigh 18.5
}
segment rhigh_field 15 rppd 5
segment rhigh_field 16 rppd 5
dummy_segment rhigh_field 17 rhigh 17
chain rhigh_field {1 2 3 4 5 6 7 8 9 10} m2 {XAC VB}
chain rhigh_field {11 12 13 14} m2 {VB XDC}
chain rhigh_field {15 16} m2 {VDD FDRN}

# ---------------------------------------------------------------------
# Reference npn13G2 above the tracks and over R7 and R8: Q1 at the centre
# of a 3 x 3 array, Q2's eight units around it, Q3 beside the array. Stubs
# leave on lanes at -0.6 (emitters, up to the upper ground track), 0 (BGA)
# and 0.75 (QE or SENSE) from each cell's centre. The array's nets take
# higher tracks than R7's and R8's, so their stubs never meet.
# ---------------------------------------------------------------------
set npn_pitch 7.2
set npn_row_pitch 7.6
set npn_x [expr {$passive_x + 21 * $segment_pitch}]
set npn_y [expr {$band_top + 2.6 + 3.33}]

proc npn {x y} {
    box values 0 0 0 0
    getcell npn13G2 child 0 0 parent [snapped $x]um [snapped $y]um
}

proc emitter_stub {x y} {
    via 2 [expr {$x - 0.6}] $y 0 0.4
    via 3 [expr {$x - 0.6}] $y 0 0.4
    stub VSS_TOP [expr {$x - 0.6}] $y
}

# Base to a stack under the cell at lane dx
proc base_stub {x y dx net} {
    rect m1 [expr {$x + $dx - 0.2}] [expr {$y - 1.95}] [expr {$x + $dx + 0.2}] [expr {$y - 1.01}]
    stack 1 4 [expr {$x + $dx}] [expr {$y - 1.75}]
    stub $net [expr {$x + $dx}] [expr {$y - 1.75}]
}

for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        set x [expr {$npn_x + $column * $npn_pitch}]
        set y [expr {$npn_y + $row * $npn_row_pitch}]
        npn $x $y
        identify xq_${row}_$column
        rect m1 [expr {$x - 0.925}] [expr {$y - 1.26}] [expr {$x - 0.6}] [expr {$y + 1.25}]
        if {$row == 1 && $column == 1} {
            base_stub $x $y 0 BGA
        } else {
            base_stub $x $y 0.75 QE
        }
        emitter_stub $x $y
    }
}

# Q3: collector to a stack above the cell, base as in the array
set q3_x [expr {$npn_x + 3 * $npn_pitch}]
npn $q3_x $npn_y
identify xq3
base_stub $q3_x $npn_y 0 BGA
rect m1 [expr {$q3_x + 0.55}] [expr {$npn_y + 1.01}] [expr {$q3_x + 0.95}] [expr {$npn_y + 1.95}]
stack 1 4 [expr {$q3_x + 0.75}] [expr {$npn_y + 1.75}]
stub SENSE [expr {$q3_x + 0.75}] [expr {$npn_y + 1.75}]
emitter_stub $q3_x $npn_y

# Substrate tie over the array
set npn_tie [expr {$npn_y + 2 * $npn_row_pitch + 3.78 + 1.0}]
tie p [expr {$npn_x - 3.35}] $npn_tie [expr {$q3_x + 3.35}] [expr {$npn_tie + 0.5}]
stack 1 4 [expr {$q3_x + 2.8}] [expr {$npn_tie + 0.25}]
stub VSS_TOP [expr {$q3_x + 2.8}] [expr {$npn_tie + 0.25}]

# ---------------------------------------------------------------------
# MIM capacitors over row A, both plates up to their tracks in top metal
# 1. C8, C9 and C2 sit over the follower pair that they load, then C1 as
# four 30 x 30 um plates in parallel. Every bottom plate but C8's is a
# supply, which screens the top plate from the row.
# ---------------------------------------------------------------------
set cap_top [expr {$channel_bottom - 6.0}]

# Place a w x w capacitor with its top edge at cap_top and its centre at x;
# the top plate leaves from the right, the bottom plate from a tab on the left
proc capacitor {name w x top bottom} {
    set half [expr {$w / 2.0 + 0.6}]
    set cy [expr {$::cap_top - $half}]
    place [magic::gencell_makecell sg13g2::cap_cmim w $w l $w m 1] x$name $x $cy
    set strip_x [expr {$x + min(4.0, $w / 2.0 - 2.0)}]
    rect m6 [expr {$strip_x - 1.0}] [expr {$cy + $w / 2.0 - 2.0}] [expr {$strip_x + 1.0}] $::cap_top
    drop $top $strip_x $::cap_top
    set tab_x [expr {$x - min(4.0, $w / 2.0 - 2.0)}]
    rect m5 [expr {$tab_x - 1.0}] [expr {$cy + $half}] [expr {$tab_x + 1.0}] [expr {$cy + $half + 4.0}]
    set via_y [expr {$cy + $half + 3.2}]
    top_via $tab_x $via_y
    rect m6 [expr {$tab_x - 1.0}] [expr {$via_y - 1.0}] [expr {$tab_x + 1.0}] [expr {$via_y + 1.0}]
    drop $bottom $tab_x $via_y
}

set cap_x [expr {$row_a_end - 5.6}]
capacitor C8 10 $cap_x XIN XAC
set cap_x [expr {$cap_x - 5.6 - 3.0 - 9.6}]
capacitor C9 18 $cap_x FDRN VSS
set cap_x [expr {$cap_x - 19.2 - 3.0}]
capacitor C2 18 $cap_x XDC VSS
set cap_x [expr {$cap_x - 9.6 - 3.0 - 15.6}]
foreach part {a b c d} {
    capacitor C1$part 30 $cap_x HOLD VSS
    set cap_x [expr {$cap_x - 31.2 - 3.0}]
}
set cap_x [expr {$cap_x + 15.6 - 5.6}]
foreach {name top bottom} {C10 PREF VDD C4 QREG VSS C5 QOK VSS C11 SENSE VSS} {
    capacitor $name 10 $cap_x $top $bottom
    set cap_x [expr {$cap_x - 11.2 - 3.0}]
}

# ---------------------------------------------------------------------
# Stubs, drops and tracks. Two stubs that would share a stretch of metal 4
# stop the script.
# ---------------------------------------------------------------------
foreach entry $stubs {
    lassign $entry net x y
    if {![dict exists $track $net]} {
        error "no track for $net"
    }
    set ty [dict get $track $net]
    set crossing [clashes $net $x $y]
    if {$crossing != {}} {
        error "stub $net at $x $y crosses [join $crossing {, }]"
    }
    rect m4 [expr {$x - 0.15}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $ty) + 0.15}]
    via 4 $x $ty 0 0
    dict lappend reach_x $net $x
}
# Join the two ground tracks at the left end of the channel
set join_x 0.3
rect m4 [expr {$join_x - 0.15}] [expr {[dict get $track VSS] - 0.15}] [expr {$join_x + 0.15}] [expr {[dict get $track VSS_TOP] + 0.15}]
foreach net {VSS VSS_TOP} {
    via 4 $join_x [dict get $track $net] 0 0
    dict lappend reach_x $net $join_x
}

foreach entry $drops {
    lassign $entry net x y
    set ty [dict get $track $net]
    rect m6 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$ty + 1.0}]
    top_via $x $ty
    dict lappend reach_x $net $x
}
foreach net $channel_nets {
    if {![dict exists $reach_x $net]} {
        error "nothing reaches $net"
    }
    set xs [lsort -real [dict get $reach_x $net]]
    set ty [dict get $track $net]
    set half [dict get $track_half $net]
    rect m5 [expr {[lindex $xs 0] - 0.3}] [expr {$ty - $half}] [expr {[lindex $xs end] + 0.3}] [expr {$ty + $half}]
}

# Ports on the channel tracks
foreach net {VDD VSS XIN ICORE RST AMP_OK AMP_REG PBIAS NBIAS EN EN_B BIAS_OK REF_OK} {
    set x [lindex [lsort -real [dict get $reach_x $net]] 0]
    set ty [dict get $track $net]
    box values [snapped [expr {$x - 0.1}]]um [snapped [expr {$ty - 0.1}]]um [snapped [expr {$x + 0.1}]]um [snapped [expr {$ty + 0.1}]]um
    label $net c metal5
    port make
}

select top cell
writeall force
gds write xo_aac.raw.gds
quit -noprompt
