#!/usr/bin/env tclsh
# generator of the committed doc/plots/*.png (make plots)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model measure.tcl]
cd $root

set work build/plots
set data [file join $work data]
set target doc/plots
set corners {tt ss_cold ff_hot}
set colors {tt "#1f5fa8" ss_cold "#2a8a3a" ff_hot "#c0392b"}
set spectrum_points 1024
set spectrum_bin 509
set sfdr_bins {11 21 41 61 81 101 151 201 251 301 351 401 451 509}
set sample_rate 1e6
set fresh_levels {0.3 0.5 0.7 0.9}
set droop_inputs {0.2 1.0}
set loop_levels {0v2 0v6 1v0}
set floor_dbc -160.0

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

if {$spectrum_bin ni $sfdr_bins} { fail "the sfdr tones leave out the model bench's bin $spectrum_bin" }
if {[auto_execok gnuplot] eq ""} { fail "gnuplot is not installed (Debian package gnuplot-nox)" }
if {[auto_execok signoff] eq ""} { fail "signoff is not installed" }
if {[auto_execok vvp] eq ""} { fail "vvp is not installed" }

# simulations, two at a time
file delete -force $work
file mkdir $data
set runs {}
foreach corner $corners { lappend runs [list model_$corner model $corner] }
lappend runs {loop_tt loop tt}
foreach corner $corners { lappend runs [list settle_$corner settle $corner] }

source [file join $root scripts jobs.tcl]
set jobs [lmap run $runs {
    lassign $run name bench corner
    list $name $root "signoff sim signoff/quellis.toml $bench --corner $corner -j 1 --out [file join $work $name]"
}]
set results [run_jobs $jobs 2 plots]
write_logs $results $work

# signoff sim also exits non-zero where a row is missed (sfdr at ss_cold), so the runs'
# own outputs below decide, and each is read in full
dict for {name result} $results {
    if {[dict get $result status]} { puts "plots: signoff sim for $name exited non-zero, see [file join $work $name.log]" }
}

# readers
proc read_text {path} {
    if {![file isfile $path]} { fail "$path is missing" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {[string trim $text] eq ""} { fail "$path is empty" }
    return $text
}

proc number {value where} {
    if {![string is double -strict $value] || [catch {expr {abs(double($value)) <= 1e308}} finite] || !$finite} {
        fail "$where holds '$value', not a finite number"
    }
    return [expr {double($value)}]
}

proc read_params {path} {
    set params [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set words [regexp -all -inline {\S+} $line]
        set values [lrange $words 2 end]
        lassign $words name count
        if {![string is integer -strict $count] || $count != [llength $values]} {
            fail "$path line $number: '$line' is not a name, a count and that many values"
        }
        if {[dict exists $params $name]} { fail "$path line $number: $name is given twice" }
        set numbers {}
        foreach value $values { lappend numbers [number $value "$path line $number"] }
        dict set params $name $numbers
    }
    return $params
}

proc param {params name path {count ""}} {
    if {![dict exists $params $name]} { fail "$path has no $name" }
    set values [dict get $params $name]
    if {$count ne "" && [llength $values] != $count} { fail "$path: $name has [llength $values] values, expected $count" }
    return $values
}

proc figure {text path name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value]} { fail "$path prints no $name" }
    return [number $value "$path ($name)"]
}

# lower limit of a row in the locked limits file
proc spec_min {path name} {
    set found {}
    set row ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} { set row "" }
        regexp {^name = "([^"]*)"$} $line -> row
        if {$row eq $name && [regexp {^min = (\S+)$} $line -> value]} { lappend found $value }
    }
    if {[llength $found] != 1} { fail "$path holds [llength $found] min values for the $name row, expected one" }
    return [number [lindex $found 0] "$path ($name min)"]
}

proc tag {level} {
    return [string map {. v} $level]
}

# rows of an ngspice wrdata file, each of count numbers
proc wrdata_rows {path count} {
    set rows {}
    set number 0
    foreach line [split [string trim [read_text $path]] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} { fail "$path line $number holds [llength $words] values, expected $count" }
        foreach value $words { number $value "$path line $number" }
        lappend rows $words
    }
    return $rows
}

