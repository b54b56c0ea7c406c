# moltia_front layout

source [file join [file dirname [info script]] draw.tcl]
start moltia_front

# Capacitor array
puts "moltia_front: C1 and C2 array"

# place 3 x 9 units with C1 at the centre
set pitch 12.0
set unit 8.11
set plate 9.31
set inset [expr {($pitch - $plate) / 2.0}]
set columns 9
set rows 3
set c1col 4
set c1row 1
set origin $pitch

set capdef ""
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $columns} {incr col} {
        set x [expr {$origin + $col * $pitch + $inset}]
        set y [expr {$origin + $row * $pitch + $inset}]
        set name [expr {$col == $c1col && $row == $c1row ? "XC1" : "XC2_${row}_$col"}]
        if {$capdef eq ""} {
            set capdef [device $name cap_cmim [list w $unit l $unit] $x $y]
        } else {
            copy $name $capdef $x $y
        }
    }
}

proc centre {index} {
    global pitch origin
    return [expr {$origin + ($index + 0.5) * $pitch}]
}

set sheet 2.5
set west [expr {$origin - $sheet}]
set south [expr {$origin - $sheet}]
set east [expr {$origin + $columns * $pitch + $sheet}]
set north [expr {$origin + $rows * $pitch + $sheet}]
set x1 [expr {$origin + $c1col * $pitch}]
set x2 [expr {$x1 + $pitch}]
set yc [centre $c1row]
set c1bottom [expr {$origin + $c1row * $pitch}]

# lay one VSS Metal5 sheet under the C2 units, with a hole for C1
rect metal5 $west $south $east $north
box [snap [expr {$x1 - $inset}]] [snap [expr {$c1bottom - $inset}]] \
    [snap [expr {$x2 + $inset}]] [snap [expr {$c1bottom + $pitch + $inset}]]
erase metal5

# take the C1 bottom plate (X) out to its right
rect metal5 [expr {$x2 - $inset - 0.1}] [expr {$c1bottom + $inset}] [expr {$x2 + 0.5}] [expr {$c1bottom + $pitch - $inset}]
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

# join the C2 top plates: outer rows whole, the middle row split around C1
set lastcol [expr {$columns - 1}]
foreach row [list 0 [expr {$rows - 1}]] {
    rect metal6 [centre 0] [expr {[centre $row] - 1}] [centre $lastcol] [expr {[centre $row] + 1}]
}
rect metal6 [centre 0] [expr {$yc - 1}] [centre [expr {$c1col - 1}]] [expr {$yc + 1}]
rect metal6 [centre [expr {$c1col + 1}]] [expr {$yc - 1}] [centre $lastcol] [expr {$yc + 1}]
foreach col [list 0 $lastcol] {
    rect metal6 [expr {[centre $col] - 1}] [centre 0] [expr {[centre $col] + 1}] [centre [expr {$rows - 1}]]
}

# Metal4 trunks, and the Metal3 levels where X and FB leave the pseudo-resistors
set top 121.0
set vss {0.2 1.0}
set dtrunk {63.7 64.3}
set n1rtrunk {74.2 74.8}
set n1trunk {76.2 76.8}
set ibptrunk {117.7 118.3}
set vddtrunk [list [expr {$east + 0.7}] [expr {$east + 1.3}]]
set intrunk [expr {$fbtrunk - 1.74}]
set xline1 88.8
set xline2 89.4
set fbline1 90.3
set fbline2 90.7

rect metal4 [lindex $vss 0] $south [lindex $vss 1] $top
via via4 [expr {[lindex $vss 0] + 0.1}] [expr {$south + 0.5}] [expr {[lindex $vss 1] - 0.1}] [expr {$north - 0.5}]
rect metal4 [expr {$fbtrunk - 0.3}] [expr {$yc + 3.0}] [expr {$fbtrunk + 0.3}] $top
rect metal4 [expr {$xtrunk - 0.3}] [expr {$yc + 3.0}] [expr {$xtrunk + 0.3}] $xline2

# PMOS block
puts "moltia_front: M1, M1r, M2, M2r and MCA"

# A is the input side (M1, M2), B the replica (M1r, M2r), E a dummy
set m2params {w 10 l 1 nf 4 m 1 guard 0}
set m2dummy {w 10 l 1 nf 1 m 1 guard 0}
# Leave Via1 off the short gates: their Metal2 pads would be under the minimum area.
set m1params {w 8 l 0.45 nf 2 m 1 guard 0 viagate 0}
set m1dummy {w 8 l 0.45 nf 1 m 1 guard 0 viagate 0}

