# Corner-crossing report tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases crossings]
source [file join $root scripts crossings.tcl]

# read one case log by its stem
proc readCase {stem bench corner} {
    global cases
    crossings::readLog [file join $cases $stem.log] [file join $cases $stem.rc] $bench $corner
}

# read both crossings of the case folder
proc readAll {} {
    set results {}
    foreach corner {cold_hv hot_lv} {
        foreach bench {zt drive} {
            dict set results $corner $bench [readCase $corner/$bench $bench $corner]
        }
    }
    return $results
}

test crossings-figures {figures keep their printed text, mismatch ones their label} -body {
    set result [readCase cold_hv/zt zt cold_hv]
    list [dict get $result figures] [dict get $result failure]
} -result {{{} in_dc 2.6931 {} zt_db 129.38 {} bw_mhz 6.5844e+06 mismatch zt_db {128.53..130.04(sigma 0.526)}} {}}

test crossings-rows {verdicts are kept as printed} -body {
    dict get [readCase cold_hv/zt zt cold_hv] rows
} -result {transimpedance {met on the schematic: 129.38 dBOhm (at least 110) at cold_hv} bandwidth {met on the schematic: 6.58437 MHz (at least 5) at cold_hv}}

test crossings-missed {a missed row is read, not taken for a failed bench} -body {
    set result [readCase cold_hv/drive drive cold_hv]
    list [dict get $result rc] [dict get $result failure] [dict get $result rows]
} -result {1 {} {drive_gain {missed on the schematic: 17.5 dB (at least 18) at cold_hv}}}

test crossings-failed {a bench that did not run keeps signoff's message} -body {
    set result [readCase hot_lv/zt zt hot_lv]
    list [dict get $result failure] [dict get $result figures]
} -result {{ngspice: Error: no such vector out; see build/crossings/hot_lv/zt/spec/zt/hot_lv/run.log} {}}

test crossings-schematic {the cells simulated from their schematics are kept} -body {
    dict get [readCase cold_hv/drive drive cold_hv] schematic
} -result {moltia_drive}

test crossings-listed {a list of schematic cells is split into its names} -body {
    dict get [readCase listed drive cold_hv] schematic
} -result {moltia_bias moltia_drive}

test crossings-configured {a run on configured netlists names no schematic cell} -body {
    set result [readCase configured zt cold_hv]
    list [dict get $result schematic] [dict get $result stated] [dict get $result rows]
} -result {{} 1 {transimpedance {met: 128.73 dBOhm (at least 110) at cold_hv} bandwidth {met: 6.91214 MHz (at least 5) at cold_hv}}}

test crossings-configured-page {a bench run only on configured netlists reads none, one on a schematic names it} -body {
    set results {}
    dict set results cold_hv zt [readCase configured zt cold_hv]
    dict set results cold_hv drive [readCase listed drive cold_hv]
    set conditions {cold_hv {corner x process ss vdd 3 temp 0 mos m res r cap c}}
    set page [lindex [crossings::document {cold_hv} {zt drive} $results $conditions 7 "Tree."] 0]
    list [regexp {``zt``\n     - [^\n]*\n     - none\n} $page] \
        [regexp {``drive``\n     - [^\n]*\n     - moltia_bias, moltia_drive\n} $page] \
        [regexp {All 3 row verdicts read met} $page]
} -result {1 1 1}

test crossings-unstated {a log that does not name its schematic cells fails} -body {
    readCase unstated drive cold_hv
} -returnCodes error -match glob -result {*which cells were simulated*}

test crossings-truncated {a summary with figures left out fails} -body {
    readCase truncated zt cold_hv
} -returnCodes error -match glob -result {*left 3 figures out*}

test crossings-silent {a run that exits 0 with no figures fails} -body {
    readCase silent zt cold_hv
} -returnCodes error -match glob -result {*no figures*}

test crossings-status {a garbled exit status fails} -body {
    readCase garbled zt cold_hv
} -returnCodes error -match glob -result {*no exit status*}

test crossings-missing {a missing log fails} -body {
    readCase no_such zt cold_hv
} -returnCodes error -match glob -result {*cannot read*}

test crossings-conditions {the corner is read from the run deck} -body {
    runs::conditions [runs::deck [file join $cases cold_hv zt]]
} -result {corner cold_hv process ss vdd 3.6 temp -20 mos mos_ss res res_wcs cap cap_wcs}

test crossings-conditions-missing {a run deck without its corner line fails} -body {
    runs::conditions [file join $cases cold_hv zt.log]
} -returnCodes error -match glob -result {*no '\* run at' line*}

test crossings-outcome {the page counts the missed row and the failed bench, in either crossing order} -body {
    set results [readAll]
    set conditions {}
    foreach corner {cold_hv hot_lv} {
        dict set conditions $corner {corner x process ss vdd 3 temp 0 mos m res r cap c}
    }
    lassign [crossings::document {cold_hv hot_lv} {zt drive} $results $conditions 7 "Tree."] forward failedForward
    lassign [crossings::document {hot_lv cold_hv} {drive zt} $results $conditions 7 "Tree."] backward failedBackward
    list $failedForward $failedBackward \
        [regexp {3 of 4 row verdicts read met} $forward] [regexp {3 of 4 row verdicts read met} $backward] \
        [regexp {``drive_gain`` at ``cold_hv``: missed on the schematic: 17.5 dB} $forward] \
        [regexp {``zt`` at ``hot_lv`` failed: ngspice: Error} $forward] \
        [regexp {\n     - 6.5844e\+06\n     - not printed\n} $forward] \
        [regexp {make crossings} [lindex [split $forward \n] 3]]
} -result {2 2 1 1 1 1 1 1}

cleanupTests
