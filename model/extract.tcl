# moltia model parameters

source [file join [file dirname [file normalize [info script]]] .. scripts runs.tcl]

namespace eval extract {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # block run frequencies
    variable high 1e6
    variable low 1e3

    # clipping transient at the resonance of resonator 1, peaks over the last 4 cycles
    variable clipFrequency 1.147e6
    variable clipCycles 10
    variable clipSteps 100
    variable clipInput 2e-6
    variable clipDrive 0.4

    # gain-pin points of the M7 fit, from vctrl_lo to vctrl_hi
    variable gainPoints 7

    # fixture load and sense capacitances
    variable load 2e-12
    variable sense 100e-15

    # Closes a loop at DC and opens it at both block frequencies.
    variable open 1e15

    # moltia_va parameters in the order of the model
    variable names {
        idd giref
        c1 c2 cin rpr gm1 gx vin0 xhi xlo
        gmr gm4 cd vd0
        cc cg cgs rg2 a ro cs2 beta7 vth7 theta7 nvt7
        cc3 cg8 rg8 gm8 gout cout vout0 outhi outlo
        gclamp vknee
    }
}

proc extract::say {text} {
    puts "extract: $text"
    flush stdout
}

# complex numbers as {re im}
proc extract::cadd {x y} {
    list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]
}

proc extract::csub {x y} {
    list [expr {[lindex $x 0] - [lindex $y 0]}] [expr {[lindex $x 1] - [lindex $y 1]}]
}

proc extract::cmul {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}

proc extract::cdiv {x y} {
    lassign $x a b
    lassign $y c d
    set norm [expr {$c * $c + $d * $d}]
    if {$norm == 0.0} {
        error "extract: division by a zero phasor"
    }
    list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]
}

proc extract::cscale {x k} {
    list [expr {[lindex $x 0] * $k}] [expr {[lindex $x 1] * $k}]
}

# Solve a11 u + a12 v = b1, a21 u + a22 v = b2 for complex u and v
proc extract::solve2 {a11 a12 a21 a22 b1 b2} {
    set det [csub [cmul $a11 $a22] [cmul $a12 $a21]]
    set u [cdiv [csub [cmul $b1 $a22] [cmul $a12 $b2]] $det]
    set v [cdiv [csub [cmul $a11 $b2] [cmul $b1 $a21]] $det]
    list $u $v
}

# Real k that fits y = k x best, for complex x and y
proc extract::project {y x} {
    lindex [cdiv $y $x] 0
}

# Read "name = number" lines of an ngspice log
proc extract::values {path names} {
    set text [runs::slurp extract $path]

    # collect every value line, the last one of a name wins
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }

    # demand each name once, as a finite number
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "extract: $path has no value of $name"
        }
        set value [dict get $found $key]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "extract: $path gives $name as '$value'"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# Phasor of one probe from its _re and _im values
proc extract::phasor {values name} {
    list [dict get $values ${name}_re] [dict get $values ${name}_im]
}

# Fail on the ngspice faults that still exit 0
proc extract::check_log {path} {
    set text [runs::slurp extract $path]
    foreach pattern {
        {^\s*error}
        {timestep too small}
        {transient op}
        {source stepping failed}
        {singular matrix}
        {unrecognized parameter}
        {model issue}
    } {
        if {[regexp -nocase -line -- "^.*(?:$pattern).*$" $text line]} {
            error "extract: $path reports '[string trim $line]'"
        }
    }
}

# Write a deck, run ngspice on it and read its values
proc extract::simulate {folder name text names} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    file delete -force $log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "extract: ngspice failed on $deck, see $log: $message"
    }
    check_log $log
    values $log $names
}

# Default of one moltia_va parameter, as the model declares it
proc extract::default {name} {
    variable root
    set path [file join $root model moltia.va]
    set text [runs::slurp extract $path]
    if {![regexp -line "^\\s*parameter\\s+real\\s+$name\\s*=\\s*(\\S+)\\s+from" $text -> value]
        || ![string is double -strict $value]} {
        error "extract: $path declares no real parameter $name"
    }
    return $value
}

