#!/usr/bin/env tclsh
# known-answer cases for the model's own measurement procs (model/measure.tcl)

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join model measure.tcl]

source [file join [file dirname [info script]] tally.tcl]

# a case file holds one key and its words a line
proc read_case {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set case [dict create wave {} record {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set rest [lrange $words 1 end]
        switch -- $key {
            proc - file - points - offset - bin - count - tolerance - level {
                if {[llength $rest] != 1} { error "'$key' takes one word" }
                dict set case $key [lindex $rest 0]
            }
            values - frequencies - expect { dict set case $key $rest }
            record { dict set case record [concat [dict get $case record] $rest] }
            wave {
                if {[llength $rest] < 2 || [llength $rest] > 3} { error "'wave' takes cycles, amplitude and an optional phase" }
                dict lappend case wave $rest
            }
            default { error "unknown key '$key'" }
        }
    }
    if {![dict exists $case proc]} { error "no proc line" }
    if {![dict exists $case expect] || [llength [dict get $case expect]] == 0} { error "no expect line" }
    return $case
}

# offset plus whole-cycle cosines; a wave above points/2 cycles aliases as sampling makes it
proc synthesise {case} {
    set pi 3.141592653589793
    set points [dict get $case points]
    if {![string is integer -strict $points] || $points < 1} { error "points '$points' is not a count" }
    set offset 0.0
    if {[dict exists $case offset]} { set offset [dict get $case offset] }
    foreach wave [dict get $case wave] {
        lassign $wave cycles amplitude phase
        if {$phase eq ""} { set phase 0.0 }
        if {![string is integer -strict $cycles] || $cycles < 0 || ![string is double -strict $amplitude] || ![string is double -strict $phase]} {
            error "wave '$wave' is not cycles, amplitude and phase"
        }
    }
    set samples {}
    for {set n 0} {$n < $points} {incr n} {
        set value [expr {double($offset)}]
        foreach wave [dict get $case wave] {
            lassign $wave cycles amplitude phase
            if {$phase eq ""} { set phase 0.0 }
            set value [expr {$value + $amplitude * cos(2 * $pi * (($cycles * $n) % $points) / $points + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# the command that loads the record, from exactly one of file, record and points
proc load_command {case} {
    set sources [expr {[dict get $case record] ne ""}]
    foreach key {file points} { if {[dict exists $case $key]} { incr sources } }
    if {$sources != 1} { error "a record needs exactly one of file, record and points" }
    if {[dict exists $case file]} { return [list read_samples [file join tests cases [dict get $case file]]] }
    if {[dict exists $case points]} { return [list list {*}[synthesise $case]] }
    return [list list {*}[dict get $case record]]
}

proc command_of {case} {
    switch -- [dict get $case proc] {
        read_samples {
            if {![dict exists $case file]} { error "read_samples needs a file line" }
            return [list read_samples [file join tests cases [dict get $case file]]]
        }
        spectrum {
            return "spectrum \[[load_command $case]\]"
        }
        largest_spur {
            if {![dict exists $case bin]} { error "largest_spur needs a bin line" }
            return "largest_spur \[[load_command $case]\] [list [dict get $case bin]]"
        }
        levels_dbc {
            if {![dict exists $case bin]} { error "levels_dbc needs a bin line" }
            return "levels_dbc \[[load_command $case]\] [list [dict get $case bin]]"
        }
        spurs {
            if {![dict exists $case bin] || ![dict exists $case count]} { error "spurs needs a bin and a count line" }
            return "concat {*}\[spurs \[[load_command $case]\] [list [dict get $case bin]] [list [dict get $case count]]\]"
        }
        harmonic_at {
            if {![dict exists $case values]} { error "harmonic_at needs a values line" }
            return [list harmonic_at {*}[dict get $case values]]
        }
        largest_magnitude {
            if {![dict exists $case values]} { error "largest_magnitude needs a values line" }
            return [list largest_magnitude [dict get $case values]]
        }
        last_crossing {
            foreach key {frequencies values level} {
                if {![dict exists $case $key]} { error "last_crossing needs a $key line" }
            }
            return [list last_crossing [dict get $case frequencies] [dict get $case values] [dict get $case level]]
        }
        phase_state {
            if {![dict exists $case values]} { error "phase_state needs a values line" }
            return [list phase_state {*}[dict get $case values]]
        }
        default { error "unknown proc '[dict get $case proc]'" }
    }
}

proc shown {values} {
    join [lmap value $values {expr {[string is double -strict $value] ? [format %.6g $value] : $value}}] " "
}

foreach path [lsort [glob -nocomplain tests/cases/model_measure_*.case]] {
    set name [file rootname [file tail $path]]
    if {[catch {
        set case [read_case $path]
        set command [command_of $case]
    } problem]} {
        judge $name 0 "a readable case" $problem
        continue
    }
    set expected [dict get $case expect]
    set tolerance 1e-9
    if {[dict exists $case tolerance]} { set tolerance [dict get $case tolerance] }
    if {![string is double -strict $tolerance] || $tolerance < 0} {
        judge $name 0 "a numeric tolerance" $tolerance
        continue
    }

    set raised [catch {uplevel #0 $command} result]
    set seen [expr {$raised ? "error: $result" : [shown $result]}]
    if {$expected eq "error"} {
        set ok $raised
    } else {
        set ok [expr {!$raised && [llength $result] == [llength $expected]}]
        # a word that is not a number, such as a crossing's direction, must match exactly
        foreach want $expected got [expr {$ok ? $result : {}}] {
            if {![string is double -strict $want]} {
                if {$got ne $want} { set ok 0 }
            } elseif {![string is double -strict $got] || abs($got - $want) > $tolerance} {
                set ok 0
            }
        }
    }

    judge $name $ok $expected $seen
}

finish "model measure"
