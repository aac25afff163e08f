# known misses and the pass, miss and fail count shared by the case runners

set tally [dict create passed 0 failed 0 missed 0 misses {}]
set misses_file [file join [file dirname [info script]] cases known_misses]
if {[file exists $misses_file]} {
    set fh [open $misses_file]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} { dict lappend tally misses [lindex $line 0] }
    }
    close $fh
}

proc judge {name ok expected seen} {
    global tally
    if {$ok} {
        puts "pass $name: $seen"
        dict incr tally passed
    } elseif {$name in [dict get $tally misses]} {
        puts "miss $name: expected $expected, got $seen (listed in tests/cases/known_misses)"
        dict incr tally missed
    } else {
        puts "FAIL $name: expected $expected, got $seen"
        dict incr tally failed
    }
}

# a runner that found no case fails
proc finish {label} {
    global tally
    dict with tally {
        if {$passed + $failed + $missed == 0} {
            puts "$label: no case was found"
            exit 1
        }
        if {$missed > 0} { puts "$missed listed misses" }
        puts "$label: $passed passed, $failed failed"
        exit [expr {$failed > 0}]
    }
}
