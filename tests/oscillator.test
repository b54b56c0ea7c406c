# Oscillator envelope tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root model envelope.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# sine on 2.1 V with an envelope and a frequency given as functions of time
# Steps of 25 ns over 400 us, the phase integrated so that a frequency step keeps it continuous.
proc signal {envelope frequency {stop 400e-6}} {
    set pi [expr {acos(-1)}]
    set step 25e-9
    set times {}
    set values {}
    set phase 0.0
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [expr {2.1 + [apply $envelope $t] * sin($phase)}]
        set phase [expr {$phase + 2 * $pi * [apply $frequency $t] * $step}]
    }
    list $times $values
}

# start from 10 mV and limit at 0.5 V with a 20 us growth time
set logistic {{t} {expr {0.5 / sqrt(1 + (0.5 * 0.5 / (0.01 * 0.01) - 1) * exp(-2 * $t / 20e-6))}}}
set megahertz {{t} {expr {1e6}}}

# 90 % of the final amplitude, from the logistic envelope
set rise [expr {10e-6 * log((0.5 * 0.5 / (0.01 * 0.01) - 1) / (1 / 0.81 - 1))}]

test envelope-known {a limited growing sine reads its swing, frequency and start-up} -body {
    lassign [signal $logistic $megahertz] times values
    lassign [envelope::measure $times $values 1e6 50] state figures
    list $state [near [dict get $figures swing_v] 1.0 0.005] [near [dict get $figures amplitude_v] 0.5 0.003] \
        [near [dict get $figures high_v] 2.6 0.003] [near [dict get $figures low_v] 1.6 0.003] [dict get $figures oscillates] [near [dict get $figures freq_mhz] 1.0 1e-4] \
        [near [dict get $figures startup_ms] [expr {1e3 * $rise}] 1e-3]
} -result {oscillating 1 1 1 1 1 1 1}

test envelope-rise {the known start-up time is about 93 us} -body {
    near $rise 92.74e-6 0.01e-6
} -result 1

test envelope-negated {a negated sine reads the same} -body {
    set negated [list {t} "expr {-\[apply [list $logistic] \$t\]}"]
    lassign [signal $negated $megahertz] times values
    lassign [envelope::measure $times $values 1e6 50] state figures
    list $state [near [dict get $figures swing_v] 1.0 0.005] [near [dict get $figures freq_mhz] 1.0 1e-4] \
        [near [dict get $figures startup_ms] [expr {1e3 * $rise}] 1e-3]
} -result {oscillating 1 1 1}

test envelope-decaying {a decaying sine does not oscillate and gives no frequency} -body {
    lassign [signal {{t} {expr {0.5 * exp(-$t / 50e-6)}}} $megahertz] times values
    lassign [envelope::measure $times $values 1e6 50] state figures
    list $state [dict get $figures oscillates] [dict exists $figures freq_mhz] [dict exists $figures startup_ms] \
        [near [dict get $figures swing_v] [expr {2 * 0.5 * exp(-350e-6 / 50e-6)}] 0.001]
} -result {{not growing} 0 0 0 1}

test envelope-growing {a sine still growing at the end does not count} -body {
    lassign [signal {{t} {expr {0.01 * exp($t / 100e-6)}}} $megahertz] times values
    lassign [envelope::measure $times $values 1e6 50] state figures
    list $state [dict get $figures oscillates] [dict exists $figures startup_ms]
} -result {{still changing} 0 0}

test envelope-flat {a flat record has no swing and no oscillation} -body {
    lassign [signal {{t} {expr {0.0}}} $megahertz] times values
    lassign [envelope::measure $times $values 1e6 50] state figures
    list $state [dict get $figures swing_v] [dict get $figures oscillates]
} -result {{not growing} 0.0 0}

test envelope-last-amplitude {the swing is that of the last cycles, in either order} -body {
    set rising {{t} {expr {$t < 200e-6 ? 0.2 : 0.5}}}
    set falling {{t} {expr {$t < 200e-6 ? 0.5 : 0.2}}}
    lassign [signal $rising $megahertz] times values
    lassign [envelope::measure $times $values 1e6 50] upState up
    lassign [signal $falling $megahertz] times values
    lassign [envelope::measure $times $values 1e6 50] downState down
    list $upState [near [dict get $up swing_v] 1.0 0.005] [near [dict get $up startup_ms] 0.2 0.002] \
        $downState [near [dict get $down swing_v] 0.4 0.002]
} -result {oscillating 1 1 {not growing} 1}

