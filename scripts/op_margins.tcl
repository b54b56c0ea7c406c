# Saturation margins over the corners
# usage: tclsh scripts/op_margins.tcl DOC OPDIR SECONDS CORNER...

source [file join [file dirname [info script]] op_report.tcl]
source [file join [file dirname [info script]] runs.tcl]

namespace eval opmargins {
    # The runs simulate the schematics, so the layout scripts are left out of the tree stamp.
    variable folders {xschem spice benches signoff}
}

# Text of one margin
proc opmargins::cell {row} {
    format {``%s`` %.3f V} [lindex $row 0] [lindex $row 5]
}

# Write the page
# Each run is {corner conditions run}, in the order given.
proc opmargins::document {runs exemptTable seconds treeSentence} {
    set lines {}
    lappend lines "Operating-point margins" "=======================" ""
    lappend lines "``make op-margins`` wrote this page from the runs it keeps in ``build/op/``.\
Do not edit it by hand. Rerun the target instead." ""
    lappend lines "Every transistor of the channel must be saturated, apart from the few listed below.\
``benches/op.sp`` feeds the channel as the zt bench does and takes one operating point on the schematic netlists,\
with one copy of the channel at each end of the gain pin (VCTRL 1.5 V and 3.3 V).\
The margin is Vds - Vdsat, with Vdsat the PSP model's ``vdss``.\
PSP reports PMOS values with the signs that make the margin positive in saturation.\
These values were compared once with the node voltages at tt, for ``xbias.xmn2c``, ``xbias.xmpcb``,\
``xfront.xm2`` and the reversed pseudo-resistor ``xfront.xmpa``, and the target does not repeat that comparison.\
You can print every device at one corner with ``make op CORNER=name``." ""

    # smallest margins
    lappend lines "Smallest margins" "----------------" ""
    lappend lines "The three smallest margins among devices that must be saturated, and every such device whose margin is negative." ""
    set rows {}
    set flaggedRows {}
    foreach entry $runs {
        lassign $entry corner conditions run
        foreach end {lo hi} {
            set vctrl [format %.1f [dict get $run levels $end vctrl]]
            set margins [opreport::rows $run $end $exemptTable]
            set least [opreport::smallest $margins 3]
            set flagged [opreport::flagged $margins]
            set row [list ``$corner`` "$vctrl V"]
            foreach index {0 1 2} {
                set item [lindex $least $index]
                lappend row [expr {$item eq "" ? "none" : [cell $item]}]
            }
            if {[llength $flagged] == 0} {
                lappend row none
            } else {
                lappend row [join [lmap item $flagged {cell $item}] ", "]
                foreach item $flagged {
                    lappend flaggedRows [list $corner $vctrl {*}$item]
                }
            }
            lappend rows $row
        }
    }
    lappend lines [runs::table "14 10 19 19 19 19" {corner VCTRL smallest second third "not saturated"} $rows]

    # flagged devices
    lappend lines "Devices out of saturation" "-------------------------" ""
    if {[llength $flaggedRows] == 0} {
        lappend lines "Every device that must be saturated is saturated at every corner and both ends of the gain pin." ""
    } else {
        set rows {}
        foreach item $flaggedRows {
            lassign $item corner vctrl device ids vgs vds vdsat margin
            lappend rows [list ``$corner`` "$vctrl V" ``$device`` [format %.2f [expr {1e6 * $ids}]] \
                [format %.3f $vgs] [format %.3f $vds] [format %.3f $vdsat] [format %.3f $margin]]
        }
        lappend lines [runs::table "14 8 18 12 12 12 12 12" {corner VCTRL device "Id (uA)" "Vgs (V)" "Vds (V)" "Vdsat (V)" "margin (V)"} $rows]
    }

    # corners
    lappend lines "Corners" "-------" ""
    lappend lines "The first five are the locked corners, and the rest are the crossings of ``benches/crossings.toml``." ""
    set rows {}
    foreach entry $runs {
        lassign $entry corner conditions
        lappend rows [list ``$corner`` [dict get $conditions mos] "[dict get $conditions vdd] V" \
            "[dict get $conditions temp] C" [dict get $conditions res] [dict get $conditions cap]]
    }
    lappend lines [runs::table "20 16 12 14 16 16" {corner transistors VDD temperature resistors capacitors} $rows]

    # exempt devices
    lappend lines "Devices that need not be saturated" "----------------------------------" ""
    set rows {}
    dict for {device reason} $exemptTable {
        lappend rows [list ``$device`` [runs::escape $reason]]
    }
    lappend lines [runs::table "25 75" {device reason} $rows]

    lappend lines "The runs took $seconds s of wall time, one after another with ``-j 2`` each. $treeSentence" ""
    return [list [join $lines \n] [llength $flaggedRows]]
}

proc opmargins::main {arguments} {
    if {[llength $arguments] < 4} {
        error "usage: op_margins.tcl DOC OPDIR SECONDS CORNER..."
    }
    set arguments [lassign $arguments docPath opFolder seconds]
    variable folders
    if {![string is integer -strict $seconds]} {
        error "op: SECONDS must be a whole number"
    }

    # read each corner's run against its netlists
    set runs {}
    foreach corner $arguments {
        set folder [file join $opFolder $corner spec op $corner]
        puts stderr "op: reading $folder"
        set run [opreport::load [file join $folder run.log] [file join $folder cells.spice] \
            spice/moltia.spice $opreport::exempt]
        lappend runs [list $corner [runs::conditions [file join $folder run.sp]] $run]
    }

    lassign [document $runs $opreport::exempt $seconds [runs::treeSentence "The schematics" $folders]] text flagged
    set channel [open $docPath w]
    puts -nonewline $channel $text
    close $channel
    puts stderr "op: wrote $docPath, $flagged devices out of saturation"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {opmargins::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