# Lines of moltia_loops, the channel with its loops brought out
proc extract::loops {spice} {
    set text [runs::slurp extract $spice]
    if {![regexp -nocase {\n\.subckt\s+moltia_loops\s[^\n]*\n(.*?)\n\.ends} "\n$text" -> body]} {
        error "extract: $spice has no subcircuit moltia_loops"
    }
    set lines {}
    foreach line [split $body \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    return $lines
}

# One block of the channel and its bias, as a subcircuit
# A wire load on a bias net goes with every block. One on a signal net goes only with the first block
# that reaches the net (IN and D with moltia_front, S2 with moltia_follower), so none is counted twice.
proc extract::block {spice cell subckt ports} {
    set instances {}
    set wires {}
    foreach line [loops $spice] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase XW* [lindex $fields 0]]} {
            lappend wires [list [lindex $fields 1] $line]
        } else {
            lappend instances [list [string tolower [lindex $fields end]] [lrange $fields 1 end-1] $line]
        }
    }

    # keep the bias and the block, and note which block reaches each net first
    set owner [dict create]
    set biasNets {}
    set kept {}
    foreach instance $instances {
        lassign $instance name nets line
        if {$name eq "moltia_bias"} {
            set biasNets [lrange $nets 3 end]
            lappend kept $line
            continue
        }
        foreach net $nets {
            if {![dict exists $owner $net]} {
                dict set owner $net $name
            }
        }
        if {$name eq $cell} {
            lappend kept $line
            set cellNets $nets
        }
    }
    if {![info exists cellNets] || [llength $biasNets] == 0} {
        error "extract: moltia_loops in $spice has no instance of $cell or moltia_bias"
    }
    foreach port $ports {
        if {$port ni {VDD VSS IREF} && $port ni $cellNets} {
            error "extract: $cell in moltia_loops has no net $port"
        }
    }

    # add the wire loads of those nets
    foreach wire $wires {
        lassign $wire net line
        if {$net in $biasNets || ([dict exists $owner $net] && [dict get $owner $net] eq $cell)} {
            lappend kept $line
        }
    }
    return ".subckt $subckt $ports\n[join $kept \n]\n.ends $subckt\n"
}

# Title and includes of every deck
proc extract::preamble {title header netlist} {
    variable root
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "extract: cannot read $path"
        }
    }
    set text "$title\n"
    foreach path [list $header $netlist $root/spice/moltia.spice $root/benches/fixture.spice] {
        append text ".include [file normalize $path]\n"
    }
    return $text
}

# Control lines that print the real and imaginary part of each probe
proc extract::probes {prefix probes} {
    set lines {}
    set names {}
    foreach {name expression} $probes {
        set vector ${prefix}_$name
        lappend lines "let ${vector}_re = real($expression)" "let ${vector}_im = imag($expression)" \
            "print ${vector}_re ${vector}_im"
        lappend names ${vector}_re ${vector}_im
    }
    list [join $lines \n] $names
}

# Control block of an op and one AC point at each block frequency
proc extract::ac_control {probes} {
    variable high
    variable low
    set text "set num_threads=1\nset numdgt=10\nop\n"
    set names {}
    foreach {tag frequency} [list lf $low hf $high] {
        lassign [probes $tag $probes] lines more
        append text "ac lin 1 $frequency $frequency\n$lines\n"
        lappend names {*}$more
    }
    list $text $names
}

# Supply, gain-pin range and temperature of the header
proc extract::corner {header} {
    set text [runs::slurp extract $header]
    set result [dict create]
    foreach name {vdd vctrl_lo vctrl_hi} {
        if {![regexp -line -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> value]
            || ![string is double -strict $value]} {
            error "extract: $header sets no .param $name"
        }
        dict set result $name $value
    }
    if {![regexp -line -nocase {^\.temp\s+(\S+)} $text -> temp] || ![string is double -strict $temp]} {
        error "extract: $header sets no .temp"
    }
    dict set result temp $temp
    return $result
}

# Gain-pin points from vctrl_lo to vctrl_hi
proc extract::gain_points {header} {
    variable gainPoints
    set corner [corner $header]
    set lo [dict get $corner vctrl_lo]
    set hi [dict get $corner vctrl_hi]
    set points {}
    for {set k 0} {$k < $gainPoints} {incr k} {
        lappend points [expr {$lo + ($hi - $lo) * $k / ($gainPoints - 1.0)}]
    }
    return $points
}