# MCA sits clear of the M1 gate line, which leaves room for the IN via
set px 80.0
set m2height 11.24
set m1height 9.24
set ingap 1.5
set rowy(m2b) 67.0
set rowy(m2a) [expr {$rowy(m2b) + $m2height}]
set rowy(m1) [expr {$rowy(m2a) + $m2height}]
set rowy(mca) [expr {$rowy(m1) + $m1height + $ingap}]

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
set ptop [expr {[lindex [bbox XMCA] 3] + 1.24}]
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

set last(m2b) [wire_row m2b $rowy(m2b) $m2height $m2buses m2 4]
set last(m2a) [wire_row m2a $rowy(m2a) $m2height $m2buses m2 4]
set last(m1) [wire_row m1 $rowy(m1) $m1height $m1buses m1 2]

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
rect metal4 [lindex $ibptrunk 0] $ibpbottom [lindex $ibptrunk 1] $top
via via3 [expr {[lindex $ibptrunk 0] + 0.05}] [expr {$ibp1 + 0.05}] [expr {[lindex $ibptrunk 1] - 0.05}] [expr {$ibp2 - 0.05}] 0.05 0.05
foreach tag {m2b m2a} {
    set gy [lindex $last($tag) 1]
    via via3 [expr {[lindex $ibptrunk 0] + 0.05}] [expr {$gy - 0.1}] [expr {[lindex $ibptrunk 1] - 0.05}] [expr {$gy + 0.1}] 0.05 0.05
}

# draw the N1, N1R and D trunks
rect metal4 [lindex $n1trunk 0] [expr {$rowy(m2b) + 0.8}] [lindex $n1trunk 1] [expr {$rowy(m1) + 5.42}]
rect metal4 [lindex $n1rtrunk 0] [expr {$rowy(m2b) + 3.58}] [lindex $n1rtrunk 1] [expr {$rowy(m1) + 8.44}]
rect metal4 [lindex $dtrunk 0] [expr {$rowy(m2b) + 9.14}] [lindex $dtrunk 1] $top

# join the ring to the VDD trunk
rect metal4 [lindex $vddtrunk 0] 17.0 [lindex $vddtrunk 1] $top
rect metal3 [expr {$pright - 0.6}] 70.0 [lindex $vddtrunk 1] 70.6
via via1 [expr {$pright - 0.5}] 70.1 [expr {$pright - 0.1}] 70.5
via via2 [expr {$pright - 0.5}] 70.1 [expr {$pright - 0.1}] 70.5
via via3 [expr {[lindex $vddtrunk 0] + 0.05}] 70.1 [expr {[lindex $vddtrunk 1] - 0.05}] 70.5 0.05 0.05

# take IN from the M1 gate line over to its trunk beside FB
lassign $last(m1) gx gy
set inx [expr {($px + $gx) / 2.0 + 1.0}]
set iny [expr {$rowy(mca) - $ingap / 2.0}]
rect metal1 [expr {$inx - 0.2}] [expr {$gy - 0.105}] [expr {$inx + 0.2}] [expr {$iny + 0.2}]
dot via1 $inx $iny
dot via2 $inx $iny
rect metal3 [expr {$intrunk - 0.3}] [expr {$iny - 0.2}] [expr {$inx + 0.2}] [expr {$iny + 0.2}]
via via3 [expr {$intrunk - 0.25}] [expr {$iny - 0.15}] [expr {$intrunk + 0.25}] [expr {$iny + 0.15}] 0.05 0.05
rect metal4 [expr {$intrunk - 0.3}] [expr {$iny - 0.2}] [expr {$intrunk + 0.3}] $top

# ring the M1 well with p+ on VSS, tied down to the capacitor sheet
set gap 0.8
set wide 0.6
set ring1 [list [expr {$pleft - 0.7 - $gap - $wide}] [expr {$pbottom - 0.7 - $gap - $wide}] \
    [expr {$pright + 0.7 + $gap + $wide}] [expr {$ptop + 0.7 + $gap + $wide}]]
ring hvpsub {*}$ring1 $wide
set tiex [expr {($pleft + $pright) / 2.0}]
set tiey [expr {[lindex $ring1 1] + $wide / 2.0}]
via via1 [expr {$tiex - 0.5}] [expr {$tiey - 0.15}] [expr {$tiex + 0.5}] [expr {$tiey + 0.15}]
via via2 [expr {$tiex - 0.5}] [expr {$tiey - 0.15}] [expr {$tiex + 0.5}] [expr {$tiey + 0.15}]
via via3 [expr {$tiex - 0.5}] [expr {$tiey - 0.15}] [expr {$tiex + 0.5}] [expr {$tiey + 0.15}]
rect metal4 [expr {$tiex - 0.6}] [expr {$north - 1.6}] [expr {$tiex + 0.6}] [expr {$tiey + 0.25}]
via via4 [expr {$tiex - 0.4}] [expr {$north - 1.4}] [expr {$tiex + 0.4}] [expr {$north - 0.6}]

