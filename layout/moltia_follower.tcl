# moltia_follower layout

source [file join [file dirname [info script]] draw.tcl]
start moltia_follower

# place a sample at the origin, read its size and label offsets, and remove it
proc sample {kind params labels} {
    device probe $kind $params 0 0
    lassign [bbox probe] x1 y1 x2 y2
    set result [dict create width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]]
    foreach label $labels {
        lassign [term probe $label] x y
        dict set result $label [list [expr {$x - $x1}] [expr {$y - $y1}]]
    }
    select cell probe
    delete
    select clear
    return $result
}

# generated strips carry Metal2 over the whole contact, w/2 less 0.03 from the centre
proc half {params} {
    return [expr {[dict get $params w] / 2.0 - 0.03}]
}

# drop a strip onto a bus
proc busvia {x bus} {
    lassign $bus y1 y2
    via via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}] 0 0.05
}

# join a Metal3 bus to both sides of a tap ring
proc ringtap {bus left right} {
    lassign $bus y1 y2
    foreach x [list $left [expr {$right - 0.6}]] {
        via via1 [expr {$x + 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.5}] [expr {$y2 - 0.05}]
        via via2 [expr {$x + 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.5}] [expr {$y2 - 0.05}] 0.05 0.05
    }
}

# join two horizontal Metal3 buses with a Metal4 riser
proc busriser {x lower upper} {
    rect metal4 [expr {$x - 0.3}] [lindex $lower 0] [expr {$x + 0.3}] [lindex $upper 1]
    foreach bus [list $lower $upper] {
        via via3 [expr {$x - 0.25}] [expr {[lindex $bus 0] + 0.05}] [expr {$x + 0.25}] [expr {[lindex $bus 1] - 0.05}] 0.05 0.05
    }
}

# Metal1 pad up to Metal3
proc lift {x y} {
    dot via1 $x $y
    dot via2 $x $y 0
}

# Current-source mirror
puts "moltia_follower: M6, MP0 and MPR mirror rows"

# One row of 37 units for M6, MP0 and MPR and one for their cascodes, with the
# reference and replica units centred so every group shares the row centroid.
set pattern {E M M M M M M M M M M M M M P M R M R M R M P M M M M M M M M M M M M M E}
set upper {w 5 l 2 nf 1 m 1 guard 0 botc 0 viagate 0}
set cascode {w 5 l 0.5 nf 1 m 1 guard 0 botc 0 viagate 0}
array set upname {M XM6 P XMP0 R XMPR E XDU}
array set casname {M XM6C P XMP0C R XMPRC E XDC}
array set pnet {M P6 P P0 R PR}
array set drain {M S2 P PB R DR}

set left 0.6
set my 42.5
set defs {}

# read the unit sizes and strip offsets
set u [sample sg13_hv_pmos $upper {D S G}]
set c [sample sg13_hv_pmos $cascode {D S G}]
set pitch [dict get $u width]
set rowheight [dict get $u height]
lassign [dict get $u D] udrain
lassign [dict get $u S] usource
lassign [dict get $u G] ugatex ugate
lassign [dict get $c D] cdrain
lassign [dict get $c S] csource
lassign [dict get $c G] cgatex cgate

# MF and MFR of the PB filter share the well in a row above the upper units
set mfparams {w 0.5 l 20 nf 1 m 1 guard 0 botc 0 viagate 0}
set mfrparams {w 2.5 l 1 nf 4 m 1 guard 0 botc 0 viagate 0}
set mfsize [sample sg13_hv_pmos $mfparams {}]
set mfrsize [sample sg13_hv_pmos $mfrparams {}]

# Shift the cascode row so each cascode source lies under its upper drain,
# which joins them with a straight Metal2 bridge.
set shift [expr {$udrain - $csource}]
set mx [expr {$left + 0.7 + 1.8 - min(0, $shift)}]
set cy $my
set uy [expr {$my + $rowheight}]
set columns [llength $pattern]
set end [expr {$columns - 1}]
for {set k 0} {$k < $columns} {incr k} {
    set kind [lindex $pattern $k]
    set colx($k) [expr {$mx + $k * $pitch}]
    unit defs $upname($kind)_$k sg13_hv_pmos $upper $colx($k) $uy
    unit defs $casname($kind)_$k sg13_hv_pmos $cascode [expr {$colx($k) + $shift}] $cy
}
puts "moltia_follower: $columns columns at $pitch um"

proc upx {k which} {
    global colx udrain usource
    return [expr {$colx($k) + ($which eq "D" ? $udrain : $usource)}]
}
proc casx {k which} {
    global colx shift cdrain csource
    return [expr {$colx($k) + $shift + ($which eq "D" ? $cdrain : $csource)}]
}

# bridge each upper drain to the cascode source below it
set strip [half $upper]
for {set k 0} {$k < $columns} {incr k} {
    set x [upx $k D]
    rect metal2 [expr {$x - 0.1}] [expr {$cy + $rowheight / 2.0 + $strip - 0.1}] \
        [expr {$x + 0.1}] [expr {$uy + $rowheight / 2.0 - $strip + 0.1}]
}