# The zt fixture around one channel, at one gain-pin setting
# Every node takes the suffix TAG, so several fixtures can share one deck.
proc extract::fixture {tag vctrl channel} {
    variable sense
    variable load
    return "
* resonator 1 into IN, Cp, the drive electrode, VCTRL at $vctrl
VDRIVE$tag DRIVE$tag 0 DC 0 AC 1
Xres$tag DRIVE$tag SENSE$tag resonator f0=1.147e6 q=2100 rm=1.2e6 c0=210e-18
VSENSE$tag SENSE$tag IN$tag 0
CP$tag IN$tag 0 $sense
Xsupply$tag VDD$tag IREF$tag VCTRL$tag supply vctrl={$vctrl}
$channel
CL$tag OUT$tag 0 $load
"
}

# Channel operating point in the zt fixture, at the highest gain
proc extract::run_op {header netlist folder} {
    set text [preamble "moltia extraction, channel operating point" $header $netlist]
    append text [fixture "" vctrl_lo "VSUPPLY VDD VDDC 0\nVREF IREF IREFC 0\nXchan VDDC 0 IREFC IN OUT VCTRL moltia"]
    append text "
.control
set num_threads=1
set numdgt=10
op
let op_vin = v(in)
let op_vx = v(xchan.xloops.xfront.x)
let op_vd = v(xchan.d)
let op_vs2 = v(xchan.xloops.s2)
let op_vout = v(out)
let op_idd = i(vsupply)
let op_iref = i(vref)
let op_viref = v(irefc)
print op_vin op_vx op_vd op_vs2 op_vout op_idd op_iref op_viref
.endc
.end"
    set result [simulate $folder extract_op $text {op_vin op_vx op_vd op_vs2 op_vout op_idd op_iref op_viref}]

    # check the levels, since a failed op can still print
    set vdd [dict get [corner $header] vdd]
    dict with result {}
    if {$op_vin < 1.0 || $op_vin > $vdd - 0.2 || abs($op_vx - $op_vin) > 0.05
        || $op_vd < 0.5 || $op_vd > 2.5 || abs($op_vs2 - $op_vd) > 0.1
        || $op_vout < 0.5 || $op_vout > $vdd - 0.1 || $op_idd <= 0 || $op_iref <= 0 || $op_viref <= 0} {
        error "extract: channel operating point off: IN $op_vin, X $op_vx, D $op_vd, S2 $op_vs2,\
               OUT $op_vout, IDD $op_idd, IREF $op_iref at $op_viref V"
    }
    return $result
}

# Front node equations at one frequency
# The loop is opened for AC between IN and FB. Run in drives IN with FB at AC ground, and run fb drives
# FB with IN at AC ground. Each holds the phasors in, fb, x, d and the currents iin and ifb into IN and
# FB. Run d holds the phasor d of the closed loop for a current i into D.
proc extract::solve_front {omega in fb d} {
    # solve C1 with the pseudo-resistor, from the current that X draws out of FB
    set y1 [cdiv [cscale [dict get $in ifb] -1.0] [dict get $in x]]

    # solve node X with IN at AC ground, and the load of FB itself
    set vx [dict get $fb x]
    set vfb [dict get $fb fb]
    set yx [cdiv [cmul $y1 [csub $vfb $vx]] $vx]
    set yfb [cdiv [csub [dict get $fb ifb] [cmul $y1 [csub $vfb $vx]]] $vfb]

    # solve M1 into X, and the input node
    set vin [dict get $in in]
    set gm1 [cdiv [cmul [cadd $y1 $yx] [dict get $in x]] [cscale $vin -1.0]]
    set yin [cadd [cdiv [dict get $in iin] $vin] $yfb]

    # solve the D admittance and the replica that drives it
    set yd [cdiv [dict get $d i] [dict get $d d]]
    set gmr [expr {-[lindex [cdiv [cmul $yd [dict get $in d]] $vin] 0]}]

    dict create cin [expr {[lindex $yin 1] / $omega}] \
        c1 [expr {[lindex $y1 1] / $omega}] g1 [lindex $y1 0] \
        gm1 [lindex $gm1 0] c2 [expr {[lindex $yx 1] / $omega}] gx [lindex $yx 0] \
        gmr $gmr gm4 [lindex $yd 0] cd [expr {[lindex $yd 1] / $omega}]
}

