# moltia_bias layout

source [file join [file dirname [info script]] draw.tcl]
start moltia_bias

set defs {}
set gap 0.62
set clear 1.2
set pclear 0.8
set ringwidth 0.6
set trackpitch 0.7

# drop from device Metal2 to Metal4
proc drop {x y} {
    dot via2 $x $y 0
    dot via3 $x $y
}

# 0.4 um Metal3 track
proc track {y x1 x2} {
    rect metal3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# place a row left to right, each name with its own parameters, and return the next free x
proc row {kind units x y step} {
    global defs
    foreach {name params} $units {
        unit defs $name $kind $params $x $y
        set x [expr {[lindex [bbox $name] 2] + $step}]
    }
    return $x
}

# join gate pads on Metal1 along their row
proc gateline {pads} {
    set xs [lmap pad $pads {lindex $pad 0}]
    set y [lindex $pads 0 1]
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.105}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.105}]
}

# mirror the top gate pad downward
proc bottompad {name} {
    lassign [term $name G] gx gy
    set middle [lindex [term $name D] 1]
    return [list $gx [expr {2 * $middle - $gy}]]
}

# short a dummy's strips and top gate pad to a tap bar on its left or right
proc tie {name edge} {
    lassign [strips $name 1] xd xs
    set mid [lindex [term $name D] 1]
    lassign [term $name G] gx gy
    set far [expr {$edge < $xd ? $xs + 0.15 : $xd - 0.15}]
    rect metal1 [expr {min($edge, $far)}] [expr {$mid - 0.3}] [expr {max($edge, $far)}] [expr {$mid + 0.3}]
    set pad [expr {$edge < $xd ? $gx + 0.2 : $gx - 0.2}]
    rect metal1 [expr {min($edge, $pad)}] [expr {$gy - 0.105}] [expr {max($edge, $pad)}] [expr {$gy + 0.105}]
}

# join a drain strip to its gate
proc diode {xd yd gx gy} {
    rect metal1 [expr {min($xd, $gx) - 0.15}] [expr {min($yd, $gy) - 0.105}] \
        [expr {max($xd, $gx) + 0.15}] [expr {max($yd, $gy) + 0.105}]
}

# connect Metal3 down to a tap bar
# The vias stay 0.12 um inside the bar, so their Metal1 never sticks out past the tap's own
# and leaves a notch beside a tie bar.
proc tapvia {x1 y1 x2 y2} {
    via via1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    via via2 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}] 0.05 0.05
}

# NMOS devices
puts "moltia_bias: NMOS rows"

set nunit {w 2 l 2 nf 1 m 1 guard 0}
set ncascode {w 2 l 1 nf 1 m 1 guard 0}
set nlong {w 1 l 10 nf 1 m 1 guard 0}
set order {E1 4 2 0 1 3 E2}

# place MN5 along the bottom
set xf [expr {$ringwidth + $clear}]
device XMN5 sg13_hv_nmos {w 0.5 l 32 nf 1 m 1 guard 0} $xf [expr {$ringwidth + $clear}]
set yn1 [expr {[lindex [bbox XMN5] 3] + $clear}]

# place MNF in its own compartment
unit defs XMNF sg13_hv_nmos $nlong $xf $yn1
set divider [expr {[lindex [bbox XMNF] 2] + $clear}]

# Place the left cascode dummy first, because its width sets where each cascode source falls.
set xn [expr {$divider + $ringwidth + $clear}]
unit defs XMNCE1 sg13_hv_nmos $ncascode $xn $yn1
lassign [bbox XMNCE1] cx1 cy1 cx2 cy2
set unitd [expr {[lindex [term XMNCE1 D] 0] - $cx1}]
set unitshift [expr {($cx2 - $cx1) - 2 * $unitd}]

# place the mirror row about MN0
set units {}
foreach tag $order {
    lappend units XMN$tag $nunit
}
set nrowright [row sg13_hv_nmos $units [expr {$xn + $unitshift}] $yn1 $gap]
set yn2 [expr {[lindex [bbox XMN0] 3] + $gap}]

# place each cascode over its unit
foreach tag $order {
    set x [expr {[lindex [bbox XMN$tag] 0] - $unitshift}]
    if {$tag eq "E1"} {
        moveto XMNCE1 $x $yn2
    } else {
        unit defs [expr {[string match E* $tag] ? "XMNC$tag" : "XMN${tag}C"}] sg13_hv_nmos $ncascode $x $yn2
    }
}

