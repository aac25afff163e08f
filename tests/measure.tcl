#!/usr/bin/env tclsh
# known-answer cases for the benches' own measurement scripts (benches/measure)

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# cases that fail and stay in as listed misses, one name a line
set misses {}
set misses_file [file join tests cases known_misses]
if {[file exists $misses_file]} {
    set fh [open $misses_file]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} { lappend misses [lindex $line 0] }
    }
    close $fh
}

set passed 0
set failed 0
set missed 0
foreach deck [lsort [glob tests/cases/measure_*.sp]] {
    set name [file rootname [file tail $deck]]
    set fh [open $deck]
    set text [read $fh]
    close $fh
    if {![regexp -line {^\* expect: (\S+)(?: (\S+))?$} $text -> expected tolerance]} {
        puts "FAIL $name: no expect line"
        incr failed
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

    if {$ok} {
        puts "pass $name: $seen"
        incr passed
    } elseif {$name in $misses} {
        puts "miss $name: expected $expected, got $seen (listed in tests/cases/known_misses)"
        incr missed
    } else {
        puts "FAIL $name: expected $expected, got $seen"
        incr failed
    }
}

if {$passed + $failed + $missed == 0} {
    puts "no measurement case was found"
    exit 1
}
if {$missed > 0} { puts "$missed listed misses" }
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
