# moltia_front layout

source [file join [file dirname [info script]] draw.tcl]
start moltia_front

# Capacitor array
puts "moltia_front: C1 and C2 array"

# place 3 x 9 units with C1 at the centre and a ring of dummies
set pitch 12.0
set unit 8.11
set plate 9.31
set inset [expr {($pitch - $plate) / 2.0}]
set columns 11
set rows 5
set c1col 5
set c1row 2

set capdef ""
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $columns} {incr col} {
        set x [expr {$col * $pitch + $inset}]
        set y [expr {$row * $pitch + $inset}]
        set dummy [expr {$row == 0 || $row == $rows - 1 || $col == 0 || $col == $columns - 1}]
        if {$col == $c1col && $row == $c1row} {
            set name XC1
        } elseif {$dummy} {
            set name XCD_${row}_$col
        } else {
            set name XC2_${row}_$col
        }
        if {$capdef eq ""} {
            set capdef [device $name cap_cmim [list w $unit l $unit] $x $y]
        } else {
            copy $name $capdef $x $y
        }
    }
}

proc centre {index} {
    global pitch
    return [expr {($index + 0.5) * $pitch}]
}

set width [expr {$columns * $pitch}]
set height [expr {$rows * $pitch}]
set x1 [expr {$c1col * $pitch}]
set x2 [expr {$x1 + $pitch}]
set yc [centre $c1row]

# lay one VSS Metal5 sheet under the C2 units and dummies, with a hole for C1
rect metal5 -2.5 -2.5 [expr {$width + 2.5}] [expr {$height + 2.5}]
box [snap [expr {$x1 - $inset}]] [snap [expr {$c1row * $pitch - $inset}]] \
    [snap [expr {$x2 + $inset}]] [snap [expr {($c1row + 1) * $pitch + $inset}]]
erase metal5

# take the C1 bottom plate (X) out to its right
rect metal5 [expr {$x2 - $inset - 0.1}] [expr {$c1row * $pitch + $inset}] [expr {$x2 + 0.5}] [expr {($c1row + 1) * $pitch - $inset}]
via via5 [expr {$x2 - 0.17}] [expr {$yc - 0.31}] [expr {$x2 + 0.45}] [expr {$yc + 0.31}]
rect metal6 [expr {$x2 - 0.49}] [expr {$yc - 0.82}] [expr {$x2 + $pitch - $unit / 2.0}] [expr {$yc + 0.82}]
via via4 [expr {$x2 - 0.17}] [expr {$yc + 3.0}] [expr {$x2 + 0.45}] [expr {$yc + 3.62}]

# take the C1 top plate (FB) out to its left
rect metal5 [expr {$x1 - 0.22}] [expr {$yc - 0.36}] [expr {$x1 + 0.5}] [expr {$yc + 3.67}]
via via5 [expr {$x1 - 0.17}] [expr {$yc - 0.31}] [expr {$x1 + 0.45}] [expr {$yc + 0.31}]
rect metal6 [expr {$x1 - 0.49}] [expr {$yc - 0.82}] [expr {$x1 + 2.5}] [expr {$yc + 0.82}]
via via4 [expr {$x1 - 0.17}] [expr {$yc + 3.0}] [expr {$x1 + 0.45}] [expr {$yc + 3.62}]

set xtrunk [expr {$x2 + 0.14}]
set fbtrunk [expr {$x1 + 0.14}]

# join the C2 top plates: rows 1 and 3 whole, row 2 split around C1
foreach row {1 3} {
    rect metal6 [centre 1] [expr {[centre $row] - 1}] [centre 9] [expr {[centre $row] + 1}]
}
rect metal6 [centre 1] [expr {$yc - 1}] [centre 4] [expr {$yc + 1}]
rect metal6 [centre 6] [expr {$yc - 1}] [centre 9] [expr {$yc + 1}]
foreach col {1 9} {
    rect metal6 [expr {[centre $col] - 1}] [centre 1] [expr {[centre $col] + 1}] [centre 3]
}

