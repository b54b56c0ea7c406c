# Operating-point report tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases op]
source [file join $root scripts op_report.tcl]
source [file join $root scripts op_margins.tcl]

set exempt {xb.xm7 {triode switch}}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# load one case against the test netlists
proc loadCase {log {cells cells.spice} {table {}}} {
    global cases exempt
    if {$table eq ""} {
        set table $exempt
    }
    opreport::load [file join $cases $log] [file join $cases $cells] [file join $cases channel.spice] $table
}

test op-transistors {transistors are named by instance, continuation lines joined, resistors left out} -body {
    opreport::transistors [file join $cases cells.spice] [file join $cases channel.spice]
} -result {xa.xmn1 xa.xmp1 xb.xm7}

test op-margin-known {margin is Vds - Vdsat, with Id and both ends kept apart} -body {
    set run [loadCase run_ab.log]
    set lo [opreport::rows $run lo $exempt]
    set hi [opreport::rows $run hi $exempt]
    list [near [lindex $lo 0 5] 0.3 1e-9] [near [lindex $lo 1 5] -0.13 1e-9] [near [lindex $lo 1 1] 5e-5 1e-12] \
        [near [lindex $hi 0 5] 0.4 1e-9] [near [lindex $hi 1 5] 0.25 1e-9]
} -result {1 1 1 1 1}

test op-smallest-ab {the smallest margin is picked when it comes second} -body {
    set rows [opreport::rows [loadCase run_ab.log] lo $exempt]
    set least [opreport::smallest $rows 2]
    list [lindex $least 0 0] [format %.2f [lindex $least 0 5]] [lindex $least 1 0]
} -result {xa.xmp1 -0.13 xa.xmn1}

test op-smallest-ba {the smallest margin is picked when it comes first} -body {
    set rows [opreport::rows [loadCase run_ba.log] lo $exempt]
    set least [opreport::smallest $rows 2]
    list [lindex $least 0 0] [format %.2f [lindex $least 0 5]] [lindex $least 1 0]
} -result {xa.xmn1 -0.13 xa.xmp1}

test op-flagged {a device out of saturation is flagged, an exempt one is not} -body {
    set run [loadCase run_ab.log]
    list [lmap row [opreport::flagged [opreport::rows $run lo $exempt]] {lindex $row 0}] \
        [opreport::flagged [opreport::rows $run hi $exempt]]
} -result {xa.xmp1 {}}

test op-exempt-not-smallest {an exempt device never counts as the smallest margin} -body {
    set rows [opreport::rows [loadCase run_ab.log] hi $exempt]
    lmap row [opreport::smallest $rows 3] {lindex $row 0}
} -result {xa.xmp1 xa.xmn1}

test op-report-text {the report prints microamperes and the verdicts} -body {
    set text [opreport::report tt [loadCase run_ab.log] $exempt]
    list [regexp {xa\.xmp1 +50\.000 +1\.200 +0\.200 +0\.330 +-0\.130  NOT SATURATED} $text] \
        [regexp {smallest margin: xa\.xmp1 -0\.130 V} $text] \
        [regexp {not saturated: xa\.xmp1 \(-0\.130 V\)} $text] \
        [regexp {xb\.xm7 .*need not be saturated: triode switch} $text] \
        [regexp {VCTRL 3\.30 V.*not saturated: none} $text]
} -result {1 1 1 1 1}

test op-garbled {a non-number fails} -body {
    loadCase run_garbled.log
} -returnCodes error -match glob -result {*non-number '0.2O'*}

test op-unparsed {a figure of the wrong form fails} -body {
    loadCase run_unparsed.log
} -returnCodes error -match glob -result {*not understood*}

test op-missing-quantity {a missing Vdsat fails} -body {
    loadCase run_missing.log
} -returnCodes error -match glob -result {*no vdss for xa.xmp1 at the hi end*}

test op-simulator-error {a simulator error in the log fails} -body {
    loadCase run_error.log
} -returnCodes error -match glob -result {*simulator error*}

test op-missing-file {a missing log fails} -body {
    loadCase no_such.log
} -returnCodes error -match glob -result {*cannot read*}

test op-unprinted-device {a transistor of the netlist without values fails} -body {
    loadCase run_ab.log cells_extra.spice
} -returnCodes error -match glob -result {*xa.xmn2 is in the netlist*}

test op-stale-exempt {an exempt device that is not in the netlist fails} -body {
    loadCase run_ab.log cells.spice {xb.xm9 {gone}}
} -returnCodes error -match glob -result {*xb.xm9 of the exempt table*}

test op-margins-page {the page lists the three smallest and the flagged device} -body {
    set run [loadCase run_ab.log]
    set conditions {corner tt process tt vdd 3.3 temp 27 mos mos_tt res res_typ cap cap_typ}
    lassign [opmargins::document [list [list tt $conditions $run]] $exempt 5 "Tree."] text flagged
    list $flagged [regexp {``xa.xmp1`` -0.130 V\n     - ``xa.xmn1`` 0.300 V\n     - none\n     - ``xa.xmp1`` -0.130 V} $text] \
        [regexp {make op-margins} [lindex [split $text \n] 3]]
} -result {1 1 1}

cleanupTests