# RCP beside the array, NCP at the top and VDD at the bottom
device XRCP rppd {w 0.5 l 82 b 0 bar 0 guard 0} [expr {$east + 2.5}] 17.5
lassign [term XRCP R1] rx ry1
lassign [term XRCP R2] rx ry2
rect metal3 $px $ncp1 [expr {$rx + 0.2}] $ncp2
rect metal3 [expr {$rx - 0.2}] [expr {$ry1 - 0.15}] [expr {$rx + 0.2}] $ncp2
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
set nleft 3.5
set nright 48.9

# MND and MNC sit in the fourth of eight places, with a dummy at each row end
set n2params {w 10 l 1 nf 1 m 1 guard 0}
set n1params {w 2.5 l 2 nf 1 m 1 guard 0}
# MND's gate takes only the bottom contact, so the MN1 gate line passes over it.
set ndparams {w 2.5 l 2 nf 1 m 1 guard 0 topc 0}
set nrows [list \
    {XMN2E1 XMN2a XMN2b XMNC XMN2c XMN2d XMN2e XMN2E2} $ny2 [lrepeat 8 $n2params] \
    {XMN1E1 XMN1a XMN1b XMND XMN1c XMN1d XMN1e XMN1E2} $ny1 \
        [list {*}[lrepeat 3 $n1params] $ndparams {*}[lrepeat 4 $n1params]]]
set ndefs {}
foreach {names y paramlist} $nrows {
    set x $nx
    foreach name $names params $paramlist {
        set x [expr {[lindex [unit ndefs $name sg13_hv_nmos $params $x $y] 2] + $ngap}]
    }
}
device XMNF sg13_hv_nmos {w 0.5 l 40 nf 1 m 1 guard 0} $nx $nyf
set ntop 87.6
ring hvpsub $nleft 65.5 $nright $ntop

# tie a row-end dummy to the ring: strips across the middle, gate along the pad row
proc ground {name ringx} {
    lassign [strips $name 1] xd xs
    lassign [term $name D] dx dy
    lassign [term $name G] gx gy
    set inner [expr {$ringx < $xd ? $xs + 0.15 : $xd - 0.15}]
    rect metal1 $ringx [expr {$dy - 0.3}] $inner [expr {$dy + 0.3}]
    rect metal1 $ringx [expr {$gy - 0.105}] [expr {$gx + ($ringx < $gx ? 0.2 : -0.2)}] [expr {$gy + 0.105}]
}
foreach name {XMN2E1 XMN1E1} {
    ground $name [expr {$nleft + 0.3}]
}
foreach name {XMN2E2 XMN1E2} {
    ground $name [expr {$nright - 0.3}]
}

# wire the MN2 row: X, NS, VBN and IBN buses
set n2 [list X [list [expr {$ny2 + 0.55}] [expr {$ny2 + 1.85}]] \
             NS [list [expr {$ny2 + 3.33}] [expr {$ny2 + 4.63}]] \
             VBN [list [expr {$ny2 + 6.11}] [expr {$ny2 + 7.41}]] \
             IBN [list [expr {$ny2 + 8.89}] [expr {$ny2 + 10.19}]]]
set n2end [lindex [bbox XMN2E2] 2]
set nsriser [expr {$n2end + 1.0}]
set vbnriser [expr {$n2end + 2.7}]
set ibnriser [expr {$n2end + 4.4}]
set busend [list X [expr {$xtrunk + 0.3}] NS [expr {$nsriser + 0.3}] VBN [expr {$vbnriser + 0.3}] \
    IBN [expr {$ibnriser + 0.3}]]
foreach {net ends} $n2 {
    lassign $ends y1 y2
    rect metal3 [expr {$net eq "IBN" ? [lindex $vss 0] : 5.9}] $y1 [dict get $busend $net] $y2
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
    rect metal3 [expr {$net eq "VSS" ? [lindex $vss 0] : 5.9}] $y1 [lindex [bbox XMN1E2] 0] $y2
}
strap $n1 {XMN1a NS VSS XMN1b NS VSS XMND VBN VSS XMN1c NS VSS XMN1d NS VSS XMN1e NS VSS}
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