# tie the dummy top plates down to the sheet between units
rect metal6 [expr {[centre 0] - 1}] [expr {[centre 0] - 1}] [expr {[centre 10] + 1}] [expr {[centre 0] + 1}]
rect metal6 [expr {[centre 0] - 1}] [expr {[centre 4] - 1}] [expr {[centre 10] + 1}] [expr {[centre 4] + 1}]
rect metal6 [expr {[centre 0] - 1}] [expr {[centre 0] - 1}] [expr {[centre 0] + 1}] [expr {[centre 4] + 1}]
rect metal6 [expr {[centre 10] - 1}] [expr {[centre 0] - 1}] [expr {[centre 10] + 1}] [expr {[centre 4] + 1}]
for {set col 1} {$col < $columns} {incr col} {
    foreach row {0 4} {
        via via5 [expr {$col * $pitch - 0.31}] [expr {[centre $row] - 0.31}] \
            [expr {$col * $pitch + 0.31}] [expr {[centre $row] + 0.31}]
    }
}

# Metal4 trunks
set top 121.0
set vss {0.2 1.0}
set dtrunk {63.7 64.3}
set n1rtrunk {74.2 74.8}
set n1trunk {76.2 76.8}
set ibptrunk {117.7 118.3}
set vddtrunk {135.2 135.8}

rect metal4 [lindex $vss 0] 0 [lindex $vss 1] $top
via via4 [expr {[lindex $vss 0] + 0.1}] 0.5 [expr {[lindex $vss 1] - 0.1}] [expr {$height - 0.5}]
rect metal4 [expr {$fbtrunk - 0.3}] [expr {$yc + 3.0}] [expr {$fbtrunk + 0.3}] 90.7
rect metal4 [expr {$xtrunk - 0.3}] [expr {$yc + 3.0}] [expr {$xtrunk + 0.3}] 89.4

# PMOS block
puts "moltia_front: M1, M1r, M2, M2r and MCA"

# A is the input side (M1, M2), B the replica (M1r, M2r), E a dummy
set m2params {w 10 l 1 nf 4 m 1 guard 0}
set m2dummy {w 10 l 1 nf 1 m 1 guard 0}
# Leave Via1 off the short gates: their Metal2 pads would be under the minimum area.
set m1params {w 8 l 0.45 nf 2 m 1 guard 0 viagate 0}
set m1dummy {w 8 l 0.45 nf 1 m 1 guard 0 viagate 0}

set px 80.0
set rowy(m2b) 67.0
set rowy(m2a) 78.24
set rowy(m1) 89.48
set rowy(mca) 98.72

set defs {}
proc row {tag pattern y params dummy} {
    global px defs
    set x $px
    set cells {}
    array set count {A 0 B 0 E 0}
    foreach kind $pattern {
        incr count($kind)
        set name X${tag}$kind$count($kind)
        set p [expr {$kind eq "E" ? $dummy : $params}]
        if {[dict exists $defs $p]} {
            copy $name [dict get $defs $p] $x $y
        } else {
            dict set defs $p [device $name sg13_hv_pmos $p $x $y]
        }
        lappend cells $name $kind
        set x [lindex [bbox $name] 2]
    }
    return $cells
}

# place the rows: M2 in two rows for a common centroid, M1 interdigitated
set cells(m2b) [row M2b {E B A A B E} $rowy(m2b) $m2params $m2dummy]
set cells(m2a) [row M2a {E A B B A E} $rowy(m2a) $m2params $m2dummy]
set cells(m1) [row M1 {E A B B A E} $rowy(m1) $m1params $m1dummy]
device XMCA sg13_hv_pmos {w 8 l 1 nf 4 m 1 guard 0} $px $rowy(mca)

# draw the VDD well and its tap ring
set pleft 78.2
set pright 115.9
set pbottom 65.6
set ptop 109.2
rect nwell [expr {$pleft - 0.7}] [expr {$pbottom - 0.7}] [expr {$pright + 0.7}] [expr {$ptop + 0.7}]
ring hvnsub $pleft $pbottom $pright $ptop

