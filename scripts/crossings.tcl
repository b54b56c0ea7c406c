# Corner-crossing report
# usage: tclsh scripts/crossings.tcl DOC LOGDIR SECONDS CROSSINGS BENCHES

source [file join [file dirname [info script]] runs.tcl]

namespace eval crossings {
    # design folders that the runs read, for the tree stamp
    variable folders {xschem layout spice benches signoff}

    # block and reason for each bench
    variable benches {
        startup {moltia_bias {Start-up from a supply ramp is where a cascoded, self-biased mirror fails first, and the bias block's own ``current`` bench takes only an operating point. The startup row holds at every corner, unlike the power row, and the 40 ms transient takes about half a minute.}}
        zt      {moltia_front {One AC sweep of the channel at the highest gain gives the transimpedance and bandwidth that the first stage sets. signoff adds its 12 mismatch samples at the crossing.}}
        span    {moltia_follower {One operating point and one AC point at 1 MHz, at both ends of the gain pin, where the follower and M7 set the span.}}
        drive   {moltia_drive {The drive stage alone into the 2 pF electrode, one AC sweep.}}
    }
}

# Split a summary line of signoff into figure names and values, as printed
proc crossings::figures {text} {
    set figures {}
    if {[regexp { and (\d+) more$} $text -> count]} {
        error "crossings: signoff left $count figures out of its summary"
    }
    foreach item [split [string map {", " \x1f} $text] \x1f] {
        if {![regexp {^([A-Za-z]\w*)=(\S.*)$} $item -> name value]} {
            return -code error -errorcode {CROSSINGS NOTFIGURES} "not a figure: $item"
        }
        lappend figures $name $value
    }
    return $figures
}

# A verdict is met whatever view signoff names after the word
proc crossings::met {verdict} {
    return [regexp {^met\M} $verdict]
}

# Read what signoff printed for one bench at one crossing
# Returns a dict with rc, failure (empty unless the bench failed), figures ({label name value ...}) and rows ({row verdict ...}).
proc crossings::readLog {logPath rcPath bench corner} {
    set rc [string trim [runs::slurp crossings $rcPath]]
    if {![string is integer -strict $rc]} {
        error "crossings: $rcPath holds no exit status"
    }
    set lines [split [string trim [runs::slurp crossings $logPath]] \n]

    set result [dict create rc $rc failure "" figures {} rows {} schematic {} stated 0]
    set prefix "$bench $corner"
    foreach line $lines {
        if {[string first "$prefix: " $line] == 0 || [string first "$prefix " $line] == 0} {
            if {![regexp {^[^:]*?(?: (\w+))?: (.*)$} [string range $line [string length $prefix] end] -> label text]} {
                continue
            }
            if {[catch {figures $text} figures options]} {
                if {[dict get $options -errorcode] ne {CROSSINGS NOTFIGURES}} {
                    error "crossings: $logPath: $figures"
                }
                dict set result failure [string trim "[dict get $result failure] $text"]
                continue
            }
            foreach {name value} $figures {
                dict lappend result figures $label $name $value
            }
        } elseif {[regexp {^row (\S+), (.*)$} $line -> row verdict]} {
            dict lappend result rows $row $verdict
        } elseif {[regexp {^Not a sign-off\. Schematic of ([^;]+);} $line -> cells]} {
            dict set result schematic [lmap cell [split $cells ,] {string trim $cell}]
            dict set result stated 1
        } elseif {[regexp {^Not a sign-off\. Configured netlists;} $line]} {
            dict set result stated 1
        }
    }

    # a bench that ran must have printed figures and verdicts
    set missed 0
    foreach verdict [dict values [dict get $result rows]] {
        if {![met $verdict]} {
            incr missed
        }
    }
    if {[llength [dict get $result figures]] == 0} {
        if {[dict get $result failure] eq ""} {
            if {$rc == 0} {
                error "crossings: $logPath has no figures for $bench at $corner"
            }
            dict set result failure "signoff exited with status $rc: [lindex $lines end]"
        }
    } elseif {[llength [dict get $result rows]] == 0} {
        error "crossings: $logPath has no row verdicts for $bench at $corner"
    } elseif {![dict get $result stated]} {
        error "crossings: $logPath does not say which cells were simulated from their schematics"
    } elseif {$rc != 0 && $missed == 0 && [dict get $result failure] eq ""} {
        dict set result failure "signoff exited with status $rc although every row was met"
    }
    return $result
}

# Write the page
proc crossings::document {crossingNames benchNames results conditions seconds treeSentence} {
    variable benches
    set lines {}
    lappend lines "Corner crossings" "================" ""
    lappend lines "``make crossings`` wrote this page from the logs it keeps in ``build/crossings/``.\
Do not edit it by hand. Rerun the target instead." ""
    lappend lines "The locked corners pair slow transistors with the low supply and the kit's worst-case passives,\
and fast transistors with the high supply and best-case passives.\
The crossings below pair them the other way round.\
At each of them the shortest bench of every block was run once with\
``signoff sim benches/crossings.toml BENCH --corner CROSSING``,\
on the schematics of the cells that the bench table names and on the extracted layout of every drawn cell.\
``benches/crossings.toml`` lies outside ``signoff/``, so CI never runs it." ""
    lappend lines "Every verdict and figure below is copied as signoff printed it.\
The verdicts name the specification's limits, and a row limited to the typical corner is judged here too\
because ``signoff sim`` judges each row at the corner it is given." ""

    # crossings
    lappend lines "Crossings" "---------" ""
    set rows {}
    foreach corner $crossingNames {
        set condition [dict get $conditions $corner]
        lappend rows [list ``$corner`` [dict get $condition mos] "[dict get $condition vdd] V" \
            "[dict get $condition temp] C" [dict get $condition res] [dict get $condition cap]]
    }
    lappend lines [runs::table "20 16 12 14 16 16" {crossing transistors VDD temperature resistors capacitors} $rows]

    # benches
    lappend lines "Benches" "-------" ""
    set rows {}
    foreach bench $benchNames {
        lassign [dict get $benches $bench] block reason
        set schematic [lsort -unique [concat {*}[lmap corner $crossingNames {dict get $results $corner $bench schematic}]]]
        set named [expr {[llength $schematic] ? [join $schematic ", "] : "none"}]
        lappend rows [list $block ``$bench`` $reason [runs::escape $named]]
    }
    lappend lines [runs::table "16 10 52 22" {block bench "why it was chosen" "simulated from the schematic"} $rows]

    # verdicts
    lappend lines "Row verdicts" "------------" ""
    set rows {}
    set failures {}
    set verdicts 0
    set met 0
    foreach bench $benchNames {
        foreach corner $crossingNames {
            set result [dict get $results $corner $bench]
            if {[dict get $result failure] ne ""} {
                lappend rows [list "bench ``$bench``" ``$corner`` "failed: [runs::escape [dict get $result failure]]"]
                lappend failures "``$bench`` at ``$corner`` failed: [runs::escape [dict get $result failure]]"
            }
            foreach {row verdict} [dict get $result rows] {
                incr verdicts
                if {[met $verdict]} {
                    incr met
                } else {
                    lappend failures "``$row`` at ``$corner``: [runs::escape $verdict]"
                }
                lappend rows [list ``$row`` ``$corner`` [runs::escape $verdict]]
            }
        }
    }
    lappend lines [runs::table "22 14 64" {row crossing "signoff's verdict"} $rows]

    # figures
    lappend lines "Figures" "-------" ""
    lappend lines "A figure of the mismatch samples is printed as its range and sigma over the 12 samples." ""
    set header [list bench figure {*}[lmap corner $crossingNames {string cat ``$corner``}]]
    set rows {}
    foreach bench $benchNames {
        set order {}
        set values {}
        foreach corner $crossingNames {
            set result [dict get $results $corner $bench]
            foreach {label name value} [dict get $result figures] {
                set key [string trim "$name $label"]
                if {$key ni $order} {
                    lappend order $key
                }
                dict set values $key $corner $value
            }
        }
        foreach key $order {
            lassign $key name label
            set shown [expr {$label eq "" ? "``$name``" : "``$name``, $label"}]
            set row [list ``$bench`` $shown]
            foreach corner $crossingNames {
                if {[dict exists $values $key $corner]} {
                    lappend row [runs::escape [dict get $values $key $corner]]
                } else {
                    lappend row "not printed"
                }
            }
            lappend rows $row
        }
    }
    set widths [string trim "10 22[string repeat { 17} [llength $crossingNames]]"]
    lappend lines [runs::table $widths $header $rows]

    # outcome
    lappend lines "Outcome" "-------" ""
    if {[llength $failures] == 0} {
        lappend lines "All $verdicts row verdicts read met, and every bench ran at every crossing." ""
    } else {
        lappend lines "$met of $verdicts row verdicts read met. These did not, or failed:" ""
        foreach failure $failures {
            lappend lines "- $failure"
        }
        lappend lines ""
    }
    lappend lines "The runs took $seconds s of wall time, one after another with ``-j 2`` each. $treeSentence" ""
    return [list [join $lines \n] [llength $failures]]
}

proc crossings::main {arguments} {
    if {[llength $arguments] != 5} {
        error "usage: crossings.tcl DOC LOGDIR SECONDS CROSSINGS BENCHES"
    }
    lassign $arguments docPath logFolder seconds crossingNames benchNames
    variable benches
    variable folders
    if {![string is integer -strict $seconds]} {
        error "crossings: SECONDS must be a whole number"
    }
    if {[llength $crossingNames] == 0 || [llength $benchNames] == 0} {
        error "crossings: no crossings or no benches"
    }
    foreach bench $benchNames {
        if {![dict exists $benches $bench]} {
            error "crossings: no block or reason for bench $bench"
        }
    }

    # read every log
    set results {}
    set conditions {}
    foreach corner $crossingNames {
        foreach bench $benchNames {
            set stem [file join $logFolder $corner $bench]
            puts stderr "crossings: reading $stem.log"
            dict set results $corner $bench [readLog $stem.log $stem.rc $bench $corner]
            if {![dict exists $conditions $corner] && ![catch {runs::deck $stem} deck]} {
                dict set conditions $corner [runs::conditions $deck]
            }
        }
        if {![dict exists $conditions $corner]} {
            error "crossings: no run deck for $corner under $logFolder"
        }
        if {[dict get $conditions $corner corner] ne $corner} {
            error "crossings: the run deck for $corner was written for [dict get $conditions $corner corner]"
        }
    }

    lassign [document $crossingNames $benchNames $results $conditions $seconds [runs::treeSentence "The schematics and layout scripts" $folders]] text failed
    set channel [open $docPath w]
    puts -nonewline $channel $text
    close $channel
    puts stderr "crossings: wrote $docPath, $failed verdicts not met or benches not run"
    return $failed
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {crossings::main $argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit [expr {$failed > 0}]
}