# draw the VDD well and its tap ring
set rl [expr {min($mx, $mx + $shift) - 1.8}]
set rr [expr {max($colx($end) + $pitch, $colx($end) + $shift + [dict get $c width]) + 1.8}]
set rb [expr {$cy - 1.8}]
set fy [expr {$uy + $rowheight + 1.0}]
set rt [expr {$fy + [dict get $mfrsize height] + 1.8}]
rect nwell [expr {$rl - 0.7}] [expr {$rb - 0.7}] [expr {$rr + 0.7}] [expr {$rt + 0.7}]
ring hvnsub $rl $rb $rr $rt
set welltop [expr {$rt + 0.7}]
set edge [expr {$rr + 0.7}]

# put the upper sources on the VDD bus
set vddbus [list [expr {$uy + 1.0}] [expr {$uy + 2.0}]]
rect metal3 $rl [lindex $vddbus 0] $rr [lindex $vddbus 1]
for {set k 0} {$k < $columns} {incr k} {
    busvia [upx $k S] $vddbus
}
ringtap $vddbus $rl $rr

# join the P node of each group, as the schematic does
set pbuses [list P6 [list [expr {$uy + 2.5}] [expr {$uy + 3.1}]] \
                 P0 [list [expr {$uy + 3.5}] [expr {$uy + 4.1}]] \
                 PR [list [expr {$uy + 4.5}] [expr {$uy + 5.1}]]]
foreach {net bus} $pbuses {
    set xs {}
    for {set k 1} {$k < $end} {incr k} {
        if {$pnet([lindex $pattern $k]) eq $net} {
            busvia [upx $k D] $bus
            lappend xs [upx $k D]
        }
    }
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [lindex $bus 0] [expr {[lindex $xs end] + 0.3}] [lindex $bus 1]
}

# put the cascode drains on the S2, PB and DR buses
set busof(S2) [list [expr {$cy + 0.8}] [expr {$cy + 1.5}]]
set busof(PB) [list [expr {$cy + 2.1}] [expr {$cy + 2.6}]]
set busof(DR) [list [expr {$cy + 3.2}] [expr {$cy + 3.7}]]
for {set k 1} {$k < $end} {incr k} {
    set net $drain([lindex $pattern $k])
    busvia [casx $k D] $busof($net)
    lappend drains($net) [casx $k D]
}
foreach net {S2 PB DR} {
    set first($net) [lindex $drains($net) 0]
    set last($net) [lindex $drains($net) end]
    lassign $busof($net) y1 y2
    rect metal3 [expr {$first($net) - 0.3}] $y1 [expr {$last($net) + 0.3}] $y2
}

# tie the dummies to the ring: cascode strips across the middle, both gates along their pad rows
foreach k [list 0 $end] side {left right} {
    set mid [expr {$cy + $rowheight / 2.0}]
    set pads [list [expr {$colx($k) + $shift + $cgatex}] [expr {$cy + $cgate}] \
                   [expr {$colx($k) + $ugatex}] [expr {$uy + $ugate}]]
    if {$side eq "left"} {
        rect metal1 $rl [expr {$mid - 0.3}] [expr {[casx $k S] + 0.15}] [expr {$mid + 0.3}]
        foreach {gx gy} $pads {
            rect metal1 $rl [expr {$gy - 0.105}] [expr {$gx + 0.2}] [expr {$gy + 0.105}]
        }
    } else {
        rect metal1 [expr {[casx $k D] - 0.15}] [expr {$mid - 0.3}] $rr [expr {$mid + 0.3}]
        foreach {gx gy} $pads {
            rect metal1 [expr {$gx - 0.2}] [expr {$gy - 0.105}] $rr [expr {$gy + 0.105}]
        }
    }
}

# Join the gates. The two MP0 units keep their own PB pads, and the M6 and MPR
# gates between them form three PBF segments of the upper gate line.
set pbgate [expr {$uy + $ugate}]
set ibpgate [expr {$cy + $cgate}]
set references [lsearch -all $pattern P]
set segments {}
set segment {}
for {set k 1} {$k < $end} {incr k} {
    if {$k in $references} {
        lappend segments $segment
        set segment {}
    } else {
        lappend segment $k
    }
}
lappend segments $segment
foreach segment $segments {
    set west [lindex $segment 0]
    set east [lindex $segment end]
    rect metal1 [expr {$colx($west) + $ugatex - 0.2}] [expr {$pbgate - 0.105}] \
        [expr {$colx($east) + $ugatex + 0.2}] [expr {$pbgate + 0.105}]
}
rect metal1 [expr {$colx(1) + $shift + $cgatex - 0.2}] [expr {$ibpgate - 0.105}] \
    [expr {$colx([expr {$end - 1}]) + $shift + $cgatex + 0.2}] [expr {$ibpgate + 0.105}]

# take each PB pad down to the PB bus in Metal4, the bus drawn out under the east one
foreach k $references {
    set x [expr {$colx($k) + $ugatex}]
    lassign $busof(PB) y1 y2
    rect metal3 [expr {$first(PB) - 0.3}] $y1 [expr {max($x, $last(PB)) + 0.3}] $y2
    lift $x $pbgate
    dot via3 $x $pbgate
    rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$pbgate + 0.2}]
    via via3 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}] 0.05 0.05
}
set pbx [expr {$colx([lindex $references end]) + $ugatex}]

# Join the PBF segments on a Metal3 strap just above the gate line, lifted at
# the middle pad of each segment. It runs east to CF, across the upper row
# from the S2 bus of the cascode row.
set pbfstrap [list [expr {$pbgate + 0.45}] [expr {$pbgate + 0.85}]]
foreach segment $segments {
    set x [expr {$colx([lindex $segment [expr {[llength $segment] / 2}]]) + $ugatex}]
    lift $x $pbgate
    rect metal3 [expr {$x - 0.2}] [expr {$pbgate - 0.2}] [expr {$x + 0.2}] [lindex $pbfstrap 1]
}