# buses in Metal3, from the row bottom
set m2buses {{N1 0.8 2.1} {N1R 3.58 4.88} {X 6.36 7.66} {D 9.14 10.3}}
set m1buses {{VDD 0.8 2.4} {N1 3.82 5.42} {N1R 6.84 8.44}}
array set left [list N1 [lindex $n1trunk 0] N1R [lindex $n1rtrunk 0] X [expr {$xtrunk - 0.3}] \
    D [lindex $dtrunk 0] VDD $pleft]
array set trunkx [list N1 [expr {[lindex $n1trunk 0] + 0.3}] N1R [expr {[lindex $n1rtrunk 0] + 0.3}] \
    X $xtrunk D [expr {[lindex $dtrunk 0] + 0.3}]]
array set nets {
    m2A {N1 X N1 X N1} m2B {N1R D N1R D N1R}
    m1A {VDD N1 VDD} m1B {VDD N1R VDD}
}

# tie a dummy to the ring: strips across the middle, gate along the pad row
proc tie {name y0 height side} {
    global pleft pright
    set xs [strips $name 1]
    lassign [term $name G] gx gy
    set mid [expr {$y0 + $height / 2.0}]
    if {$side eq "left"} {
        rect metal1 $pleft [expr {$mid - 0.3}] [expr {[lindex $xs 1] + 0.15}] [expr {$mid + 0.3}]
        rect metal1 $pleft [expr {$gy - 0.105}] [expr {$gx + 0.2}] [expr {$gy + 0.105}]
    } else {
        rect metal1 [expr {[lindex $xs 0] - 0.15}] [expr {$mid - 0.3}] $pright [expr {$mid + 0.3}]
        rect metal1 [expr {$gx - 0.2}] [expr {$gy - 0.105}] $pright [expr {$gy + 0.105}]
    }
}

# wire one row: buses to their trunks, strips to their buses, gates along the pad row
proc wire_row {tag y0 height buses prefix fingers} {
    global cells nets left trunkx pleft
    set busy {}
    foreach bus $buses {
        lassign $bus net b1 b2
        set y1 [expr {$y0 + $b1}]
        set y2 [expr {$y0 + $b2}]
        dict set busy $net [list $y1 $y2]
        rect metal3 $left($net) $y1 114.1 $y2
        if {[info exists trunkx($net)]} {
            via via3 [expr {$trunkx($net) - 0.25}] [expr {$y1 + 0.05}] [expr {$trunkx($net) + 0.25}] [expr {$y2 - 0.05}] 0.05 0.05
        } else {
            via via1 [expr {$pleft + 0.1}] [expr {$y1 + 0.05}] [expr {$pleft + 0.5}] [expr {$y2 - 0.05}]
            via via2 [expr {$pleft + 0.1}] [expr {$y1 + 0.05}] [expr {$pleft + 0.5}] [expr {$y2 - 0.05}] 0.05 0.05
        }
    }
    set first 1
    set gates {}
    foreach {name kind} $cells($tag) {
        if {$kind eq "E"} {
            tie $name $y0 $height [expr {$first ? "left" : "right"}]
            set first 0
            continue
        }
        set first 0
        foreach x [strips $name $fingers] net $nets($prefix$kind) {
            lassign [dict get $busy $net] y1 y2
            via via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}] 0 0.05
        }
        for {set i 0} {$i < $fingers} {incr i} {
            lappend gates [term $name G$i]
        }
    }

    # Without Via1 the bottom gate contacts of M1 are under the Metal1 minimum area, so each is drawn out.
    if {$prefix eq "m1"} {
        foreach {name kind} $cells($tag) {
            set count [expr {$kind eq "E" ? 1 : $fingers}]
            set middle [lindex [term $name [expr {$count == 1 ? "D" : "D0"}]] 1]
            for {set i 0} {$i < $count} {incr i} {
                lassign [term $name [expr {$count == 1 ? "G" : "G$i"}]] gx gy
                set bottom [expr {2 * $middle - $gy}]
                rect metal1 [expr {$gx - 0.215}] [expr {$bottom - 0.3}] [expr {$gx + 0.215}] [expr {$bottom + 0.105}]
            }
        }
    }

    set gy [lindex $gates 0 1]
    rect metal1 [expr {[lindex $gates 0 0] - 0.2}] [expr {$gy - 0.105}] [expr {[lindex $gates end 0] + 0.2}] [expr {$gy + 0.105}]
    return [lindex $gates end]
}

