# Waveform measurement tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts waves.tcl]
source [file join $root scripts readout.tcl]
source [file join $root scripts settle.tcl]
unset -nocomplain ::env(SIGNOFF_DIR)

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# sine of known amplitude and phase, on uneven steps with an offset
proc sine {amplitude degrees {offset 0.7}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t <= 5e-6} {
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * 1e6 * $t + $degrees * $pi / 180)}]
        set t [expr {$t + (($k % 4) + 1) * 2.5e-9}]
        incr k
    }
    list $times $values
}

test fundamental-amplitude {a 0.3 V sine at 30 degrees reads back} -body {
    lassign [sine 0.3 30] times values
    lassign [waves::fundamental $times $values 1e6 4] amplitude phase
    list [near $amplitude 0.3 1e-3] [near $phase 30 0.5]
} -result {1 1}

test fundamental-double {twice the amplitude reads twice} -body {
    lassign [sine 0.6 30] times values
    lassign [waves::fundamental $times $values 1e6 4] amplitude
    near $amplitude 0.6 2e-3
} -result 1

test fundamental-sign {a negated sine reads 180 degrees away} -body {
    lassign [sine -0.3 30] times values
    lassign [waves::fundamental $times $values 1e6 4] amplitude phase
    list [near $amplitude 0.3 1e-3] [near [expr {abs($phase)}] 150 0.5]
} -result {1 1}

test fundamental-short {a record shorter than the window fails} -body {
    lassign [sine 0.3 0] times values
    waves::fundamental $times $values 1e6 40
} -returnCodes error -match glob -result {*shorter than 40 cycles*}

test peak-known {peak excursion of a 0.3 V sine} -body {
    lassign [sine 0.3 0] times values
    near [waves::peak $times $values 1e6 4] 0.3 2e-3
} -result 1

test readout-inphase {1 mV over 1 nA is 120 dBOhm at 0 degrees} -body {
    set figures [readout::main [list [file join $cases readout_inphase.dat] 1e6 5]]
    list [near [dict get $figures zt_db] 120 0.05] [near [dict get $figures zt_phase_deg] 0 1] \
        [near [dict get $figures x_peak_mv] 40 0.5]
} -result {1 1 1}

test readout-inverted {an inverted output keeps 120 dBOhm at 180 degrees} -body {
    set figures [readout::main [list [file join $cases readout_inverted.dat] 1e6 5]]
    list [near [dict get $figures zt_db] 120 0.05] [near [expr {abs([dict get $figures zt_phase_deg])}] 180 1]
} -result {1 1}

test readout-missing {a missing file fails} -body {
    readout::main [list [file join $cases no_such_file.dat] 1e6 5]
} -returnCodes error -match glob -result {*cannot read*}

test readout-garbled {a non-number fails} -body {
    readout::main [list [file join $cases readout_garbled.dat] 1e6 5]
} -returnCodes error -match glob -result {*non-number*}

test readout-arguments {a wrong argument count fails} -body {
    readout::main [list [file join $cases readout_inphase.dat] 1e6]
} -returnCodes error -match glob -result {usage:*}

test settle-exponential {an exponential approach settles at tau ln 100} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {$i * 1e-7}]
        lappend times $t
        lappend values [expr {1.0 - exp(-$t / 1e-4)}]
    }
    near [waves::settle $times $values 1.0 0.01] [expr {1e-4 * log(100)}] 2e-7
} -result 1

test settle-never {a waveform outside the band at the end has not settled} -body {
    waves::settle {0 1 2} {0.0 0.5 0.9} 1.0 0.01
} -result -1

test latest-both-orders {the latest settling time wins in either order} -body {
    list [waves::latest {1e-3 3e-3}] [waves::latest {3e-3 1e-3}] [waves::latest {3e-3 -1}] [waves::latest {-1 3e-3}]
} -result {0.003 0.003 -1 -1}

test settle-files {node b settles last, in either column order} -body {
    set ab [settle::main [list [file join $cases settle_op.dat] [file join $cases settle_ramp_ab.dat] 0.01]]
    set ba [settle::main [list [file join $cases settle_op.dat] [file join $cases settle_ramp_ba.dat] 0.01]]
    list [near [dict get $ab settle_ms] 5.0 0.011] [near [dict get $ba settle_ms] 5.0 0.011] \
        [near [dict get $ab settle_a_ms] 2.0 0.011] [dict get $ab settled]
} -result {1 1 1 1}

test settle-missing-vector {a node missing from the operating point fails} -body {
    settle::main [list [file join $cases readout_inphase.dat] [file join $cases settle_ramp_ab.dat] 0.01]
} -returnCodes error -match glob -result {*no vector*}

test settle-tolerance {a garbled tolerance fails} -body {
    settle::main [list [file join $cases settle_op.dat] [file join $cases settle_ramp_ab.dat] ten]
} -returnCodes error -match glob -result {*TOLERANCE*}

cleanupTests