proc extract::run_front {header netlist folder} {
    variable root
    variable sense
    variable open
    variable high
    variable low
    set text [preamble "moltia extraction, first stage" $header $netlist]
    append text [block $root/spice/moltia.spice moltia_front front_block {VDD VSS IREF IN FB D}]
    append text "
* IN driven, FB at AC ground, loop closed at DC through LI
Xsi VDDI IREFI VCTRLI supply vctrl={vctrl_lo}
Xi VDDI 0 IREFI INI FBI DI front_block
LI INI FBI $open
VAI AI 0 DC 0 AC 1
CAI AI INI 1
VBI BI 0 DC 0
CBI BI FBI 1

* FB driven, IN at AC ground
Xsf VDDF IREFF VCTRLF supply vctrl={vctrl_lo}
Xf VDDF 0 IREFF INF FBF DF front_block
LF INF FBF $open
VAF AF 0 DC 0
CAF AF INF 1
VBF BF 0 DC 0 AC 1
CBF BF FBF 1

* current into D, loop closed, Cp 100 fF
Xsd VDDD IREFD VCTRLD supply vctrl={vctrl_lo}
Xd VDDD 0 IREFD IND IND DD front_block
CPD IND 0 $sense
ID 0 DD DC 0 AC 1
"
    lassign [ac_control {
        i_in v(ini) i_fb v(fbi) i_x v(xi.xfront.x) i_d v(di) i_iin -i(vai) i_ifb -i(vbi)
        f_in v(inf) f_fb v(fbf) f_x v(xf.xfront.x) f_d v(df) f_iin -i(vaf) f_ifb -i(vbf)
        d_d v(dd)
    }] control names
    append text ".control\n$control.endc\n.end"
    set values [simulate $folder extract_front $text $names]

    # solve each frequency
    set result [dict create]
    foreach {tag frequency} [list lf $low hf $high] {
        set runs {}
        foreach run {i f} {
            set phasors [dict create]
            foreach node {in fb x d iin ifb} {
                dict set phasors $node [phasor $values ${tag}_${run}_$node]
            }
            lappend runs $phasors
        }
        set d [dict create i {1.0 0.0} d [phasor $values ${tag}_d_d]]
        dict set result $tag [solve_front [expr {2 * acos(-1) * $frequency}] {*}$runs $d]
    }
    return $result
}

# Follower node equations at one frequency
# Run driven drives D, and run current drives a current into S2 with D at AC ground, both at one gain-pin
# voltage where M7 conducts g7. Each holds the phasors d, g2, s2, the current i into S2 and the current
# id into D.
proc extract::solve_follower {omega driven current g7} {
    set j [list 0.0 $omega]
    set runs [list $driven $current]

    # solve Cc from the D current while S2 is driven
    set vd [dict get $current d]
    set vg2 [dict get $current g2]
    set vs2 [dict get $current s2]
    set icc [csub [dict get $current id] [cscale [csub $vd $vs2] $g7]]
    set cc [expr {[lindex [cdiv $icc [csub $vd $vg2]] 1] / $omega}]
    set ycc [cscale $j $cc]

    # solve the follower's own capacitance at D
    set vd [dict get $driven d]
    set rest [csub [csub [dict get $driven id] [cmul $ycc [csub $vd [dict get $driven g2]]]] \
                  [cscale [csub $vd [dict get $driven s2]] $g7]]
    set cdf [expr {[lindex [cdiv $rest $vd] 1] / $omega}]

    # solve node G2 for the gate-source admittance and the admittance to ground
    set rows {}
    foreach run $runs {
        set vg2 [dict get $run g2]
        lappend rows [list [csub $vg2 [dict get $run s2]] $vg2 [cmul $ycc [csub [dict get $run d] $vg2]]]
    }
    lassign $rows first second
    lassign [solve2 {*}[lrange $first 0 1] {*}[lrange $second 0 1] \
                 [lindex $first 2] [lindex $second 2]] ygs yg2

    # solve node S2 for the gain over ro and the output admittance
    set rows {}
    foreach run $runs {
        set vg2 [dict get $run g2]
        set vs2 [dict get $run s2]
        set known [cadd [cadd [dict get $run i] [cscale [csub [dict get $run d] $vs2] $g7]] \
                       [cmul $ygs [csub $vg2 $vs2]]]
        lappend rows [list $vg2 [cscale $vs2 -1.0] [cscale $known -1.0]]
    }
    lassign $rows first second
    lassign [solve2 {*}[lrange $first 0 1] {*}[lrange $second 0 1] \
                 [lindex $first 2] [lindex $second 2]] gain ys2

    set ro [expr {1.0 / [lindex $ys2 0]}]
    dict create cc $cc cdf $cdf cgs [expr {[lindex $ygs 1] / $omega}] \
        cg [expr {[lindex $yg2 1] / $omega}] gg2 [lindex $yg2 0] \
        a [expr {[lindex $gain 0] * $ro}] ro $ro cs2 [expr {[lindex $ys2 1] / $omega}] \
        ygs $ygs gain $gain ys2 $ys2
}

