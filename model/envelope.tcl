# Oscillator envelope measurement

source [file join [file dirname [file normalize [info script]]] .. scripts runs.tcl]

namespace eval envelope {}

# Read a two-column wrdata file of time and one signal
proc envelope::read {path} {
    set text [string trim [runs::slurp envelope $path]]
    if {$text eq ""} {
        error "envelope: $path holds no waveform"
    }
    set times {}
    set values {}
    set row 0
    set previous {}
    foreach line [split $text \n] {
        incr row
        if {[llength $line] != 2} {
            error "envelope: $path line $row has [llength $line] fields, expected 2"
        }
        lassign $line t y
        if {![string is double -strict $t] || ![string is double -strict $y]
                || [regexp -nocase {nan|inf} $line]} {
            error "envelope: $path line $row has a non-number"
        }
        if {$previous ne "" && $t <= $previous} {
            error "envelope: $path line $row does not advance in time"
        }
        lappend times $t
        lappend values $y
        set previous $t
    }
    if {[llength $times] < 3} {
        error "envelope: $path holds no waveform"
    }
    return [list $times $values]
}

# Amplitude over each nominal period
# Returns a list of {time amplitude}, the time at the middle of the period and the amplitude
# half the span from its lowest to its highest sample. The span of a whole period is taken,
# not local extrema, because a clipped loop puts notches into its waveform. The last period,
# if incomplete, is left out.
proc envelope::periods {times values period} {
    set result {}
    set end [expr {[lindex $times 0] + $period}]
    set high -Inf
    set low Inf
    foreach t $times y $values {
        while {$t >= $end} {
            if {$high >= $low} {
                lappend result [list [expr {$end - 0.5 * $period}] [expr {0.5 * ($high - $low)}]]
            }
            set end [expr {$end + $period}]
            set high -Inf
            set low Inf
        }
        set high [expr {max($high, $y)}]
        set low [expr {min($low, $y)}]
    }
    return $result
}

# Mean amplitude of the periods whose middle lies in [start, stop)
proc envelope::mean {cycles start stop} {
    set sum 0.0
    set count 0
    foreach cycle $cycles {
        lassign $cycle time amplitude
        if {$time >= $start && $time < $stop} {
            set sum [expr {$sum + $amplitude}]
            incr count
        }
    }
    if {$count == 0} {
        return 0.0
    }
    return [expr {$sum / $count}]
}

# Highest and lowest sample from start to the end
proc envelope::span {times values start} {
    set high -Inf
    set low Inf
    foreach t $times y $values {
        if {$t >= $start} {
            set high [expr {max($high, $y)}]
            set low [expr {min($low, $y)}]
        }
    }
    if {$high < $low} {
        error "envelope: no samples after [format %.6g $start] s"
    }
    return [list $high $low]
}

# Times at which the signal rises through the upper level
# A rise counts only after the signal has been below the lower level since the last one,
# so a notch near the middle of the swing is not read as a cycle. Times are interpolated
# between samples.
proc envelope::rising {times values lower upper start} {
    set crossings {}
    set previous {}
    set armed 0
    foreach t $times y $values {
        if {$t >= $start} {
            if {$y < $lower} {
                set armed 1
            }
            if {$armed && $previous ne ""} {
                lassign $previous t0 y0
                if {$y0 < $upper && $y >= $upper} {
                    lappend crossings [expr {$t0 + ($t - $t0) * ($upper - $y0) / ($y - $y0)}]
                    set armed 0
                }
            }
        }
        set previous [list $t $y]
    }
    return $crossings
}

# Measure a kicked oscillator over its last cycles
# The window is the last CYCLES periods of the nominal frequency. The loop counts as
# oscillating when the envelope there has grown by GROWTH over the first window after
# the kick and has changed by less than TOLERANCE against the window before it.
proc envelope::measure {times values nominal cycles {kick 0.0} {growth 2.0} {tolerance 0.02}} {
    if {$nominal <= 0 || $cycles < 2} {
        error "envelope: the nominal frequency must be positive and the window at least 2 cycles"
    }
    set window [expr {double($cycles) / $nominal}]
    set stop [lindex $times end]
    set start [expr {$stop - $window}]
    if {$start - $window < $kick} {
        error "envelope: the record is shorter than two windows of $cycles cycles after the kick"
    }

    # amplitude of every period, and the span of the window
    set amplitudes [envelope::periods $times $values [expr {1.0 / $nominal}]]
    lassign [envelope::span $times $values $start] high low
    set figures [list swing_v [expr {$high - $low}] high_v $high low_v $low]

    # growth and settling of the envelope
    set final [envelope::mean $amplitudes $start Inf]
    set before [envelope::mean $amplitudes [expr {$start - $window}] $start]
    set initial 0.0
    foreach cycle $amplitudes {
        lassign $cycle time amplitude
        if {$time < $kick + $window} {
            set initial [expr {max($initial, $amplitude)}]
        }
    }
    set state oscillating
    if {$final <= 0 || $final < $growth * $initial} {
        set state "not growing"
    } elseif {abs($before / $final - 1.0) > $tolerance} {
        set state "still changing"
    }
    lappend figures amplitude_v $final
    if {$state ne "oscillating"} {
        lappend figures oscillates 0
        return [list $state $figures]
    }

    # frequency from the rises through three quarters of the swing in the window
    set lower [expr {$low + 0.25 * ($high - $low)}]
    set upper [expr {$low + 0.75 * ($high - $low)}]
    set crossings [envelope::rising $times $values $lower $upper $start]
    if {[llength $crossings] < 2} {
        error "envelope: fewer than two rising crossings in the last $cycles cycles"
    }
    set frequency [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]

    # first time the envelope reaches 90 % of its final value
    set target [expr {0.9 * $final}]
    set previous {}
    set reached {}
    foreach cycle $amplitudes {
        lassign $cycle time amplitude
        if {$time < $kick} {
            continue
        }
        if {$amplitude >= $target} {
            if {$previous eq ""} {
                set reached $time
            } else {
                lassign $previous t0 a0
                set reached [expr {$t0 + ($time - $t0) * ($target - $a0) / ($amplitude - $a0)}]
            }
            break
        }
        set previous [list $time $amplitude]
    }
    lappend figures oscillates 1 freq_mhz [expr {1e-6 * $frequency}] \
        startup_ms [expr {1e3 * ($reached - $kick)}]
    return [list $state $figures]
}
