# moltia_drive layout
source [file join [file dirname [info script]] draw.tcl]
start moltia_drive

# floor plan
set capunit 19.5
set cappitch 22.0
set capx 2.0
set capy 1.5
set channel 1.8
set ringy 0.0
set wide 0.6
set margin 1.2
set ngap 0.62
set rowgap 1.0
set reach 0.48

# Capacitor C3
puts "moltia_drive: C3"

# place C3 as 2 x 2 units in parallel, because the generator stops at 30 um
set capdefs {}
for {set row 0} {$row < 2} {incr row} {
    for {set col 0} {$col < 2} {incr col} {
        unit capdefs XC3_${row}_$col cap_cmim [list w $capunit l $capunit] \
            [expr {$capx + $col * $cappitch}] [expr {$capy + $row * $cappitch}]
    }
}
lassign [bbox XC3_0_0] cx1 cy1
lassign [bbox XC3_1_1] - - cx2 cy2
proc centre {name} {
    lassign [bbox $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
set mid0 [centre XC3_0_0]
set mid1 [centre XC3_1_1]

# lay one S2 sheet in Metal5 under the units
rect metal5 $cx1 $cy1 $cx2 $cy2

# join the top plates in TopMetal1
foreach name {XC3_0_0 XC3_1_1} {
    lassign [centre $name] xc yc
    rect metal6 [lindex $mid0 0] [expr {$yc - 1}] [lindex $mid1 0] [expr {$yc + 1}]
    rect metal6 [expr {$xc - 1}] [lindex $mid0 1] [expr {$xc + 1}] [lindex $mid1 1]
}

# take S2 out to the west edge on Metal4, with its Via4 clear of the MIM (MIM.i)
set s2y [expr {($cy1 + $cy2) / 2.0}]
rect metal5 0 [expr {$s2y - 1.0}] $cx1 [expr {$s2y + 1.0}]
via via4 0.3 [expr {$s2y - 0.6}] [expr {$cx1 - 0.9}] [expr {$s2y + 0.6}]
rect metal4 0 [expr {$s2y - 0.7}] [expr {$cx1 - 0.8}] [expr {$s2y + 0.7}]
set ringx [expr {$cx2 + $channel}]

# Transistor rows
puts "moltia_drive: M8, M0, M9, M0C and the pseudo-resistors"

# Leave Via1 off the 0.5 um gates: their Metal2 pads would be under the minimum area.
set m8params {w 8 l 0.5 nf 14 m 1 guard 0 viagate 0}
set m0params {w 8 l 0.5 nf 1 m 1 guard 0 viagate 0}
set m9params {w 4 l 0.5 nf 7 m 1 guard 0 viagate 0}
set m0cparams {w 2 l 0.5 nf 1 m 1 guard 0 viagate 0}
set m9dummy {w 4 l 0.5 nf 1 m 1 guard 0 viagate 0}
set smallparams {w 1 l 1 nf 1 m 1 guard 0}

# move a placed cell so its vertical centre is at y and its left edge at x, or its right edge for side right
proc align {name x y {side left}} {
    lassign [bbox $name] x1 y1 x2 y2
    set left [expr {$side eq "right" ? $x - ($x2 - $x1) : $x}]
    return [moveto $name $left [expr {$y - ($y2 - $y1) / 2.0}]]
}

proc place {cache name kind params x y {side left}} {
    upvar $cache defs
    unit defs $name $kind $params $x $y
    return [align $name $x $y $side]
}

# read the row heights from M0 and M9a
set defs {}
set rowbottom [expr {$ringy + $wide + $margin}]
lassign [unit defs XM0 sg13_hv_nmos $m0params $ringx $rowbottom] - y1 - y2
set yc1 [expr {($y1 + $y2) / 2.0}]
lassign [unit defs XM9a sg13_hv_nmos $m9params $ringx [expr {$y2 + $rowgap}]] - y1 - y2
set yc2 [expr {($y1 + $y2) / 2.0}]
set m9top $y2

# place the pseudo-resistors beside the M9 row: MPA, MPB, MR
set x [expr {$ringx + $wide + $margin}]
foreach name {XMPA XMPB XMR} {
    lassign [place defs $name sg13_hv_nmos $smallparams $x $yc2] - - x2
    set x [expr {$x2 + $ngap}]
}
set groupend [expr {$x - $ngap}]

# place the M9 row: dummy, M9a, M0C, M9b, dummy
lassign [place defs XM9E1 sg13_hv_nmos $m9dummy [expr {$groupend + 1.0}] $yc2] - - x2
lassign [align XM9a [expr {$x2 + $ngap}] $yc2] - - x2
set x [expr {$x2 + $ngap}]
foreach {name params} [list XM0C $m0cparams XM9b $m9params XM9E2 $m9dummy] {
    lassign [place defs $name sg13_hv_nmos $params $x $yc2] - - x2
    set x [expr {$x2 + $ngap}]
}
lassign [bbox XM0C] mx1 - mx2
set xm [expr {($mx1 + $mx2) / 2.0}]

# centre the M8 row on M0 under M0C: dummy, M8a, M0, M8b, dummy
lassign [align XM0 $mx1 $yc1] m0x1 - m0x2
lassign [place defs XM8a sg13_hv_nmos $m8params [expr {$m0x1 - $ngap}] $yc1 right] x1
place defs XM8E1 sg13_hv_nmos $m0params [expr {$x1 - $ngap}] $yc1 right
lassign [place defs XM8b sg13_hv_nmos $m8params [expr {$m0x2 + $ngap}] $yc1] - - x2
place defs XM8E2 sg13_hv_nmos $m0params [expr {$x2 + $ngap}] $yc1

# ring every transistor with p+ on VSS
set ringx2 [expr {[lindex [bbox XM8E2] 2] + $margin + $wide}]
set ringy2 [expr {$m9top + $margin + $wide}]
ring hvpsub $ringx $ringy $ringx2 $ringy2 $wide
puts [format "moltia_drive: ring %.2f %.2f %.2f %.2f, M0 at %.2f" $ringx $ringy $ringx2 $ringy2 $xm]

# Row wiring
puts "moltia_drive: row buses"

# set the Metal3 buses over the strips from the row centres
set m8buses [list VSS [list [expr {$yc1 - 3.75}] [expr {$yc1 - 2.05}]] \
                  D0 [list [expr {$yc1 - 1.55}] [expr {$yc1 + 0.45}]] \
                  D8 [list [expr {$yc1 + 0.95}] [expr {$yc1 + 3.75}]]]
set m9buses [list D8 [list [expr {$yc2 - 1.75}] [expr {$yc2 - 0.15}]] \
                  OUT [list [expr {$yc2 + 0.15}] [expr {$yc2 + 1.75}]] \
                  D0 [list [expr {$yc2 - 0.75}] [expr {$yc2 + 0.75}]] \
                  REF [list [expr {$yc2 - 0.75}] [expr {$yc2 + 0.75}]]]

# strap each strip to the bus of its net, with one bus piece per device
proc straps {name fingers nets buses} {
    set xs [strips $name $fingers]
    foreach net [lsort -unique $nets] {
        lassign [dict get $buses $net] y1 y2
        set first ""
        foreach x $xs strip $nets {
            if {$strip ne $net} continue
            via via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}] 0 0.05
            if {$first eq ""} {set first $x}
            set last $x
        }
        rect metal3 [expr {$first - 0.25}] $y1 [expr {$last + 0.25}] $y2
    }
}