set last(m2b) [wire_row m2b $rowy(m2b) 11.24 $m2buses m2 4]
set last(m2a) [wire_row m2a $rowy(m2a) 11.24 $m2buses m2 4]
set last(m1) [wire_row m1 $rowy(m1) 9.24 $m1buses m1 2]

# take the M2 and M2r gates to the IBP trunk
foreach tag {m2b m2a} {
    lassign $last($tag) gx gy
    via via2 [expr {$gx - 0.15}] [expr {$gy - 0.1}] [expr {$gx + 0.15}] [expr {$gy + 0.1}] 0
    rect metal3 [expr {$gx - 0.25}] [expr {$gy - 0.2}] [lindex $ibptrunk 1] [expr {$gy + 0.2}]
}
set ibpbottom [expr {[lindex $last(m2b) 1] - 0.15}]

# wire MCA: sources to NCP, drains and gates to IBP
set ncp1 [expr {$rowy(mca) + 0.8}]
set ncp2 [expr {$rowy(mca) + 2.4}]
set ibp1 [expr {$rowy(mca) + 3.82}]
set ibp2 [expr {$rowy(mca) + 5.42}]
rect metal3 $px $ncp1 137.45 $ncp2
rect metal3 $px $ibp1 [lindex $ibptrunk 1] $ibp2
foreach x [strips XMCA 4] net {NCP IBP NCP IBP NCP} {
    if {$net eq "NCP"} {
        via via2 [expr {$x - 0.1}] [expr {$ncp1 + 0.05}] [expr {$x + 0.1}] [expr {$ncp2 - 0.05}] 0 0.05
    } else {
        via via2 [expr {$x - 0.1}] [expr {$ibp1 + 0.05}] [expr {$x + 0.1}] [expr {$ibp2 - 0.05}] 0 0.05
    }
}
lassign [term XMCA G0] gx0 gy
lassign [term XMCA G3] gx3 gy
rect metal1 [expr {$gx0 - 0.2}] [expr {$gy - 0.105}] [expr {$gx3 + 0.2}] [expr {$gy + 0.105}]
lassign [term XMCA G1] gx gy
via via2 [expr {$gx - 0.15}] [expr {$gy - 0.1}] [expr {$gx + 0.15}] [expr {$gy + 0.1}] 0
rect metal3 [expr {$gx - 0.25}] [expr {$ibp2 - 0.1}] [expr {$gx + 0.25}] [expr {$gy + 0.2}]
rect metal4 [lindex $ibptrunk 0] $ibpbottom [lindex $ibptrunk 1] $ibp2
via via3 [expr {[lindex $ibptrunk 0] + 0.05}] [expr {$ibp1 + 0.05}] [expr {[lindex $ibptrunk 1] - 0.05}] [expr {$ibp2 - 0.05}] 0.05 0.05
foreach tag {m2b m2a} {
    set gy [lindex $last($tag) 1]
    via via3 [expr {[lindex $ibptrunk 0] + 0.05}] [expr {$gy - 0.1}] [expr {[lindex $ibptrunk 1] - 0.05}] [expr {$gy + 0.1}] 0.05 0.05
}

# draw the N1, N1R and D trunks
rect metal4 [lindex $n1trunk 0] [expr {$rowy(m2b) + 0.8}] [lindex $n1trunk 1] [expr {$rowy(m1) + 5.42}]
rect metal4 [lindex $n1rtrunk 0] [expr {$rowy(m2b) + 3.58}] [lindex $n1rtrunk 1] [expr {$rowy(m1) + 8.44}]
rect metal4 [lindex $dtrunk 0] [expr {$rowy(m2b) + 9.14}] [lindex $dtrunk 1] 111.1

