# Tree stamp tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases crossings]
source [file join $root scripts crossings.tcl]
source [file join $root scripts op_report.tcl]
source [file join $root scripts op_margins.tcl]

# build a throwaway repository with one file in each design folder
set scratch [file join $root build tests tree]
file delete -force $scratch
file mkdir $scratch
foreach folder {xschem layout spice benches signoff doc} {
    file mkdir [file join $scratch $folder]
    set channel [open [file join $scratch $folder cell.txt] w]
    puts $channel $folder
    close $channel
}
exec git -C $scratch init -q
exec git -C $scratch add .
exec git -C $scratch -c user.name=test -c user.email=test@example.invalid commit -q -m "design files"
set commit [exec git -C $scratch rev-parse --short HEAD]

# change one file of the scratch tree, or put it back
proc touch {folder} {
    global scratch
    set channel [open [file join $scratch $folder cell.txt] a]
    puts $channel changed
    close $channel
}
proc restore {} {
    global scratch
    exec git -C $scratch checkout -q -- .
}

# run a script in the scratch tree
proc inScratch {script} {
    global scratch
    set here [pwd]
    cd $scratch
    try {
        uplevel 1 $script
    } finally {
        cd $here
    }
}

test runs-tree-clean {a clean tree names its commit and every folder} -body {
    inScratch {runs::treeSentence "The schematics" {xschem spice benches}}
} -result "The schematics were those of commit $commit with no uncommitted changes to xschem/, spice/ or benches/."

test runs-tree-one-folder {a single folder is named alone} -body {
    inScratch {runs::treeSentence "The schematics" {xschem}}
} -result "The schematics were those of commit $commit with no uncommitted changes to xschem/."

test runs-tree-changed {an uncommitted file in a stamped folder is named} -setup {
    touch layout
} -body {
    inScratch {runs::treeSentence "The schematics and layout scripts" {xschem layout}}
} -cleanup restore -result "The schematics and layout scripts were those of commit $commit, with uncommitted changes to ``layout/cell.txt``."

test runs-tree-elsewhere {a change outside the stamped folders is left out} -setup {
    touch doc
} -body {
    inScratch {runs::tree {xschem layout}}
} -cleanup restore -result [list $commit {}]

test runs-tree-none {a stamp needs at least one folder} -body {
    runs::tree {}
} -returnCodes error -result {runs: no folders to stamp}

test crossings-stamp-layout {the crossing page counts the layout scripts in its stamp} -setup {
    touch layout
} -body {
    set page [file join $scratch crossings.rst]
    inScratch {crossings::main [list $page $cases 7 {cold_hv hot_lv} {zt drive}]}
    set lines [split [string trim [runs::slurp test $page]] \n]
    lindex $lines end
} -cleanup restore -result "The runs took 7 s of wall time, one after another with ``-j 2`` each.\
The schematics and layout scripts were those of commit $commit, with uncommitted changes to ``layout/cell.txt``."

test crossings-stamp-folders {the crossing runs read the drawn blocks, so layout/ is stamped} -body {
    set crossings::folders
} -result {xschem layout spice benches signoff}

test op-stamp-folders {the operating points run on schematics, so layout/ is not stamped} -body {
    set opmargins::folders
} -result {xschem spice benches signoff}

file delete -force $scratch
cleanupTests