test envelope-last-frequency {the frequency is that of the last cycles, in either order} -body {
    lassign [signal $logistic {{t} {expr {$t < 200e-6 ? 1.0e6 : 1.25e6}}}] times values
    lassign [envelope::measure $times $values 1e6 50] state up
    lassign [signal $logistic {{t} {expr {$t < 200e-6 ? 1.25e6 : 1.0e6}}}] times values
    lassign [envelope::measure $times $values 1e6 50] state down
    list [near [dict get $up freq_mhz] 1.25 1e-4] [near [dict get $down freq_mhz] 1.0 1e-4]
} -result {1 1}

test envelope-notch {a clipped wave with a notch through its middle reads one cycle a period} -body {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    set kick {{t} {expr {$t < 100e-6 ? 0.02 : 1.0}}}
    for {set k 0} {$k <= 16000} {incr k} {
        set t [expr {$k * 25e-9}]
        set phase [expr {fmod(2 * $pi * 1e6 * $t, 2 * $pi)}]
        set wave [expr {0.5 * tanh(4 * sin($phase)) + 0.6 * exp(-pow($phase - 1.5 * $pi, 2) / 0.05)}]
        lappend times $t
        lappend values [expr {2.1 + [apply $kick $t] * $wave}]
    }
    lassign [envelope::measure $times $values 1e6 50] state figures
    list $state [near [dict get $figures freq_mhz] 1.0 1e-4] [near [dict get $figures swing_v] 1.0 0.01] \
        [near [dict get $figures startup_ms] 0.1 0.002]
} -result {oscillating 1 1 1}

test envelope-short {a record shorter than two windows fails} -body {
    lassign [signal $logistic $megahertz 60e-6] times values
    envelope::measure $times $values 1e6 50
} -returnCodes error -match glob -result {*shorter than two windows*}

test read-file {a written record reads back and measures} -body {
    lassign [signal $logistic $megahertz] times values
    set channel [file tempfile path oscillator.dat]
    foreach t $times y $values {
        puts $channel [format " %.10e  %.10e " $t $y]
    }
    close $channel
    lassign [envelope::read $path] readTimes readValues
    file delete $path
    lassign [envelope::measure $readTimes $readValues 1e6 50] state figures
    list [llength $readTimes] [near [dict get $figures swing_v] 1.0 0.005] [near [dict get $figures freq_mhz] 1.0 1e-4]
} -result {16001 1 1}

test read-missing {a missing file fails} -body {
    envelope::read [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*cannot read*}

test read-empty {an empty file fails} -body {
    envelope::read [file join $cases oscillator_empty.dat]
} -returnCodes error -match glob -result {*holds no waveform*}

test read-names {a line of vector names fails} -body {
    envelope::read [file join $cases oscillator_names.dat]
} -returnCodes error -match glob -result {*line 1 has a non-number*}

test read-garbled {a garbled number fails} -body {
    envelope::read [file join $cases oscillator_garbled.dat]
} -returnCodes error -match glob -result {*line 2 has a non-number*}

test read-nan {a nan fails} -body {
    envelope::read [file join $cases oscillator_nan.dat]
} -returnCodes error -match glob -result {*line 2 has a non-number*}

test read-truncated {a line with one field fails} -body {
    envelope::read [file join $cases oscillator_truncated.dat]
} -returnCodes error -match glob -result {*line 2 has 1 fields, expected 2*}

test read-repeated {a repeated time fails} -body {
    envelope::read [file join $cases oscillator_repeated.dat]
} -returnCodes error -match glob -result {*line 3 does not advance in time*}

test bench-unset {the bench fails without its run settings} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set failed [catch {exec tclsh [file join $root model oscillator.tcl] 2>@1} message]
    array set ::env $saved
    list $failed [string match {*SIGNOFF_DIR is not set*} $message]
} -result {1 1}

cleanupTests