# join the ring to the VDD trunk
rect metal4 [lindex $vddtrunk 0] 17.0 [lindex $vddtrunk 1] $top
rect metal3 [expr {$pright - 0.6}] 70.0 [lindex $vddtrunk 1] 70.6
via via1 [expr {$pright - 0.5}] 70.1 [expr {$pright - 0.1}] 70.5
via via2 [expr {$pright - 0.5}] 70.1 [expr {$pright - 0.1}] 70.5
via via3 [expr {[lindex $vddtrunk 0] + 0.05}] 70.1 [expr {[lindex $vddtrunk 1] - 0.05}] 70.5 0.05 0.05

# RCP beside the array, NCP at the top and VDD at the bottom
device XRCP rppd {w 0.5 l 82 b 0 bar 0 guard 0} 137.0 17.5
lassign [term XRCP R1] rx ry1
lassign [term XRCP R2] rx ry2
foreach y [list $ry1 $ry2] {
    rect metal2 [expr {$rx - 0.25}] [expr {$y - 0.2}] [expr {$rx + 0.25}] [expr {$y + 0.2}]
}
via via2 [expr {$rx - 0.15}] [expr {$ry1 - 0.1}] [expr {$rx + 0.15}] [expr {$ry1 + 0.1}] 0
via via2 [expr {$rx - 0.15}] [expr {$ry2 - 0.1}] [expr {$rx + 0.15}] [expr {$ry2 + 0.1}] 0
rect metal3 [lindex $vddtrunk 0] [expr {$ry2 - 0.15}] [expr {$rx + 0.2}] [expr {$ry2 + 0.15}]
via via3 [expr {[lindex $vddtrunk 0] + 0.05}] [expr {$ry2 - 0.1}] [expr {[lindex $vddtrunk 1] - 0.05}] [expr {$ry2 + 0.1}] 0.05 0.05

extblock XRCP

# NMOS block
puts "moltia_front: MN2, MNC, MN1, MND and MNF"

set nx 6.0
set ny2 67.0
set ny1 79.5
set nyf 84.5
set ngap 0.62

# place the MN2 row with MNC, and the MN1 row with MND
foreach {rowname y params} [list {XMN2a XMN2b XMNC XMN2c XMN2d XMN2e} $ny2 {w 10 l 1 nf 1 m 1 guard 0} \
                                 {XMN1a XMN1b XMN1c XMN1d XMN1e XMND} $ny1 {w 2.5 l 2 nf 1 m 1 guard 0}] {
    set x $nx
    set def ""
    foreach name $rowname {
        if {$def eq ""} {
            set def [device $name sg13_hv_nmos $params $x $y]
        } else {
            copy $name $def $x $y
        }
        set x [expr {[lindex [bbox $name] 2] + $ngap}]
    }
}
device XMNF sg13_hv_nmos {w 0.5 l 40 nf 1 m 1 guard 0} $nx $nyf

set nleft 3.5
ring hvpsub $nleft 65.5 48.9 87.6

# wire the MN2 row: X, NS, VBN and IBN buses
set n2 [list X [list [expr {$ny2 + 0.55}] [expr {$ny2 + 1.85}]] \
             NS [list [expr {$ny2 + 3.33}] [expr {$ny2 + 4.63}]] \
             VBN [list [expr {$ny2 + 6.11}] [expr {$ny2 + 7.41}]] \
             IBN [list [expr {$ny2 + 8.89}] [expr {$ny2 + 10.19}]]]
set nsriser 20.3
set vbnriser 22.0
set ibnriser 24.0
foreach {net ends} $n2 {
    lassign $ends y1 y2
    rect metal3 5.9 $y1 [dict get {X 72.44 NS 20.6 VBN 22.3 IBN 24.3} $net] $y2
}
strap $n2 {XMN2a X NS XMN2b X NS XMNC IBN VBN XMN2c X NS XMN2d X NS XMN2e X NS}
gates XMN2a XMN2e XMNC [lindex [dict get $n2 IBN] 1]
via via3 [expr {$xtrunk - 0.25}] [expr {[lindex [dict get $n2 X] 0] + 0.05}] \
    [expr {$xtrunk + 0.25}] [expr {[lindex [dict get $n2 X] 1] - 0.05}] 0.05 0.05