# M7 conductance from a run that drives S2 with D at AC ground
proc extract::solve_g7 {current follower} {
    set vg2 [dict get $current g2]
    set vs2 [dict get $current s2]
    set ygs [dict get $follower ygs]
    set total [cadd [dict get $current i] [cmul [cadd [dict get $follower gain] $ygs] $vg2]]
    set total [csub $total [cmul $ygs $vs2]]
    expr {[lindex [cdiv $total $vs2] 0] - [lindex [dict get $follower ys2] 0]}
}

# M7 conductance against the gain pin, as the model computes it
proc extract::g7 {vctrl vd0 vth7 beta7 theta7 nvt7} {
    set u [expr {$vctrl - $vd0 - $vth7}]
    if {$u > 40 * $nvt7} {
        set overdrive $u
    } else {
        set overdrive [expr {$nvt7 * log(1 + exp($u / $nvt7))}]
    }
    expr {$beta7 * $overdrive / (1 + $theta7 * $overdrive)}
}

# Squared M7 fit error relative to the top conductance, beta7 set by the last point
proc extract::m7_error {vctrls conductances vd0 vth7 theta7 unit top nvt7} {
    set beta7 [expr {$top * (1 + $theta7 * $unit) / $unit}]
    set sum 0.0
    foreach vctrl $vctrls conductance $conductances {
        set error [expr {([g7 $vctrl $vd0 $vth7 $beta7 $theta7 $nvt7] - $conductance) / $top}]
        set sum [expr {$sum + $error * $error}]
    }
    return $sum
}

# Fit beta7, vth7 and theta7 to M7 conductances, exact at the last point
# vth7 is scanned in 10 mV steps and then in 0.1 mV steps, theta7 is searched by golden section at each.
proc extract::fit_m7 {vctrls conductances vd0 nvt7} {
    if {[llength $vctrls] != [llength $conductances] || [llength $vctrls] < 3} {
        error "extract: the M7 fit needs three or more points"
    }
    foreach value [concat $vctrls $conductances] {
        if {![string is double -strict $value] || $value != $value} {
            error "extract: the M7 fit got '$value'"
        }
    }
    set last [lindex $vctrls end]
    set top [lindex $conductances end]
    if {$top <= 0} {
        error "extract: M7 does not conduct at $last V"
    }
    foreach value [lrange $conductances 0 end-1] vctrl [lrange $vctrls 0 end-1] {
        if {$value > $top || $vctrl >= $last} {
            error "extract: the last M7 point must have the highest gain-pin voltage and conductance"
        }
    }

    # scan vth7 coarsely, then finely around the best
    set golden [expr {(sqrt(5) - 1) / 2}]
    set bestError Inf
    set thresholds {}
    for {set k 0} {$k <= 300} {incr k} {
        lappend thresholds [expr {-0.5 + 0.01 * $k}]
    }
    foreach pass {coarse fine} {
        foreach vth7 $thresholds {
            set unit [g7 $last $vd0 $vth7 1.0 0.0 $nvt7]
            lassign {0.0 5.0} left right
            for {set step 0} {$step < 60} {incr step} {
                set t1 [expr {$right - $golden * ($right - $left)}]
                set t2 [expr {$left + $golden * ($right - $left)}]
                if {[m7_error $vctrls $conductances $vd0 $vth7 $t1 $unit $top $nvt7]
                    < [m7_error $vctrls $conductances $vd0 $vth7 $t2 $unit $top $nvt7]} {
                    set right $t2
                } else {
                    set left $t1
                }
            }
            set theta7 [expr {0.5 * ($left + $right)}]
            set error [m7_error $vctrls $conductances $vd0 $vth7 $theta7 $unit $top $nvt7]
            if {$error < $bestError} {
                set bestError $error
                set best [list $vth7 $theta7 [expr {$top * (1 + $theta7 * $unit) / $unit}]]
            }
        }
        set centre [lindex $best 0]
        set thresholds {}
        for {set k -100} {$k <= 100} {incr k} {
            lappend thresholds [expr {$centre + 1e-4 * $k}]
        }
    }
    lassign $best vth7 theta7 beta7
    dict create beta7 $beta7 vth7 $vth7 theta7 $theta7 error [expr {sqrt($bestError / [llength $vctrls])}]
}