# Cascode-gate resistor
puts "moltia_follower: RC"

# Lay RC as one strip along the top edge, turned so that R1 faces east. The
# PB end sits over the east PB pad and the IBP end over the IBP line, so each
# end drops straight down in Metal4.
set rcparams {w 0.5 l 72 b 0 bar 0 guard 0}
device XRC rppd $rcparams 0 0
select cell XRC
rotate 90
select clear
set reach [expr {[lindex [term XRC R1] 0] - [lindex [bbox XRC] 0]}]

select cell XRC
move to [snap [expr {$pbx - $reach}]] [snap [expr {$welltop + 0.5}]]
select clear
extblock XRC
set top [expr {[lindex [bbox XRC] 3] + 0.5}]

# enlarge each end pad to the Metal2 minimum area
foreach end {R1 R2} {
    lassign [term XRC $end] x y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
}

# drop the PB end onto the east PB pad
lassign [term XRC R1] x y
dot via2 $x $y 0
dot via3 $x $y
rect metal4 [expr {$x - 0.2}] [expr {$pbgate - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]

# Take IBP off the cascode gate line between two Metal2 strips, then in Metal4
# out to the left edge and up to RC.
set ibpx [expr {$colx(1) + ($udrain + $pitch + $shift + $cdrain) / 2.0}]
lift $ibpx $ibpgate
dot via3 $ibpx $ibpgate
lassign [term XRC R2] x y
rect metal4 0 [expr {$ibpgate - 0.3}] [expr {max($ibpx, $x) + 0.2}] [expr {$ibpgate + 0.3}]
dot via2 $x $y 0
dot via3 $x $y
rect metal4 [expr {$x - 0.2}] $ibpgate [expr {$x + 0.2}] [expr {$y + 0.2}]

# PB filter
puts "moltia_follower: MF, MFR and CF"

# MFR sits just west of the PB riser and MF beside it, both on the row floor
set mfrx [expr {$pbx - 0.9 - [dict get $mfrsize width]}]
set mfx [expr {$mfrx - 1.0 - [dict get $mfsize width]}]
device XMF sg13_hv_pmos $mfparams $mfx $fy
device XMFR sg13_hv_pmos $mfrparams $mfrx $fy
widen XMF
lassign [term XMF D] mfdx mfy
lassign [term XMF S] mfsx
lassign [term XMF G] mfgx mfgy
set mfrxs [strips XMFR 4]

# PB bus under both devices, fed from the PB riser
set pbbus [list [expr {$mfy - 0.2}] [expr {$mfy + 0.2}]]
rect metal3 [expr {$mfsx - 0.2}] [lindex $pbbus 0] [expr {$pbx + 0.2}] [lindex $pbbus 1]
dot via2 $mfsx $mfy 0
foreach x [list [lindex $mfrxs 1] [lindex $mfrxs 3]] {
    dot via2 $x $mfy 0
}
dot via3 $pbx $mfy

# PG bus above it: the MFR drains, the MFR gates and the MF gate
lassign [term XMFR G0] g0x mfrgy
lassign [term XMFR G3] g3x
set pgy [expr {$mfrgy - 0.74}]
set pgbus [list [expr {$pgy - 0.2}] [expr {$pgy + 0.2}]]
rect metal3 [expr {$mfgx - 0.2}] [lindex $pgbus 0] [expr {[lindex $mfrxs end] + 0.2}] [lindex $pgbus 1]
foreach x [list [lindex $mfrxs 0] [lindex $mfrxs 2] [lindex $mfrxs 4]] {
    dot via2 $x $pgy 0
}
rect metal1 [expr {$g0x - 0.2}] [expr {$mfrgy - 0.105}] [expr {$g3x + 0.2}] [expr {$mfrgy + 0.105}]
set x [lindex [term XMFR G1] 0]
lift $x $mfrgy
rect metal3 [expr {$x - 0.2}] [lindex $pgbus 0] [expr {$x + 0.2}] [expr {$mfrgy + 0.2}]
lift $mfgx $mfgy
rect metal3 [expr {$mfgx - 0.2}] [expr {$mfgy - 0.2}] [expr {$mfgx + 0.2}] [lindex $pgbus 1]

# MF drain down to the PBF strap
dot via2 $mfdx $mfy 0
rect metal3 [expr {$mfdx - 0.2}] [lindex $pbfstrap 0] [expr {$mfdx + 0.2}] [expr {$mfy + 0.2}]

# Place CF over the east end of the mirror. Its bottom plate is VDD, which
# shields the PBF top plate from the wiring below.
set cfparams {w 14 l 14}
set cfsize [sample cap_cmim $cfparams {}]
set cfx [expr {$rr - 0.5 - [dict get $cfsize width]}]
set cfy [expr {($rb + $rt - [dict get $cfsize height]) / 2.0}]
device XCF cap_cmim $cfparams $cfx $cfy

# run the PBF strap out to a stack beside CF and across to its top plate
set stackx [expr {$cfx - 1.2}]
set stacky [expr {([lindex $pbfstrap 0] + [lindex $pbfstrap 1]) / 2.0}]
set firstlift [expr {$colx([lindex $segments 0 [expr {[llength [lindex $segments 0]] / 2}]]) + $ugatex}]
rect metal3 [expr {$firstlift - 0.2}] [lindex $pbfstrap 0] [expr {$stackx + 0.2}] [lindex $pbfstrap 1]
dot via3 $stackx $stacky
dot via4 $stackx $stacky
rect metal5 [expr {$stackx - 0.5}] [expr {$stacky - 0.5}] [expr {$stackx + 0.5}] [expr {$stacky + 0.5}]
via via5 [expr {$stackx - 0.31}] [expr {$stacky - 0.31}] [expr {$stackx + 0.31}] [expr {$stacky + 0.31}]
rect metal6 [expr {$stackx - 1.0}] [expr {$stacky - 1.0}] [expr {$cfx + [dict get $cfsize width] / 2.0}] [expr {$stacky + 1.0}]

# drop the bottom plate onto the VDD bus
foreach f {0.25 0.75} {
    set x [expr {$cfx + $f * [dict get $cfsize width]}]
    set y [expr {([lindex $vddbus 0] + [lindex $vddbus 1]) / 2.0}]
    dot via3 $x $y
    dot via4 $x $y
}

# Pseudo-resistor and IBN mirror
puts "moltia_follower: MRR, MRA, MRB, MN0 and MN1"

# VSS rail and G2R line along the bottom edge, devices above them
set vssrail {0 0.8}
set g2rline {1.2 1.6}
set base 2.5

# MRR split around MRA and MRB, MN0 split around MN1, dummies at both ends
set mrparams {w 1 l 2 nf 1 m 1 guard 0 botc 0 viagate 0}
set mnparams {w 2 l 2 nf 1 m 1 guard 0 botc 0 viagate 0}
set mrnames {XDR1 XMRR_a XMRA XMRB XMRR_b XDR2}
set mnnames {XDN1 XMN0_a XMN1 XMN0_b XDN2}
set ngap 0.62
set nl $left
set nb $base
set inner [expr {$nb + 0.6}]

# place a row of NMOS units left to right, returning its right end
proc nrow {names params x y} {
    global defs ngap
    foreach name $names {
        lassign [unit defs $name sg13_hv_nmos $params $x $y] x1 y1 x2 y2
        set x [expr {$x2 + $ngap}]
    }
    return [expr {$x - $ngap}]
}

# place the rows, buses between them, and the VSS ring
set mr [sample sg13_hv_nmos $mrparams {}]
set mn [sample sg13_hv_nmos $mnparams {}]
set mry [expr {$inner + 1.4}]
set mrtop [expr {$mry + [dict get $mr height]}]
set mny [expr {$mrtop + 1.4}]
set mrright [nrow $mrnames $mrparams [expr {$nl + 1.6}] $mry]
set mrwidth [expr {$mrright - $nl - 1.6}]
set mnwidth [expr {[llength $mnnames] * ([dict get $mn width] + $ngap) - $ngap}]
nrow $mnnames $mnparams [expr {$nl + 1.6 + ($mrwidth - $mnwidth) / 2.0}] $mny
set nr [expr {$mrright + 1.6}]
set nt [expr {$mny + [dict get $mn height] + 1.2}]
ring hvpsub $nl $nb $nr $nt
set g2bus [list [expr {$inner + 0.5}] [expr {$inner + 0.9}]]
set g2rbus [list [expr {$mrtop + 0.5}] [expr {$mrtop + 0.9}]]

# strip centres and gate pad of a unit
proc pins {name} {
    lassign [term $name D] dx dy
    lassign [term $name S] sx sy
    lassign [term $name G] gx gy
    return [list $dx $sx $dy $gx $gy]
}

# tie a dummy to the ring: strips across the middle, gate along the pad row
proc ntie {name edge side} {
    lassign [pins $name] dx sx sy gx gy
    if {$side eq "left"} {
        rect metal1 $edge [expr {$sy - 0.3}] [expr {$sx + 0.15}] [expr {$sy + 0.3}]
        rect metal1 $edge [expr {$gy - 0.105}] [expr {$gx + 0.2}] [expr {$gy + 0.105}]
    } else {
        rect metal1 [expr {$dx - 0.15}] [expr {$sy - 0.3}] $edge [expr {$sy + 0.3}]
        rect metal1 [expr {$gx - 0.2}] [expr {$gy - 0.105}] $edge [expr {$gy + 0.105}]
    }
}

# join a row's gates from its first drain, with each diode drain jogged up to the line
proc gateline {firstcell lastcell diodes} {
    lassign [pins $firstcell] dx sx sy gx gy
    lassign [pins $lastcell] a b c lx ly
    rect metal1 [expr {$dx - 0.15}] [expr {$gy - 0.105}] [expr {$lx + 0.2}] [expr {$gy + 0.105}]
    foreach name $diodes {
        lassign [pins $name] dx sx sy gx gy
        rect metal1 [expr {$dx - 0.15}] $sy [expr {$dx + 0.15}] [expr {$gy + 0.105}]
    }
    return $gy
}

# bridge a source to the next unit's drain in Metal2
proc bridge {left right} {
    lassign [term $left S] ax ay
    lassign [term $right D] bx by
    rect metal2 [expr {$ax - 0.1}] [expr {$ay - 0.15}] [expr {$bx + 0.1}] [expr {$ay + 0.15}]
}

# run a strip in Metal2 up or down to a bus
proc spur {x y bus} {
    lassign $bus y1 y2
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $y1)}] [expr {$x + 0.1}] [expr {max($y, $y2)}]
    busvia $x $bus
}

