# Model oscillator with resonator 1

set here [file dirname [file normalize [info script]]]
source [file join $here extract.tcl]
source [file join $here envelope.tcl]

namespace eval oscillator {
    variable root [file dirname $::here]

    # resonator 1 and the run
    variable f0 1.147e6
    variable kick 5e-3
    variable stop 8e-3
    variable step 2.5e-9
    variable grid 40e-9
    variable cycles 50
}

proc oscillator::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "oscillator: $name is not set"
    }
    return $::env($name)
}

proc oscillator::deck {header card vout0} {
    variable root
    variable f0
    variable kick
    variable stop
    variable step
    variable grid
    set fixture [file join $root benches fixture.spice]
    set level [format %.6f [expr {$vout0 + $kick}]]
    set kickMv [format %g [expr {1e3 * $kick}]]
    set kickNa [format %.2g [expr {1e9 * $kick / 1.2e6}]]
    set stopMs [format %g [expr {1e3 * $stop}]]
    set stepNs [format %g [expr {1e9 * $step}]]
    return [string map [list @HEADER@ $header @FIXTURE@ $fixture @F0@ $f0 @LEVEL@ $level \
        @KICK@ $kickMv @KICKNA@ $kickNa @VOUT0@ $vout0 @CARD@ $card \
        @STOP@ $stop @STOPMS@ $stopMs @STEP@ $step @STEPNS@ $stepNs @GRID@ $grid] {moltia model oscillator, resonator 1

.include @HEADER@
.include @FIXTURE@

* resonator 1 from the drive electrode to the sense node, Cp 100 fF
Xres OUT IN resonator f0=@F0@ q=2100 rm=1.2e6 c0=210e-18
CP IN 0 100f

* kick
* The plate is held @KICK@ mV above the OUT level for the initial solution, which leaves
* @KICK@ mV / Rm (about @KICKNA@ nA) of motional current in Lm at t = 0.
.ic v(xres.plate)=@LEVEL@

* model at its highest gain, 2 pF drive electrode
Xsupply VDD IREF VCTRL supply vctrl={vctrl_lo}
N1 VDD 0 IREF IN OUT VCTRL moltia_model
CL OUT 0 2p
@CARD@

.control
set num_threads=1
option reltol=1e-4
* Integrate by the trapezoidal rule, because gear damps a Q of 2100 far more than its own loss.
* The @STEPNS@ ns step keeps the frequency error of the rule near 30 ppm.
option method=trap

* check the operating point
op
let vin = v(in)
let vout = v(out)
if (vin < 0.5) | (vin > v(vdd) - 0.1) | (abs(vout - @VOUT0@) > 2m)
  echo "error: operating point off, IN $&vin V, OUT $&vout V"
  quit 1
end
echo "oscillator: operating point IN $&vin V, OUT $&vout V"

* run the loop from the kick
* The envelope grows with 2 Lm / (Zt - Rm), 0.6 to 0.9 ms over the corners, so @STOPMS@ ms
* holds the start-up from the kick and a settled amplitude at the slowest corner.
save out
tran @GRID@ @STOP@ 0 @STEP@
let last = time[length(time) - 1]
if last < @STOP@ * 0.9999
  echo "error: transient stopped at $&last s"
  quit 1
end

* write v(out) on the coarse grid
linearize out
wrdata oscillator_out.dat out
echo "oscillator: @STOPMS@ ms written"
quit 0
.endc
.end
}]
}

proc oscillator::main {} {
    variable f0
    variable cycles
    set corner [setting SIGNOFF_CORNER]
    set folder [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]

    # extract the model at the corner
    puts "oscillator: extracting the model at $corner"
    set parameters [extract::parameters $header $netlist $folder]
    set card [extract::card $parameters]

    # write and run the loop
    set path [file join $folder oscillator.sp]
    set channel [open $path w]
    puts -nonewline $channel [deck $header $card [dict get $parameters vout0]]
    close $channel
    set data [file join $folder oscillator_out.dat]
    file delete $data
    puts "oscillator: running the loop at $corner"
    set begin [clock milliseconds]
    set failed [catch {exec ngspice -b oscillator.sp >& oscillator.log} message]
    set seconds [expr {([clock milliseconds] - $begin) / 1e3}]
    if {$failed} {
        error "oscillator: ngspice failed at $corner, see oscillator.log ($message)"
    }

    # check the log
    # ngspice only warns about a model parameter that it does not know and runs the model
    # at its default, so that warning fails the bench too.
    set channel [open oscillator.log r]
    set log [read $channel]
    close $channel
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|unrecognized parameter|model issue} $line]} {
            error "oscillator: ngspice reported '$line' at $corner"
        }
    }
    puts "oscillator: loop run took [format %.1f $seconds] s"

    # measure the envelope
    lassign [envelope::read $data] times values
    lassign [envelope::measure $times $values $f0 $cycles] state figures
    switch -- $state {
        oscillating {
            puts "oscillator: oscillates at $corner"
        }
        "not growing" {
            puts "oscillator: no oscillation at $corner, the envelope did not grow, so no frequency or start-up time"
        }
        default {
            puts "oscillator: no steady oscillation at $corner, the envelope is still changing at the end of the run, so no frequency or start-up time"
        }
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch {
    cd [oscillator::setting SIGNOFF_DIR]
    oscillator::main
} message]} {
    puts stderr $message
    exit 1
}
