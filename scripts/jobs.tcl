# shell commands run at most limit at a time, each from its own folder, with all that it
# prints kept. ngspice and signoff sim exit non-zero on outcomes that the callers read from
# the output and the run folders, so the exit status is returned and not judged here

# jobs is a list of {name folder command}; the result maps each name to a dict of
# command, output, seconds and status
proc run_jobs {jobs limit label} {
    set ::jobs_queue $jobs
    set ::jobs_limit $limit
    set ::jobs_label $label
    set ::jobs_running 0
    set ::jobs_results [dict create]
    jobs_launch
    while {$::jobs_running > 0} { vwait ::jobs_running }
    return $::jobs_results
}

proc jobs_launch {} {
    while {$::jobs_running < $::jobs_limit && [llength $::jobs_queue] > 0} {
        set ::jobs_queue [lassign $::jobs_queue job]
        lassign $job name folder command
        set channel [open |[list sh -c "cd '$folder' && exec $command 2>&1"] r]
        fconfigure $channel -blocking 0
        dict set ::jobs_results $name [dict create command $command output "" start [clock seconds]]
        fileevent $channel readable [list jobs_collect $channel $name]
        incr ::jobs_running
        puts "$::jobs_label: $name started"
    }
}

proc jobs_collect {channel name} {
    set result [dict get $::jobs_results $name]
    dict append result output [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        dict set result status [catch {close $channel}]
        dict set result seconds [expr {[clock seconds] - [dict get $result start]}]
    }
    dict set ::jobs_results $name $result
    if {[dict exists $result seconds]} {
        puts "$::jobs_label: $name done"
        incr ::jobs_running -1
        jobs_launch
    }
}

# each job's output into a log of its own
proc write_logs {results folder} {
    dict for {name result} $results {
        set fh [open [file join $folder [join $name _].log] w]
        puts -nonewline $fh [dict get $result output]
        close $fh
    }
}

# -samples N and -j N from the command line into the caller's samples and jobs
proc sample_options {arguments label} {
    upvar samples samples jobs jobs
    foreach {option value} $arguments {
        switch -- $option {
            -samples { set samples $value }
            -j { set jobs $value }
            default {
                puts stderr "$label: unknown option $option"
                exit 1
            }
        }
    }
}

# the value that a log printed as "name = value", or an empty string where the log or the
# line is missing
proc printed_figure {log name} {
    if {[catch {open $log} fh]} { return "" }
    set text [read $fh]
    close $fh
    if {[regexp -line "^$name = (\\S+)\\s*$" $text -> value]} { return $value }
    return ""
}

# a sample run's seed and the figures it printed under names, or an empty list where the
# seed or any figure is missing or not a number
proc sample_figures {run names} {
    set seed ""
    set values {}
    if {![catch {open [file join $run run.sp]} fh]} {
        regexp -line {^\.option seed=(\d+)} [read $fh] -> seed
        close $fh
    }
    foreach name $names {
        set value [printed_figure [file join $run run.log] $name]
        if {![string is double -strict $value] || $value != $value} { return {} }
        lappend values $value
    }
    if {$seed eq ""} { return {} }
    return [list $seed {*}$values]
}