# wire the pseudo-resistor row: G2R and G2 bridged, MRR diodes on the IPR gate line
ntie XDR1 $nl left
ntie XDR2 $nr right
set iprgate [gateline XMRR_a XMRR_b {XMRR_a XMRR_b}]
bridge XMRR_a XMRA
bridge XMRA XMRB
foreach {name pin} {XMRA D XMRB S XMRR_b S} {
    lassign [term $name $pin] x y
    spur $x $y $g2rbus
}
lassign [term XMRB D] x y
spur $x $y $g2bus

# wire the IBN mirror row: sources on a VSS bus, MN0 diodes on the IBN gate line
set ibngate [gateline XMN0_a XMN0_b {XMN0_a XMN0_b}]
lassign [pins XMN1] dx sx sy
set nvss [list [expr {$sy - 0.3}] [expr {$sy + 0.3}]]
rect metal3 $nl [lindex $nvss 0] $nr [lindex $nvss 1]
ringtap $nvss $nl $nr
foreach name $mnnames {
    lassign [pins $name] dx sx sy gx gy
    if {[string match XDN* $name]} {
        busvia $dx $nvss
    }
    busvia $sx $nvss
}
foreach {name side} [list XDN1 left XDN2 right] {
    lassign [pins $name] dx sx sy gx gy
    if {$side eq "left"} {
        rect metal1 $nl [expr {$gy - 0.105}] [expr {$gx + 0.2}] [expr {$gy + 0.105}]
    } else {
        rect metal1 [expr {$gx - 0.2}] [expr {$gy - 0.105}] $nr [expr {$gy + 0.105}]
    }
}
lassign [term XMN1 D] x y
spur $x $y $g2rbus