# nets of the strips, alternating from the first
proc alternate {first second fingers} {
    set nets {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend nets [expr {$i % 2 ? $second : $first}]
    }
    return $nets
}

straps XM8a 14 [alternate VSS D8 14] $m8buses
straps XM8b 14 [alternate VSS D8 14] $m8buses
straps XM0 1 {D0 VSS} $m8buses
straps XM9a 7 [alternate OUT D8 7] $m9buses
straps XM9b 7 [alternate D8 OUT 7] $m9buses
straps XM0C 1 {D0 REF} $m9buses

# run the M8 row buses across the row, VSS out to both ring sides
lassign [dict get $m8buses VSS] y1 y2
rect metal3 $ringx $y1 $ringx2 $y2
foreach x [list $ringx [expr {$ringx2 - $wide}]] {
    via via1 [expr {$x + 0.1}] [expr {$y1 + 0.1}] [expr {$x + $wide - 0.1}] [expr {$y2 - 0.1}]
    via via2 [expr {$x + 0.1}] [expr {$y1 + 0.1}] [expr {$x + $wide - 0.1}] [expr {$y2 - 0.1}] 0.05 0.05
}
lassign [dict get $m8buses D8] y1 y2
rect metal3 [lindex [strips XM8a 14] 0] $y1 [lindex [strips XM8b 14] end] $y2

