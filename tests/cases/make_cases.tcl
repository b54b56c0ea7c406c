# Waveform cases for the measurement tests
#
# Writes the .dat files beside this script; they are committed as generated.

set here [file dirname [info script]]
set pi [expr {acos(-1)}]

proc write_case {path names rows} {
    set channel [open $path w]
    puts $channel [join $names "  "]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.9e $value}] "  "]
    }
    close $channel
}

# readout: 1 mV out over 1 nA in at 1 MHz, 6 cycles, uneven steps
foreach {name sign} {readout_inphase.dat 1.0 readout_inverted.dat -1.0} {
    set rows {}
    set t 0.0
    set k 0
    while {$t <= 6e-6} {
        set w [expr {2 * $pi * 1e6 * $t}]
        lappend rows [list $t [expr {1.5 + $sign * 1e-3 * sin($w)}] [expr {1e-9 * sin($w)}] \
            [expr {2.0 + 0.04 * sin($w + 0.3)}]]
        set t [expr {$t + (($k % 3) + 1) * 4e-9}]
        incr k
    }
    write_case [file join $here $name] {time out iin x} $rows
}

# readout: a line that is not a number
set channel [open [file join $here readout_garbled.dat] w]
puts $channel "time  out  iin  x"
puts $channel "0.0  1.5  0.0  2.0"
puts $channel "1e-9  1.5  abc  2.0"
puts $channel "2e-9  1.5  0.0  2.0"
close $channel

# settle: node a settles by 2 ms and node b by 5 ms, in both column orders
set operating {1.0 2.0}
write_case [file join $here settle_op.dat] {v-sweep a b} [list [list 0.0 {*}$operating]]
set rows {}
for {set i 0} {$i <= 800} {incr i} {
    set t [expr {$i * 1e-5}]
    set a [expr {$t < 2e-3 ? 0.5 : 1.0 + 0.005 * exp(-($t - 2e-3) / 1e-4)}]
    set b [expr {$t < 5e-3 ? 1.8 : 2.0 - 0.002}]
    lappend rows [list $t $a $b]
}
write_case [file join $here settle_ramp_ab.dat] {time a b} $rows
write_case [file join $here settle_ramp_ba.dat] {time b a} [lmap row $rows {list [lindex $row 0] [lindex $row 2] [lindex $row 1]}]