# equal columns, one row a line
proc write_data {name args} {
    global data
    set length [llength [lindex $args 0]]
    if {$length < 2} { fail "$name: fewer than two points to draw" }
    foreach column $args {
        if {[llength $column] != $length} { fail "$name: columns of unequal length" }
    }
    set path [file join $data $name.dat]
    set fh [open $path w]
    for {set k 0} {$k < $length} {incr k} {
        set row {}
        foreach column $args { lappend row [lindex $column $k] }
        puts $fh [join $row " "]
    }
    close $fh
    return $path
}

# gnuplot reports a bad file or command on stderr, so any output at all fails
proc draw {name size commands} {
    global work
    set png [file join $work $name.png]
    set script [file join $work $name.gp]
    set fh [open $script w]
    puts $fh "set terminal pngcairo noenhanced size $size font 'Sans,9'"
    puts $fh "set output '$png'"
    puts $fh "set grid lc rgb '#d0d0d0'"
    puts $fh $commands
    close $fh
    if {[catch {exec gnuplot $script 2>@1} message] || $message ne ""} {
        fail "gnuplot on $script: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} { fail "gnuplot wrote no $png" }
    return $png
}

proc model_folder {corner} {
    global work
    return [file join $work model_$corner spec model $corner]
}

# model runs
foreach corner $corners {
    set folder [model_folder $corner]
    set path [file join $folder quellis_th.params]
    set params($corner) [read_params $path]
    set log [file join $folder command.log]
    set text [read_text $log]
    foreach name {sfdr_db sfdr_harmonic sfdr_tracking_db sfdr_tracking_harmonic ron_peak_ohm ron_peak_at_v ron_least_ohm ped_err_mv c_in_pf c_hold_pf} {
        set figures($corner,$name) [figure $text $log $name]
    }
    foreach level $fresh_levels {
        set fresh($corner,$level) [figure $text $log ped_transistor_mv_[tag $level]]
        set model($corner,$level) [figure $text $log ped_model_mv_[tag $level]]
    }
}

# sfdr against input frequency
# each tone runs in its corner's model folder, because the model reads quellis_th.params from there
set sfdr_folder [file normalize [file join $work sfdr]]
file mkdir $sfdr_folder
set jobs {}
foreach corner $corners {
    set folder [file normalize [model_folder $corner]]
    if {![file isfile [file join $folder model.vvp]]} { fail "[file join $folder model.vvp] is missing" }
    foreach bin $sfdr_bins {
        set out [file join $sfdr_folder ${corner}_$bin.txt]
        lappend jobs [list sfdr_${corner}_$bin $folder \
            "vvp -n [file join $folder model.vvp] +mode=spectrum +points=$spectrum_points +bin=$bin +out=$out"]
    }
}
set results [run_jobs $jobs 2 plots]
write_logs $results $sfdr_folder
dict for {name result} $results {
    if {[dict get $result status]} { fail "the model run $name failed, see [file join $sfdr_folder $name.log]" }
}

set sfdr_limit [spec_min signoff/quellis.limits.toml sfdr]
set commands "set xlabel 'Input frequency (kHz)'\nset ylabel 'SFDR (dB)'\nset logscale x\nset xrange \[8:700\]\nset yrange \[50:100\]\n"
append commands "set xtics (10, 20, 50, 100, 200, 500)\nset key top right\n"
set plot "plot $sfdr_limit with lines lw 1.5 dt 2 lc rgb 'black' title '[format %g $sfdr_limit] dB limit',"
foreach corner $corners {
    set kilohertz {}
    set sfdr {}
    set harmonics {}
    foreach bin $sfdr_bins {
        set path [file join $sfdr_folder ${corner}_$bin.txt]
        if {[catch {read_samples $path} samples]} { fail $samples }
        if {[llength $samples] != $spectrum_points} { fail "$path holds [llength $samples] samples, expected $spectrum_points" }
        if {[catch {largest_spur $samples $bin} spur]} { fail "$path: $spur" }
        lappend kilohertz [expr {$bin * $sample_rate / $spectrum_points / 1e3}]
        lappend sfdr [expr {-[lindex $spur 0]}]
        lappend harmonics [lindex $spur 1]
    }
    set bench_tone [lindex $sfdr [lsearch -exact $sfdr_bins $spectrum_bin]]
    if {abs($bench_tone - $figures($corner,sfdr_db)) > 0.01} {
        fail "bin $spectrum_bin at $corner gives [format %.2f $bench_tone] dB, but the model bench printed $figures($corner,sfdr_db) dB"
    }
    if {[catch {last_crossing $kilohertz $sfdr $sfdr_limit} crossing]} { fail "sfdr at $corner: $crossing" }
    set sfdr_curve($corner) [list $kilohertz $sfdr $harmonics]
    set sfdr_crossing($corner) $crossing
    set file [write_data sfdr_$corner $kilohertz $sfdr]
    set color [dict get $colors $corner]
    append plot " '$file' using 1:2 with linespoints lw 2 pt 7 ps 0.8 lc rgb '$color' title '$corner',"
    lassign $crossing direction frequency
    if {$direction in {falls rises}} {
        append commands [format "set arrow from %g, graph 0 to %g, %g nohead dt 3 lc rgb '%s'\n" $frequency $frequency $sfdr_limit $color]
        append commands [format "set label '%s %.0f kHz' at %g, %g right offset -0.5, -1 tc rgb '%s'\n" $corner $frequency $frequency $sfdr_limit $color]
    }
}
set pngs(sfdr_frequency) [draw sfdr_frequency 640,400 "$commands[string trimright $plot ,]"]

# on-resistance
set commands "set xlabel 'Input (V)'\nset ylabel 'On-resistance (Ohm)'\nset key top right\nplot"
foreach corner $corners {
    set path [file join [model_folder $corner] quellis_th.params]
    set inputs [param $params($corner) ron_input_volt $path]
    set ohms [param $params($corner) ron_ohm $path [llength $inputs]]
    set file [write_data ron_$corner $inputs $ohms]
    append commands " '$file' using 1:2 with lines lw 2 lc rgb '[dict get $colors $corner]' title '$corner',"
}
set pngs(ron) [draw ron 640,400 [string trimright $commands ,]]

# pedestal
set commands "set xlabel 'Input (V)'\nset ylabel 'Pedestal (mV)'\nset offsets 0, 0, graph 0.35, 0\nset key top right maxrows 3\nplot"
foreach {style title} {
    "linespoints lw 2 pt 7 ps 0.8" "hold node, model table"
    "points pt 5 ps 1.2" "output, transistors"
    "points pt 4 ps 1.2" "output, model"
} {
    append commands " NaN with $style lc rgb 'black' title '$title',"
}
foreach corner $corners {
    set path [file join [model_folder $corner] quellis_th.params]
    set levels [param $params($corner) pedestal_input_volt $path]
    set millivolts {}
    foreach value [param $params($corner) pedestal_volt $path [llength $levels]] { lappend millivolts [expr {$value * 1e3}] }
    set table [write_data pedestal_hold_$corner $levels $millivolts]
    set outputs {}
    foreach level $fresh_levels { lappend outputs $fresh($corner,$level) }
    set models {}
    foreach level $fresh_levels { lappend models $model($corner,$level) }
    set points [write_data pedestal_output_$corner $fresh_levels $outputs $models]
    set color [dict get $colors $corner]
    append commands " '$table' using 1:2 with linespoints lw 2 pt 7 ps 0.8 lc rgb '$color' title '$corner',"
    append commands " '$points' using 1:2 with points pt 5 ps 1.2 lc rgb '$color' notitle,"
    append commands " '$points' using 1:3 with points pt 4 ps 1.2 lc rgb '$color' notitle,"
}
set pngs(pedestal) [draw pedestal 640,400 [string trimright $commands ,]]

# droop over 600 ns
set commands "set xlabel 'Held value (V)'\nset ylabel 'Droop over 600 ns (mV)'\nset key top right\nplot"
foreach corner $corners {
    set path [file join [model_folder $corner] quellis_th.params]
    set holds [param $params($corner) droop_hold_volt $path]
    set inputs [param $params($corner) droop_input_volt $path]
    set rates [param $params($corner) droop_volt_per_second $path [expr {[llength $holds] * [llength $inputs]}]]
    foreach input $droop_inputs dash {1 2} {
        set column -1
        foreach value $inputs k [lsearch -all $inputs *] {
            if {abs($value - $input) < 1e-6} { set column $k }
        }
        if {$column < 0} { fail "$path: droop_input_volt holds no $input V" }
        set millivolts {}
        foreach k [lsearch -all $holds *] {
            lappend millivolts [expr {[lindex $rates [expr {$k * [llength $inputs] + $column}]] * 600e-9 * 1e3}]
        }
        set file [write_data droop_${corner}_[tag $input] $holds $millivolts]
        append commands " '$file' using 1:2 with linespoints lw 2 dt $dash pt 7 ps 0.7 lc rgb '[dict get $colors $corner]' title '$corner, input $input V',"
    }
}
set pngs(droop) [draw droop 640,400 [string trimright $commands ,]]

# model spectra without dc
foreach corner {tt ss_cold} {
    set path [file join [model_folder $corner] spectrum_$spectrum_points.txt]
    if {[catch {read_samples $path} samples]} { fail $samples }
    if {[llength $samples] != $spectrum_points} { fail "$path holds [llength $samples] samples, expected $spectrum_points" }
    if {[catch {levels_dbc $samples $spectrum_bin} all_levels]} { fail "$path: $all_levels" }
    if {[catch {largest_spur $samples $spectrum_bin} spur]} { fail "$path: $spur" }
    lassign $spur spur_dbc harmonic
    if {abs(-$spur_dbc - $figures($corner,sfdr_db)) > 0.01} {
        fail "$path gives [format %.2f [expr {-$spur_dbc}]] dB, but its run printed $figures($corner,sfdr_db) dB"
    }
    set kilohertz {}
    set levels {}
    for {set bin 1} {$bin <= $spectrum_points / 2} {incr bin} {
        lappend kilohertz [expr {$bin * $sample_rate / $spectrum_points / 1e3}]
        lappend levels [expr {max([lindex $all_levels $bin], $floor_dbc)}]
    }
    set file [write_data spectrum_$corner $kilohertz $levels]
    set label [format "largest spur %.1f dBc (H%d)" $spur_dbc $harmonic]
    set commands "set xlabel 'Frequency (kHz)'\nset ylabel 'Level (dBc)'\nset xrange \[0:[expr {$sample_rate / 2e3}]\]\n"
    append commands "set yrange \[$floor_dbc:10\]\nset key off\nset label 1 '$corner, $spectrum_points points, $label' at graph 0.02, graph 0.94\n"
    append commands "plot '$file' using 1:($floor_dbc):(0):(\$2 - $floor_dbc) with vectors nohead lw 1.5 lc rgb '[dict get $colors $corner]'"
    set pngs(spectrum_$corner) [draw spectrum_$corner 640,400 $commands]
}

# buffer loop gain at tt
set folder [file join $work loop_tt spec loop tt]
set log [file join $folder run.log]
set text [read_text $log]
set top "set multiplot layout 2,1\nset logscale x\nset format x '%.0s%c'\nset key top right\n"
append top "set ylabel 'Loop gain (dB)'\nset xlabel ''\nplot"
set bottom "set ylabel 'Phase (deg)'\nset xlabel 'Frequency (Hz)'\nset key bottom left\nplot"
foreach level $loop_levels color {"#1f5fa8" "#2a8a3a" "#c0392b"} {
    set path [file join $folder loop_gain_$level]
    set frequencies {}
    set gains {}
    set phases {}
    set number 0
    foreach words [wrdata_rows $path 4] {
        incr number
        lassign $words frequency gain frequency_again phase
        if {$frequency != $frequency_again} { fail "$path line $number: the two frequency columns differ" }
        if {[llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} { fail "$path line $number: frequency does not rise" }
        lappend frequencies $frequency
        lappend gains $gain
        lappend phases $phase
    }
    set margin [figure $text $log pm_deg_$level]
    set file [write_data loop_gain_$level $frequencies $gains $phases]
    set title "[string map {v .} $level] V out, margin [format %.1f $margin] deg"
    append top " '$file' using 1:2 with lines lw 2 lc rgb '$color' title '$title',"
    append bottom " '$file' using 1:3 with lines lw 2 lc rgb '$color' notitle,"
}
set pngs(loop_gain) [draw loop_gain 640,480 "[string trimright $top ,]\n[string trimright $bottom ,]\nunset multiplot"]

# step response, the 0.2 to 1.0 V input step in track at 1 us, from the settle bench's
# wrdata columns of time and vout
set commands "set xlabel 'time after the input step (ns)'\nset ylabel 'vout (V)'\nset xrange \[-50:400\]\nset key bottom right\nplot"
foreach corner $corners {
    set folder [file join $work settle_$corner spec settle $corner]
    set log [file join $folder run.log]
    set text [read_text $log]
    set overshoot [figure $text $log overshoot_rise_mv]
    set settle_time [figure $text $log settle_rise_ns]
    set path [file join $folder step_response]
    set times {}
    set levels {}
    foreach words [wrdata_rows $path 2] {
        lassign $words time level
        if {$time < 0.95e-6 || $time > 1.4e-6} continue
        lappend times [expr {($time - 1e-6) * 1e9}]
        lappend levels $level
    }
    set file [write_data step_$corner $times $levels]
    set title [format "%s, overshoot %.0f mV, within 0.5 mV after %.0f ns" $corner $overshoot $settle_time]
    append commands " '$file' using 1:2 with lines lw 2 lc rgb '[dict get $colors $corner]' title '$title',"
}
set pngs(step_response) [draw step_response 640,400 [string trimright $commands ,]]

# copied only once every plot is drawn, so a failed run leaves the committed set whole
file mkdir $target
foreach name [lsort [array names pngs]] {
    file copy -force $pngs($name) [file join $target $name.png]
    puts "plots: [file join $target $name.png]"
}

# figures for the datasheet
foreach corner $corners {
    puts [format "%s: sfdr %.2f dB (H%d), tracking alone %.2f dB (H%d), r_on peak %.1f Ohm at %.2f V, least %.1f Ohm, model pedestal error %.5f mV, c_in %.3f pF, c_hold %.3f pF" \
        $corner $figures($corner,sfdr_db) [expr {int($figures($corner,sfdr_harmonic))}] \
        $figures($corner,sfdr_tracking_db) [expr {int($figures($corner,sfdr_tracking_harmonic))}] $figures($corner,ron_peak_ohm) \
        $figures($corner,ron_peak_at_v) $figures($corner,ron_least_ohm) $figures($corner,ped_err_mv) \
        $figures($corner,c_in_pf) $figures($corner,c_hold_pf)]
}

# input frequency up to which the sfdr row is met
foreach corner $corners {
    lassign $sfdr_curve($corner) kilohertz sfdr harmonics
    set range [format "%.1f to %.1f kHz" [lindex $kilohertz 0] [lindex $kilohertz end]]
    lassign $sfdr_crossing($corner) direction frequency
    switch -- $direction {
        every { set reach "met at every tone from $range" }
        none { set reach "met at no tone from $range" }
        falls { set reach [format "met up to %.1f kHz, and at no tone above it up to %.1f kHz" $frequency [lindex $kilohertz end]] }
        rises { set reach [format "met from %.1f kHz up to the highest tone, %.1f kHz" $frequency [lindex $kilohertz end]] }
    }
    puts "$corner: sfdr of [format %g $sfdr_limit] dB $reach"
    puts "$corner: sfdr (dB) against input (kHz): [join [lmap f $kilohertz d $sfdr h $harmonics {format %.1f:%.2f(H%d) $f $d $h}]]"
}
