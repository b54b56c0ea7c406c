# Start-up settling time
# usage: tclsh scripts/settle.tcl OPFILE RAMPFILE TOLERANCE

source [file join [file dirname [info script]] waves.tcl]

namespace eval settle {
    proc main {arguments} {
        if {[llength $arguments] != 3} {
            error "usage: settle.tcl OPFILE RAMPFILE TOLERANCE"
        }
        lassign $arguments opPath rampPath tolerance
        if {![string is double -strict $tolerance] || $tolerance <= 0} {
            error "settle: TOLERANCE must be a positive number"
        }
        # both files carry the same node names, the ramp with a time scale
        set operating [waves::read [waves::resolve $opPath]]
        set ramp [waves::read [waves::resolve $rampPath]]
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
    waves::command settle settle::main $argv
}