proc extract::run_follower {header netlist folder vd0} {
    variable root
    set points [gain_points $header]
    set text [preamble "moltia extraction, follower" $header $netlist]
    append text [block $root/spice/moltia.spice moltia_follower follower_block {VDD VSS IREF D DF S2 VCTRL}]
    append text "
* D driven, VCTRL at vctrl_lo
Xsd VDDD IREFD VCTRLD supply vctrl={vctrl_lo}
Xd VDDD 0 IREFD DD DD S2D VCTRLD follower_block
VDD DD 0 DC $vd0 AC 1
"
    set probes {d_d v(dd) d_g2 v(xd.xfollower.g2) d_s2 v(s2d) d_id -i(vdd)}
    set k 0
    foreach vctrl $points {
        append text "
* current into S2, D at AC ground, VCTRL at $vctrl V
Xsp$k VDDP$k IREFP$k VCTRLP$k supply vctrl=$vctrl
Xp$k VDDP$k 0 IREFP$k DP$k DP$k S2P$k VCTRLP$k follower_block
VDP$k DP$k 0 DC $vd0
IP$k 0 S2P$k DC 0 AC 1
"
        lappend probes p${k}_d v(dp$k) p${k}_g2 v(xp$k.xfollower.g2) p${k}_s2 v(s2p$k) p${k}_id -i(vdp$k)
        incr k
    }
    lassign [ac_control $probes] control names
    append text ".control\n$control.endc\n.end"
    set values [simulate $folder extract_follower $text $names]

    # gather the D-driven run and one S2-driven run per gain-pin point
    set labels [list d]
    set currents [list {0.0 0.0}]
    for {set k 0} {$k < [llength $points]} {incr k} {
        lappend labels p$k
        lappend currents {1.0 0.0}
    }
    set result [dict create points $points]
    foreach tag {lf hf} {
        set runs {}
        foreach run $labels current $currents {
            set phasors [dict create i $current]
            foreach node {d g2 s2 id} {
                dict set phasors $node [phasor $values ${tag}_${run}_$node]
            }
            lappend runs $phasors
        }
        dict set result $tag driven [lindex $runs 0]
        dict set result $tag current [lrange $runs 1 end]
    }
    return $result
}

# Drive stage equations at one frequency
# Run driven holds the phasors s2, g8, out and the current i into S2 with S2 driven, and yout is the
# admittance at OUT with S2 at AC ground and the load cl in place.
proc extract::solve_drive {omega cl driven yout} {
    set j [list 0.0 $omega]
    set vs2 [dict get $driven s2]
    set vg8 [dict get $driven g8]
    set cc3 [expr {[lindex [cdiv [dict get $driven i] [csub $vs2 $vg8]] 1] / $omega}]
    set yg8 [cdiv [cmul [cscale $j $cc3] [csub $vs2 $vg8]] $vg8]
    set gm8 [expr {-[project [cmul [dict get $driven out] $yout] $vg8]}]
    dict create cc3 $cc3 cg8 [expr {[lindex $yg8 1] / $omega}] gg8 [lindex $yg8 0] gm8 $gm8 \
        gout [lindex $yout 0] cout [expr {[lindex $yout 1] / $omega - $cl}]
}

