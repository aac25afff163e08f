#!/usr/bin/env tclsh
# the real-number model against parameter files with known answers or faults

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests model]
cd $root

source [file join [file dirname [info script]] tally.tcl]

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts "FAIL model: $tool is not installed"
        exit 1
    }
}
file delete -force $work
file mkdir $work
if {[catch {exec iverilog -g2012 -Wall -o [file join $work model.vvp] model/quellis_th.sv model/quellis_th_tb.sv 2>@1} message]
        || [string trim $message] ne ""} {
    puts "FAIL model: iverilog gave\n$message"
    exit 1
}

proc directives {path} {
    set fh [open $path]
    set case [dict create mode {} expect {} tolerance 1e-9]
    foreach line [split [read $fh] \n] {
        if {[regexp {^# mode (.*)$} $line -> words]} { dict set case mode $words }
        if {[regexp {^# expect (.*)$} $line -> words]} { dict lappend case expect $words }
        if {[regexp {^# tolerance (\S+)$} $line -> value]} { dict set case tolerance $value }
    }
    close $fh
    return $case
}

proc matches {seen expected tolerance} {
    if {[llength $seen] != [llength $expected]} { return 0 }
    foreach value $seen want $expected {
        if {[string match -nocase *nan $want]} {
            if {![string match -nocase *nan $value]} { return 0 }
        } elseif {![string is double -strict $value] || $value != $value || abs($value - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}

foreach path [lsort [glob -nocomplain tests/cases/model_case_*.params]] {
    set name [file rootname [file tail $path]]
    set case [directives $path]
    set mode [lindex [dict get $case mode] 0]
    set folder [file join $work $name]
    file mkdir $folder
    file copy $path [file join $folder quellis_th.params]
    set arguments [list +mode=$mode +out=out.txt]
    if {$mode eq "pedestal"} {
        set fh [open [file join $folder levels.txt] w]
        puts $fh [join [lrange [dict get $case mode] 1 end] \n]
        close $fh
        lappend arguments +levels=levels.txt
    }
    # en changes come in pairs on the mode line. Each expect line gives an instant, what is
    # read there (vout unless it names hold, the model's hold node) and its value
    if {$mode eq "wake"} {
        set fh [open [file join $folder enable.txt] w]
        foreach {instant level} [lrange [dict get $case mode] 1 end] { puts $fh "$instant $level" }
        close $fh
        set fh [open [file join $folder reads.txt] w]
        foreach expect [dict get $case expect] {
            if {$expect eq "fail"} { continue }
            puts $fh "[lindex $expect 0] [expr {[llength $expect] == 3 ? [lindex $expect 1] : "vout"}]"
        }
        close $fh
        lappend arguments +enable=enable.txt +reads=reads.txt
    }
    set status [catch {exec sh -c "cd $folder && vvp -n [file join $work model.vvp] [join $arguments]" 2>@1} log]
    set expected [dict get $case expect]

    if {$mode eq "" || [llength $expected] == 0} {
        set ok 0
        set seen "a case with no mode or expect line"
    } elseif {$expected eq "fail"} {
        set ok [expr {$status != 0 && [string match *FATAL* $log]}]
        set seen [expr {$status ? "a failure" : "a run that ended normally"}]
    } elseif {$status != 0 || ![file exists [file join $folder out.txt]]} {
        set ok 0
        set seen "a failure: [string trim $log]"
    } else {
        set fh [open [file join $folder out.txt]]
        set lines [split [string trim [read $fh]] \n]
        close $fh
        set seen {}
        set want {}
        foreach line $lines expect $expected {
            lappend seen [lindex $line end]
            lappend want [lindex $expect end]
            if {[llength $line] > 1 && [lindex $line 0] != [lindex $expect 0]} { lappend seen level-mismatch }
        }
        set ok [matches $seen $want [dict get $case tolerance]]
    }

    judge $name $ok $expected $seen
}

finish "model"
