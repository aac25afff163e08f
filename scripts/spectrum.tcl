#!/usr/bin/env tclsh
# sfdr of the whole circuit on transistors, extracted core, beside the model's for the same record

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model measure.tcl]
set work [file join $root build spectrum]
set record [file join $root doc records spectrum.rst]

set corners {tt ss_cold}
set points 64
set bin 31
set listed 5
set agreement 1.0

proc fail {message} {
    puts stderr "spectrum: $message"
    exit 1
}

set layout [file join $root build layout sampler.gds]
if {![file exists $layout] || [file size $layout] == 0} {
    fail "$layout is missing, so the core can't be extracted (make layout)"
}

# a copy of the project for each corner, with the spectrum bench added
proc copy_project {target} {
    global root
    file delete -force $target
    file mkdir [file join $target build]
    foreach item {blocks benches signoff model} {
        file copy [file join $root $item] [file join $target $item]
    }
    file copy [file join $root build layout] [file join $target build layout]
    # a run takes about 14 minutes with both corners at once, and a busy machine can pass the default limit of 30
    set fh [open [file join $target signoff quellis.toml] a]
    puts $fh "\n\[\[bench\]\]\nname = \"spectrum\"\ndeck = \"benches/spectrum.sp\"\nminutes = 90"
    close $fh
}

# one signoff sim call per corner, both corners at once
source [file join $root scripts jobs.tcl]
proc run_all {bench out} {
    global corners work
    set jobs [lmap corner $corners {
        list $corner [file join $work $corner] "signoff sim signoff/quellis.toml $bench --corner $corner -j 1 --out $out"
    }]
    return [run_jobs $jobs 2 "spectrum $bench"]
}

proc last_lines {text} {
    return [join [lrange [split [string trim $text] \n] end-2 end] { }]
}

# the log of the one run of a bench, as a path and its text
proc run_log {folder out bench name output} {
    set runs [glob -nocomplain -type d -directory [file join $folder $out spec $bench] *]
    if {[llength $runs] != 1} {
        error "found [llength $runs] $bench run folders. signoff sim said: [last_lines $output]"
    }
    set log [file join [lindex $runs 0] $name]
    if {[catch {open $log} fh]} { error "no $name in [lindex $runs 0]. signoff sim said: [last_lines $output]" }
    set text [read $fh]
    close $fh
    return [list $log $text]
}

# samples from the run log, each index once and each a held voltage
proc parse_samples {folder output} {
    global points
    lassign [run_log $folder build/transistors spectrum run.log $output] log text
    set values [dict create]
    foreach line [split $text \n] {
        if {![string match sample_* $line]} { continue }
        if {![regexp {^sample_(\d+) = (\S+)\s*$} $line -> index value]} { error "garbled line '$line' in $log" }
        # a failed measure leaves the value at 1e3
        if {![string is double -strict $value] || $value != $value || $value < 0 || $value > 1.5} {
            error "sample $index reads '$value' in $log"
        }
        scan $index %d index
        if {[dict exists $values $index]} { error "sample $index is printed twice in $log" }
        dict set values $index $value
    }
    set samples {}
    for {set k 0} {$k < $points} {incr k} {
        if {![dict exists $values $k]} { error "sample $k is missing from $log ([dict size $values] of $points read)" }
        lappend samples [dict get $values $k]
    }
    if {[dict size $values] != $points} { error "$log holds [dict size $values] samples, not $points" }
    return $samples
}

# sfdr64_db and its harmonic from the model's run log, since signoff sim shortens its figure line
proc model_figures {folder output} {
    lassign [run_log $folder build/model model command.log $output] log text
    if {![regexp -line {^sfdr64_db = (\S+)\s*$} $text -> value] || ![string is double -strict $value] || $value != $value} {
        error "no sfdr64_db in $log. signoff sim said: [last_lines $output]"
    }
    if {![regexp -line {^sfdr64_harmonic = (\d+)\s*$} $text -> harmonic]} {
        error "no sfdr64_harmonic in $log"
    }
    return [list $value $harmonic]
}

set results [dict create]
set failed 0
cd $root
foreach corner $corners {
    copy_project [file join $work $corner]
}

# transistors
set transistor_jobs [run_all spectrum build/transistors]
foreach corner $corners {
    set job [dict get $transistor_jobs $corner]
    dict set results $corner transistor_command [dict get $job command]
    dict set results $corner transistor_seconds [dict get $job seconds]
    set folder [file join $work $corner]
    if {[catch {parse_samples $folder [dict get $job output]} samples]} {
        dict set results $corner transistor_failed $samples
        puts stderr "spectrum: $corner transistors: $samples"
        incr failed
        continue
    }
    set path [file join $folder samples.txt]
    set fh [open $path w]
    puts $fh "# v(vout) in V, 2 ns before each hold ends, $corner, written by scripts/spectrum.tcl"
    puts $fh [join $samples \n]
    close $fh
    set samples [read_samples $path]
    lassign [largest_spur $samples $bin] dbc harmonic
    dict set results $corner sfdr [expr {-$dbc}]
    dict set results $corner harmonic $harmonic
    dict set results $corner spurs [spurs $samples $bin $listed]
    puts [format "spectrum: %s transistors SFDR %.2f dB (H%d), samples in %s" $corner [expr {-$dbc}] $harmonic $path]
}