# join the MN1 gates over MND, and tie the MND bottom gate to its drain
lassign [term XMN1a G] xa gy
lassign [term XMN1e G] gxe gy
rect metal1 [expr {$xa - 0.3}] [expr {$gy - 0.105}] [expr {$gxe + 0.3}] [expr {$gy + 0.105}]
lassign [term XMND G] mx my
lassign [term XMND D] ddx ddy
puts "moltia_front: MND gate at $mx $my, drain at $ddx $ddy"
rect metal1 [expr {$ddx - 0.15}] [expr {$my - 0.105}] [expr {$mx + 0.2}] [expr {$my + 0.105}]
rect metal1 [expr {$ddx - 0.15}] [expr {$my - 0.105}] [expr {$ddx + 0.15}] $ddy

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
set ipr2 [expr {$ipr1 + 0.6}]
set dline2 [expr {$ipr2 + 1.3}]
set dline1 [expr {$dline2 - 0.6}]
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
via via3 [expr {$iprx - 0.15}] [expr {$ipr1 + 0.05}] [expr {$iprx + 0.15}] [expr {$ipr2 - 0.05}] 0.05 0.05
rect metal4 [expr {$iprx - 0.3}] $ipr1 [expr {$iprx + 0.3}] $top

# wire M4: source and well to the D trunk over the top, drain and gate to VSS
lassign [term XM4 S] sx sy
lassign [term XM4 D] dx dy
lassign [term XM4 G] gx gy
dot via2 $sx $sy 0
rect metal3 [expr {$sx - 0.2}] [expr {$sy - 0.15}] [expr {$sx + 0.2}] $dline2
rect metal3 [expr {$sx - 0.2}] $dline1 [lindex $dtrunk 1] $dline2
via via3 [expr {[lindex $dtrunk 0] + 0.05}] [expr {$dline1 + 0.05}] [expr {[lindex $dtrunk 1] - 0.05}] [expr {$dline2 - 0.05}] 0.05 0.05
lassign [ringvia XM4 1.1 3] rx ry
rect metal3 [expr {$sx - 0.2}] [expr {$ry - 0.2}] [expr {$rx + 0.2}] [expr {$sy + 0.2}]
stack 4 $dx $dy
stack 4 $gx $gy
rect metal4 [lindex $vss 0] [expr {$dy - 0.3}] [expr {$dx + 0.2}] [expr {$dy + 0.3}]
rect metal4 [expr {$dx - 0.2}] [expr {$dy - 0.3}] [expr {$gx + 0.2}] [expr {$gy + 0.15}]

# ring the pseudo-resistor group and M4 with p+ on VSS, strapped to the NMOS ring
set group [bbox XM4]
foreach name {XMPR XMPA XMPB} {
    lassign [bbox $name] bx1 by1 bx2 by2
    lset group 1 [expr {min([lindex $group 1], $by1)}]
    lset group 2 [expr {max([lindex $group 2], $bx2)}]
    lset group 3 [expr {max([lindex $group 3], $by2)}]
}
lassign $group gx1 gy1 gx2 gy2
set ring2 [list [expr {$gx1 - $gap - $wide}] [expr {$gy1 - $gap - $wide}] [expr {$gx2 + $gap + $wide}] [expr {$gy2 + $gap + $wide}]]
ring hvpsub {*}$ring2 $wide
set strapx [expr {[lindex $ring2 0] + 2.0}]
rect metal1 $strapx [expr {$ntop - $wide}] [expr {$strapx + 1.0}] [expr {[lindex $ring2 1] + $wide}]

# Ports
# label each port on a shape of the top cell, in the schematic's order
puts "moltia_front: ports"
port_label VDD metal4 [lindex $vddtrunk 0] [expr {$top - 1}] [lindex $vddtrunk 1] $top 1
port_label VSS metal4 [lindex $vss 0] [expr {$top - 1}] [lindex $vss 1] $top 2
port_label IN metal4 [expr {$intrunk - 0.3}] [expr {$top - 1}] [expr {$intrunk + 0.3}] $top 3
port_label FB metal4 [expr {$fbtrunk - 0.3}] [expr {$top - 1}] [expr {$fbtrunk + 0.3}] $top 4
port_label D metal4 [lindex $dtrunk 0] [expr {$top - 1}] [lindex $dtrunk 1] $top 5
lassign [dict get $n2 IBN] y1 y2
port_label IBN metal3 [lindex $vss 0] $y1 [expr {[lindex $vss 0] + 1.0}] $y2 6
port_label IBP metal4 [lindex $ibptrunk 0] [expr {$top - 1}] [lindex $ibptrunk 1] $top 7
port_label IPR metal4 [expr {$iprx - 0.3}] [expr {$top - 1}] [expr {$iprx + 0.3}] $top 8

finish moltia_front
