# Readout transimpedance from a transient
# usage: tclsh scripts/readout.tcl FILE FREQUENCY CYCLES

source [file join [file dirname [info script]] waves.tcl]

namespace eval readout {
    proc main {arguments} {
        if {[llength $arguments] != 3} {
            error "usage: readout.tcl FILE FREQUENCY CYCLES"
        }
        lassign $arguments path frequency cycles
        set path [waves::resolve $path]
        if {![string is double -strict $frequency] || ![string is integer -strict $cycles]} {
            error "readout: FREQUENCY must be a number and CYCLES a whole number"
        }
        puts stderr "readout: fitting $cycles cycles at $frequency Hz in $path"
        # FILE holds time, out, iin and x from wrdata
        set data [waves::read $path]
        set times [waves::column $data time]
        lassign [waves::fundamental $times [waves::column $data out] $frequency $cycles] outAmplitude outPhase
        lassign [waves::fundamental $times [waves::column $data iin] $frequency $cycles] inAmplitude inPhase
        if {$inAmplitude <= 0 || $outAmplitude <= 0} {
            error "readout: no signal at $frequency Hz"
        }
        set zt [expr {20.0 * log10($outAmplitude / $inAmplitude)}]
        set phase [expr {fmod($outPhase - $inPhase + 540.0, 360.0) - 180.0}]
        set xPeak [waves::peak $times [waves::column $data x] $frequency $cycles]
        return [list zt_db $zt zt_phase_deg $phase x_peak_mv [expr {1e3 * $xPeak}] \
            out_peak_mv [expr {1e3 * $outAmplitude}] iin_peak_na [expr {1e9 * $inAmplitude}]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    waves::command readout readout::main $argv
}