# draw the G2R bus, and take it down to the bottom line inside the ring's right side
set g2rdrop [expr {$nr - 1.0}]
set x [expr {min([lindex [term XMRA D] 0], [lindex [term XMN1 D] 0])}]
rect metal3 [expr {$x - 0.2}] [lindex $g2rbus 0] [expr {$g2rdrop + 0.2}] [lindex $g2rbus 1]
via via2 [expr {$g2rdrop - 0.1}] [expr {[lindex $g2rbus 0] + 0.05}] [expr {$g2rdrop + 0.1}] [expr {[lindex $g2rbus 1] - 0.05}] 0.1 0.05
rect metal2 [expr {$g2rdrop - 0.2}] [lindex $g2rline 0] [expr {$g2rdrop + 0.2}] [lindex $g2rbus 1]

# take IPR and IBN off their gate pads out to the left edge
foreach {name y} [list XMRR_a $iprgate XMN0_a $ibngate] {
    set x [lindex [term $name G] 0]
    lift $x $y
    rect metal3 0 [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# join the ring to the VSS rail
set x [expr {$nl + 2.0}]
via via1 [expr {$x - 0.2}] [expr {$nb + 0.1}] [expr {$x + 0.2}] [expr {$nb + 0.5}]
via via2 [expr {$x - 0.2}] [expr {$nb + 0.1}] [expr {$x + 0.2}] [expr {$nb + 0.5}] 0.05 0.05
rect metal3 [expr {$x - 0.25}] [lindex $vssrail 0] [expr {$x + 0.25}] [expr {$nb + 0.55}]

# MFR sink
puts "moltia_follower: MNS"

# Stand MNS up west of CG in its own ring, which shares the top side of the
# NMOS ring. Its source drops onto the ring bottom.
set mnsparams {w 0.5 l 10 nf 1 m 1 guard 0 botc 0 viagate 0}
device XMNS sg13_hv_nmos $mnsparams 0 0
select cell XMNS
rotate 90
select clear
lassign [bbox XMNS] x1 y1 x2 y2
set sb [expr {$nt - 0.6}]
set sr [expr {$nl + 3.2 + $x2 - $x1}]
set st [expr {$sb + 3.2 + $y2 - $y1}]
moveto XMNS [expr {$nl + 1.6}] [expr {$sb + 1.6}]
ring hvpsub $nl $sb $sr $st
lassign [term XMNS S] sx sy
rect metal1 [expr {$sx - 0.15}] [expr {$sb + 0.3}] [expr {$sx + 0.15}] [expr {$sy + 0.1}]
rect metal2 [expr {$sx - 0.22}] [expr {$sy - 0.5}] [expr {$sx + 0.22}] [expr {$sy + 0.1}]

# take the gate down to the IBN line
lassign [term XMNS G] gx gy
lift $gx $gy
rect metal3 [expr {$gx - 0.2}] [expr {$ibngate - 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.2}]

# Lift the drain to Metal5 and run PG up the west edge and along the filter
# row to the PG bus. PG only sets the gate of MF, whose Vds is zero, so the
# long wire adds no noise.
lassign [term XMNS D] dx dy
set y [expr {$dy + 0.25}]
rect metal2 [expr {$dx - 0.22}] [expr {$dy - 0.1}] [expr {$dx + 0.22}] [expr {$dy + 0.5}]
dot via2 $dx $y 0
dot via3 $dx $y
dot via4 $dx $y
set pgx [expr {$mfgx + 1.5}]
rect metal5 [expr {$dx - 0.3}] [expr {$y - 0.3}] [expr {$dx + 0.3}] [expr {$pgy + 0.3}]
rect metal5 [expr {$dx - 0.3}] [expr {$pgy - 0.3}] [expr {$pgx + 0.3}] [expr {$pgy + 0.3}]
dot via4 $pgx $pgy
dot via3 $pgx $pgy

# Capacitors
puts "moltia_follower: CG and CC"

# place CG above the NMOS group, flush with its right side
set cgparams {w 14 l 14}
set cgplate [dict get [sample cap_cmim $cgparams {}] width]
set cgx [expr {$nr - $cgplate}]
set cgy [expr {$nt + 1.5}]
device XCG cap_cmim $cgparams $cgx $cgy

# Draw CC as four 15.75 um units, because the generator stops at 30 um.
# LVS compares their summed area with the 31.5 um square.
set ccunit {w 15.75 l 15.75}
set ccplate [dict get [sample cap_cmim $ccunit {}] width]
set ccpitch [expr {$ccplate + 0.6}]
set cctab 3.0
set ccleft [expr {$nr + 0.6 + $cctab}]
foreach {i j} {0 0 1 0 0 1 1 1} {
    unit defs XCC_${i}_$j cap_cmim $ccunit [expr {$ccleft + $i * $ccpitch}] [expr {$base + $j * $ccpitch}]
}
set ccright [expr {$ccleft + $ccpitch + $ccplate}]
set cctop [expr {$base + $ccpitch + $ccplate}]

# lay one G2 sheet under the units, with a tab on the left for the CG and NMOS vias
set cgmid [expr {$cgy + $cgplate / 2.0}]
rect metal5 $ccleft $base $ccright $cctop
rect metal5 [expr {$ccleft - $cctab}] $base $ccleft [expr {$cgmid + 1.0}]

# run D on TopMetal1 through the unit centres and down to the bottom edge
proc centre {origin i} {
    global ccpitch ccplate
    return [expr {$origin + $i * $ccpitch + $ccplate / 2.0}]
}
foreach j {0 1} {
    set y [centre $base $j]
    rect metal6 [centre $ccleft 0] [expr {$y - 1.0}] [centre $ccleft 1] [expr {$y + 1.0}]
}
foreach i {0 1} {
    set x [centre $ccleft $i]
    rect metal6 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [centre $base 1]
}

# Lift the tab to TopMetal1 onto the CG top plate. The via stays 1.64 um
# from the CC top plates, which the generator covers in TopMetal1.
set tabx [expr {$ccleft - $cctab + 0.6}]
via via5 [expr {$tabx - 0.31}] [expr {$cgmid - 0.31}] [expr {$tabx + 0.31}] [expr {$cgmid + 0.31}]
rect metal6 [expr {$cgx + $cgplate / 2.0}] [expr {$cgmid - 1.0}] [expr {$tabx + 0.63}] [expr {$cgmid + 1.0}]

# bring the NMOS group's G2 bus up into the tab
set y [expr {([lindex $g2bus 0] + [lindex $g2bus 1]) / 2.0}]
dot via3 $tabx $y
dot via4 $tabx $y
rect metal3 [expr {[lindex [term XMRB D] 0] - 0.2}] [lindex $g2bus 0] [expr {$tabx + 0.2}] [lindex $g2bus 1]

# tie the CG bottom plate down to the ring top through a tab below the plate
set x [expr {$cgx + $cgplate / 2.0}]
set y [expr {$nt - 0.3}]
rect metal5 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$cgy + 0.1}]
lift $x $y
dot via3 $x $y
dot via4 $x $y

