#!/usr/bin/env tclsh
# the benches at the corner crossings that the three locked corners leave out

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build crossings]
set config [file join $work crossings.toml]
set record [file join $root doc records crossings.rst]
set parallel 6

source [file join $root scripts corner_crossings.tcl]

# bench, then the printed figures that go in its table
set figures {
    phases {t_sample_ns nov_min_ns nov_max_ns skew_ps edge_ps}
    loop {pm_deg_0v2 pm_deg_0v6 pm_deg_1v0 a0_db_0v2 a0_db_0v6 a0_db_1v0 gbw_mhz_0v2 gbw_mhz_1v0}
    startup {t_start_fast_us t_start_slow_us iref_fast_ua iref_slow_ua i_vdd_off_ua vdda_off_ua off_fast_v off_slow_v vout_err_mv}
    pedestal {ped_0 ped_1 ped_2 ped_3 ped_4 ped_abs_mv}
    droop {droop_low_mv droop_high_mv feedthrough_low_mv feedthrough_high_mv}
    settle {err_rise_mv err_fall_mv err_mv}
    noise {vn_track_uvrms vn_hold_uvrms vn_uvrms}
    pedestal_mc {ped_mv}
    model {sfdr_db sfdr64_db sfdr_tracking_db ped_err_mv wake_us}
    function {err_mv edge_step_mv p_vdd_uw p_vdda_uw p_uw}
    powerdown {pd_track_high_ua pd_track_low_ua pd_track_run_ua pd_hold_high_ua pd_hold_low_ua pd_hold_run_ua pd_ua wake_us en_hold_shift_mv first_valid_mv nov_en_min_ns}
}
# rows that the configuration judges at some corners alone; a miss elsewhere is printed as such
set bound_at {
    power tt
    function_tt tt
    gate_edges tt
    sfdr_typical_fast "tt and ff_hot"
}
set about {
    phases "The phases bench runs nonoverlap and clkdrv with the switch gates as their load."
    loop "The loop bench gives the buffer's open-loop gain and phase margin with the 1 pF load at output levels of 0.2, 0.6 and 1.0 V."
    startup "The startup bench ramps vdda from zero and follows the bias current, then ramps vdd 2 us after vdda with en tied to vdd. vdda_off_ua is the vdda current in the microsecond before vdd rises, and off_fast_v and off_slow_v the enable block's off output then (V)."
    pedestal "The pedestal bench gives the sampler's pedestal (mV) at input levels of 0.2, 0.4, 0.6, 0.8 and 1.0 V."
    droop "The droop bench holds for 600 ns with the input at either end of its range, at vdd 1.14 and 1.26 V."
    pedestal_mc "The pedestal_mc bench gives the signed pedestal (mV) over 40 mismatch seeds at vdd 1.14 V and input levels of 0.2, 0.6 and 1.0 V, as the spread of the seeds with its sigma."
    model "The model bench measures the transistors at the crossing, writes the model's parameters from them and runs the model for SFDR (dB) and a fresh pedestal (mV). wake_us is the wake time that the model takes."
    noise "The noise bench integrates the output noise from 1 kHz to 1 GHz in track at the hold node and in hold at the output (uVrms)."
    settle "The settle bench steps the input by 0.8 V in track and reads the buffered output 250 ns later."
    function "The function bench holds nine levels with the whole circuit at 1 MS/s."
    powerdown "The powerdown bench lets en fall in track and in hold and reads the current of vdd and vdda together with clk held high, held low and running at 1 MHz, raises en in track for the wake time, and moves en in track, in hold and near clk edges with the clock running, at input levels of 0.2 and 1.0 V. first_valid_mv is the largest shift of the first valid sample after an en edge, and nov_en_min_ns the least non-overlap over every edge of that run."
}

# benches named on the command line, else all of them
set benches [expr {$argc > 0 ? $argv : [dict keys $figures]}]
foreach bench $benches {
    if {![dict exists $figures $bench]} {
        puts stderr "crossings: unknown bench $bench"
        exit 1
    }
}