# Gates
puts "moltia_drive: gates"

# join a device's gate contacts along both pad rows on Metal1
proc gate_lines {name fingers} {
    set pads [gate_pads $name $fingers]
    lassign [lindex $pads 0] xa ya
    lassign [lindex $pads end] xe
    lassign [term $name [expr {$fingers == 1 ? "D" : "D0"}]] - middle
    foreach y [list $ya [expr {2 * $middle - $ya}]] {
        rect metal1 [expr {$xa - 0.215}] [expr {$y - 0.105}] [expr {$xe + 0.215}] [expr {$y + 0.105}]
    }
    return $pads
}

# run Metal1 up or down from a gate contact to a Via1 pad clear of the strips, then Via2
proc gate_via {x y reach} {
    set tip [expr {$y + $reach}]
    rect metal1 [expr {$x - 0.215}] [expr {min($y, $tip) - 0.105}] [expr {$x + 0.215}] [expr {max($y, $tip) + 0.105}]
    via via1 [expr {$x - 0.1}] [expr {$tip - 0.1}] [expr {$x + 0.1}] [expr {$tip + 0.1}]
    dot via2 $x $tip 0.1
    return [list $x $tip]
}

set m8apads [gate_lines XM8a 14]
set m8bpads [gate_lines XM8b 14]
set m9apads [gate_lines XM9a 7]
set m9bpads [gate_lines XM9b 7]
gate_lines XM0 1
gate_lines XM0C 1

# join the M8 halves in Metal3 over M0 (G8)
lassign [gate_via {*}[lindex $m8apads end] $reach] xa g8y
lassign [gate_via {*}[lindex $m8bpads 0] $reach] xb
rect metal3 [expr {$xa - 0.2}] [expr {$g8y - 0.2}] [expr {$xb + 0.2}] [expr {$g8y + 0.2}]

# join the M9 gates and drop to the lower M0C gate (IBN)
lassign [lindex $m9apads end] xa ya
lassign [lindex $m9bpads 0] xb
lassign [term XM0C G] gx gy
rect metal1 [expr {$xa - 0.215}] [expr {$ya - 0.105}] [expr {$xb + 0.215}] [expr {$ya + 0.105}]
rect metal1 [expr {$gx - 0.215}] [expr {$gy - 0.105}] [expr {$gx + 0.215}] [expr {$ya + 0.105}]

# take the M0 gate out from its bottom contact (REF)
lassign [term XM0 G] gx gy
lassign [term XM0 D] - dy
lassign [gate_via $gx [expr {2 * $dy - $gy}] -$reach] - m0gate
set refx [lindex [strips XM0C 1] 1]
set d0x [lindex [strips XM0C 1] 0]
rect metal3 [expr {$gx - 0.2}] [expr {$m0gate - 0.2}] [expr {$refx + 0.2}] [expr {$m0gate + 0.2}]

# Verticals
puts "moltia_drive: D0, REF and D8"

# one Via3 or Via4 cut with 0.1 um of metal around it
proc cut {kind x y} {
    via $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0.1 0.1
}

