#!/usr/bin/env tclsh
# the leaf-cell benches' copy of the top cell must hold the macro schematic's instances

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join [file dirname [info script]] tally.tcl]

proc instances {path} {
    set fh [open $path]
    set lines {}
    foreach line [split [read $fh] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $fields 0]]} { lappend lines [join $fields " "] }
    }
    close $fh
    return [lsort $lines]
}

set schematic [instances blocks/quellis_th.spice]
set wired [instances benches/quellis_th_wired.spice]
judge top_cell_instances [expr {[llength $schematic] > 0 && $schematic eq $wired}] \
    "the instances of blocks/quellis_th.spice" "[llength $wired] instances, [llength $schematic] in the schematic"
finish wired
