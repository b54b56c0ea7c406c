# Model extraction tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases extract]
source [file join $root model extract.tcl]

proc near {value expected {relative 1e-6}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

namespace eval synthetic {}
foreach name {cadd csub cmul cdiv cscale} {
    interp alias {} synthetic::$name {} extract::$name
}

# front phasors from known model parameters, IN and FB kept apart as in the open-loop runs
proc synthetic::front {omega p} {
    dict with p {}
    set j [list 0.0 $omega]
    set y1 [list [expr {1.0 / $rpr}] [expr {$omega * $c1}]]
    set yx [list $gx [expr {$omega * $c2}]]
    set yd [list $gm4 [expr {$omega * $cd}]]
    set yfb [cscale $j $cfb]
    set sum [cadd $y1 $yx]

    # IN driven
    set vx [cdiv [list [expr {-$gm1}] 0.0] $sum]
    set in [dict create in {1.0 0.0} fb {0.0 0.0} x $vx d [cdiv [list [expr {-$gmr}] 0.0] $yd] \
        iin [cscale $j $cgate] ifb [cmul $y1 [cscale $vx -1.0]]]

    # FB driven
    set vx [cdiv $y1 $sum]
    set fb [dict create in {0.0 0.0} fb {1.0 0.0} x $vx d {0.0 0.0} iin {0.0 0.0} \
        ifb [cadd [cmul $y1 [csub {1.0 0.0} $vx]] $yfb]]

    # current into D
    set d [dict create i {1.0 0.0} d [cdiv {1.0 0.0} $yd]]
    list $in $fb $d
}

# follower phasors from known model parameters, at the M7 conductance g7
proc synthetic::follower {omega p g7 vd i} {
    dict with p {}
    set j [list 0.0 $omega]
    set ycc [cscale $j $cc]
    set ygs [cscale $j $cgs]
    set yg [list [expr {1.0 / $rg2}] [expr {$omega * $cg}]]
    set ys [list [expr {1.0 / $ro + $g7}] [expr {$omega * ($cgs + $cs2)}]]
    set vd [list $vd 0.0]
    set i [list $i 0.0]
    lassign [::extract::solve2 [cadd [cadd $ycc $ygs] $yg] [cscale $ygs -1.0] \
                 [cadd [list [expr {$a / $ro}] 0.0] $ygs] [cscale $ys -1.0] \
                 [cmul $ycc $vd] [csub [cscale $i -1.0] [cscale $vd $g7]]] vg2 vs2
    set id [cadd [cadd [cmul $ycc [csub $vd $vg2]] [cscale [csub $vd $vs2] $g7]] [cmul [cscale $j $cdf] $vd]]
    dict create d $vd g2 $vg2 s2 $vs2 i $i id $id
}

set frontParameters {c1 106e-15 c2 2.79e-12 rpr 272e6 gx 26e-9 gm1 418e-6 gmr 402e-6
    gm4 119e-6 cd 101e-15 cgate 60e-15 cfb 35e-15}
set followerParameters {cc 1.49e-12 cg 0.397e-12 cgs 0.661e-12 rg2 29e6 a 0.9952 ro 427
    cs2 0.428e-12 cdf 12.8e-15}

test complex-known {a product and a quotient of complex numbers} -body {
    set product [extract::cmul {1.0 2.0} {3.0 -1.0}]
    set quotient [extract::cdiv {5.0 5.0} {3.0 -1.0}]
    list {*}$product {*}[lmap x $quotient {format %.12g $x}]
} -result {5.0 5.0 1 2}

test solve2-known {two complex equations with a known solution} -body {
    lassign [extract::solve2 {1.0 1.0} {2.0 0.0} {0.0 -1.0} {1.0 3.0} {6.0 2.0} {-2.0 6.0}] u v
    lmap x [concat $u $v] {format %.9g $x}
} -result {1 -1 2 1}

test solve2-singular {proportional equations fail} -body {
    extract::solve2 {1.0 0.0} {2.0 0.0} {2.0 0.0} {4.0 0.0} {1.0 0.0} {2.0 0.0}
} -returnCodes error -match glob -result {*zero phasor*}

test front-known {the first-stage parameters come back from their own phasors at 1 MHz} -body {
    set omega [expr {2 * acos(-1) * 1e6}]
    set result [extract::solve_front $omega {*}[synthetic::front $omega $frontParameters]]
    dict with frontParameters {}
    list [near [dict get $result c1] $c1] [near [dict get $result c2] $c2] \
        [near [dict get $result cin] [expr {$cgate + $cfb}]] [near [dict get $result gm1] $gm1] \
        [near [dict get $result gmr] $gmr] [near [dict get $result gm4] $gm4] [near [dict get $result cd] $cd]
} -result {1 1 1 1 1 1 1}

test front-resistive {rpr and gx come back at 1 kHz, where they dominate} -body {
    set omega [expr {2 * acos(-1) * 1e3}]
    set result [extract::solve_front $omega {*}[synthetic::front $omega $frontParameters]]
    list [near [expr {1.0 / [dict get $result g1]}] [dict get $frontParameters rpr]] \
        [near [dict get $result gx] [dict get $frontParameters gx]]
} -result {1 1}

test front-sign {an inverted replica reads as a negative gmr} -body {
    set omega [expr {2 * acos(-1) * 1e6}]
    set parameters [dict replace $frontParameters gmr -402e-6]
    set result [extract::solve_front $omega {*}[synthetic::front $omega $parameters]]
    near [dict get $result gmr] -402e-6
} -result 1

test follower-known {the follower parameters come back with M7 off} -body {
    set omega [expr {2 * acos(-1) * 1e6}]
    set driven [synthetic::follower $omega $followerParameters 0.0 1.0 0.0]
    set current [synthetic::follower $omega $followerParameters 0.0 0.0 1.0]
    set result [extract::solve_follower $omega $driven $current 0.0]
    lmap name {cc cg cgs a ro cs2 cdf} {
        near [dict get $result $name] [dict get $followerParameters $name]
    }
} -result {1 1 1 1 1 1 1}

test follower-pseudo-resistor {rg2 comes back at 1 kHz} -body {
    set omega [expr {2 * acos(-1) * 1e3}]
    set driven [synthetic::follower $omega $followerParameters 0.0 1.0 0.0]
    set current [synthetic::follower $omega $followerParameters 0.0 0.0 1.0]
    set result [extract::solve_follower $omega $driven $current 0.0]
    near [expr {1.0 / [dict get $result gg2]}] [dict get $followerParameters rg2]
} -result 1

test follower-g7 {the M7 conductance at another gain-pin point comes back} -body {
    set omega [expr {2 * acos(-1) * 1e6}]
    set driven [synthetic::follower $omega $followerParameters 1e-9 1.0 0.0]
    set current [synthetic::follower $omega $followerParameters 1e-9 0.0 1.0]
    set result [extract::solve_follower $omega $driven $current 1e-9]
    set on [synthetic::follower $omega $followerParameters 7e-3 0.0 1.0]
    list [near [extract::solve_g7 $on $result] 7e-3] [near [dict get $result ro] 427]
} -result {1 1}

test drive-known {the drive-stage parameters come back, the 2 pF load taken out of cout} -body {
    set omega [expr {2 * acos(-1) * 1e6}]
    lassign {2.29e-12 0.468e-12 15.7e6 4.05e-3 237e-6 0.203e-12 2e-12} cc3 cg8 rg8 gm8 gout cout cl
    set yg8 [list [expr {1.0 / $rg8}] [expr {$omega * ($cc3 + $cg8)}]]
    set vg8 [extract::cdiv [list 0.0 [expr {$omega * $cc3}]] $yg8]
    set is2 [extract::cmul [list 0.0 [expr {$omega * $cc3}]] [extract::csub {1.0 0.0} $vg8]]
    set yout [list $gout [expr {$omega * ($cout + $cl)}]]
    set out [extract::cdiv [extract::cscale $vg8 [expr {-$gm8}]] $yout]
    set result [extract::solve_drive $omega $cl [dict create s2 {1.0 0.0} g8 $vg8 out $out i $is2] $yout]
    list [near [dict get $result cc3] $cc3] [near [dict get $result cg8] $cg8] \
        [near [expr {1.0 / [dict get $result gg8]}] $rg8] [near [dict get $result gm8] $gm8] \
        [near [dict get $result gout] $gout] [near [dict get $result cout] $cout]
} -result {1 1 1 1 1 1}

test drive-sign {a non-inverting stage reads as a negative gm8} -body {
    set omega [expr {2 * acos(-1) * 1e6}]
    set yout [list 237e-6 [expr {$omega * 2.2e-12}]]
    set out [extract::cdiv {4e-3 0.0} $yout]
    set result [extract::solve_drive $omega 2e-12 [dict create s2 {1.0 0.0} g8 {0.8 0.0} out [extract::cscale $out 0.8] i {0.0 1e-6}] $yout]
    near [dict get $result gm8] -4e-3
} -result 1

# M7 conductances made from beta7 8 mS/V, vth7 0.96 V, theta7 0.3 /V
proc m7points {} {
    set vctrls {1.5 1.8 2.1 2.4 2.7 3.0 3.3}
    set conductances [lmap v $vctrls {extract::g7 $v 1.467 0.96 8e-3 0.3 0.035}]
    list $vctrls $conductances
}

test m7-known {beta7, vth7 and theta7 come back from their own conductances} -body {
    lassign [m7points] vctrls conductances
    set fit [extract::fit_m7 $vctrls $conductances 1.467 0.035]
    list [near [dict get $fit beta7] 8e-3 0.01] [near [dict get $fit vth7] 0.96 0.002] \
        [near [dict get $fit theta7] 0.3 0.05] [expr {[dict get $fit error] < 1e-3}]
} -result {1 1 1 1}

test m7-exact-top {the fit is exact at the highest gain-pin point} -body {
    lassign [m7points] vctrls conductances
    set conductances [lreplace $conductances 4 4 [expr {1.2 * [lindex $conductances 4]}]]
    set fit [extract::fit_m7 $vctrls $conductances 1.467 0.035]
    dict with fit {}
    near [extract::g7 3.3 1.467 $vth7 $beta7 $theta7 0.035] [lindex $conductances end] 1e-9
} -result 1

test m7-reversed {points from high to low gain-pin voltage fail} -body {
    lassign [m7points] vctrls conductances
    extract::fit_m7 [lreverse $vctrls] [lreverse $conductances] 1.467 0.035
} -returnCodes error -match glob -result {*last M7 point*}

test m7-top-not-last {a conductance above that of the last point fails} -body {
    lassign [m7points] vctrls conductances
    extract::fit_m7 $vctrls [lreplace $conductances 5 5 1.0] 1.467 0.035
} -returnCodes error -match glob -result {*last M7 point*}

test m7-off {an M7 that never conducts fails} -body {
    extract::fit_m7 {1.5 2.4 3.3} {0.0 0.0 0.0} 1.467 0.035
} -returnCodes error -match glob -result {*does not conduct*}

test values-known {value lines are read, the last of a name wins, a meas line with at= is skipped} -body {
    set values [extract::values [file join $cases values.log] {hf_i_g8_re hf_i_g8_im clip_xmax op_idd}]
    list [near [dict get $values hf_i_g8_re] 0.82978845511] [near [dict get $values hf_i_g8_im] -1.346553021e-3] \
        [near [dict get $values clip_xmax] 3.22378] [near [dict get $values op_idd] 6.2282058e-4]
} -result {1 1 1 1}

test values-missing {a missing value line fails} -body {
    extract::values [file join $cases values_missing.log] {hf_i_g8_re hf_i_g8_im}
} -returnCodes error -match glob -result {*no value of hf_i_g8_im}

test values-nan {a nan fails} -body {
    extract::values [file join $cases values_nan.log] {hf_i_g8_re hf_i_g8_im}
} -returnCodes error -match glob -result {*gives hf_i_g8_im as 'nan'}

test values-garbled {a complex pair in place of a number fails} -body {
    extract::values [file join $cases values_garbled.log] {clip_xmax}
} -returnCodes error -match glob -result {*gives clip_xmax as*}

test values-empty {an empty log fails} -body {
    extract::values [file join $cases empty.log] {op_idd}
} -returnCodes error -match glob -result {*no value of op_idd}

test values-absent {a log that was never written fails} -body {
    extract::values [file join $cases nothing.log] {op_idd}
} -returnCodes error -match glob -result {*cannot read*}

test log-clean {a log without faults passes} -body {
    extract::check_log [file join $cases values.log]
} -result {}

test log-error {an ngspice error line fails} -body {
    extract::check_log [file join $cases failed.log]
} -returnCodes error -match glob -result {*Error: RHS*}

test log-stalled {a transient op or a stalled timestep fails} -body {
    extract::check_log [file join $cases stalled.log]
} -returnCodes error -match glob -result {*reports*}

test corner-known {supply, gain-pin range and temperature are read from the header} -body {
    extract::corner [file join $cases header.spice]
} -result {vdd 3.0 vctrl_lo 1.5 vctrl_hi 3.3 temp 85}

test corner-short {a header without vctrl_hi fails} -body {
    extract::corner [file join $cases header_short.spice]
} -returnCodes error -match glob -result {*sets no .param vctrl_hi}

test gain-points {seven gain-pin points span the range evenly} -body {
    lmap v [extract::gain_points [file join $cases header.spice]] {format %.2f $v}
} -result {1.50 1.80 2.10 2.40 2.70 3.00 3.30}

test block-front {the first stage takes the IN and D wire loads and those of the bias} -body {
    set text [extract::block [file join $cases channel.spice] moltia_front front_block {VDD VSS IREF IN FB D}]
    lmap line [split [string trim $text] \n] {lindex $line 0}
} -result {.subckt Xbias Xfront XWIN XWD XWNF XWRD .ends}

test block-follower {the follower takes S2 but not D, which the first stage holds} -body {
    set text [extract::block [file join $cases channel.spice] moltia_follower follower_block {VDD VSS IREF D DF S2 VCTRL}]
    lmap line [split [string trim $text] \n] {lindex $line 0}
} -result {.subckt Xbias Xfollower XWS2 XWNF XWRD .ends}

test block-drive {the drive stage takes OUT but not S2} -body {
    set text [extract::block [file join $cases channel.spice] moltia_drive drive_block {VDD VSS IREF S2 OUT}]
    lmap line [split [string trim $text] \n] {lindex $line 0}
} -result {.subckt Xbias Xdrive XWOUT XWNF XWRD .ends}

test block-port {a port that the block does not reach fails} -body {
    extract::block [file join $cases channel.spice] moltia_drive drive_block {VDD VSS IREF D OUT}
} -returnCodes error -match glob -result {*has no net D}

test block-cell {a cell that moltia_loops does not hold fails} -body {
    extract::block [file join $cases channel.spice] nokit_amp amp_block {VDD VSS}
} -returnCodes error -match glob -result {*no instance of nokit_amp*}

test default-known {clamp sharpness is read from the model} -body {
    list [extract::default gclamp] [extract::default vknee]
} -result {1e-3 5e-3}

test default-absent {a parameter the model does not declare fails} -body {
    extract::default gnokit
} -returnCodes error -match glob -result {*declares no real parameter gnokit}

test card-known {the card names the model and carries every value} -body {
    set parameters [dict create c1 1.063e-13 a 0.9952 vth7 0.96]
    set card [extract::card $parameters]
    list [lindex [split $card \n] 0] [regexp {c1=1\.063e-13 a=0\.9952 vth7=0\.96} $card] \
        [string range $card end-2 end]
} -result {{.model moltia_model moltia_va (} 1 {+ )}}

test check-range {a negative capacitance and a follower gain above 1 fail} -body {
    list [catch {extract::check {c1 -1e-13 a 0.99}} message] $message \
        [catch {extract::check {c1 1e-13 a 1.02}} message] $message
} -match glob -result {1 {*parameter c1 is -1e-13*} 1 {*above 1}}

cleanupTests
