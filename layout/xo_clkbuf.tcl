# Clock buffer layout

drc off
snap internal
file delete -force xo_clkbuf.mag
load xo_clkbuf -silent
tech unlock *

# Shared geometry and routing procedures
source [file join [file dirname [info script]] procs.tcl]

# Vertical metal 4 stubs to the channel tracks, drawn once the channel is placed
set stubs {}

proc half_step {w l} {
    return [expr {[reach $w $l] + 0.9}]
}

# Place a list of small devices in a row from x outwards, in direction
# 1 (right) or -1 (left); returns the outer end of the row
proc small_row {type gate devices x direction y rail tie_y s} {
    foreach {name w l nets} $devices {
        set x [expr {$x + $direction * [half_step $w $l]}]
        small_device [small_cell $type $w $l $gate] x$name $x $y $w $l $nets $rail $tie_y $s
        set x [expr {$x + $direction * [half_step $w $l]}]
    }
    return $x
}

proc row_length {devices} {
    set length 0
    foreach {name w l nets} $devices {
        set length [expr {$length + 2 * [half_step $w $l]}]
    }
    return $length
}

# Straight resistor bars, chained in metal 1 and 2 alternately at the foot
# and the head, starting at the foot of bars 0 and 1
proc chain {x y count pitch head} {
    for {set j 0} {$j < $count - 1} {incr j} {
        set x1 [expr {$x + ($j - ($count - 1) / 2.0) * $pitch - 0.23}]
        set x2 [expr {$x1 + $pitch + 0.46}]
        set hy [expr {$j % 2 == 0 ? $y - $head : $y + $head}]
        foreach metal {m1 m2} {
            rect $metal $x1 [expr {$hy - 0.145}] $x2 [expr {$hy + 0.145}]
        }
    }
}

proc bar_x {x count pitch index} {
    return [expr {$x + ($index - ($count - 1) / 2.0) * $pitch}]
}

# Resistor end up to a stub, jogged in metal 3 to lane x
proc resistor_end {net x y lane} {
    via 2 $x $y 0.4 0.4
    rect m3 [expr {min($x, $lane) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $lane) + 0.2}] [expr {$y + 0.2}]
    via 3 $lane $y 0 0.4
    stub $net $lane $y
}

# ---------------------------------------------------------------------
# Floor plan. Every part that loads GA or GB is mirrored about the input
# pair's axis: C1, R1 and the GA clamps to the left, C2, R2 and the GB
# clamps to the right.
# ---------------------------------------------------------------------
set axis 60.0
set bar_pitch 0.98

# NMOS row, from the axis outwards, and its substrate tie. The devices on
# OUTB and all but M7 on OUT sit right of the axis, below M8 and M11, to keep
# those nets short: wiring on OUT pulls the duty cycle down and wiring on
# OUTB pushes it up, by up to 0.4% for 10 fF.
set nmos_left {
    M5 1 0.3 {MIR MIR VSS}
    M14 1 2 {MIR NBIAS VSS}
    M7 0.5 0.13 {OUT EN_B VSS}
    M13 0.74 0.13 {CLK_RAW EN_B VSS}
}
set nmos_right {
    M6 1 0.3 {VSS MIR OUT}
    M9 2 0.13 {VSS OUT OUTB}
    M15 1 2 {VSS NBIAS OUT}
    M12 0.74 0.13 {CLK_RAW OUTB VSS}
}
set small_y 13.6
set small_tie [expr {$small_y - 2.1}]
set gap 1.0
set left_end [small_row nmos top $nmos_left [expr {$axis - $gap}] -1 $small_y VSS $small_tie 1]
set right_end [small_row nmos top $nmos_right [expr {$axis + $gap}] 1 $small_y VSS $small_tie 1]
tie p $left_end [expr {$small_tie - 0.5}] $right_end $small_tie

