#!/usr/bin/env tclsh
# known-answer cases for the noise bench's contributions by device (benches/noise_parts.tcl)

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join benches noise_parts.tcl]
source [file join [file dirname [info script]] tally.tcl]

# an expect file holds 'error', or 'total V' and then 'part GROUP V' lines, largest first
proc read_expect {path} {
    set fh [open $path]
    set lines {}
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} { lappend lines $line }
    }
    close $fh
    if {$lines eq {}} { error "$path holds no expectation" }
    return $lines
}

proc close_to {value expected} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= 1e-6 * abs($expected)}]
}

set cases [lsort [glob -nocomplain [file join tests cases noise_parts_*.txt]]]
foreach input $cases {
    set name [file rootname [file tail $input]]
    if {[catch {read_expect [file rootname $input].expect} expect]} {
        judge $name 0 "a readable expect file" $expect
        continue
    }
    set failed [catch {noise_read $input} result]
    if {$expect eq "error"} {
        judge $name $failed error [expr {$failed ? "error: $result" : $result}]
        continue
    }
    if {$failed} {
        judge $name 0 $expect "error: $result"
        continue
    }
    lassign $result total parts
    set seen [list "total $total" {*}[lmap part $parts {concat part $part}]]
    set ok [expr {[llength $seen] == [llength $expect]}]
    foreach got $seen want $expect {
        if {!$ok} { break }
        if {[lindex $got 0] ne [lindex $want 0] || [llength $got] != [llength $want]} { set ok 0; break }
        if {[lindex $want 0] eq "part" && [lindex $got 1] ne [lindex $want 1]} { set ok 0; break }
        if {![close_to [lindex $got end] [lindex $want end]]} { set ok 0 }
    }
    judge $name $ok [join $expect "; "] [join $seen "; "]
}
finish noise_parts