proc extract::run_drive {header netlist folder vs2} {
    variable root
    variable load
    set text [preamble "moltia extraction, drive stage" $header $netlist]
    append text [block $root/spice/moltia.spice moltia_drive drive_block {VDD VSS IREF S2 OUT}]
    append text "
* S2 driven at its DC level, 2 pF drive electrode
Xsi VDDI IREFI VCTRLI supply vctrl={vctrl_lo}
Xi VDDI 0 IREFI S2I OUTI drive_block
VSI S2I 0 DC $vs2 AC 1
CLI OUTI 0 $load

* current into OUT, S2 at AC ground
Xso VDDO IREFO VCTRLO supply vctrl={vctrl_lo}
Xo VDDO 0 IREFO S2O OUTO drive_block
VSO S2O 0 DC $vs2
CLO OUTO 0 $load
IO 0 OUTO DC 0 AC 1
"
    lassign [ac_control {
        i_s2 v(s2i) i_g8 v(xi.xdrive.g8) i_out v(outi) i_i -i(vsi) o_out v(outo)
    }] control names
    append text ".control\n$control.endc\n.end"
    set values [simulate $folder extract_drive $text $names]

    set result [dict create]
    foreach tag {lf hf} {
        set driven [dict create]
        foreach node {s2 g8 out i} {
            dict set driven $node [phasor $values ${tag}_i_$node]
        }
        dict set result $tag driven $driven
        dict set result $tag yout [cdiv {1.0 0.0} [phasor $values ${tag}_o_out]]
    }
    return $result
}

# Swing limits at X and OUT, from one overdriven transient of each block
proc extract::run_clip {header netlist folder vs2} {
    variable root
    variable sense
    variable load
    variable clipFrequency
    variable clipCycles
    variable clipSteps
    variable clipInput
    variable clipDrive
    set period [expr {1.0 / $clipFrequency}]
    set step [expr {$period / $clipSteps}]
    set stop [expr {$clipCycles * $period}]
    set from [expr {($clipCycles - 4) * $period}]
    set text [preamble "moltia extraction, swing limits" $header $netlist]
    append text [block $root/spice/moltia.spice moltia_front front_block {VDD VSS IREF IN FB D}]
    append text [block $root/spice/moltia.spice moltia_drive drive_block {VDD VSS IREF S2 OUT}]
    append text "
* first stage, input current that clips X
Xsf VDDF IREFF VCTRLF supply vctrl={vctrl_lo}
Xf VDDF 0 IREFF INF INF DF front_block
CPF INF 0 $sense
IF 0 INF DC 0 SIN(0 $clipInput $clipFrequency)

* drive stage, S2 swing that clips OUT
Xsd VDDD IREFD VCTRLD supply vctrl={vctrl_lo}
Xd VDDD 0 IREFD S2D OUTD drive_block
VSD S2D 0 DC $vs2 SIN($vs2 $clipDrive $clipFrequency)
CLD OUTD 0 $load

.control
set num_threads=1
set numdgt=10
save v(xf.xfront.x) v(outd)
tran $step $stop 0 $step
meas tran clip_x0 find v(xf.xfront.x) at=0
meas tran clip_xmax max v(xf.xfront.x) from=$from to=$stop
meas tran clip_xmin min v(xf.xfront.x) from=$from to=$stop
meas tran clip_outmax max v(outd) from=$from to=$stop
meas tran clip_outmin min v(outd) from=$from to=$stop
print clip_x0 clip_xmax clip_xmin clip_outmax clip_outmin
.endc
.end"
    simulate $folder extract_clip $text {clip_x0 clip_xmax clip_xmin clip_outmax clip_outmin}
}