# wire the MN1 row: NS, VSS and VBN buses
set n1 [list NS [list [expr {$ny1 + 0.45}] [expr {$ny1 + 0.9}]] \
             VSS [list [expr {$ny1 + 1.3}] [expr {$ny1 + 1.75}]] \
             VBN [list [expr {$ny1 + 2.15}] [expr {$ny1 + 2.6}]]]
foreach {net ends} $n1 {
    lassign $ends y1 y2
    rect metal3 [expr {$net eq "VSS" ? [lindex $vss 0] : 5.9}] $y1 25.3 $y2
}
strap $n1 {XMN1a NS VSS XMN1b NS VSS XMN1c NS VSS XMN1d NS VSS XMN1e NS VSS XMND VBN VSS}
lassign [dict get $n1 VSS] y1 y2
via via1 [expr {$nleft + 0.1}] [expr {$y1 + 0.05}] [expr {$nleft + 0.5}] [expr {$y2 - 0.05}]
via via2 [expr {$nleft + 0.1}] [expr {$y1 + 0.05}] [expr {$nleft + 0.5}] [expr {$y2 - 0.05}] 0.05 0.05
via via3 [expr {[lindex $vss 0] + 0.05}] [expr {$y1 + 0.05}] [expr {[lindex $vss 1] - 0.05}] [expr {$y2 - 0.05}] 0.05 0.05

# join NS and VBN between the rows
foreach {net xr} [list NS $nsriser VBN $vbnriser] {
    lassign [dict get $n2 $net] a1 a2
    lassign [dict get $n1 $net] b1 b2
    rect metal4 [expr {$xr - 0.3}] $a1 [expr {$xr + 0.3}] $b2
    via via3 [expr {$xr - 0.25}] [expr {$a1 + 0.05}] [expr {$xr + 0.25}] [expr {$a2 - 0.05}] 0.05 0.05
    via via3 [expr {$xr - 0.25}] [expr {$b1 + 0.05}] [expr {$xr + 0.25}] [expr {$b2 - 0.05}] 0.05 0.05
}

# join the MN1 gates, and the MND gate to its drain
lassign [gates XMN1a XMN1e XMND [lindex [dict get $n1 VBN] 1]] gxe gy

# run VBF under MNF: MN1 gates, MNF source, CF
set vbf1 83.45
set vbf2 83.85
lassign [term XMNF S] sx sy
rect metal3 [expr {$gxe - 0.25}] $vbf1 [expr {$sx + 0.2}] $vbf2
via via2 [expr {$gxe - 0.15}] [expr {$gy - 0.1}] [expr {$gxe + 0.15}] [expr {$gy + 0.1}] 0
rect metal3 [expr {$gxe - 0.25}] [expr {$gy - 0.2}] [expr {$gxe + 0.25}] $vbf2
dot via2 $sx $sy 0
rect metal3 [expr {$sx - 0.2}] $vbf1 [expr {$sx + 0.2}] [expr {$sy + 0.15}]

widen XMNF

# wire the MNF drain to VBN and its gate to IBN
lassign [term XMNF D] dx dy
dot via2 $dx $dy 0
rect metal3 [expr {$dx - 0.2}] [lindex [dict get $n1 VBN] 0] [expr {$dx + 0.2}] [expr {$dy + 0.15}]
lassign [term XMNF G] gx gy
lassign [dict get $n2 IBN] a1 a2
rect metal4 [expr {$ibnriser - 0.3}] $a1 [expr {$ibnriser + 0.3}] [expr {$gy + 0.15}]
via via3 [expr {$ibnriser - 0.25}] [expr {$a1 + 0.05}] [expr {$ibnriser + 0.25}] [expr {$a2 - 0.05}] 0.05 0.05
dot via2 $ibnriser $gy 0
dot via3 $ibnriser $gy

