# Noise breakdown by device
# usage: tclsh scripts/noise_breakdown.tcl RUNFOLDER CHANNEL NETLISTS PAGE

source [file join [file dirname [info script]] runs.tcl]

namespace eval breakdown {
    variable ends {lo hi}
    variable listed 5
}

# Read one file that benches/noise_breakdown.sp printed
# Returns a dict with total, zt, pin, frequency and entries (name to a list of powers in V^2/Hz).
proc breakdown::parse {path} {
    set entries {}
    set row 0
    foreach line [split [runs::slurp breakdown $path] \n] {
        incr row
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S.*?) = ([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)$} $line -> name value]} {
            error "breakdown: $path line $row is not understood: $line"
        }
        if {[string match onoise_* $name] && $value < 0} {
            error "breakdown: $path line $row has a negative noise power: $line"
        }
        dict lappend entries $name $value
    }

    # take out the figures that are not contributions
    set result [dict create]
    foreach {key name} {total onoise_spectrum zt const.zt pin const.pin frequency frequency} {
        if {![dict exists $entries $name]} {
            error "breakdown: $path has no $name"
        }
        if {[llength [dict get $entries $name]] != 1} {
            error "breakdown: $path repeats $name"
        }
        dict set result $key [dict get $entries $name]
        dict unset entries $name
    }
    dict unset entries inoise_spectrum
    if {[dict get $result zt] <= 0 || [dict get $result total] <= 0} {
        error "breakdown: $path has no transimpedance or no output noise"
    }
    dict set result entries $entries
    return $result
}

# Device totals: entries of which no other entry is a prefix that ends before a '_' or ' '
# ngspice lists each device's total and then its parts under longer names.
proc breakdown::totals {entries} {
    set totals {}
    dict for {name values} $entries {
        set part 0
        foreach index [regexp -all -inline -indices {[_ ]} $name] {
            if {[dict exists $entries [string range $name 0 [expr {[lindex $index 0] - 1}]]]} {
                set part 1
                break
            }
        }
        if {$part} {
            continue
        }
        if {[llength $values] != 1} {
            error "breakdown: the device total $name is listed [llength $values] times"
        }
        dict set totals $name [lindex $values 0]
    }
    return $totals
}

# Block instances of moltia_loops and the cells they place
proc breakdown::blocks {channelPath} {
    set blocks {}
    set inside 0
    foreach line [runs::spiceLines breakdown $channelPath] {
        set words [string tolower $line]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "moltia_loops"}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $words 0] eq "x"} {
            dict set blocks [lindex $words 0] [lindex [lsearch -all -inline -not $words *=*] end]
        }
    }
    if {[dict size $blocks] == 0} {
        error "breakdown: $channelPath places no block in moltia_loops"
    }
    return $blocks
}

# Connection signature of a device line: model, then its nets with drain and source (or the two ends) unordered
proc breakdown::signature {words} {
    set nets [lsearch -all -inline -not [lrange $words 1 end] *=*]
    set model [lindex $nets end]
    set nets [lrange $nets 0 end-1]
    switch [llength $nets] {
        4 {
            lassign $nets drain gate source bulk
            return [list $model $gate [lsort [list $drain $source]] $bulk]
        }
        3 {
            lassign $nets one two body
            return [list $model [lsort [list $one $two]] $body]
        }
        2 {
            return [list $model [lsort $nets]]
        }
    }
    return [list $model $nets]
}

# Instances of every subcircuit in a netlist, each with its signature
# Returns a dict of cell to a dict of instance to signature, all in lower case. The top
# cell's .subckt and .ends lines that xschem comments out are read as well.
proc breakdown::devices {path} {
    set text [runs::slurp breakdown $path]
    regsub -all -line {^\*\*(\.subckt|\.ends)} $text {\1} text
    set cells {}
    set current ""
    foreach line [runs::spiceText $text] {
        set words [string tolower $line]
        if {[lindex $words 0] eq ".subckt"} {
            set current [lindex $words 1]
            dict set cells $current {}
        } elseif {[lindex $words 0] eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $words 0] in {x r}} {
            dict set cells $current [lindex $words 0] [signature $words]
        }
    }
    return $cells
}

# The schematic cells, read from NETLISTS/CELL.spice
proc breakdown::schematics {folder cells} {
    set schematic {}
    foreach cell $cells {
        set path [file join $folder $cell.spice]
        set found [devices $path]
        if {![dict exists $found $cell]} {
            error "breakdown: $path has no subcircuit $cell"
        }
        dict set schematic $cell [dict get $found $cell]
    }
    return $schematic
}

# Name each device total by block and schematic device, and sum the parts of one device
# A simulated device with the signature of exactly one schematic device takes that name, and
# one that matches several takes all of them. Others keep their simulated name.
proc breakdown::group {totals blocks simulated schematic} {
    set groups {}
    dict for {name power} $totals {
        if {![regexp {^onoise_[a-z]\.(.+)$} $name -> path]} {
            error "breakdown: $name is not a device noise entry"
        }
        set parts [split [string tolower $path] .]
        set label "bench [join $parts .]"
        if {[lindex $parts 0] eq "xchan" && [lindex $parts 1] eq "xloops" && [llength $parts] >= 4} {
            set block [lindex $parts 2]
            if {![dict exists $blocks $block]} {
                error "breakdown: $name is in block $block, which moltia_loops does not place"
            }
            set cell [dict get $blocks $block]
            set instance [lindex $parts 3]
            set label "$cell $instance"
            if {[dict exists $simulated $cell $instance] && [dict exists $schematic $cell]} {
                set wanted [dict get $simulated $cell $instance]
                set matches {}
                dict for {device signature} [dict get $schematic $cell] {
                    if {$signature eq $wanted} {
                        lappend matches [string toupper [string range $device 1 end]]
                    }
                }
                if {[llength $matches] > 0} {
                    set label "$cell [join [lsort $matches] /]"
                }
            }
        }
        set sum [expr {[dict exists $groups $label] ? [dict get $groups $label] : 0.0}]
        dict set groups $label [expr {$sum + $power}]
    }
    return $groups
}