# configuration with the crossings as corners
file mkdir $work
set text "# written by scripts/crossings.tcl\ninclude = \"signoff/quellis.toml\"\nname = \"crossings\"\n"
append text [crossing_corners $crossings]
set fh [open $config w]
puts -nonewline $fh $text
close $fh

# one signoff sim call per bench and crossing, three at a time, so that each row's verdict is per crossing
set queue {}
foreach bench {model pedestal_mc function powerdown pedestal settle droop startup noise phases loop} {
    if {$bench ni $benches} { continue }
    foreach crossing $crossings {
        lappend queue [list $bench [lindex $crossing 0]]
    }
}
source [file join $root scripts jobs.tcl]
set start [clock seconds]
set jobs [lmap job $queue {
    lassign $job bench corner
    list $job $root "signoff sim $config $bench --corner $corner -j 1 --out [file join $work ${bench}_$corner]"
}]
set outputs [dict map {job result} [run_jobs $jobs $parallel crossings] {dict get $result output}]
set minutes [expr {([clock seconds] - $start) / 60.0}]

# figures and verdicts from each call's output
# signoff sim shortens a long figure line ("and N more") and gives a spread over samples
# with its sigma, so the line's own figures are taken and the rest read from the run's log
proc parse_figures {payload} {
    regsub { and \d+ more$} $payload "" payload
    set values [dict create]
    foreach item [split $payload ,] {
        if {![regexp {^\s*(\w+)=(\S+?)(\(sigma [^)]*\))?\s*$} $item -> key value sigma]} { return "" }
        dict set values $key "$value$sigma"
    }
    return $values
}

proc logged_figure {folder name} {
    foreach log {run.log command.log} {
        set value [printed_figure [file join $folder $log] $name]
        if {$value ne ""} { return $value }
    }
    return ""
}

set failed 0
set unjudged 0
set results [dict create]
foreach job [dict keys $outputs] {
    lassign $job bench corner
    set runs {}
    set rows {}
    set reasons {}
    foreach line [split [dict get $outputs $job] \n] {
        if {[regexp "^$bench ${corner}(\[^:\]*): (.*)$" $line -> at payload]} {
            set values [parse_figures $payload]
            if {$values eq ""} {
                lappend reasons $payload
                continue
            }
            set folder [file join $work ${bench}_$corner spec $bench $corner[string map {= _ " " _} $at]]
            foreach name [dict get $figures $bench] {
                if {[dict exists $values $name]} { continue }
                set value [logged_figure $folder $name]
                if {$value ne ""} { dict set values $name $value }
            }
            lappend runs [string trim $at] $values
        } elseif {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> row status detail]} {
            lappend rows [list $row $status $detail]
            if {![regexp {^(met|missed) } $status]} { incr unjudged }
        }
    }
    if {[llength $runs] == 0 && [llength $reasons] == 0} {
        set lines [lrange [split [string trim [dict get $outputs $job]] \n] end-2 end]
        lappend reasons "no figures printed: [join $lines { }]"
    }
    if {[llength $reasons] > 0} { incr failed }
    dict set results $job [list $runs $rows $reasons]
}

# record
proc cell {text} {
    return "\"[string map {\" \"\"} $text]\""
}

