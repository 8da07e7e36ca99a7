# Shared layout procedures

# Geometry, all in microns
proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snapped [expr {min($x1, $x2)}]]
    set right [snapped [expr {max($x1, $x2)}]]
    set bottom [snapped [expr {min($y1, $y2)}]]
    set top [snapped [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Draw a via between metal n and n + 1, with square pads of the given sizes
proc via {n x y {lower 0.4} {upper 0.4}} {
    set metals {- m1 m2 m3 m4 m5}
    if {$lower > 0} {
        rect [lindex $metals $n] [expr {$x - $lower / 2}] [expr {$y - $lower / 2}] [expr {$x + $lower / 2}] [expr {$y + $lower / 2}]
    }
    if {$upper > 0} {
        rect [lindex $metals [expr {$n + 1}]] [expr {$x - $upper / 2}] [expr {$y - $upper / 2}] [expr {$x + $upper / 2}] [expr {$y + $upper / 2}]
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack vias from metal low up to metal high
proc stack {low high x y} {
    for {set n $low} {$n < $high} {incr n} {
        via $n $x $y
    }
}

# Place a cell with its origin at x y
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snapped $x]um [snapped $y]um
    identify $name
}

# Substrate and well ties: contact strip inside its implant, metal 1 on top
proc tie {kind x1 y1 x2 y2} {
    if {$kind == "p"} {
        rect psd $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    } else {
        rect nsd $x1 $y1 $x2 $y2
        rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    }
    rect m1 $x1 $y1 $x2 $y2
}

proc ring {kind x1 y1 x2 y2 width} {
    tie $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tie $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tie $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tie $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

proc stub {net x y} {
    lappend ::stubs [list $net [snapped $x] [snapped $y]]
}

# A stub's metal 4 runs from its start to its track. Lanes closer than
# 0.52 um that share a stretch conflict unless they carry the same net.
proc span {net x y} {
    set ty [dict get $::track $net]
    return [list [expr {min($y, $ty) - 0.2}] [expr {max($y, $ty) + 0.2}]]
}

proc free_lane {net y from to} {
    for {set x $from} {$x <= $to} {set x [expr {$x + 0.1}]} {
        if {[clashes $net [snapped $x] $y] == {}} {
            return [snapped $x]
        }
    }
    error "no free lane for $net between $from and $to"
}

# Contact centre offset from the gate, and the stub offset, which keeps
# the metal 3 jog long enough for the area rule
proc contact_offset {w l} {
    return [expr {$l / 2.0 + 0.19 + ($w < 0.3 ? 0.03 : 0)}]
}

proc reach {w l} {
    return [expr {max([contact_offset $w $l] + 0.3, 0.8)}]
}

# Small devices carry no vias of their own: the kit's via pads break metal 2 spacing
proc small_cell {type w l gate} {
    if {$gate == "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set polycov [expr {$l > 4 ? 50 : 100}]
    return [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 m 1 guard 0 \
        {*}$contacts viasrc 0 viadrn 0 viagate 0 polycov $polycov]
}

# Route one small device with its origin at cx cy. Terminals on the rail go
# to the tie in metal 1, the others to their own stub. With s = 1 the gate
# contact is on top and stubs rise to the channel, with s = -1 the reverse.
proc small_device {cell name cx cy w l nets rail tie_y s} {
    place $cell $name $cx $cy
    set g2p [expr {$w < 0.16 ? 0.23 : 0.22}]
    set ay [expr {$cy - $s * ($g2p - 0.03) / 2.0}]
    set sdx [contact_offset $w $l]
    set gy [expr {$w / 2.0 + $g2p}]
    set reach [reach $w $l]
    lassign $nets left gate right

    # Source and drain, each on the side away from the gate contact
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
