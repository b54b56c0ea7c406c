# Start-up settling time
#
# Usage: tclsh scripts/settle.tcl OPFILE RAMPFILE TOLERANCE
# OPFILE holds the operating point and RAMPFILE the transient from the supply
# ramp, both written by wrdata with wr_vecnames and the same vector names.
# A relative path is taken from SIGNOFF_DIR when that is set.

source [file join [file dirname [info script]] waves.tcl]

namespace eval settle {
    proc resolve {path} {
        if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
            return [file join $::env(SIGNOFF_DIR) $path]
        }
        return $path
    }

    proc main {arguments} {
        if {[llength $arguments] != 3} {
            error "usage: settle.tcl OPFILE RAMPFILE TOLERANCE"
        }
        lassign $arguments opPath rampPath tolerance
        if {![string is double -strict $tolerance] || $tolerance <= 0} {
            error "settle: TOLERANCE must be a positive number"
        }
        set operating [waves::read [resolve $opPath]]
        set ramp [waves::read [resolve $rampPath]]
        set times [waves::column $ramp time]
        set nodes [lrange [dict keys $ramp] 1 end]
        puts stderr "settle: [llength $nodes] nodes against their operating point, $tolerance V band"

        # settle each node against its operating point
        set figures {}
        set settleTimes {}
        foreach node $nodes {
            set reference [lindex [waves::column $operating $node] 0]
            set last [waves::settle $times [waves::column $ramp $node] $reference $tolerance]
            lappend settleTimes $last
            lappend figures settle_${node}_ms [expr {$last < 0 ? -1 : 1e3 * $last}]
        }
        set worst [waves::latest $settleTimes]
        if {$worst < 0} {
            # never settled: report the whole record, which fails any bound below it
            lappend figures settled 0 settle_ms [expr {1e3 * [lindex $times end]}]
        } else {
            lappend figures settled 1 settle_ms [expr {1e3 * $worst}]
        }
        return $figures
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {settle::main $argv} figures]} {
        puts stderr "settle: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