# ---------------------------------------------------------------------
# R3: seven rppd bars of 5.5u under the NMOS row, in a ring that shares
# the row's tie. REF leaves from bar 0's head, VSS from bar 6's foot.
# ---------------------------------------------------------------------
set r3_count 7
set r3_length 5.5
set r3_head [expr {$r3_length / 2.0 + 0.24}]
set r3_half [expr {($r3_count - 1) / 2.0 * $bar_pitch + 0.45}]
set r3_y [expr {$small_tie - 0.5 - 1.5 - ($r3_length / 2.0 + 0.61)}]
set r3_bottom [expr {$r3_y - ($r3_length / 2.0 + 0.61) - 2.0}]
set r3 [magic::gencell_makecell sg13g2::rppd w 0.5 l $r3_length m 1 nx $r3_count guard 0 bar 0]
place $r3 xR3 $axis $r3_y
chain $axis $r3_y $r3_count $bar_pitch $r3_head
ring p [expr {$axis - $r3_half - 2.0}] $r3_bottom [expr {$axis + $r3_half + 2.0}] $small_tie 0.5

set x [bar_x $axis $r3_count $bar_pitch 0]
set hy [expr {$r3_y + $r3_head}]
via 2 $x $hy 0.4 0.4
rect m3 [expr {$x - 0.2}] [expr {$hy - 0.2}] [expr {$axis + 0.2}] [expr {$hy + 0.2}]
via 3 $axis $hy 0 0.4
stub REF $axis $hy

set x [bar_x $axis $r3_count $bar_pitch [expr {$r3_count - 1}]]
set hy [expr {$r3_y - $r3_head}]
rect m2 [expr {$x - 0.15}] $hy [expr {$x + 0.15}] [expr {$r3_bottom + 0.25}]
via 1 $x [expr {$r3_bottom + 0.25}] 0 0.4

# ---------------------------------------------------------------------
# R1 and R2: fourteen rhigh bars of 12.07u each (168.98u), both ends at
# the head. The outer end takes the gate, the inner end REF.
# ---------------------------------------------------------------------
set r_count 14
set r_length 12.07
set r_head [expr {$r_length / 2.0 + 0.24}]
set r_half [expr {($r_count - 1) / 2.0 * $bar_pitch + 0.45}]
set r_y [expr {$r3_bottom + 2.0 + $r_length / 2.0 + 0.61}]
set r_offset [expr {$axis - $left_end + 2.0 + $r_half + 2.0}]
set resistor_ends {}
set resistor [magic::gencell_makecell sg13g2::rhigh w 0.5 l $r_length m 1 nx $r_count guard 0 bar 0]
foreach {name side gate} {R1 -1 GA R2 1 GB} {
    set x [expr {$axis + $side * $r_offset}]
    place $resistor x$name $x $r_y
    chain $x $r_y $r_count $bar_pitch $r_head
    set outer_bar [bar_x $x $r_count $bar_pitch [expr {$side < 0 ? 0 : $r_count - 1}]]
    set inner_bar [bar_x $x $r_count $bar_pitch [expr {$side < 0 ? $r_count - 1 : 0}]]
    lappend resistor_ends $gate $outer_bar REF $inner_bar
    set x1 [expr {$x - $r_half - 2.0}]
    set x2 [expr {$x + $r_half + 2.0}]
    set top [expr {$r_y + $r_length / 2.0 + 0.61 + 2.0}]
    ring p $x1 $r3_bottom $x2 $top 0.5
    set corner [expr {$side < 0 ? $x1 + 0.25 : $x2 - 0.25}]
    stack 1 4 $corner [expr {$top - 0.25}]
    stub VSS $corner [expr {$top - 0.25}]
}