set title "Corner crossings"
set out "$title\n[string repeat = [string length $title]]\n\n"
append out "Generated by scripts/crossings.tcl (make crossings) from ``signoff sim``, one call for each bench and crossing, with every block that signoff/quellis.toml gives a layout key extracted from its layout. Do not edit by hand.\n\n"
append out "The locked corners pair slow devices with worst-case passives, low supplies and -40 C, and fast devices with best-case passives, high supplies and 85 C. "
append out "The crossings below take the pairings that those corners leave out, and the kit's skew corners (sf, slow NMOS with fast PMOS, and fs, the reverse) with typical passives. "
if {[llength $benches] == 1} {
    append out "The bench $benches was run once at each crossing"
} else {
    append out "The benches [join [lrange $benches 0 end-1] {, }] and [lindex $benches end] were run once at each crossing"
}
set skipped {}
foreach bench [dict keys $figures] {
    if {$bench ni $benches} { lappend skipped $bench }
}
if {[llength $skipped] == 1} { append out ", and $skipped was not run" }
if {[llength $skipped] > 1} { append out ", and [join [lrange $skipped 0 end-1] {, }] and [lindex $skipped end] were not run" }
append out ". The run took [format %.1f $minutes] minutes with $parallel simulations at a time.\n\n"

append out "Crossings\n---------\n\n"
append out ".. csv-table::\n   :header: \"Crossing\", \"Devices\", \"Temperature (C)\", \"vdd (V)\", \"vdda (V)\", \"res, cap, hbt\"\n\n"
foreach crossing $crossings {
    lassign $crossing name process temp vdd vdda passives
    append out "   $name, $process, $temp, $vdd, $vdda, $passives\n"
}
append out "\n"

append out "Rows\n----\n\n"
append out "Every row of a bench is judged at every crossing, including those that bind at tt alone (gate_edges, power and function_tt), and a miss of such a row is marked with the corners where it binds. The power row states the power at tt. At 85 C with 1.26 V and 3.6 V the supply current is higher, as at ff_hot, where the row is not judged either. "
append out "Where a bench sweeps the supply (droop) or the input level (powerdown), the figure is the worst of its runs.\n\n"
append out ".. csv-table::\n   :header: \"Bench\", \"Crossing\", \"Row\", \"Figure\", \"Limit\", \"Status\"\n\n"
foreach bench $benches {
    foreach crossing $crossings {
        set corner [lindex $crossing 0]
        lassign [dict get $results [list $bench $corner]] runs rows reasons
        if {[llength $reasons] > 0} {
            append out "   $bench, $corner, , , , [cell "failed: [join $reasons {; }]"]\n"
            continue
        }
        foreach entry $rows {
            lassign $entry row status detail
            if {[regexp {^(\S+ \S+) \(([^)]*)\) at ([^;]*)} $detail -> figure limit where]} {
                if {$where ne $corner} { append figure " ([string range $where [string length $corner]+1 end])" }
                if {[dict exists $bound_at $row] && [string match missed* $status]} {
                    append status ", binds at [dict get $bound_at $row] alone"
                }
                append out "   $bench, $corner, $row, [cell $figure], [cell $limit], [cell $status]\n"
            } else {
                append out "   $bench, $corner, $row, , , [cell "$status: $detail"]\n"
            }
        }
    }
}
append out "\n"

append out "Printed figures\n---------------\n"
foreach bench $benches {
    set names [dict get $figures $bench]
    append out "\n$bench\n[string repeat ~ [string length $bench]]\n\n"
    append out "[dict get $about $bench]\n\n"
    set header "\"Crossing\""
    foreach name $names { append header ", \"$name\"" }
    append out ".. csv-table::\n   :header: $header\n\n"
    foreach crossing $crossings {
        set corner [lindex $crossing 0]
        lassign [dict get $results [list $bench $corner]] runs rows reasons
        if {[llength $reasons] > 0} {
            append out "   $corner[string repeat {, failed} [llength $names]]\n"
            continue
        }
        foreach {at values} $runs {
            set line [string trim "$corner $at"]
            foreach name $names {
                append line ", " [expr {[dict exists $values $name] ? [dict get $values $name] : "not printed"}]
            }
            append out "   $line\n"
        }
    }
}

set fh [open $record w]
puts -nonewline $fh $out
close $fh
puts "crossings: wrote $record in [format %.1f $minutes] minutes"
if {$failed > 0 || $unjudged > 0} {
    puts stderr "crossings: $failed bench runs failed and $unjudged rows got no value, listed in $record"
    exit 1
}