# place MNFO turned, its drain toward the divider
unit defs XMNFO sg13_hv_nmos $nlong $xf $yn2
select cell XMNFO
sideways
select clear

set ntop [expr {max([lindex [bbox XMN0C] 3], [lindex [bbox XMNFO] 3]) + $clear}]
set nright [expr {$nrowright - $gap + $clear}]

# PMOS devices
puts "moltia_bias: PMOS rows"

set cascode {w 8 l 1 nf 4 m 1 guard 0}
set cascodedummy {w 8 l 1 nf 1 m 1 guard 0}
set punit {w 4 l 2 nf 1 m 1 guard 0}

# stack channel tracks between rings
set channel [expr {$ntop + $ringwidth + 0.5 + 0.2}]
foreach net {IPR_F IREF IBP_S IBP_F PC} {
    set ty($net) $channel
    set channel [expr {$channel + $trackpitch}]
}
set pbottom [expr {$channel - $trackpitch + 0.2 + 0.5}]
set px [expr {$ringwidth + $pclear}]

# place the cascode row
set y2 [expr {$pbottom + $ringwidth + $pclear}]
unit defs XMPE1 sg13_hv_pmos $cascodedummy $px $y2

# The generated PMOS cells carry their well margin, and the rows let the margins overlap.
set pmargin [expr {[lindex [term XMPE1 D] 0] - $px - $unitd}]
set pstep [expr {$gap - 2 * $pmargin}]
set p2right [row sg13_hv_pmos [list XMP2C $cascode XMP3C $cascode XMP4C $cascode XMP0C $cascode \
    XMPCB {w 4 l 3 nf 1 m 1 guard 0} XMPE2 $cascodedummy] [expr {[lindex [bbox XMPE1] 2] + $pstep}] $y2 $pstep]

# place mirror halves about MP0
set y1 [expr {[lindex [bbox XMP0C] 3] - $pmargin + $pclear}]
set units [list XMPE3 $punit]
foreach tag {4a 3a 2a 0a 0b 2b 3b 4b} {
    lappend units XMP$tag $punit
}
lappend units XMPE4 $punit
set p1right [row sg13_hv_pmos $units $px $y1 $pstep]

# place pseudo-resistor sources above
set pdivider [expr {[lindex [bbox XMP0a] 3] + $pclear}]
set y3 [expr {$pdivider + $ringwidth + $pclear}]
set p3right [row sg13_hv_pmos [list XMPS {w 5 l 1 nf 2 m 1 guard 0} XMPF {w 1 l 10 nf 1 m 1 guard 0} \
    XMPSO {w 1 l 10 nf 1 m 1 guard 0} XMPDO {w 1 l 10 nf 1 m 1 guard 0}] $px $y3 $pstep]
select cell XMPDO
sideways
select clear
set ptop [expr {[lindex [bbox XMPS] 3] + $pclear}]

# move MN5 under the NS trunk
set nsx [lindex [term XMPS D0] 0]
lassign [bbox XMN5] mx1 my1
moveto XMN5 [expr {$mx1 + $nsx + 0.15 - [lindex [term XMN5 D] 0]}] $my1

# draw rings around both groups
set right [expr {max($nright, $p1right - $pstep + $pclear, $p2right - $pstep + $pclear, \
    $p3right - $pstep + $pclear, [lindex [bbox XMN5] 2] + $clear)}]
set outer [expr {$right + $ringwidth}]

puts "moltia_bias: rings"
ring hvpsub 0 0 $outer [expr {$ntop + $ringwidth}]
tap hvpsub $divider [expr {$yn1 - $clear / 2}] [expr {$divider + $ringwidth}] [expr {$ntop + $ringwidth}]
ring hvnsub 0 $pbottom $outer [expr {$ptop + $ringwidth}]
tap hvnsub 0 $pdivider $outer [expr {$pdivider + $ringwidth}]
rect nwell -0.7 [expr {$pbottom - 0.7}] [expr {$outer + 0.7}] [expr {$ptop + $ringwidth + 0.7}]
set edge [expr {$outer + 0.7}]
set pedge [expr {$ptop + $ringwidth + 0.7}]