# Every parameter of moltia_va at the corner of the header
proc extract::parameters {header netlist folder} {
    variable high
    variable low
    variable load
    file mkdir $folder
    set conditions [corner $header]
    set omega [expr {2 * acos(-1) * $high}]
    set omegaLow [expr {2 * acos(-1) * $low}]
    set p [dict create]

    # take the operating point of the whole channel
    say "channel operating point"
    set op [run_op $header $netlist $folder]
    set vd0 [dict get $op op_vd]
    set vs2 [dict get $op op_vs2]
    dict set p idd [dict get $op op_idd]
    dict set p giref [expr {[dict get $op op_iref] / [dict get $op op_viref]}]
    dict set p vin0 [dict get $op op_vin]
    dict set p vd0 $vd0
    dict set p vout0 [dict get $op op_vout]

    # solve the first stage, its resistive parts at the low frequency
    say "first stage, IN and FB driven with the loop open for AC, and a current into D"
    set front [run_front $header $netlist $folder]
    foreach name {c1 c2 cin gm1 gmr gm4 cd} {
        dict set p $name [dict get $front hf $name]
    }
    dict set p rpr [expr {1.0 / [dict get $front lf g1]}]
    dict set p gx [dict get $front lf gx]

    # solve the follower and fit M7, twice so that the small M7 conductance at vctrl_lo is taken out
    say "follower, D driven, and a current into S2 at [llength [gain_points $header]] gain-pin points"
    set follower [run_follower $header $netlist $folder $vd0]
    set points [dict get $follower points]
    # Scale the model's own nvt7, taken as n kT/q at 27 C, with absolute temperature.
    set nvt7 [expr {[default nvt7] * ([dict get $conditions temp] + 273.15) / 300.15}]
    set g7lo 0.0
    foreach pass {1 2} {
        set hfFollower [solve_follower $omega [dict get $follower hf driven] \
                            [lindex [dict get $follower hf current] 0] $g7lo]
        set conductances {}
        foreach current [dict get $follower hf current] {
            lappend conductances [expr {[solve_g7 $current $hfFollower] + $g7lo}]
        }
        set m7 [fit_m7 $points $conductances $vd0 $nvt7]
        set g7lo [g7 [lindex $points 0] $vd0 [dict get $m7 vth7] [dict get $m7 beta7] [dict get $m7 theta7] $nvt7]
    }
    set lfFollower [solve_follower $omegaLow [dict get $follower lf driven] \
                        [lindex [dict get $follower lf current] 0] $g7lo]
    dict set p nvt7 $nvt7
    foreach name {beta7 vth7 theta7} {
        dict set p $name [dict get $m7 $name]
    }
    foreach name {ro cs2 a cc cg cgs} {
        dict set p $name [dict get $hfFollower $name]
    }
    dict set p cd [expr {[dict get $p cd] + [dict get $hfFollower cdf]}]
    dict set p rg2 [expr {1.0 / [dict get $lfFollower gg2]}]

    # solve the drive stage
    say "drive stage, S2 driven, and a current into OUT"
    set drive [run_drive $header $netlist $folder $vs2]
    set hfDrive [solve_drive $omega $load [dict get $drive hf driven] [dict get $drive hf yout]]
    set lfDrive [solve_drive $omegaLow $load [dict get $drive lf driven] [dict get $drive lf yout]]
    foreach name {cc3 cg8 gm8 gout cout} {
        dict set p $name [dict get $hfDrive $name]
    }
    dict set p rg8 [expr {1.0 / [dict get $lfDrive gg8]}]

    # measure the swing limits
    say "swing limits, one overdriven transient of the first stage and of the drive stage"
    set clip [run_clip $header $netlist $folder $vs2]
    dict set p xhi [expr {[dict get $clip clip_xmax] - [dict get $clip clip_x0]}]
    dict set p xlo [expr {[dict get $clip clip_x0] - [dict get $clip clip_xmin]}]
    dict set p outhi [dict get $clip clip_outmax]
    dict set p outlo [dict get $clip clip_outmin]

    # keep the clamp sharpness of the model
    dict set p gclamp [default gclamp]
    dict set p vknee [default vknee]

    set p [ordered $p]
    check $p
    return $p
}

# Parameters in the order of the model, every one present
proc extract::ordered {p} {
    variable names
    set result [dict create]
    foreach name $names {
        if {![dict exists $p $name]} {
            error "extract: no value for parameter $name"
        }
        dict set result $name [dict get $p $name]
    }
    return $result
}

# Fail on a value that moltia_va would refuse
proc extract::check {p} {
    dict for {name value} $p {
        if {![string is double -strict $value] || $value != $value} {
            error "extract: parameter $name is '$value'"
        }
        if {$name eq "vth7"} {
            continue
        }
        if {$value < 0 || ($value == 0 && $name ni {gx cin cd cg cgs cs2 beta7 theta7 cg8 cout gm8 idd})} {
            error "extract: parameter $name is [format %.4g $value], out of the model's range"
        }
    }
    if {[dict get $p a] > 1} {
        error "extract: follower gain a is [format %.6g [dict get $p a]], above 1"
    }
}

# The .model card of a parameter dict
proc extract::card {parameters {name moltia_model}} {
    set lines [list ".model $name moltia_va ("]
    set line "+"
    dict for {key value} $parameters {
        append line " $key=[format %.10g $value]"
        if {[string length $line] > 80} {
            lappend lines $line
            set line "+"
        }
    }
    if {$line ne "+"} {
        lappend lines $line
    }
    lappend lines "+ )"
    join $lines \n
}
