# Operating-point report
# usage: tclsh scripts/op_report.tcl CORNER RUNLOG CELLS CHANNEL

source [file join [file dirname [info script]] runs.tcl]

namespace eval opreport {
    variable quantities {ids vgs vds vdss}
    variable ends {lo hi}

    # devices that need not be saturated
    variable exempt {
        xfront.xmpa    {pseudo-resistor between X and IN, Vds near 0}
        xfront.xmpb    {pseudo-resistor between X and IN, Vds near 0}
        xfront.xmnf    {MOS resistor of the sink-bias filter, no DC current}
        xfollower.xmf  {MOS resistor of the PB filter, no DC current}
        xfollower.xm7  {triode switch on the gain pin, S2 and D at one DC level}
        xfollower.xmra {G2 pseudo-resistor, Vds near 0}
        xfollower.xmrb {G2 pseudo-resistor, Vds near 0}
        xdrive.xmpa    {M8 gate pseudo-resistor, Vds near 0}
        xdrive.xmpb    {M8 gate pseudo-resistor, Vds near 0}
    }
}

# Read the figures that benches/op.sp printed
# Returns a dict with levels (end node value) and devices (end device quantity value).
proc opreport::parse {path} {
    variable quantities
    variable ends
    set lines [split [runs::slurp op $path] \n]

    set levels {}
    set devices {}
    set row 0
    foreach line $lines {
        incr row
        set line [string trim $line]
        if {[regexp -nocase {^(error|warning from checkvalid)} $line]} {
            error "op: $path line $row reports a simulator error: $line"
        }
        if {![regexp {^(lo|hi)_(\S+) = (.*)$} $line -> end name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "op: $path line $row has a non-number '$value'"
        }
        if {[regexp {^(vctrl|in|out)_dc$} $name -> node]} {
            dict set levels $end $node $value
            continue
        }
        if {![regexp {^(x[a-z0-9]+)_(\S+)_(ids|vgs|vds|vdss)$} $name -> cell device quantity]} {
            error "op: $path line $row is not understood: $line"
        }
        if {[dict exists $devices $end $cell.$device $quantity]} {
            error "op: $path line $row repeats $end $cell.$device $quantity"
        }
        dict set devices $end $cell.$device $quantity $value
    }

    # check that both ends are complete
    foreach end $ends {
        if {![dict exists $devices $end]} {
            error "op: $path has no device values for the $end end"
        }
        foreach node {vctrl in out} {
            if {![dict exists $levels $end $node]} {
                error "op: $path has no ${end}_${node}_dc"
            }
        }
        dict for {device values} [dict get $devices $end] {
            foreach quantity $quantities {
                if {![dict exists $values $quantity]} {
                    error "op: $path has no $quantity for $device at the $end end"
                }
            }
        }
    }
    set loNames [lsort [dict keys [dict get $devices lo]]]
    set hiNames [lsort [dict keys [dict get $devices hi]]]
    if {$loNames ne $hiNames} {
        error "op: $path lists different devices at the two ends"
    }
    return [dict create levels $levels devices $devices]
}

# List the transistors of the channel as INSTANCE.DEVICE
# The cells come from the netlists that were simulated, and their instance names from moltia_loops.
proc opreport::transistors {cellsPath channelPath} {
    set cellDevices {}
    set current ""
    foreach line [runs::spiceLines op $cellsPath] {
        set words [string tolower $line]
        if {[lindex $words 0] eq ".subckt"} {
            set current [lindex $words 1]
            dict set cellDevices $current {}
        } elseif {[lindex $words 0] eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $words 0] eq "x"
                  && [regexp {^sg13_\w+_[np]mos$} [lindex $words 5]]} {
            dict lappend cellDevices $current [lindex $words 0]
        }
    }

    set found 0
    set inside 0
    set names {}
    foreach line [runs::spiceLines op $channelPath] {
        set words [string tolower $line]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "moltia_loops"}]
            incr found $inside
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $words 0] eq "x"} {
            set cell [lindex [lsearch -all -inline -not $words *=*] end]
            if {[dict exists $cellDevices $cell]} {
                foreach device [dict get $cellDevices $cell] {
                    lappend names [lindex $words 0].$device
                }
            }
        }
    }
    if {!$found} {
        error "op: $channelPath has no subcircuit moltia_loops"
    }
    if {[llength $names] == 0} {
        error "op: no transistors of $cellsPath are placed in moltia_loops"
    }
    return [lsort $names]
}

