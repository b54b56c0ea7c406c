# Run folders and reStructuredText tables

namespace eval runs {}

# Read a whole file, naming the caller's script when it is missing
proc runs::slurp {who path} {
    if {![file readable $path]} {
        error "$who: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Lines of a SPICE file with continuations joined and comments dropped
proc runs::spiceLines {who path} {
    return [spiceText [slurp $who $path]]
}

proc runs::spiceText {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Read the corner that a signoff run deck was written for
# Returns a dict with corner (the run folder's name), process, vdd, temp, mos, res and cap, as the deck states them.
proc runs::conditions {deckPath} {
    set text [slurp runs $deckPath]
    if {![regexp -line {^\* run at ([^,]+), (\S+) V, (\S+) C} $text -> process vdd temp]} {
        error "runs: $deckPath has no '* run at' line"
    }
    set corner [file tail [file dirname $deckPath]]
    set conditions [dict create corner $corner process $process vdd $vdd temp $temp]
    foreach {key library} {mos cornerMOShv res cornerRES cap cornerCAP} {
        if {![regexp -line "^\\.lib \\S*${library}\\.lib (\\S+)" $text -> section]} {
            error "runs: $deckPath loads no $library section"
        }
        dict set conditions $key $section
    }
    return $conditions
}

# The first run deck under a signoff out folder
proc runs::deck {outFolder} {
    set decks [lsort [glob -nocomplain -directory $outFolder spec/*/*/run.sp]]
    if {[llength $decks] == 0} {
        error "runs: no run deck under $outFolder"
    }
    return [lindex $decks 0]
}

# Quote text for a table cell
proc runs::escape {text} {
    string map {\\ \\\\ * \\* ` \\` | \\|} $text
}

# A list-table with a header row
proc runs::table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            set lead [expr {$first ? "   * - " : "     - "}]
            lappend lines "$lead$cell"
            set first 0
        }
    }
    lappend lines ""
    return [join $lines \n]
}

# Commit and uncommitted files of the work tree under the given folders
proc runs::tree {folders} {
    if {[llength $folders] == 0} {
        error "runs: no folders to stamp"
    }
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        error "runs: git cannot name the commit: $commit"
    }
    if {[catch {exec git status --porcelain -- {*}$folders} changes]} {
        error "runs: git status failed: $changes"
    }
    set files [lmap line [split $changes \n] {string range $line 3 end}]
    return [list $commit [lsearch -all -inline -not $files ""]]
}

# Sentence on the tree that was simulated
# The subject names what the folders hold, for example "The schematics and layout scripts".
proc runs::treeSentence {subject folders} {
    lassign [tree $folders] commit files
    set sentence "$subject were those of commit $commit"
    if {[llength $files] == 0} {
        set names [lmap folder $folders {string cat $folder /}]
        set listed [join [lrange $names 0 end-1] ", "]
        if {[llength $names] > 1} {
            append listed " or "
        }
        append listed [lindex $names end]
        append sentence " with no uncommitted changes to $listed."
    } else {
        append sentence ", with uncommitted changes to [join [lmap file $files {string cat ``$file``}] {, }]."
    }
    return $sentence
}