# Follower
puts "moltia_follower: M5"

# place M5 with its gate contacts along the bottom, in its own S2 well
set m5params {w 20 l 0.45 nf 27 m 1 guard 0 topc 0 botc 1 viagate 0}
set m5 [sample sg13_hv_pmos $m5params {}]
set m5w [dict get $m5 width]
set m5h [dict get $m5 height]
set m5x [expr {$ccright + $cctab + 1.0 + 2.5}]
set m5y [expr {$rb - 0.7 - 3.0 - 2.5 - $m5h}]
device XM5 sg13_hv_pmos $m5params $m5x $m5y
set m5l [expr {$m5x - 1.8}]
set m5r [expr {$m5x + $m5w + 1.8}]
set m5b [expr {$m5y - 1.8}]
set m5t [expr {$m5y + $m5h + 1.8}]
rect nwell [expr {$m5l - 0.7}] [expr {$m5b - 0.7}] [expr {$m5r + 0.7}] [expr {$m5t + 0.7}]
ring hvnsub $m5l $m5b $m5r $m5t

# put the sources and the ring on an S2 bus near the top, drains on a VSS bus near the bottom
set m5half [half $m5params]
set m5mid [lindex [term XM5 D0] 1]
set m5s2 [list [expr {$m5mid + $m5half - 3.0}] [expr {$m5mid + $m5half - 1.8}]]
set m5vss [list [expr {$m5mid - $m5half + 1.9}] [expr {$m5mid - $m5half + 2.9}]]
set xs [strips XM5 27]
rect metal3 $m5l [lindex $m5s2 0] $edge [lindex $m5s2 1]
rect metal3 [expr {[lindex $xs 0] - 0.3}] [lindex $m5vss 0] [expr {[lindex $xs end] + 0.3}] [lindex $m5vss 1]
set i 0
foreach x $xs {
    busvia $x [expr {$i % 2 ? $m5s2 : $m5vss}]
    incr i
}
ringtap $m5s2 $m5l $m5r