# centre line of a bus
proc middle {buses net} {
    lassign [dict get $buses $net] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# join the M0 drain to the M0C source (D0)
set m8d0 [middle $m8buses D0]
set m9d0 [middle $m9buses D0]
riser $d0x $m8d0 $m9d0
cut via3 $d0x $m8d0
cut via3 $d0x $m9d0

# set the Metal5 levels over the ring top, REF and IBN on the lower one
set biasy [expr {$m9top + 0.6}]
set outy [expr {$m9top + 1.4}]

# raise REF from the M0 gate through the M0C drain
riser $refx $m0gate $biasy
cut via3 $refx $m0gate
cut via3 $refx [middle $m9buses REF]
cut via4 $refx $biasy

# raise D8 and OUT, mirrored about M0C
set m8d8 [middle $m8buses D8]
set m9d8 [middle $m9buses D8]
set m9out [middle $m9buses OUT]
set outx {}
foreach {name d8 out} {XM9a {1 5} {0 2} XM9b {2 6} {5 7}} {
    set xs [strips $name 7]
    foreach i $d8 {
        set x [lindex $xs $i]
        riser $x $m8d8 $m9d8
        cut via3 $x $m8d8
        cut via3 $x $m9d8
    }
    foreach i $out {
        set x [lindex $xs $i]
        riser $x $m9out $outy
        cut via3 $x $m9out
        cut via4 $x $outy
        lappend outx $x
    }
}

# Dummies
puts "moltia_drive: dummies"

# tie an M8 row dummy to the ring side at x: strips across the middle, gates along both pad rows
proc ground {name ringside} {
    lassign [strips $name 1] xd xs
    lassign [term $name D] - dy
    lassign [term $name G] gx gy
    set far [expr {$ringside < $xd ? $xs + 0.15 : $xd - 0.15}]
    rect metal1 $ringside [expr {$dy - 0.3}] $far [expr {$dy + 0.3}]
    foreach y [list $gy [expr {2 * $dy - $gy}]] {
        rect metal1 $ringside [expr {$y - 0.105}] [expr {$gx + ($ringside < $gx ? 0.215 : -0.215)}] [expr {$y + 0.105}]
    }
}
ground XM8E1 [expr {$ringx + 0.3}]
ground XM8E2 [expr {$ringx2 - 0.3}]

# short an M9 row dummy on Metal1 and drop it to the M8 VSS bus
proc short {name vss} {
    lassign [strips $name 1] xd xs
    lassign [term $name D] - dy
    lassign [term $name G] gx gy
    set low [expr {2 * $dy - $gy}]
    rect metal1 [expr {$xd - 0.15}] [expr {$dy - 0.3}] [expr {$xs + 0.15}] [expr {$dy + 0.3}]
    foreach y [list $gy $low] {
        rect metal1 [expr {$xd - 0.15}] [expr {$y - 0.105}] [expr {$gx + 0.215}] [expr {$y + 0.105}]
    }
    rect metal1 [expr {$xd - 0.15}] [expr {$low - 0.105}] [expr {$xd + 0.15}] [expr {$gy + 0.105}]
    dot via2 $xs $dy 0
    cut via3 $xs $dy
    riser $xs $vss $dy
    cut via3 $xs $vss
}
set m8vss [middle $m8buses VSS]
short XM9E1 $m8vss
short XM9E2 $m8vss

# Pseudo-resistors
puts "moltia_drive: MPA, MPB and MR"

# stack vias on the strips: G8 then REF on MPA and MPB, REF then IPR on MR
lassign [strips XMPA 1] g8a refa
lassign [strips XMPB 1] g8b refb
lassign [strips XMR 1] refr iprx
set yg $yc2
foreach x [list $g8a $refa $g8b $refb $refr $iprx] {
    stack 4 $x $yg
}

# run G8 in Metal4 below the group to the first M8a gate
riser $g8a $yg $g8y
riser $g8b $yg $g8y
lassign [gate_via {*}[lindex $m8apads 0] $reach] xf
rect metal3 [expr {$g8b - 0.2}] [expr {$g8y - 0.2}] [expr {$xf + 0.2}] [expr {$g8y + 0.2}]
cut via3 $g8b $g8y

# run REF in Metal5 above the group to the REF riser
foreach x [list $refa $refb $refr] {
    riser $x $yg $biasy
    cut via4 $x $biasy
}
rect metal5 [expr {$refa - 0.2}] [expr {$biasy - 0.2}] [expr {$refx + 0.2}] [expr {$biasy + 0.2}]

# join the IPR gates in Metal3 to MR's drain and the port riser
set ipry [expr {$yg + 1.5}]
foreach name {XMPA XMPB XMR} {
    lassign [term $name G] gx gy
    dot via2 $gx $gy 0
    rect metal3 [expr {$gx - 0.2}] $gy [expr {$gx + 0.2}] $ipry
}
rect metal3 [expr {[lindex [term XMPA G] 0] - 0.2}] [expr {$ipry - 0.2}] [expr {$iprx + 0.2}] [expr {$ipry + 0.2}]
riser $iprx [expr {$ringy + 0.2}] $ipry
cut via3 $iprx $ipry

# bring the C3 top plate down to G8
puts "moltia_drive: G8 and S2"

# Via4 must keep clear of the MIM (MIM.i), so the TopVia1 lands on a Metal5 island beside C3.
set islandx1 [expr {$cx2 + 0.3}]
set islandx2 [expr {$ringx - 0.1}]
set islandmid [expr {($islandx1 + $islandx2) / 2.0}]
set platey [expr {$g8y + 1.6}]
rect metal5 $islandx1 [expr {$g8y - 0.4}] $islandx2 [expr {$platey + 0.6}]
cut via4 $islandmid $g8y
via via5 [expr {$islandmid - 0.31}] [expr {$platey - 0.31}] [expr {$islandmid + 0.31}] [expr {$platey + 0.31}]
rect metal6 [lindex $mid1 0] [expr {$platey - 1.0}] $islandx2 [expr {$platey + 1.0}]
rect metal4 [expr {$islandmid - 0.2}] [expr {$g8y - 0.2}] [expr {$g8a + 0.2}] [expr {$g8y + 0.2}]
rect metal4 [expr {$g8a - 0.2}] [expr {$g8y - 0.2}] [expr {$g8b + 0.2}] [expr {$g8y + 0.2}]

# Resistors
puts "moltia_drive: RB and RL"

# Draw RB and RL each as one strip with a dummy beside it, turned to lie along
# the top edge with R1 to the east. RB runs above C3 with its dummy on the edge,
# and RL lies under RB over the ring with its dummy below.
set rbparams {w 0.5 l 86 nx 2 b 0 bar 0 guard 0}
set rlparams {w 2 l 32.8 nx 2 b 0 bar 0 guard 0}
# RL stands off RB so their EXTBlock margins keep 0.31 um apart (EXTB.b)
set extgap 0.7

# place a strip cell turned a quarter, which keeps its lower left at x y
proc lay {name params x y} {
    device $name rppd $params $x $y
    select cell $name
    rotate 90
    select clear
    return [bbox $name]
}
lassign [lay XRB $rbparams 0.5 [expr {$cy2 + 0.5}]] - rby1 rbx2
lassign [lay XRL $rlparams 0 0] - - x2 y2
moveto XRL [expr {($ringx + $ringx2 - $x2) / 2.0}] [expr {$rby1 - $extgap - $y2}]
extblock {XRB XRL}

# the dummy rail of RB runs down past its east end, and the east edge lies beyond it
set rail [expr {$rbx2 + 0.5}]
set east [expr {$rail + 0.5}]

# pad every head used on Metal2, above the minimum area
proc head {name label} {
    lassign [term $name $label] x y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    return [list $x $y]
}

# take REF from the west end of RB back over the dummy, and down beside C3 to the REF level
lassign [head XRB R2_1] x y
lassign [term XRB R2_0] - dy
set refdrop [expr {($cx2 + $ringx) / 2.0}]
dot via2 $x $y 0
rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$dy + 0.2}]
rect metal3 [expr {$x - 0.2}] [expr {$dy - 0.2}] [expr {$refdrop + 0.2}] [expr {$dy + 0.2}]
cut via3 $refdrop $dy
riser $refdrop $biasy $dy
cut via4 $refdrop $biasy
rect metal5 [expr {$refdrop - 0.2}] [expr {$biasy - 0.2}] $refa [expr {$biasy + 0.2}]