# NMOS wiring
puts "moltia_bias: NMOS wiring"

# strap sources to the VSS bus
# Tie bars end in the middle of a tap bar, because the tap's Metal1 starts 0.02 um inside its edge.
set vss1 [expr {$yn1 + 0.55}]
set vss2 [expr {$yn1 + 0.95}]
rect metal3 $divider $vss1 $outer $vss2
tapvia $divider [expr {$vss1 - 0.1}] [expr {$divider + $ringwidth}] [expr {$vss2 + 0.1}]
tapvia $right [expr {$vss1 - 0.1}] $outer [expr {$vss2 + 0.1}]
foreach tag {4 2 0 1 3} {
    dot via2 [lindex [term XMN$tag S] 0] [expr {($vss1 + $vss2) / 2}] 0
}
tie XMNE1 [expr {$divider + $ringwidth / 2}]
tie XMNE2 [expr {$right + $ringwidth / 2}]
tie XMNCE1 [expr {$divider + $ringwidth / 2}]
tie XMNCE2 [expr {$right + $ringwidth / 2}]

# raise drains to cascode sources
set dlow [expr {$yn1 + 1.7}]
set slow [expr {$yn2 + 0.8}]
set dhigh [expr {$yn2 + 1.7}]
foreach tag {4 2 0 1 3} {
    set x [lindex [term XMN$tag D] 0]
    drop $x $dlow
    drop $x $slow
    riser $x $dlow $slow
}

# join NB and IREF gates
gateline [lmap tag {4 2 0 1 3} {term XMN$tag G}]
gateline [lmap tag {4 2 0 1 3} {term XMN${tag}C G}]

# tie MN0 and MN0C as diodes
foreach name {XMN0 XMN0C} {
    lassign [term $name G] gx gy
    set x [lindex [term $name D] 0]
    dot via2 $gx $gy 0
    track $gy $gx $x
    dot via3 $x $gy
}

# drop NB to the MN5 gate
lassign [term XMN0 G] nbx nby
lassign [term XMN5 G] g5x g5y
dot via3 $nbx $nby
riser $nbx $nby $g5y
drop $nbx $g5y

# wire MN5 source and drain
widen XMN5
lassign [term XMN5 S] sx sy
rect metal1 [expr {$sx - 0.15}] [expr {$sy - 0.15}] [expr {$right + $ringwidth / 2}] [expr {$sy + 0.15}]
lassign [term XMN5 D] dx dy
set ns0 $dy
drop $nsx $dy

# wire MNF and MNFO
lassign [term XMNF D] dx dy
lassign [term XMNF G] fgx fgy
diode $dx $dy [expr {$dx + 0.45}] $fgy
lassign [bottompad XMNFO] ogx ogy
rect metal1 [expr {$dx + 0.25}] [expr {$fgy - 0.105}] [expr {$dx + 0.75}] [expr {$ogy + 0.105}]
lassign [term XMNF S] sx sy
rect metal1 [expr {$sx - 0.15}] [expr {$sy - 0.3}] [expr {$divider + $ringwidth / 2}] [expr {$sy + 0.3}]
lassign [term XMNFO S] sx sy
rect metal1 [expr {$ringwidth / 2}] [expr {$sy - 0.3}] [expr {$sx + 0.15}] [expr {$sy + 0.3}]

# raise cascode drains to the channel
foreach tag {4 2 0 1 3} {
    set cdrain($tag) [lindex [term XMN${tag}C D] 0]
    drop $cdrain($tag) $dhigh
}
riser $cdrain(4) $dhigh $ty(IBP_S)
riser $cdrain(0) $dhigh $ty(IREF)
riser $cdrain(3) $dhigh $ty(IBP_F)
riser $cdrain(2) $dhigh $ty(PC)
foreach {tag net} {4 IBP_S 0 IREF 3 IBP_F 2 PC} {
    dot via3 $cdrain($tag) $ty($net)
}

# raise IPR_F from MNFO
lassign [term XMNFO D] iprfx iprfy
drop $iprfx $iprfy
riser $iprfx $iprfy $ty(IPR_F)
dot via3 $iprfx $ty(IPR_F)

# run channel tracks to the edges
set inner [expr {$edge - 0.2}]
track $ty(IPR_F) $iprfx $inner
track $ty(IREF) -0.5 $cdrain(0)
track $ty(IBP_S) $cdrain(4) $inner
track $ty(IBP_F) $cdrain(3) $inner