# join the gates along the bottom and take G2 out to a tab on the right of the sheet
lassign [term XM5 G0] gx g2y
lassign [term XM5 G26] lx
rect metal1 [expr {$m5x - 0.7}] [expr {$g2y - 0.105}] [expr {$lx + 0.2}] [expr {$g2y + 0.105}]
set g2x [expr {$m5x - 0.45}]
dot via1 $g2x $g2y
set tabx [expr {$ccright + $cctab / 2.0}]
rect metal5 $ccright [expr {min($g2y, $cctop) - 1.0}] [expr {$ccright + $cctab}] [expr {$g2y + 1.0}]
rect metal2 [expr {$tabx - 0.2}] [expr {$g2y - 0.2}] $g2x [expr {$g2y + 0.2}]
dot via2 $tabx $g2y
dot via3 $tabx $g2y
dot via4 $tabx $g2y

# join S2 to the mirror's S2 bus, and the drains to the VSS rail
foreach f {0.2 0.5 0.8} {
    busriser [expr {$m5x + $f * $m5w}] $m5s2 $busof(S2)
}
foreach f {0.3 0.7} {
    busriser [expr {$m5x + $f * $m5w}] $vssrail $m5vss
}

# M7 and the replica well
puts "moltia_follower: M7, M5R and M4R"

# place M7 beside M5 with its strips across the S2 bus, in its own VSS ring
set m7params {w 5 l 0.6 nf 6 m 1 guard 0 botc 0 viagate 0}
set m7 [sample sg13_hv_nmos $m7params D0]
set m7w [dict get $m7 width]
set m7h [dict get $m7 height]
set rl7 [expr {$m5r + 0.7 + 1.0}]
set m7x [expr {$rl7 + 1.8}]
set m7y [expr {([lindex $m5s2 0] + [lindex $m5s2 1]) / 2.0 - [lindex [dict get $m7 D0] 1] + 0.6}]
device XM7 sg13_hv_nmos $m7params $m7x $m7y
set rr7 [expr {$m7x + $m7w + 1.8}]
set rb7 [expr {$m7y - 1.8}]
ring hvpsub $rl7 $rb7 $rr7 [expr {$m7y + $m7h + 1.8}]

# put the drains on a DF bus beside the S2 bus, both wide and out to the right edge
set dfbus [list [expr {[lindex $m5s2 1] + 0.5}] [expr {[lindex $m5s2 1] + 1.5}]]
rect metal3 $rl7 [lindex $dfbus 0] $edge [lindex $dfbus 1]
set i 0
foreach x [strips XM7 6] {
    busvia $x [expr {$i % 2 ? $m5s2 : $dfbus}]
    incr i
}

# join the gates and take VCTRL out to the right edge
lassign [term XM7 G0] gx vy
set vx [expr {$m7x + $m7w + 0.5}]
rect metal1 [expr {$gx - 0.2}] [expr {$vy - 0.105}] [expr {$vx + 0.2}] [expr {$vy + 0.105}]
lift $vx $vy
rect metal3 [expr {$vx - 0.2}] [expr {$vy - 0.2}] $edge [expr {$vy + 0.2}]

# tie the ring down to the VSS rail along its left side
set x [expr {$rl7 + 0.3}]
lift $x [expr {$rb7 + 0.3}]
dot via3 $x [expr {$rb7 + 0.3}]
rect metal4 [expr {$x - 0.3}] [lindex $vssrail 0] [expr {$x + 0.3}] [expr {$rb7 + 0.5}]
via via3 [expr {$x - 0.25}] [expr {[lindex $vssrail 0] + 0.05}] [expr {$x + 0.25}] [expr {[lindex $vssrail 1] - 0.05}] 0.05 0.05

# Place M5R over M4R in a DR well below M7. It is kept 1.8 um clear of the
# M5 well, whose body is on S2.
set m5rparams {w 9 l 0.45 nf 2 m 1 guard 0 botc 0 viagate 0}
set m4rparams {w 1.4 l 1.4 nf 1 m 1 guard 0 botc 0 viagate 0}
set m5rsize [sample sg13_hv_pmos $m5rparams {}]
set m4rsize [sample sg13_hv_pmos $m4rparams {}]
set drt [expr {$rb7 - 1.0 - 0.7}]
set drx [expr {$m7x + 1.7}]
set m5ry [expr {$drt - 1.8 - [dict get $m5rsize height]}]
set m4ry [expr {$m5ry - 1.0 - [dict get $m4rsize height]}]
device XM5R sg13_hv_pmos $m5rparams $drx $m5ry
device XM4R sg13_hv_pmos $m4rparams [expr {$drx + 0.6}] $m4ry
set drl [expr {$drx - 1.8}]
set drr [expr {$drx + max([dict get $m5rsize width], [dict get $m4rsize width] + 0.6) + 1.8}]
set drb [expr {$m4ry - 1.8}]
rect nwell [expr {$drl - 0.7}] [expr {$drb - 0.7}] [expr {$drr + 0.7}] [expr {$drt + 0.7}]
ring hvnsub $drl $drb $drr $drt