# Contributions of one end, largest first
# Each row is {label share_percent input_fa}.
proc breakdown::rows {run groups} {
    set total [dict get $run total]
    set sum 0.0
    dict for {label power} $groups {
        set sum [expr {$sum + $power}]
    }
    if {abs($sum - $total) > 0.01 * $total} {
        error [format "breakdown: the devices add up to %.4g V^2/Hz, not the output noise %.4g" $sum $total]
    }
    set rows {}
    dict for {label power} $groups {
        lappend rows [list $label [expr {100.0 * $power / $total}] [expr {1e15 * sqrt($power) / [dict get $run zt]}]]
    }
    return [lsort -real -decreasing -index 1 $rows]
}

# The view of each cell in the run's netlists
proc breakdown::views {cellsPath} {
    set views {}
    foreach line [split [runs::slurp breakdown $cellsPath] \n] {
        if {[regexp {^\* (\S+), extracted by Magic} $line -> cell]} {
            dict set views $cell extracted
        } elseif {[regexp {^\.subckt (\S+)} $line -> cell] && ![dict exists $views $cell]} {
            dict set views $cell schematic
        }
    }
    return $views
}

# Read both ends of one run
proc breakdown::load {runFolder channelPath netlistFolder} {
    variable ends
    set cellsPath [file join $runFolder cells.spice]
    set blocks [blocks $channelPath]
    set simulated [devices $cellsPath]
    set cells [lmap cell [lsort -unique [dict values $blocks]] {
        expr {[dict exists $simulated $cell] ? $cell : [continue]}
    }]
    if {[llength $cells] == 0} {
        error "breakdown: $cellsPath holds none of the blocks of moltia_loops"
    }
    set schematic [schematics $netlistFolder $cells]
    set result [dict create views [views $cellsPath] deck [file join $runFolder run.sp]]
    foreach end $ends {
        set run [parse [file join $runFolder breakdown_$end.txt]]
        set groups [group [totals [dict get $run entries]] $blocks $simulated $schematic]
        dict set result $end [dict create run $run rows [rows $run $groups]]
    }
    return $result
}

# Page of the largest contributions at both ends
proc breakdown::page {result count} {
    variable ends
    set conditions [runs::conditions [dict get $result deck]]
    set views [lsort -unique [dict values [dict get $result views]]]
    set lines [list "Noise breakdown" "===============" "" \
        "``make noise-breakdown`` wrote this page from a run of ``benches/noise_breakdown.sp``. Do not edit it by hand. Rerun the target instead." ""]
    lappend lines "The bench feeds the channel as the noise bench does (Cp 100 fF, the resonator replaced by its 210 aF feedthrough) and runs ``.noise`` at 2 MHz with one summary per device, at [dict get $conditions corner] ([dict get $conditions vdd] V, [dict get $conditions temp] C) on [join $views { and }] netlists. Each device's output noise power is divided by the transimpedance at 2 MHz to give its input-referred share, and the fingers and units that extraction splits a device into are summed under its schematic name. A device whose connections match two schematic devices carries both names. [runs::treeSentence "The schematics and layout scripts" {xschem layout spice benches signoff}]" ""
    foreach end $ends {
        set run [dict get $result $end run]
        set rows [dict get $result $end rows]
        set total [expr {1e15 * sqrt([dict get $run total]) / [dict get $run zt]}]
        lappend lines [format "VCTRL %.1f V" [dict get $run pin]] [string repeat - 11] ""
        lappend lines [format "The input-referred noise is %.1f fA/rtHz, with a transimpedance of %.1f dBOhm at 2 MHz." \
            $total [expr {20.0 * log10([dict get $run zt])}]] ""
        set table {}
        set rank 0
        foreach row [lrange $rows 0 [expr {$count - 1}]] {
            lassign $row label share fa
            lappend table [list [incr rank] [runs::escape $label] [format %.1f $share] [format %.1f $fa]]
        }
        lappend lines [runs::table "6 46 24 24" {rank device {share of the noise power (%)} {input-referred (fA/rtHz)}} $table]
    }
    return [join $lines \n]
}

proc breakdown::main {arguments} {
    variable listed
    if {[llength $arguments] != 4} {
        error "usage: noise_breakdown.tcl RUNFOLDER CHANNEL NETLISTS PAGE"
    }
    lassign $arguments runFolder channelPath netlistFolder pagePath
    puts stderr "breakdown: reading $runFolder"
    set result [load $runFolder $channelPath $netlistFolder]
    set channel [open $pagePath w]
    puts $channel [page $result 10]
    close $channel
    puts stderr "breakdown: wrote $pagePath"
    foreach end {lo hi} {
        set run [dict get $result $end run]
        puts [format "breakdown: VCTRL %.1f V, five largest:" [dict get $run pin]]
        foreach row [lrange [dict get $result $end rows] 0 [expr {$listed - 1}]] {
            puts [format "  %-36s %5.1f %%  %6.1f fA/rtHz" {*}$row]
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {breakdown::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