# ---------------------------------------------------------------------
# Channel: one metal 5 track per net, reached by metal 4 stubs. GA and GB
# lie side by side at the foot of the channel between VSS and VDD, which run
# over the same length, so each sees the same neighbours and no signal stub
# from the PMOS row crosses them.
# ---------------------------------------------------------------------
set channel_nets {VSS GA GB VDD REF NBIAS MIR OUT OUTB CLK_RAW EN_B NOR1 TAIL PBIAS}
set track_width {VSS 1.0 VDD 1.0 GA 0.9 GB 0.9}   ;# GA and GB land a TopVia1 from the capacitors
set channel_bottom [expr {$small_y + 3.3}]
set y $channel_bottom
foreach net $channel_nets {
    set width [expr {[dict exists $track_width $net] ? [dict get $track_width $net] : 0.4}]
    dict set track $net [snapped [expr {$y + $width / 2.0}]]
    dict set track_half $net [expr {$width / 2.0}]
    set y [expr {$y + $width + 0.4}]
}
set channel_top $y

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
# PMOS row above the channel. The input pair sits in its own well on TAIL
# as D A B B A D, each of M3 (A) and M4 (B) two units of 2u/0.25u, all in
# the same orientation. VDD wells either side hold the rest, with the GA
# and GB clamps at mirrored places at the outer ends.
# ---------------------------------------------------------------------
set row_y [expr {$channel_top + 3.0}]
set ntap_y [expr {$row_y + 2.0}]
set pair_step 3.4
set pair_units {D M3 M4 M4 M3 D}
set pair_nets {D {TAIL TAIL TAIL} M3 {MIR GA TAIL} M4 {OUT GB TAIL}}
set pair_cell [small_cell pmos 2 0.25 bottom]
set pair_half [expr {[llength $pair_units] * $pair_step / 2.0}]
set index 0
foreach device $pair_units {
    set x [expr {$axis - $pair_half + ($index + 0.5) * $pair_step}]
    small_device $pair_cell x${device}_$index $x $row_y 2 0.25 [dict get $pair_nets $device] TAIL $ntap_y -1
    incr index
}
set tail_left [expr {$axis - $pair_half - 0.5}]
set tail_right [expr {$axis + $pair_half + 0.5}]
tie n [expr {$tail_left + 0.5}] $ntap_y [expr {$tail_right - 0.5}] [expr {$ntap_y + 1.0}]
rect nwell $tail_left [expr {$row_y - 1.3}] $tail_right [expr {$ntap_y + 1.5}]
stack 1 4 [expr {$tail_left + 0.9}] [expr {$ntap_y + 0.5}]
stub TAIL [expr {$tail_left + 0.9}] [expr {$ntap_y + 0.5}]

set pmos_left {
    M2 2 2 {TAIL PBIAS VDD}
    M2 2 2 {TAIL PBIAS VDD}
    M2 2 2 {TAIL PBIAS VDD}
    M1 2 2 {REF PBIAS VDD}
}
set pmos_right {
    M8 0.4 0.13 {VDD OUT OUTB}
    M11 2 0.13 {CLK_RAW OUTB NOR1}
    M11 2 0.13 {CLK_RAW OUTB NOR1}
    M11 2 0.13 {CLK_RAW OUTB NOR1}
    M10 2 0.13 {NOR1 EN_B VDD}
    M10 2 0.13 {NOR1 EN_B VDD}
    M10 2 0.13 {NOR1 EN_B VDD}
}
set well_gap 2.0   ;# NW.b1 asks 1.8 um between wells on different nets
set inner [expr {$pair_half + 0.5 + $well_gap + 0.5}]
set span [expr {max([row_length $pmos_left], [row_length $pmos_right])}]
set count 0
foreach {list direction} [list $pmos_left -1 $pmos_right 1] {
    set from [expr {$axis + $direction * $inner}]
    foreach {name w l nets} $list {
        set from [expr {$from + $direction * [half_step $w $l]}]
        small_device [small_cell pmos $w $l bottom] x${name}_$count $from $row_y $w $l $nets VDD $ntap_y -1
        set from [expr {$from + $direction * [half_step $w $l]}]
        incr count
    }
}