# PMOS wiring
puts "moltia_bias: PMOS wiring"

# strap cascode sources and drains
set yc2 [lindex [term XMP0C D0] 1]
set sy2 [expr {$yc2 - 3.2}]
array set dtrack [list XMP0C [expr {$yc2 + 3.2}] XMP2C [expr {$yc2 + 2.0}] XMP3C [expr {$yc2 + 0.8}] \
    XMP4C [expr {$yc2 - 0.4}]]
foreach name {XMP2C XMP3C XMP4C XMP0C} {
    set xs [strips $name 4]
    foreach x $xs kind {D S D S D} {
        if {$kind eq "S"} {
            dot via2 $x $sy2 0
        } else {
            dot via2 $x $dtrack($name) 0
        }
    }
    track $sy2 [lindex $xs 1] [lindex $xs 3]
    set first($name) [lindex $xs 0]
    set last($name) [lindex $xs 4]
}
foreach {name net} {XMP2C IBN_F XMP3C IBN_S XMP4C IBN_D} {
    track $dtrack($name) $first($name) $inner
}

# join PC gates and MPCB
set pcpads {}
foreach name {XMP2C XMP3C XMP4C XMP0C} {
    lappend pcpads {*}[gate_pads $name 4]
}
gateline $pcpads
set pcy [lindex $pcpads 0 1]
lassign [term XMPCB D] dx dy
lassign [term XMPCB G] gx gy
diode $dx $dy [expr {$dx + 0.45}] $gy
rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.105}] [expr {$gx + 0.15}] [expr {$pcy + 0.105}]
rect metal1 [lindex $pcpads end 0] [expr {$pcy - 0.105}] [expr {$gx + 0.15}] [expr {$pcy + 0.105}]

# bring PC up from MN2C
set best ""
foreach pad $pcpads {
    if {$best eq "" || abs([lindex $pad 0] - $cdrain(2)) < abs($best - $cdrain(2))} {
        set best [lindex $pad 0]
    }
}
if {abs($best - $cdrain(2)) < 0.25} {
    set best $cdrain(2)
} else {
    track $ty(PC) $cdrain(2) $best
    dot via3 $best $ty(PC)
}
riser $best $ty(PC) $pcy
drop $best $pcy

# tie MPCB source and dummies
lassign [term XMPCB S] sx sy
rect metal1 [expr {$sx - 0.15}] [expr {$sy - 0.3}] [expr {$right + $ringwidth / 2}] [expr {$sy + 0.3}]
tie XMPE1 [expr {$ringwidth / 2}]
tie XMPE2 [expr {$right + $ringwidth / 2}]

# strap the mirror row buses
set yc1 [lindex [term XMP0a D] 1]
array set bus [list VDD [expr {$yc1 + 1.5}] P0 [expr {$yc1 + 0.75}] P2 $yc1 P3 [expr {$yc1 - 0.75}] P4 [expr {$yc1 - 1.5}]]
rect metal3 0 [expr {$bus(VDD) - 0.2}] $outer [expr {$bus(VDD) + 0.2}]
tapvia 0 [expr {$bus(VDD) - 0.3}] $ringwidth [expr {$bus(VDD) + 0.3}]
tapvia $right [expr {$bus(VDD) - 0.3}] $outer [expr {$bus(VDD) + 0.3}]
foreach net {P0 P2 P3 P4} {
    track $bus($net) [lindex [term XMP4a D] 0] [lindex [term XMP4b D] 0]
}
foreach tag {4a 3a 2a 0a 0b 2b 3b 4b} {
    lassign [strips XMP$tag 1] xd xs
    dot via2 $xd $bus(P[string index $tag 0]) 0
    dot via2 $xs $bus(VDD) 0
}
tie XMPE3 [expr {$ringwidth / 2}]
tie XMPE4 [expr {$right + $ringwidth / 2}]

# feed the cascode sources
foreach {name net strip} {XMP2C P2 3 XMP3C P3 3 XMP4C P4 1 XMP0C P0 1} {
    set x [lindex [strips $name 4] $strip]
    dot via3 $x $sy2
    dot via3 $x $bus($net)
    riser $x $sy2 $bus($net)
}