# CF
puts "moltia_front: CF, MPR, MPA, MPB and M4"

# place CF and take its top plate (VBF) out below it
device XCF cap_cmim {w 25.8 l 25.8} 2.0 92.0
lassign [bbox XCF] fx1 fy1 fx2 fy2
set vx [expr {$fx2 - 2.0}]
rect metal5 [expr {$vx - 0.05}] [expr {$fy1 - 2.4}] [expr {$vx + 0.67}] [expr {$fy1 - 0.7}]
via via5 $vx [expr {$fy1 - 1.35}] [expr {$vx + 0.62}] [expr {$fy1 - 0.73}]
rect metal6 [expr {$vx - 0.5}] [expr {$fy1 - 1.67}] [expr {$fx2 - 0.8}] [expr {$fy1 + 1.0}]
via via4 $vx [expr {$fy1 - 2.35}] [expr {$vx + 0.62}] [expr {$fy1 - 1.75}]
set vbfx [expr {$vx + 0.31}]
rect metal4 [expr {$vbfx - 0.3}] $vbf1 [expr {$vbfx + 0.3}] [expr {$fy1 - 1.75}]
via via3 [expr {$vbfx - 0.25}] [expr {$vbf1 + 0.05}] [expr {$vbfx + 0.25}] [expr {$vbf2 - 0.05}] 0.05 0.05

# Via4 must stay 0.81 um from a MIM (MIM.i), so the bottom plate is drawn out to the VSS trunk.
rect metal5 [lindex $vss 0] [expr {$fy1 + 1.0}] [expr {$fx1 + 0.2}] [expr {$fy2 - 1.0}]
via via4 [expr {[lindex $vss 0] + 0.1}] [expr {$fy1 + 1.5}] [expr {[lindex $vss 1] - 0.1}] [expr {$fy2 - 1.5}]

# Pseudo-resistors
# place MPA and MPB beside their replica MPR, each in its own guard ring
set guard {m 1 guard 1}
device XMPR sg13_hv_pmos [list w 16 l 2 nf 1 {*}$guard] 38.77 91.0
device XMPA sg13_hv_pmos [list w 0.5 l 2 nf 1 {*}$guard] 45.77 91.0
device XMPB sg13_hv_pmos [list w 0.5 l 2 nf 1 {*}$guard] 52.77 91.0
device XM4 sg13_hv_pmos [list w 5 l 1 nf 1 {*}$guard] 32.77 91.77
widen XMPA
widen XMPB

# run X below the row: MPR and MPA sources and wells, MPB drain
set xline1 88.8
set xline2 89.4
lassign [term XMPR S] sx sy
lassign [term XMPA S] ax ay
lassign [term XMPB D] bx by
rect metal3 [expr {$sx - 0.2}] $xline1 [expr {$xtrunk + 0.3}] $xline2
via via3 [expr {$xtrunk - 0.25}] [expr {$xline1 + 0.05}] [expr {$xtrunk + 0.25}] [expr {$xline2 - 0.05}] 0.05 0.05
foreach {tx ty} [list $sx $sy $ax $ay $bx $by] {
    dot via2 $tx $ty 0
    rect metal3 [expr {$tx - 0.2}] $xline1 [expr {$tx + 0.2}] [expr {$ty + 0.15}]
}
foreach {name x0} [list XMPR $sx XMPA $ax] {
    lassign [ringvia $name 1.6 3] rx ry
    rect metal3 [expr {$x0 - 0.2}] $xline1 [expr {$rx + 0.2}] [expr {$ry + 0.2}]
}

# run FB in Metal4 to its trunk: MPA drain, MPB source and well
set fbline1 90.3
set fbline2 90.7
lassign [term XMPA D] dx dy
lassign [term XMPB S] sx sy
rect metal4 [expr {$dx - 0.2}] $fbline1 [expr {$fbtrunk + 0.3}] $fbline2
stack 4 $dx $dy
rect metal4 [expr {$dx - 0.2}] $fbline1 [expr {$dx + 0.2}] [expr {$dy + 0.15}]
stack 4 $sx $sy
lassign [ringvia XMPB 1.6 4] rx ry
rect metal4 [expr {$sx - 0.2}] $fbline1 [expr {$rx + 0.2}] [expr {$sy + 0.2}]
rect metal3 [expr {$sx - 0.2}] [expr {$ry - 0.2}] [expr {$rx + 0.2}] [expr {$sy + 0.2}]