# GA and GB clamps at the outer ends, the same distance from the axis:
# the PMOS clamp at the end of its well, the NMOS clamp just outside it
# on a substrate tie of its own
set clamp_x [expr {$inner + $span + [half_step 2 0.13]}]
small_device [small_cell pmos 2 0.13 bottom] xM17 [expr {$axis - $clamp_x}] $row_y 2 0.13 {GA VDD VDD} VDD $ntap_y -1
small_device [small_cell pmos 2 0.13 bottom] xM19 [expr {$axis + $clamp_x}] $row_y 2 0.13 {VDD VDD GB} VDD $ntap_y -1
set outer [expr {$clamp_x + [half_step 2 0.13] + 1.0}]
set clamp_n [expr {$outer + 1.5 + [half_step 2 0.13]}]
small_device [small_cell nmos 2 0.13 bottom] xM16 [expr {$axis - $clamp_n}] $row_y 2 0.13 {GA VSS VSS} VSS $ntap_y -1
small_device [small_cell nmos 2 0.13 bottom] xM18 [expr {$axis + $clamp_n}] $row_y 2 0.13 {VSS VSS GB} VSS $ntap_y -1
set clamp_end [expr {$clamp_n + [half_step 2 0.13] + 1.0}]
foreach side {-1 1} {
    set x1 [expr {$axis + $side * ($outer + 1.5)}]
    set x2 [expr {$axis + $side * $clamp_end}]
    tie p [expr {min($x1, $x2)}] $ntap_y [expr {max($x1, $x2)}] [expr {$ntap_y + 1.0}]
    set x [expr {$x2 - $side * 0.4}]
    stack 1 4 $x [expr {$ntap_y + 0.5}]
    stub VSS $x [expr {$ntap_y + 0.5}]
}

# NMOS row tie up to VSS, in a lane clear of both rows
set x [free_lane VSS [expr {$small_tie - 0.25}] [expr {$left_end + 0.25}] [expr {$right_end - 0.25}]]
stack 1 4 $x [expr {$small_tie - 0.25}]
stub VSS $x [expr {$small_tie - 0.25}]

# R1 and R2 ends, each in the nearest pair of mirrored lanes clear of the rows
proc mirrored_lane {net_left x_left net_right x_right y} {
    for {set step 0} {$step < 40} {incr step} {
        set d [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]
        set left [snapped [expr {$x_left + $d}]]
        set right [snapped [expr {$x_right - $d}]]
        if {[clashes $net_left $left $y] == {} && [clashes $net_right $right $y] == {}} {
            return [list $left $right]
        }
    }
    error "no free lanes for $net_left and $net_right"
}
set head_y [expr {$r_y + $r_head}]
lassign $resistor_ends ga ga_x ref_left ref_left_x gb gb_x ref_right ref_right_x
foreach {left_net left_x right_net right_x} [list GA $ga_x GB $gb_x REF $ref_left_x REF $ref_right_x] {
    lassign [mirrored_lane $left_net $left_x $right_net $right_x $head_y] left_lane right_lane
    resistor_end $left_net $left_x $head_y $left_lane
    resistor_end $right_net $right_x $head_y $right_lane
}

# VDD wells, each tied along its top and taken down at its outer end
foreach side {-1 1} {
    set x1 [expr {$axis + $side * ($inner - 0.5)}]
    set x2 [expr {$axis + $side * $outer}]
    tie n [expr {min($x1, $x2) + 0.5}] $ntap_y [expr {max($x1, $x2) - 0.5}] [expr {$ntap_y + 1.0}]
    rect nwell $x1 [expr {$row_y - 1.3}] $x2 [expr {$ntap_y + 1.5}]
    set x [expr {$x2 - $side * 0.9}]
    stack 1 4 $x [expr {$ntap_y + 0.5}]
    stub VDD $x [expr {$ntap_y + 0.5}]
}