# take IBN from the east end of RB down past the ring to the IBN level
lassign [head XRB R1_1] ibneast y
dot via2 $ibneast $y 0
cut via3 $ibneast $y
riser $ibneast $biasy $y
cut via4 $ibneast $biasy
lassign [gate_via {*}[lindex $m9bpads 2] $reach] ibnpad ibngate
cut via3 $ibnpad $ibngate
riser $ibnpad $ibngate $biasy

# connect OUT at the west end of RL, and take VDD from its east end to the east edge
lassign [head XRL R2_0] ox oy
dot via2 $ox $oy 0
cut via3 $ox $oy
riser $ox $outy $oy
cut via4 $ox $outy
lassign [head XRL R1_0] vx vy
dot via2 $vx $vy 0
rect metal3 [expr {$vx - 0.2}] [expr {$vy - 0.3}] $east [expr {$vy + 0.3}]

# short a dummy strip end to end on Metal1, and take it down a rail at x onto the ring top
proc dummy {name index rail} {
    global ringx2 ringy2 wide
    lassign [head $name R2_$index] xw y
    lassign [head $name R1_$index] xe
    rect metal1 [expr {$xw - 0.15}] [expr {$y - 0.15}] [expr {max($xe, $rail) + 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {$rail - 0.15}] [expr {$ringy2 - $wide}] [expr {$rail + 0.15}] [expr {$y + 0.15}]
    if {$rail > $ringx2} {
        rect metal1 [expr {$ringx2 - $wide}] [expr {$ringy2 - $wide}] [expr {$rail + 0.15}] $ringy2
    }
}
dummy XRL 1 [lindex [term XRL R1_1] 0]
dummy XRB 0 $rail

# run OUT and IBN in Metal5 to the east
set outx1 [expr {min($ox, [lindex $outx 0]) - 0.2}]
rect metal5 $outx1 [expr {$outy - 0.2}] $east [expr {$outy + 0.2}]
set ibnx [expr {$ringx2 - $wide - 0.6}]
rect metal5 [expr {$ibnpad - 0.2}] [expr {$biasy - 0.2}] [expr {$ibneast + 0.2}] [expr {$biasy + 0.2}]
cut via4 $ibnpad $biasy
cut via4 $ibnx $biasy
riser $ibnx [expr {$ringy + 0.2}] $biasy

# Ports
# label each port on a shape of the top cell, in the schematic's order
puts "moltia_drive: ports"
port_label VDD metal3 [expr {$east - 1}] [expr {$vy - 0.3}] $east [expr {$vy + 0.3}] 1
port_label VSS metal1 [expr {$xm - 1}] $ringy [expr {$xm + 1}] [expr {$ringy + $wide}] 2
port_label S2 metal4 0 [expr {$s2y - 0.7}] 1.2 [expr {$s2y + 0.7}] 3
port_label OUT metal5 [expr {$east - 1}] [expr {$outy - 0.2}] $east [expr {$outy + 0.2}] 4
port_label IBN metal4 [expr {$ibnx - 0.2}] $ringy [expr {$ibnx + 0.2}] [expr {$ringy + 1}] 5
port_label IPR metal4 [expr {$iprx - 0.2}] $ringy [expr {$iprx + 0.2}] [expr {$ringy + 1}] 6

finish moltia_drive