# run IPR above the row: MPR drain and gate, MPA and MPB gates
set ipr1 109.2
set ipr2 109.8
lassign [term XMPR D] iprx dy
lassign [term XMPR G] gx gy
rect metal3 [expr {$iprx - 0.2}] $ipr1 [expr {[lindex [term XMPB G] 0] + 0.2}] $ipr2
dot via2 $iprx $dy 0
rect metal3 [expr {$iprx - 0.2}] [expr {$dy - 0.15}] [expr {$iprx + 0.2}] $ipr2
dot via2 $gx $gy 0
rect metal3 [expr {$gx - 0.2}] [expr {$gy - 0.15}] [expr {$gx + 0.2}] $ipr2
foreach name {XMPA XMPB} {
    lassign [term $name G] gx gy
    stack 4 $gx $gy
    rect metal4 [expr {$gx - 0.2}] [expr {$gy - 0.15}] [expr {$gx + 0.2}] $ipr2
    via via3 [expr {$gx - 0.15}] [expr {$ipr1 + 0.05}] [expr {$gx + 0.15}] [expr {$ipr2 - 0.05}] 0.05 0.05
}

# wire M4: source and well to the D trunk over the top, drain and gate to VSS
lassign [term XM4 S] sx sy
lassign [term XM4 D] dx dy
lassign [term XM4 G] gx gy
dot via2 $sx $sy 0
rect metal3 [expr {$sx - 0.2}] [expr {$sy - 0.15}] [expr {$sx + 0.2}] 111.1
rect metal3 [expr {$sx - 0.2}] 110.5 [lindex $dtrunk 1] 111.1
via via3 [expr {[lindex $dtrunk 0] + 0.05}] 110.55 [expr {[lindex $dtrunk 1] - 0.05}] 111.05 0.05 0.05
lassign [ringvia XM4 1.1 3] rx ry
rect metal3 [expr {$sx - 0.2}] [expr {$ry - 0.2}] [expr {$rx + 0.2}] [expr {$sy + 0.2}]
stack 4 $dx $dy
stack 4 $gx $gy
rect metal4 [lindex $vss 0] [expr {$dy - 0.3}] [expr {$dx + 0.2}] [expr {$dy + 0.3}]
rect metal4 [expr {$dx - 0.2}] [expr {$dy - 0.3}] [expr {$gx + 0.2}] [expr {$gy + 0.15}]

# Ports
# label each port on a shape of the top cell, in the schematic's order
puts "moltia_front: ports"
port_label VDD metal4 [lindex $vddtrunk 0] [expr {$top - 1}] [lindex $vddtrunk 1] $top 1
port_label VSS metal4 [lindex $vss 0] [expr {$top - 1}] [lindex $vss 1] $top 2
lassign [term XM1A1 G0] gx gy
port_label IN metal1 [expr {$gx - 0.2}] [expr {$gy - 0.105}] [expr {$gx + 0.2}] [expr {$gy + 0.105}] 3
port_label FB metal4 [expr {$fbtrunk - 0.3}] 89.7 [expr {$fbtrunk + 0.3}] 90.7 4
port_label D metal4 [lindex $dtrunk 0] 110.1 [lindex $dtrunk 1] 111.1 5
lassign [dict get $n2 IBN] y1 y2
port_label IBN metal3 5.9 $y1 6.9 $y2 6
port_label IBP metal4 [lindex $ibptrunk 0] [expr {$ibp2 - 1}] [lindex $ibptrunk 1] $ibp2 7
port_label IPR metal3 [expr {$iprx - 0.2}] $ipr1 [expr {$iprx + 0.8}] $ipr2 8

finish moltia_front