# bring PR up from MN1C
set prpads [lmap tag {4a 3a 2a 0a 0b 2b 3b 4b} {bottompad XMP$tag}]
gateline $prpads
set pry [lindex $prpads 0 1]
riser $cdrain(1) $dhigh $dtrack(XMP0C)
dot via3 $cdrain(1) $dtrack(XMP0C)
set best ""
foreach pad $prpads {
    set x [lindex $pad 0]
    if {$x > $first(XMP0C) && ($best eq "" || abs($x - $last(XMP0C)) < abs($best - $last(XMP0C)))} {
        set best $x
    }
}
track $dtrack(XMP0C) [expr {min($first(XMP0C), $cdrain(1), $best)}] [expr {max($last(XMP0C), $cdrain(1), $best)}]
dot via3 $best $dtrack(XMP0C)
riser $best $dtrack(XMP0C) $pry
drop $best $pry

# wire MPS and the NS gates
puts "moltia_bias: pseudo-resistor row"
lassign [strips XMPS 2] d0 s1 d2
lassign [gate_pads XMPS 2] g0 g1
gateline [list $g0 $g1]
set mpsy [expr {[lindex [term XMPS D0] 1] + 2.0}]
diode $d0 $mpsy [lindex $g0 0] [lindex $g0 1]
diode $d2 $mpsy [lindex $g1 0] [lindex $g1 1]
set nspads [lmap name {XMPF XMPSO XMPDO} {term $name G}]
gateline $nspads
set nsy [lindex $nspads 0 1]
rect metal1 [expr {$d2 - 0.15}] [expr {$nsy - 0.105}] [lindex $nspads 0 0] [expr {$nsy + 0.105}]

# run the NS trunk
drop $nsx [expr {$y3 + 1.2}]
riser $nsx $ns0 [expr {$y3 + 1.2}]

# run VDD above the short rows
set vddy [expr {$y3 + 2.8}]
rect metal3 0 [expr {$vddy - 0.2}] $outer [expr {$vddy + 0.2}]
tapvia 0 [expr {$vddy - 0.3}] $ringwidth [expr {$vddy + 0.3}]
tapvia $right [expr {$vddy - 0.3}] $outer [expr {$vddy + 0.3}]
dot via2 $s1 $vddy 0
foreach name {XMPF XMPSO XMPDO} {
    lassign [term $name S] sx sy
    dot via2 $sx $sy 0
    rect metal3 [expr {$sx - 0.2}] [expr {$sy - 0.2}] [expr {$sx + 0.2}] $vddy
}

# drop PF to the MNF gate
lassign [term XMPF D] pfx pfy
drop $pfx $pfy
riser $pfx $pfy $fgy
drop $pfx $fgy

# take IPR_S and IPR_D out
lassign [term XMPSO D] sox soy
set iprsy [expr {$y3 + 4.0}]
drop $sox $soy
riser $sox $soy $iprsy
dot via3 $sox $iprsy
track $iprsy $sox $inner
lassign [term XMPDO D] dox doy
dot via2 $dox $doy 0
track $doy $dox $inner

# strap the supplies at the edges
rect metal3 0 0 $outer $ringwidth
tapvia 0 0 $outer $ringwidth
rect metal3 0 $ptop $outer $pedge
tapvia 0 $ptop $outer [expr {$ptop + $ringwidth}]

# Ports
# label each port on a shape of the top cell at the block edge, in the symbol's order
puts "moltia_bias: ports"
port_label VDD metal3 0 [expr {$pedge - 0.4}] 1.0 $pedge 1
port_label VSS metal3 0 0 1.0 0.4 2
port_label IREF metal3 -0.7 [expr {$ty(IREF) - 0.2}] 0.3 [expr {$ty(IREF) + 0.2}] 3
set portx [expr {$edge - 1.0}]
foreach {net y index} [list IBN_F $dtrack(XMP2C) 4 IBP_F $ty(IBP_F) 5 IPR_F $ty(IPR_F) 6 \
    IBN_S $dtrack(XMP3C) 7 IBP_S $ty(IBP_S) 8 IPR_S $iprsy 9 IBN_D $dtrack(XMP4C) 10 IPR_D $doy 11] {
    port_label $net metal3 $portx [expr {$y - 0.2}] $edge [expr {$y + 0.2}] $index
}

finish moltia_bias