# model, in the same copies
set model_jobs [run_all model build/model]
foreach corner $corners {
    set job [dict get $model_jobs $corner]
    dict set results $corner model_command [dict get $job command]
    dict set results $corner model_seconds [dict get $job seconds]
    if {[catch {model_figures [file join $work $corner] [dict get $job output]} figures]} {
        dict set results $corner model_failed $figures
        puts stderr "spectrum: $corner model: $figures"
        incr failed
        continue
    }
    lassign $figures value harmonic
    dict set results $corner model $value
    dict set results $corner model_harmonic $harmonic
    puts "spectrum: $corner model sfdr64_db $value (H$harmonic)"
}

# record
proc cell {text} {
    return "\"[string map {\" \"\"} $text]\""
}

proc minutes {seconds} {
    return [format %.1f [expr {$seconds / 60.0}]]
}

set title "Spectrum on transistors beside the model"
set out "$title\n[string repeat = [string length $title]]\n\n"
append out "Generated by scripts/spectrum.tcl (make spectrum) from ``signoff sim`` of the spectrum bench, with every block that signoff/quellis.toml gives a layout key extracted from its layout, and of the model bench. Do not edit by hand.\n\n"
append out "The spectrum bench drives the whole circuit from the 1 kOhm source with a 0.8 Vpp sine about 0.6 V at [format %g [expr {1e3 * $bin / $points}]] kHz, which is bin $bin of a $points-point record at 1 MS/s, and loads it with the 1 pF next stage. "
append out "After two warm-up periods the output is read 2 ns before each hold ends, $points times. "
append out "SFDR is the tone against the largest other bin of the coherent spectrum of these samples (no window, dc left out), and the harmonic is the lowest one that folds onto that bin. "
append out "The model's figure is the model bench's sfdr64_db, read from its run log, for the same tone, record length and bin with each sample at the end of hold. "
append out "The two must agree within [format %g $agreement] dB, and the difference below is the transistors' SFDR less the model's.\n\n"

append out "SFDR\n----\n\n"
append out ".. csv-table::\n   :header: \"Corner\", \"Transistors (dB)\", \"Harmonic\", \"Model, $points points (dB)\", \"Model harmonic\", \"Difference (dB)\", \"Within [format %g $agreement] dB\"\n\n"
foreach corner $corners {
    if {[dict exists $results $corner sfdr]} {
        set transistor [format %.2f [dict get $results $corner sfdr]]
        set harmonic "H[dict get $results $corner harmonic]"
    } else {
        set transistor failed
        set harmonic ""
    }
    if {[dict exists $results $corner model]} {
        set model [format %.2f [dict get $results $corner model]]
        set model_harmonic "H[dict get $results $corner model_harmonic]"
    } else {
        set model failed
        set model_harmonic ""
    }
    set difference ""
    set within ""
    if {[dict exists $results $corner sfdr] && [dict exists $results $corner model]} {
        set delta [expr {[dict get $results $corner sfdr] - [dict get $results $corner model]}]
        set difference [format %+.2f $delta]
        set within [expr {abs($delta) <= $agreement ? "yes" : "no"}]
        dict set results $corner delta $delta
    }
    append out "   $corner, $transistor, $harmonic, $model, $model_harmonic, $difference, $within\n"
}
append out "\n"

foreach corner $corners {
    if {[dict exists $results $corner delta]} {
        set delta [dict get $results $corner delta]
        if {abs($delta) <= $agreement} {
            append out "At $corner the transistors and the model differ by [format %.2f [expr {abs($delta)}]] dB, inside the [format %g $agreement] dB. "
        } else {
            set side [expr {$delta > 0 ? "above" : "below"}]
            append out "At $corner they do not agree: the transistors' SFDR is [format %.2f [expr {abs($delta)}]] dB $side the model's. "
        }
    }
    if {[dict exists $results $corner transistor_failed]} {
        append out "At $corner the transistor run failed ([dict get $results $corner transistor_failed]), so nothing is judged there. "
    }
    if {[dict exists $results $corner model_failed]} {
        append out "At $corner the model's figure could not be read ([dict get $results $corner model_failed]), so the agreement is not judged there. "
    }
}
append out "\n\n"

append out "Largest spurs on transistors\n----------------------------\n\n"
append out "The $listed largest bins other than dc and the tone, at each corner.\n\n"
append out ".. csv-table::\n   :header: \"Corner\", \"Bin\", \"Harmonic\", \"Level (dBc)\"\n\n"
foreach corner $corners {
    if {![dict exists $results $corner spurs]} {
        append out "   $corner, , , failed\n"
        continue
    }
    foreach spur [dict get $results $corner spurs] {
        lassign $spur spur_bin harmonic dbc
        append out [format "   %s, %d, H%d, %.2f\n" $corner $spur_bin $harmonic $dbc]
    }
}
append out "\n"

append out "Runs\n----\n\n"
append out "Each corner ran in its own copy of the project under build/spectrum/, in which the spectrum bench is added to signoff/quellis.toml, and the two corners ran at the same time. "
append out "The held samples are kept in build/spectrum/CORNER/samples.txt, one a line.\n\n"
append out ".. csv-table::\n   :header: \"Corner\", \"Bench\", \"Minutes\", \"Command\"\n\n"
foreach corner $corners {
    foreach kind {transistor model} {
        set bench [expr {$kind eq "transistor" ? "spectrum" : "model"}]
        append out "   $corner, $bench, [minutes [dict get $results $corner ${kind}_seconds]], [cell "``[dict get $results $corner ${kind}_command]``"]\n"
    }
}

set fh [open $record w]
puts -nonewline $fh $out
close $fh
puts "spectrum: wrote $record"
if {$failed > 0} {
    puts stderr "spectrum: $failed runs failed, listed in $record"
    exit 1
}
