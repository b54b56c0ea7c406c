# Waveform measurements

namespace eval waves {}

# Read an ngspice wrdata file written with wr_vecnames and wr_singlescale
proc waves::read {path} {
    if {![file readable $path]} {
        error "waves: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "waves: $path holds no waveform"
    }
    set names [string tolower [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "waves: $path has no vector names"
    }
    foreach name $names {
        dict set data $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "waves: $path line $row has [llength $line] fields, expected $width"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "waves: $path line $row has a non-number '$value'"
            }
            dict lappend data $name $value
        }
    }
    return $data
}

# Pick one vector, failing when it is missing
proc waves::column {data name} {
    set name [string tolower $name]
    if {![dict exists $data $name]} {
        error "waves: no vector '$name'"
    }
    return [dict get $data $name]
}

# Fourier fit at one frequency over the last whole cycles
# Returns the amplitude and phase (degrees) of the fundamental, by trapezoidal integration.
proc waves::fundamental {times values frequency cycles} {
    if {$frequency <= 0 || $cycles < 1} {
        error "waves: frequency and cycles must be positive"
    }
    set stop [lindex $times end]
    set start [expr {$stop - double($cycles) / $frequency}]
    if {$start < [lindex $times 0]} {
        error "waves: the record is shorter than $cycles cycles"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set sumCos 0.0
    set sumSin 0.0
    set previous {}
    foreach t $times y $values {
        if {$t < $start} {
            set previous [list $t $y]
            continue
        }
        if {$previous ne "" && [lindex $previous 0] < $start} {
            # interpolate onto the window start
            lassign $previous t0 y0
            set y0 [expr {$y0 + ($y - $y0) * ($start - $t0) / ($t - $t0)}]
            set previous [list $start $y0]
        }
        if {$previous ne ""} {
            lassign $previous t0 y0
            set step [expr {$t - $t0}]
            set sumCos [expr {$sumCos + 0.5 * $step * ($y0 * cos($omega * $t0) + $y * cos($omega * $t))}]
            set sumSin [expr {$sumSin + 0.5 * $step * ($y0 * sin($omega * $t0) + $y * sin($omega * $t))}]
        }
        set previous [list $t $y]
    }
    set span [expr {$stop - $start}]
    set inPhase [expr {2.0 * $sumSin / $span}]
    set quadrature [expr {2.0 * $sumCos / $span}]
    set amplitude [expr {hypot($inPhase, $quadrature)}]
    set phase [expr {atan2($quadrature, $inPhase) * 180.0 / acos(-1)}]
    return [list $amplitude $phase]
}

# Largest excursion from the mean over the last whole cycles
proc waves::peak {times values frequency cycles} {
    set start [expr {[lindex $times end] - double($cycles) / $frequency}]
    set window {}
    foreach t $times y $values {
        if {$t >= $start} {
            lappend window $y
        }
    }
    if {[llength $window] < 2} {
        error "waves: no samples in the last $cycles cycles"
    }
    set mean [expr {[tcl::mathop::+ {*}$window] / double([llength $window])}]
    set largest 0.0
    foreach y $window {
        set largest [expr {max($largest, abs($y - $mean))}]
    }
    return $largest
}

# Last time a waveform lies further than tolerance from its reference
# Returns 0 when it never leaves the band, and -1 when it is outside at the end.
proc waves::settle {times values reference tolerance} {
    if {$tolerance <= 0} {
        error "waves: tolerance must be positive"
    }
    set last 0.0
    set outside 0
    foreach t $times y $values {
        set outside [expr {abs($y - $reference) > $tolerance}]
        if {$outside} {
            set last $t
        }
    }
    if {$outside} {
        return -1
    }
    return $last
}

# Worst of several settling times, where -1 means never settled
proc waves::latest {settleTimes} {
    if {[llength $settleTimes] == 0} {
        error "waves: no settling times"
    }
    set worst 0.0
    foreach t $settleTimes {
        if {$t < 0} {
            return -1
        }
        set worst [expr {max($worst, $t)}]
    }
    return $worst
}

# Take a relative path from the run folder when there is one
proc waves::resolve {path} {
    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $path]
    }
    return $path
}

# Run a measurement from the command line and print its figures
proc waves::command {label main arguments} {
    if {[catch {$main $arguments} figures]} {
        puts stderr "$label: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