# Read a run and hold it against the netlists
proc opreport::load {runLog cellsPath channelPath exemptTable} {
    set run [parse $runLog]
    set expected [transistors $cellsPath $channelPath]
    set printed [lsort [dict keys [dict get $run devices lo]]]
    foreach device $expected {
        if {$device ni $printed} {
            error "op: $device is in the netlist but benches/op.sp prints no values for it"
        }
    }
    foreach device $printed {
        if {$device ni $expected} {
            error "op: $device has values but is not a transistor of the netlist"
        }
    }
    foreach device [dict keys $exemptTable] {
        if {$device ni $expected} {
            error "op: $device of the exempt table is not in the netlist"
        }
    }
    return $run
}

# Margins of one end, in netlist order
# Each row is {device id vgs vds vdsat margin reason}, where reason is empty for a device that must be saturated.
proc opreport::rows {run end exemptTable} {
    set rows {}
    dict for {device values} [dict get $run devices $end] {
        dict with values {}
        set reason [expr {[dict exists $exemptTable $device] ? [dict get $exemptTable $device] : ""}]
        lappend rows [list $device $ids $vgs $vds $vdss [expr {$vds - $vdss}] $reason]
    }
    return $rows
}

# Smallest margins among devices that must be saturated
proc opreport::smallest {rows count} {
    set saturated [lsearch -all -inline -index 6 -exact $rows ""]
    return [lrange [lsort -real -index 5 $saturated] 0 [expr {$count - 1}]]
}

# Devices that must be saturated and are not
proc opreport::flagged {rows} {
    set flagged {}
    foreach row [smallest $rows [llength $rows]] {
        if {[lindex $row 5] < 0} {
            lappend flagged $row
        }
    }
    return $flagged
}

# Format one corner as text
proc opreport::report {corner run exemptTable} {
    set lines {}
    foreach end {lo hi} {
        set levels [dict get $run levels $end]
        lappend lines [format "op %s, VCTRL %.2f V: IN %.3f V, OUT %.3f V" $corner \
            [dict get $levels vctrl] [dict get $levels in] [dict get $levels out]]
        lappend lines [format "%-20s %9s %8s %8s %8s %9s" device Id/uA Vgs/V Vds/V Vdsat/V margin/V]
        set rows [rows $run $end $exemptTable]
        foreach row $rows {
            lassign $row device ids vgs vds vdsat margin reason
            set text [format "%-20s %9.3f %8.3f %8.3f %8.3f %9.3f" $device [expr {1e6 * $ids}] $vgs $vds $vdsat $margin]
            if {$reason ne ""} {
                append text "  need not be saturated: $reason"
            } elseif {$margin < 0} {
                append text "  NOT SATURATED"
            }
            lappend lines $text
        }
        set least [lindex [smallest $rows 1] 0]
        lappend lines [format "smallest margin: %s %.3f V" [lindex $least 0] [lindex $least 5]]
        set flagged [flagged $rows]
        if {[llength $flagged] == 0} {
            lappend lines "not saturated: none"
        } else {
            lappend lines "not saturated: [join [lmap row $flagged {format {%s (%.3f V)} [lindex $row 0] [lindex $row 5]}] {, }]"
        }
        lappend lines ""
    }
    return [join $lines \n]
}

proc opreport::main {arguments} {
    variable exempt
    if {[llength $arguments] != 4} {
        error "usage: op_report.tcl CORNER RUNLOG CELLS CHANNEL"
    }
    lassign $arguments corner runLog cellsPath channelPath
    puts stderr "op: reading $runLog"
    set run [load $runLog $cellsPath $channelPath $exempt]
    return [report $corner $run $exempt]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {opreport::main $argv} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
