#!/usr/bin/env tclsh
# known-answer cases for the benches' own measurement scripts (benches/measure)

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

source [file join [file dirname [info script]] tally.tcl]

foreach deck [lsort [glob tests/cases/measure_*.sp]] {
    set name [file rootname [file tail $deck]]
    set fh [open $deck]
    set text [read $fh]
    close $fh
    if {![regexp -line {^\* expect: (\S+)(?: (\S+))?$} $text -> expected tolerance]} {
        judge $name 0 "an expect line" "none"
        continue
    }

    catch {exec ngspice -b $deck 2>@1} output
    set errors [regexp -line {^Error} $output]
    set result ""
    regexp -line {^result = ([-+0-9.eE]+)\s*$} $output -> result

    set seen [expr {$result eq "" ? "no result" : $result}]
    if {$expected eq "error"} {
        set ok [expr {$errors && $result eq ""}]
    } else {
        if {$tolerance eq ""} { set tolerance 1e-9 }
        set ok [expr {!$errors && [string is double -strict $result] && abs($result - $expected) <= abs($expected) * $tolerance + 1e-15}]
    }

    judge $name $ok $expected $seen
}

finish "measure"