# put the M5R source on a DR bus to the ring, and the M4R source across to the ring
set m5rhalf [half $m5rparams]
set m5rmid [lindex [term XM5R D0] 1]
set drbus [list [expr {$m5rmid - $m5rhalf + 0.4}] [expr {$m5rmid - $m5rhalf + 1.2}]]
set g2rbus2 [list [expr {$m5rmid + 0.4}] [expr {$m5rmid + 1.2}]]
set xs [strips XM5R 2]
rect metal3 $drl [lindex $drbus 0] $drr [lindex $drbus 1]
ringtap $drbus $drl $drr
busvia [lindex $xs 1] $drbus
lassign [term XM4R S] sx sy
rect metal1 [expr {$sx - 0.15}] [expr {$sy - 0.3}] $drr [expr {$sy + 0.3}]

# bring DR down from the mirror onto this bus
set x [expr {$drx + [dict get $m5rsize width] / 2.0}]
rect metal3 $last(DR) [lindex $busof(DR) 0] [expr {$x + 0.3}] [lindex $busof(DR) 1]
busriser $x $drbus $busof(DR)

# join the M5R drains and gates on G2R, and take it down to the bottom line
set gx2 [expr {$drx + [dict get $m5rsize width] + 0.5}]
rect metal3 [expr {[lindex $xs 0] - 0.3}] [lindex $g2rbus2 0] [expr {$gx2 + 0.2}] [lindex $g2rbus2 1]
busvia [lindex $xs 0] $g2rbus2
busvia [lindex $xs 2] $g2rbus2
lassign [term XM5R G0] gx gy
rect metal1 [expr {$gx - 0.2}] [expr {$gy - 0.105}] [expr {$gx2 + 0.2}] [expr {$gy + 0.105}]
lift $gx2 $gy
rect metal3 [expr {$gx2 - 0.2}] [lindex $g2rbus2 0] [expr {$gx2 + 0.2}] [expr {$gy + 0.2}]
set x [expr {$drl - 0.5}]
set y [expr {([lindex $g2rline 0] + [lindex $g2rline 1]) / 2.0}]
rect metal3 $x [lindex $g2rbus2 0] [lindex $xs 0] [lindex $g2rbus2 1]
dot via3 $x [expr {[lindex $g2rbus2 0] + 0.4}]
rect metal4 [expr {$x - 0.3}] [lindex $g2rline 0] [expr {$x + 0.3}] [lindex $g2rbus2 1]
dot via3 $x $y
dot via2 $x $y
rect metal2 [expr {$g2rdrop - 0.2}] [lindex $g2rline 0] [expr {$x + 0.2}] [lindex $g2rline 1]

# tie the M4R gate and drain together and down to the VSS rail
lassign [term XM4R D] dx dy
lassign [term XM4R G] gx gy
rect metal1 [expr {$dx - 0.15}] $dy [expr {$gx + 0.2}] [expr {$gy + 0.105}]
dot via2 $dx $dy 0
dot via3 $dx $dy
rect metal4 [expr {$dx - 0.3}] [lindex $vssrail 0] [expr {$dx + 0.3}] [expr {$dy + 0.2}]
via via3 [expr {$dx - 0.25}] [expr {[lindex $vssrail 0] + 0.05}] [expr {$dx + 0.25}] [expr {[lindex $vssrail 1] - 0.05}] 0.05 0.05

# Supplies
# run the VSS rail under the lower band, and VDD from the ring top to the top edge east of RC
rect metal3 $nl [lindex $vssrail 0] [expr {$drr + 0.6}] [lindex $vssrail 1]
set vddx [expr {([lindex [bbox XRC] 2] + $rr) / 2.0}]
via via1 [expr {$vddx - 0.4}] [expr {$rt - 0.5}] [expr {$vddx + 0.4}] [expr {$rt - 0.1}]
via via2 [expr {$vddx - 0.4}] [expr {$rt - 0.5}] [expr {$vddx + 0.4}] [expr {$rt - 0.1}] 0.05 0.05
rect metal3 [expr {$vddx - 0.5}] [expr {$rt - 0.55}] [expr {$vddx + 0.5}] $top

# Ports
# label each port on a shape of the top cell, in the symbol's order
puts "moltia_follower: ports"
set dx [centre $ccleft 0]
port_label VDD metal3 [expr {$vddx - 0.5}] [expr {$top - 1.0}] [expr {$vddx + 0.5}] $top 1
port_label VSS metal3 $nl [lindex $vssrail 0] [expr {$nl + 1.0}] [lindex $vssrail 1] 2
port_label D metal6 [expr {$dx - 1.0}] 0 [expr {$dx + 1.0}] 2.0 3
port_label DF metal3 [expr {$edge - 1.0}] [lindex $dfbus 0] $edge [lindex $dfbus 1] 4
port_label S2 metal3 [expr {$edge - 1.0}] [lindex $m5s2 0] $edge [lindex $m5s2 1] 5
port_label VCTRL metal3 [expr {$edge - 1.0}] [expr {$vy - 0.2}] $edge [expr {$vy + 0.2}] 6
port_label IBN metal3 0 [expr {$ibngate - 0.2}] 1.0 [expr {$ibngate + 0.2}] 7
port_label IBP metal4 0 [expr {$ibpgate - 0.3}] 1.0 [expr {$ibpgate + 0.3}] 8
port_label IPR metal3 0 [expr {$iprgate - 0.2}] 1.0 [expr {$iprgate + 0.2}] 9

finish moltia_follower
