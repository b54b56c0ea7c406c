# moltia drawing wrappers

# snap to the 5 nm grid
proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# metal around each via kind, below and above
array set ::via_margin {
    via1 {0.1 0.1} via2 {0.1 0.1} via3 {0.1 0.1} via4 {0.05 0.05} via5 {0 0.32}
}
array set ::via_below {via1 metal1 via2 metal2 via3 metal3 via4 metal4 via5 metal5}
array set ::via_above {via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6}

proc via {kind x1 y1 x2 y2 {low ""} {high ""}} {
    lassign $::via_margin($kind) lowdefault highdefault
    if {$low eq ""} {set low $lowdefault}
    if {$high eq ""} {set high $highdefault}
    rect $::via_below($kind) [expr {$x1 - $low}] [expr {$y1 - $low}] [expr {$x2 + $low}] [expr {$y2 + $low}]
    rect $::via_above($kind) [expr {$x1 - $high}] [expr {$y1 - $high}] [expr {$x2 + $high}] [expr {$y2 + $high}]
    rect $kind $x1 $y1 $x2 $y2
}

# A via on a device strip or pad gets no wider Metal2: the generator's pads
# sit 0.105 um from the strip ends, and any widening breaks M2.b.
proc dot {kind x y {low ""}} {
    via $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $low
}

# device Metal2 up to Metal3, or to Metal4
proc stack {to x y} {
    dot via2 $x $y 0
    if {$to >= 4} {
        dot via3 $x $y
    }
}

# place a generated device, lower left at x y
proc device {name kind params x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$kind $name {*}$params
    return [instance list celldef $name]
}

# place another use of a generated cell
proc copy {name def x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $def
    identify $name
}

# place one device or a copy of the cell already made with the same parameters
proc unit {cache name kind params x y} {
    upvar $cache defs
    set key [list $kind $params]
    if {[dict exists $defs $key]} {
        copy $name [dict get $defs $key] $x $y
    } else {
        dict set defs $key [device $name $kind $params $x $y]
    }
    return [bbox $name]
}

# move a placed cell's lower left corner to x y
proc moveto {name x y} {
    select cell $name
    move to [snap $x] [snap $y]
    select clear
    return [bbox $name]
}

# 0.4 um Metal4 riser between two heights
proc riser {x y1 y2} {
    rect metal4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc bbox {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}

# Magic only warns when findlabel misses and leaves the box where it was, so the box is parked first.
proc term {name label} {
    box -9999 -9999 -9999 -9999
    findlabel $name/$label
    lassign [box values] x1 y1
    if {$x1 == -9999 && $y1 == -9999} {
        error "no label $label in $name"
    }
    return [list $x1 $y1]
}

# find the x of every diffusion strip; the last strip of a multi-finger cell has no label
proc strips {name fingers} {
    if {$fingers == 1} {
        return [list [lindex [term $name D] 0] [lindex [term $name S] 0]]
    }
    set first [lindex [term $name D0] 0]
    set pitch [expr {[lindex [term $name S1] 0] - $first}]
    set xs {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend xs [expr {$first + $i * $pitch}]
    }
    return $xs
}

# gate pads of a device, one per finger
proc gate_pads {name fingers} {
    if {$fingers == 1} {
        return [list [term $name G]]
    }
    set pads {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend pads [term $name G$i]
    }
    return $pads
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    port make $index
}

proc tap {kind x1 y1 x2 y2} {
    rect ${kind}diff $x1 $y1 $x2 $y2
    rect ${kind}diffcont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# tap ring of hvpsub (p+ to the substrate) or hvnsub (n+ in a well)
proc ring {kind x1 y1 x2 y2 {width 0.6}} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tap $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

# strap each single-finger device's drain and source to its row bus
proc strap {buses devices} {
    foreach {name d s} $devices {
        foreach x [strips $name 1] net [list $d $s] {
            lassign [dict get $buses $net] y1 y2
            via via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}] 0 0.05
        }
    }
}

# join a row's gates on Metal1, and its diode's gate to the top of its drain bus
proc gates {first last diode top} {
    lassign [term $first G] xa y
    lassign [term $last G] xe y
    rect metal1 [expr {$xa - 0.3}] [expr {$y - 0.105}] [expr {$xe + 0.3}] [expr {$y + 0.105}]
    lassign [term $diode G] x y
    via via2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}] 0
    rect metal3 [expr {$x - 0.25}] [expr {$top - 0.1}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    return [list $xe $y]
}

# via up from the bottom side of a guard ring, clear of the gate pad
proc ringvia {name offset top} {
    lassign [term $name B] bx by
    set x [expr {$bx + $offset}]
    rect metal1 [expr {$x - 0.15}] [expr {$by - 0.18}] [expr {$x + 0.15}] [expr {$by + 0.08}]
    via via1 [expr {$x - 0.1}] [expr {$by - 0.13}] [expr {$x + 0.1}] [expr {$by + 0.07}]
    if {$top >= 3} {
        via via2 [expr {$x - 0.1}] [expr {$by - 0.13}] [expr {$x + 0.1}] [expr {$by + 0.07}]
    }
    if {$top >= 4} {
        via via3 [expr {$x - 0.1}] [expr {$by - 0.13}] [expr {$x + 0.1}] [expr {$by + 0.07}]
    }
    return [list $x [expr {$by - 0.03}]]
}

# Metal2 of a 0.5 um wide strip is under the minimum area, so it is drawn out away from the gate.
proc widen {name} {
    lassign [term $name D] dx dy
    lassign [term $name S] sx sy
    rect metal2 [expr {$dx - 0.4}] [expr {$dy - 0.22}] [expr {$dx + 0.1}] [expr {$dy + 0.22}]
    rect metal2 [expr {$sx - 0.1}] [expr {$sy - 0.22}] [expr {$sx + 0.4}] [expr {$sy + 0.22}]
}

# Magic writes rppd without EXTBlock, which the kit's DRC needs 0.18 um around the poly.
proc extblock {names} {
    set hints {}
    foreach name $names {
        lassign [bbox $name] x1 y1 x2 y2
        lappend hints [snap [expr {$x1 - 0.18}]] [snap [expr {$y1 - 0.18}]] \
            [snap [expr {$x2 + 0.18}]] [snap [expr {$y2 + 0.18}]]
    }
    property MASKHINTS_EXTBLOCK [join $hints]
}

# write the top cell to build/layout and leave Magic
proc finish {cell} {
    select top cell
    puts "$cell: [box values] um"
    gds write build/layout/$cell.gds
    puts "$cell: wrote build/layout/$cell.gds"
    quit -noprompt
}

# open a new top cell
proc start {cell} {
    file mkdir build/layout
    random seed 12345
    drc off
    cellname rename (UNNAMED) $cell
    load $cell
}