# ---------------------------------------------------------------------
# C1 and C2 beside the PMOS row. The bottom plates are XIN and XOUT, the
# top plates come down in top metal 1 to their gate tracks.
# ---------------------------------------------------------------------
set capacitor [magic::gencell_makecell sg13g2::cap_cmim w 12.6 l 12.6 m 1]
set cap_y [expr {$channel_top + 1.5 + 6.9}]
set cap_offset [expr {$clamp_end + 2.0 + 6.9}]
set landing {}
foreach {name side gate pad} {C1 -1 GA XIN C2 1 GB XOUT} {
    set x [expr {$axis + $side * $cap_offset}]
    place $capacitor x$name $x $cap_y
    set ty [dict get $track $gate]
    rect m6 [expr {$x - 1.0}] [expr {$ty - 1.0}] [expr {$x + 1.0}] [expr {$cap_y - 5.0}]
    rect m5 [expr {$x - 0.41}] [expr {$ty - 0.41}] [expr {$x + 0.41}] [expr {$ty + 0.41}]
    rect via5 [expr {$x - 0.31}] [expr {$ty - 0.31}] [expr {$x + 0.31}] [expr {$ty + 0.31}]
    dict lappend landing $gate $x
    box values [snapped [expr {$x - 0.1}]]um [snapped [expr {$cap_y + 6.5}]]um [snapped [expr {$x + 0.1}]]um [snapped [expr {$cap_y + 6.7}]]um
    label $pad c metal5
    port make
}

# ---------------------------------------------------------------------
# Stubs and tracks. Two stubs of different nets must not share a stretch
# of metal 4, so any such pair stops the script. GA and GB run over the
# same length, mirrored about the axis, and so do VSS and VDD.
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
    dict set extent $net [list [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
}
lassign [dict get $extent GA] ga_left ga_right
lassign [dict get $extent GB] gb_left gb_right
set gate_left [expr {min($ga_left, 2 * $axis - $gb_right)}]
set gate_right [expr {max($ga_right, 2 * $axis - $gb_left)}]
dict set extent GA [list $gate_left $gate_right]
dict set extent GB [list [expr {2 * $axis - $gate_right}] [expr {2 * $axis - $gate_left}]]
lassign [dict get $extent VSS] vss_left vss_right
lassign [dict get $extent VDD] vdd_left vdd_right
set rail_half [expr {max($axis - min($vss_left, $vdd_left), max($vss_right, $vdd_right) - $axis)}]
dict set extent VSS [list [expr {$axis - $rail_half}] [expr {$axis + $rail_half}]]
dict set extent VDD [list [expr {$axis - $rail_half}] [expr {$axis + $rail_half}]]
foreach net $channel_nets {
    lassign [dict get $extent $net] x1 x2
    set ty [dict get $track $net]
    set half [dict get $track_half $net]
    rect m5 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
}

# ---------------------------------------------------------------------
# Ports on the channel tracks; EN has no load in this block and is a
# labelled pad of its own
# ---------------------------------------------------------------------
foreach net {VDD VSS CLK_RAW PBIAS NBIAS EN_B} {
    set x [expr {[lindex [dict get $extent $net] 0] + 0.3}]
    set ty [dict get $track $net]
    box values [snapped [expr {$x - 0.1}]]um [snapped [expr {$ty - 0.1}]]um [snapped [expr {$x + 0.1}]]um [snapped [expr {$ty + 0.1}]]um
    label $net c metal5
    port make
}
set en_x [expr {$axis - $inner + 1.0}]
set en_y [expr {$ntap_y + 3.0}]
rect m5 [expr {$en_x - 0.5}] [expr {$en_y - 0.5}] [expr {$en_x + 0.5}] [expr {$en_y + 0.5}]
box values [snapped [expr {$en_x - 0.1}]]um [snapped [expr {$en_y - 0.1}]]um [snapped [expr {$en_x + 0.1}]]um [snapped [expr {$en_y + 0.1}]]um
label EN c metal5
port make

# Write the layout
select top cell
writeall force
gds write xo_clkbuf.raw.gds
quit -noprompt
