# Noise breakdown tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases breakdown]
source [file join $root scripts noise_breakdown.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] moltia-breakdown-[pid]]

# load the test run, or one end of it replaced by a broken file
# The run folder is named after its corner, as signoff names it.
proc loadCase {{broken ""}} {
    global cases scratch
    set folder [file join $cases tt]
    if {$broken ne ""} {
        set folder [file join $scratch tt]
        file mkdir $folder
        foreach file {cells.spice run.sp breakdown_hi.txt} {
            file copy -force [file join $cases tt $file] $folder
        }
        file copy -force [file join $cases $broken] [file join $folder breakdown_lo.txt]
    }
    breakdown::load $folder [file join $cases channel.spice] [file join $cases netlist]
}

proc labels {rows} {
    lmap row $rows {lindex $row 0}
}

test breakdown-known {fingers sum under the schematic name, in fA/rtHz through the transimpedance} -body {
    set rows [dict get [loadCase] lo rows]
    set first [lindex $rows 0]
    set second [lindex $rows 1]
    list [lindex $first 0] [near [lindex $first 2] 4.0 1e-9] [near [lindex $first 1] [expr {1600.0 / 29}] 1e-9] \
        [lindex $second 0] [near [lindex $second 2] 3.0 1e-9]
} -result {{cella MN2} 1 1 {cella MN1} 1}

test breakdown-parts-left-out {a device's parts are not counted beside its total} -body {
    set rows [dict get [loadCase] lo rows]
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [lindex $row 1]}]
    }
    list [near $sum 100.0 1e-9] [llength $rows]
} -result {1 6}

test breakdown-names {a shared signature carries both names; resistors, bench parts and unmatched devices are kept} -body {
    lsort [labels [dict get [loadCase] lo rows]]
} -result {{bench xsupply.rref} {cella MN1} {cella MN2} {cella MRA/MRB} {cella R1} {cella x5}}

test breakdown-order-first {the largest comes first when it is listed first} -body {
    lrange [labels [dict get [loadCase] lo rows]] 0 2
} -result {{cella MN2} {cella MN1} {cella R1}}

test breakdown-order-last {the largest comes first when it is listed last, at its own transimpedance} -body {
    set rows [dict get [loadCase] hi rows]
    list [lrange [labels $rows] 0 1] [near [lindex $rows 0 2] 4.0 1e-9] [near [lindex $rows 1 2] 1.5 1e-9]
} -result {{{cella MN2} {cella MN1}} 1 1}

test breakdown-views {the page names the view of the netlists} -body {
    set page [breakdown::page [loadCase] 3]
    list [regexp {at tt \(3.3 V, 27 C\) on extracted netlists} $page] [regexp {VCTRL 3.3 V} $page] \
        [regexp {The input-referred noise is 5.4 fA/rtHz} $page]
} -result {1 1 1}

test breakdown-sum {devices that do not add up to the output noise fail} -body {
    loadCase sum_mismatch.txt
} -returnCodes error -match glob -result {breakdown: the devices add up to *}

test breakdown-garbled {a value that is not a number fails} -body {
    loadCase garbled.txt
} -returnCodes error -match glob -result {*line 11 is not understood*}

test breakdown-no-zt {a file without the transimpedance fails} -body {
    loadCase no_zt.txt
} -returnCodes error -match glob -result {*has no const.zt}

test breakdown-truncated {a file cut short fails} -body {
    loadCase truncated.txt
} -returnCodes error -match glob -result {*has no onoise_spectrum}

test breakdown-repeated {a device total listed twice fails} -body {
    loadCase repeated.txt
} -returnCodes error -match glob -result {*x3.nsg13_hv_nmos is listed 2 times}

test breakdown-unknown-block {a device in a block that the channel does not place fails} -body {
    loadCase unknown_block.txt
} -returnCodes error -match glob -result {*in block xq, which moltia_loops does not place}

test breakdown-missing {a missing file fails} -body {
    breakdown::load [file join $cases nothing] [file join $cases channel.spice] [file join $cases netlist]
} -returnCodes error -match glob -result {breakdown: cannot read *}

file delete -force $scratch
cleanupTests
