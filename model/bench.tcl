#!/usr/bin/env tclsh

set root [pwd]
source [file join $root model measure.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}
set corner $::env(SIGNOFF_CORNER)
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set cells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
cd $::env(SIGNOFF_DIR)

set source_ohm 1000.0
set sweep {0.2 1.0 0.01}
set pedestal_levels {0.2 0.4 0.6 0.8 1.0}
set feedthrough_targets {1.0 1.0 0.2 0.2 0.2}
set fresh_levels {0.3 0.5 0.7 0.9}
set leak_grid {0.2 1.0 0.2}
set cap_grid {0.2 1.0 0.05}
set spectrum_points 1024
set spectrum_bin 509
set short_points 64
set short_bin 31

set fh [open .spiceinit w]
puts $fh "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
foreach library {psp103 psp103_nqs r3_cmc mosvar} { puts $fh "osdi [file join $kit libs.tech ngspice osdi $library.osdi]" }
close $fh

proc write_file {name text} {
    set fh [open $name w]
    puts -nonewline $fh $text
    close $fh
}

proc read_file {name} {
    if {![file exists $name]} { fail "$name was not written" }
    set fh [open $name]
    set text [read $fh]
    close $fh
    return $text
}

proc deck_head {title} {
    global root
    return "$title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n.include [file join $root benches quellis_th_wired.spice]\n"
}

# ngspice returns non-zero after some warnings, so the log and the figures decide
proc simulate {name} {
    catch {exec ngspice -b $name.sp > $name.log 2>@1}
    set log [read_file $name.log]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\b|simulation interrupted|timestep too small|singular matrix} $line]} {
            fail "$name: $line (see [file join [pwd] $name.log])"
        }
    }
    return $log
}

proc printed {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
        fail "no figure $name in the log"
    }
    return $value
}

# a node read against its level, which a failed measurement leaves at -1000 V
proc near_level {log name} {
    set value [printed $log $name]
    if {abs($value) > 0.1} { fail "$name is $value V from its level" }
    return $value
}

# the phases at a deck's operating point against the state that the deck measures
proc phases_in {log state} {
    set supply [printed $log ${state}_vdd_v]
    set p1 [printed $log ${state}_p1_v]
    set p2 [printed $log ${state}_p2_v]
    if {[catch {phase_state $supply $p1 $p2} found]} { fail "$state deck: $found" }
    if {$found ne $state} { fail "$state deck: p1 at $p1 V and p2 at $p2 V are $found" }
    return [list $p1 $p2]
}

proc phase_deck {state} {
    set text "op\n"
    foreach node {vdd p1 p2} { append text "let ${state}_${node}_v = v($node)\necho \"${state}_${node}_v = \$&${state}_${node}_v\"\n" }
    foreach node $::evidence_nodes {
        set name "${state}_[string map {. _} $node]_op_v"
        append text "let $name = v($node)\necho \"$name = \$&$name\"\n"
    }
    return $text
}

# At the cold corners ngspice's own search for an operating point fails or lands in a
# wrong state, and each op of a sweep or an alter starts that search afresh. A deck is
# therefore seeded with the end of a transient that ramps both supplies from zero with
# clk and the sources as the deck sets them, and its operating point must agree with it
set evidence_nodes {vbp xbias.vbn xbias.kick p1 p2 hold vout}
set evidence_mv 5.0

proc ramp_state {name sources clock} {
    global circuit
    set ramped [string map [list "vdd vdd 0 {vdd}" "vdd vdd 0 pwl(0 0 1u {vdd})" "vdda vdda 0 {vdda}" "vdda vdda 0 pwl(0 0 1u {vdda})"] $circuit]
    set text [deck_head "quellis model: supply ramp for the $name deck"]
    append text $ramped $sources
    append text [expr {$clock ? "vclk clk 0 pwl(0 0 1u {vdd})\n" : "vclk clk 0 0\n"}]
    append text ".options method=gear reltol=1e-4\n.control\nset filetype=ascii\n"
    append text "tran 100n 20u 0 5n uic\nlinearize\nwrite ${name}_ramp.raw\n.endc\n.end\n"
    write_file ${name}_ramp.sp $text
    simulate ${name}_ramp
    set state [raw_end_state [read_file ${name}_ramp.raw]]
    file delete ${name}_ramp.raw
    foreach node $::evidence_nodes {
        if {![dict exists $state $node]} { fail "${name}_ramp: no node $node at the end of the ramp" }
    }
    return $state
}

# node voltages at the last point of an ascii raw file, device-internal nodes left out
proc raw_end_state {text} {
    set lines [split $text \n]
    set variables [lsearch -exact $lines Variables:]
    set values [lsearch -exact $lines Values:]
    if {$variables < 0 || $values < 0} { fail "a ramp's raw file has no variables or values" }
    set names [lmap line [lrange $lines $variables+1 $values-1] { lindex [split $line \t] 2 }]
    set last [lsearch -all -regexp [lrange $lines $values+1 end] {^ *\d}]
    if {[llength $last] == 0} { fail "a ramp's raw file has no points" }
    set first [expr {$values + 1 + [lindex $last end]}]
    set point [lrange $lines $first [expr {$first + [llength $names] - 1}]]
    if {[llength $point] != [llength $names]} { fail "a ramp's last point is cut short" }
    set state [dict create]
    foreach name $names line $point {
        set value [lindex [split $line \t] end]
        if {![string is double -strict $value] || $value != $value} { fail "a ramp ends with $name at '$value'" }
        if {[regexp {^v\(([^#()]+)\)$} $name -> node] && ![string match n.* $node]} { dict set state $node $value }
    }
    return $state
}

proc nodesets {state driven} {
    set text ""
    dict for {node value} $state {
        if {$node ni $driven} { append text [format ".nodeset v(%s)=%.6g\n" $node $value] }
    }
    return $text
}

# a deck's operating point against the ramp's end
proc agrees_with_ramp {log state deck} {
    foreach node $::evidence_nodes {
        set op [printed $log ${deck}_[string map {. _} $node]_op_v]
        set ramp [dict get $state $node]
        puts [format "%s_%s_ramp_v = %.6g" $deck [string map {. _} $node] $ramp]
        if {abs($op - $ramp) > $::evidence_mv * 1e-3} {
            fail "$deck deck: $node at [format %.6g $op] V, the supply ramp ends at [format %.6g $ramp] V"
        }
    }
}

# columns of a wrdata file, scale column dropped
proc columns {name count rows} {
    set table {}
    foreach line [split [string trim [read_file $name]] \n] {
        set values [lrange $line 1 end]
        if {[llength $values] != $count} { fail "$name: '$line' has [llength $values] values, expected $count" }
        foreach value $values {
            if {![string is double -strict $value] || $value != $value} { fail "$name holds '$value'" }
        }
        lappend table $values
    }
    if {[llength $table] != $rows} { fail "$name has [llength $table] rows, expected $rows" }
    return $table
}

proc grid {first last step} {
    set values {}
    set count [expr {round(($last - $first) / $step) + 1}]
    for {set k 0} {$k < $count} {incr k} { lappend values [format %.4f [expr {$first + $k * $step}]] }
    return $values
}

set circuit {
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
xphase clk vdd p1 p2 vdd 0 nonoverlap
xcore vin hold p1 p2 vdd 0 sampler
xbias vbp vdda 0 vdda 0 bias
xbuf hold vout vout vbp 0 vdda 0 buffer
xload vout 0 cap_cmim w=25.8u l=25.8u
}

# track: on-resistance with 1 mV across the gate, buffer transfer, and both node
# capacitances against input, with vin and hold moved together at 1 MHz
lassign $sweep first last step
set text [deck_head "quellis model: track, r_on and buffer transfer"]
set sources "vsweep x 0 dc 0.6\nva vin x dc 1m\nvb hold x dc 0\n"
set track_ramp [ramp_state track $sources 1]
append text $circuit $sources
append text "vclk clk 0 {vdd}\n"
append text [nodesets $track_ramp {vdd vdda clk x vin hold}]
append text ".options method=gear reltol=1e-4\n.control\nset wr_singlescale\n"
append text [phase_deck track]
append text "dc vsweep $first $last $step\nwrdata track.txt i(vb) v(vout)\n"
append text "alter vsweep ac=1\n"
set k 0
foreach level [grid {*}$cap_grid] {
    append text "alter vsweep dc=$level\nac lin 1 1meg 1meg\n"
    append text "let c_in = -imag(i(va)) / (2 * pi * 1e6)\nlet c_hold = -imag(i(vb)) / (2 * pi * 1e6)\n"
    append text "echo \"c_in_$k = \$&c_in\"\necho \"c_hold_$k = \$&c_hold\"\n"
    incr k
}
append text ".endc\n.end\n"
write_file track.sp $text

# hold: leakage into the held node over held value and input, and its capacitance
lassign $leak_grid first last step
set text [deck_head "quellis model: hold, leakage into the held node"]
set sources "vinput vin 0 dc 0.6\nvh hold 0 dc 0.6\n"
set hold_ramp [ramp_state hold $sources 0]
append text $circuit $sources
append text "vclk clk 0 0\n"
append text [nodesets $hold_ramp {vdd vdda clk vin hold}]
append text ".options method=gear reltol=1e-4\n.control\nset wr_singlescale\n"
append text [phase_deck hold]
append text "dc vinput $first $last $step vh $first $last $step\nwrdata leak.txt i(vh)\n"
append text "alter vh ac=1\nac lin 1 1meg 1meg\nlet c_hold = -imag(i(vh)) / (2 * pi * 1e6)\necho \"c_hold_off = \$&c_hold\"\n.endc\n.end\n"
write_file leak.sp $text

# the transient decks take their operating point as the project's benches do
set ramp_op "source [file join $root benches ramp_op.ctl]\n"

# sampling edges through the whole circuit, as the pedestal bench drives it
proc edge_deck {name title levels targets readout} {
    global cells ramp_op
    set count [llength $levels]
    set wave "0 [lindex $levels 0]"
    for {set k 0} {$k < $count} {incr k} {
        set edge [expr {1.4 + $k}]
        set level [lindex $levels $k]
        if {$targets ne ""} {
            set target [lindex $targets $k]
            append wave [format " %.4fu %s %.4fu %s" [expr {$edge + 0.005}] $level [expr {$edge + 0.006}] $target]
            set level $target
        }
        if {$k + 1 < $count} {
            append wave [format " %.4fu %s %.4fu %s" [expr {$edge + 0.3}] $level [expr {$edge + 0.301}] [lindex $levels [expr {$k + 1}]]]
        }
    }
    set text [deck_head $title]
    append text ".include $cells\nvdd vdd 0 {vdd}\nvdda vdda 0 {vdda}\n"
    append text "vclkin clkin 0 pulse(0 {vdd} 1.4u 0.5n 0.5n 599.5n 1u)\nxclk clk clkin vdd 0 sg13g2_inv_1\n"
    append text "vsrc src 0 pwl($wave)\nrsrc src vin 1k\n"
    append text "xdut vin clk vdd vout vdd vdda 0 quellis_th\nxload vout 0 cap_cmim w=25.8u l=25.8u\n"
    append text ".options method=gear reltol=1e-4\n.control\nsave v(xdut.hold) v(vout)\n$ramp_op"
    append text [format "tran 0.2n %.4fu\n" [expr {1.4 + $count - 1 + 0.31}]]
    for {set k 0} {$k < $count} {incr k} {
        set edge [expr {1.4 + $k}]
        # printed less the level, since echo keeps six digits
        foreach {label node offset} $readout {
            append text "let ${label}_$k = -1e3\n"
            append text [format "meas tran ${label}_$k find %s at=%.4fn\n" $node [expr {$edge * 1e3 + $offset}]]
            append text "let ${label}_$k = ${label}_$k - [lindex $levels $k]\n"
            append text "echo \"${label}_$k = \$&${label}_$k\"\n"
        }
    }
    append text ".endc\n.end\n"
    write_file $name.sp $text
}

edge_deck edges "quellis model: pedestal and feedthrough at the held node" $pedestal_levels $feedthrough_targets \
    {before v(xdut.hold) -1 edge v(xdut.hold) 4.5 settled v(xdut.hold) 70 late v(xdut.hold) 295}
edge_deck fresh "quellis model: pedestal at the output between the table points" $fresh_levels "" \
    {before v(vout) -1 after v(vout) 100}

# wake: en low for 3 us with clk held high, then rising, at both ends of the input range,
# measured as the powerdown bench measures it
set text [deck_head "quellis model: wake from power-down in track"]
append text ".include $cells\n.param vlevel=0.2\nvdd vdd 0 {vdd}\nvdda vdda 0 {vdda}\nvdrive drive 0 {vdd}\n"
append text "ven_in en_in 0 pwl(0 0 0.5u 0 0.5005u {vdd} 3.5u {vdd} 3.5005u 0)\nxen en en_in drive 0 sg13g2_inv_1\n"
append text "vclkin clkin 0 0\nxclk clk clkin drive 0 sg13g2_inv_1\nvsrc src 0 {vlevel}\nrsrc src vin 1k\n"
append text "xdut vin clk en vout vdd vdda 0 quellis_th\nxload vout 0 cap_cmim w=25.8u l=25.8u\n"
append text ".options method=gear reltol=1e-4\n.control\nsave v(vout) v(en) v(drive)\n"
foreach level {0.2 1.0} tag {low high} {
    if {$tag eq "high"} { append text "alterparam vlevel=$level\nreset\n" }
    append text "${ramp_op}tran 1n 7.5u 0 2n\nlet half = 0.5 * v(drive)\[0\]\nlet t_en = -1\n"
    append text "meas tran t_en when v(en)=\$&half rise=1 td=3u\nlet final = -1e3\nmeas tran final find v(vout) at=7.45u\n"
    append text "let signal = v(vout)\nlet level = $level\nlet start = t_en\nlet stop = 7.45u\nlet band = 0.5m\nlet woke_band = 10m\n"
    append text "source [file join $root benches measure wake.ctl]\nlet wake_$tag = wake\nlet final_$tag = final - $level\n"
    append text "echo \"wake_$tag = \$&wake_$tag\"\necho \"final_$tag = \$&final_$tag\"\n"
}
append text ".endc\n.end\n"
write_file wake.sp $text

# transistors
set track_log [simulate track]
set track_phases [phases_in $track_log track]
agrees_with_ramp $track_log $track_ramp track
set leak_log [simulate leak]
set hold_phases [phases_in $leak_log hold]
agrees_with_ramp $leak_log $hold_ramp hold
set edges_log [simulate edges]
set wake_log [simulate wake]

set inputs [grid {*}$sweep]
set ron {}
set buffer_out {}
foreach row [columns track.txt 2 [llength $inputs]] input $inputs {
    lassign $row current out
    if {$current <= 0} { fail "the gate conducts no current at $input V" }
    lappend ron [expr {1e-3 / $current}]
    lappend buffer_out $out
}
set cap_levels [grid {*}$cap_grid]
set c_in {}
set c_hold {}
for {set k 0} {$k < [llength $cap_levels]} {incr k} {
    lappend c_in [printed $track_log c_in_$k]
    lappend c_hold [printed $track_log c_hold_$k]
}
set c_hold_off [printed $leak_log c_hold_off]
foreach value [concat $c_in $c_hold $c_hold_off] {
    if {$value < 1e-12 || $value > 1e-10} { fail "a node capacitance of $value F is out of reason" }
}

set leak_levels [grid {*}$leak_grid]
set leak_count [llength $leak_levels]
set rates {}
foreach row [columns leak.txt 1 [expr {$leak_count * $leak_count}]] {
    lappend rates [expr {[lindex $row 0] / $c_hold_off}]
}

set pedestals {}
set ratios {}
set droop_check {}
for {set k 0} {$k < [llength $pedestal_levels]} {incr k} {
    set level [lindex $pedestal_levels $k]
    set target [lindex $feedthrough_targets $k]
    foreach label {before edge settled late} { set $label [near_level $edges_log ${label}_$k] }
    set rate [expr {($late - $settled) / 225e-9}]
    lappend pedestals [expr {$edge - $before}]
    lappend ratios [expr {($settled - $edge - $rate * 65.5e-9) / ($target - $level)}]
    lappend droop_check [list $level $target $rate]
}

set wakes {}
foreach tag {low high} {
    near_level $wake_log final_$tag
    set wake [printed $wake_log wake_$tag]
    if {$wake <= 0 || $wake > 3.5e-6} { fail "wake_$tag is $wake s, too close to the 3.95 us window to be read" }
    lappend wakes $wake
}
set wake_time [tcl::mathfunc::max {*}$wakes]

# parameters, in the order the model reads them
proc write_parameters {path title tables} {
    set text "# quellis_th model parameters at $::corner$title, written by model/bench.tcl from transistor runs\n"
    foreach {name values} $tables {
        append text "$name [llength $values] [join $values]\n"
    }
    write_file $path $text
}

set measured [list source_ohm $source_ohm cap_input_volt $cap_levels c_in_farad $c_in c_hold_farad $c_hold \
    ron_input_volt $inputs ron_ohm $ron pedestal_input_volt $pedestal_levels pedestal_volt $pedestals \
    droop_hold_volt $leak_levels droop_input_volt $leak_levels droop_volt_per_second $rates \
    feedthrough_hold_volt $pedestal_levels feedthrough_ratio $ratios \
    buffer_input_volt $inputs buffer_output_volt $buffer_out wake_time_second $wake_time]
write_parameters quellis_th.params "" $measured

# the tracking alone: no pedestal, droop or feedthrough, and a straight buffer
set zeros [lrepeat [llength $pedestal_levels] 0]
set tracking $measured
foreach {name values} [list pedestal_volt $zeros droop_volt_per_second [lrepeat [llength $rates] 0] \
        feedthrough_ratio $zeros buffer_input_volt {0 1.2} buffer_output_volt {0 1.2}] {
    lset tracking [expr {[lsearch -exact $tracking $name] + 1}] $values
}
file mkdir tracking
write_parameters [file join tracking quellis_th.params] " with the tracking alone" $tracking

# model; a warning fails the bench as an error does
if {[catch {exec iverilog -g2012 -Wall -o model.vvp [file join $root model quellis_th.sv] [file join $root model quellis_th_tb.sv] 2>@1} message]
        || [string trim $message] ne ""} {
    fail "iverilog: $message"
}
proc run_model {folder args} {
    if {[catch {exec sh -c "cd $folder && vvp -n [file join [pwd] model.vvp] $args" 2>@1} message]} {
        fail "vvp $args in $folder: $message"
    }
}
run_model . +mode=spectrum +points=$spectrum_points +bin=$spectrum_bin +out=spectrum_$spectrum_points.txt
run_model . +mode=spectrum +points=$short_points +bin=$short_bin +out=spectrum_$short_points.txt
run_model tracking +mode=spectrum +points=$spectrum_points +bin=$spectrum_bin +out=spectrum_$spectrum_points.txt
write_file fresh_levels.txt "[join $fresh_levels \n]\n"
run_model . +mode=pedestal +levels=fresh_levels.txt +out=model_pedestal.txt

proc sfdr {path bin} {
    if {[catch {largest_spur [read_samples $path] $bin} spur]} { fail $spur }
    return [list [expr {-[lindex $spur 0]}] [lindex $spur 1]]
}
lassign [sfdr spectrum_$spectrum_points.txt $spectrum_bin] sfdr_db harmonic
lassign [sfdr spectrum_$short_points.txt $short_bin] sfdr64_db harmonic64
lassign [sfdr [file join tracking spectrum_$spectrum_points.txt] $spectrum_bin] sfdr_tracking_db harmonic_tracking

# fresh transistor run between the table points
set fresh_log [simulate fresh]
set model_lines [split [string trim [read_file model_pedestal.txt]] \n]
if {[llength $model_lines] != [llength $fresh_levels]} { fail "model_pedestal.txt has [llength $model_lines] lines" }
set errors {}
for {set k 0} {$k < [llength $fresh_levels]} {incr k} {
    set level [lindex $fresh_levels $k]
    set model_line [lindex $model_lines $k]
    set transistor [expr {([near_level $fresh_log after_$k] - [near_level $fresh_log before_$k]) * 1e3}]
    lassign $model_line model_level model_step
    if {abs($model_level - $level) > 1e-9 || ![string is double -strict $model_step]} { fail "model_pedestal.txt: '$model_line'" }
    set model [expr {$model_step * 1e3}]
    puts [format "ped_transistor_mv_%s = %.5f" [string map {. v} $level] $transistor]
    puts [format "ped_model_mv_%s = %.5f" [string map {. v} $level] $model]
    lappend errors [expr {$model - $transistor}]
}
if {[catch {largest_magnitude $errors} worst]} { fail $worst }

# figures
foreach state {track hold} {
    lassign [set ${state}_phases] p1 p2
    puts [format "%s_p1_v = %.4g" $state $p1]
    puts [format "%s_p2_v = %.4g" $state $p2]
}
set peak [tcl::mathfunc::max {*}$ron]
puts [format "ron_peak_ohm = %.1f" $peak]
puts [format "ron_peak_at_v = %.3f" [lindex $inputs [lsearch -exact $ron $peak]]]
puts [format "ron_least_ohm = %.1f" [tcl::mathfunc::min {*}$ron]]
set middle [lsearch -exact $cap_levels 0.6000]
puts [format "c_in_pf = %.4f" [expr {[lindex $c_in $middle] * 1e12}]]
puts [format "c_hold_pf = %.4f" [expr {[lindex $c_hold $middle] * 1e12}]]
puts [format "c_swing_pf = %.4f" [expr {([tcl::mathfunc::max {*}$c_in] + [tcl::mathfunc::max {*}$c_hold] - [tcl::mathfunc::min {*}$c_in] - [tcl::mathfunc::min {*}$c_hold]) * 1e12}]]
foreach level $pedestal_levels value $pedestals ratio $ratios {
    set tag [string map {. v} $level]
    puts [format "ped_hold_mv_%s = %.5f" $tag [expr {$value * 1e3}]]
    puts [format "feedthrough_ratio_%s = %.6f" $tag $ratio]
}
set worst_rate [largest_magnitude $rates]
puts [format "droop_600ns_worst_mv = %.4f" [expr {$worst_rate * 600e-9 * 1e3}]]
foreach check $droop_check {
    lassign $check level target rate
    set tag "[string map {. v} $level]_[string map {. v} $target]"
    puts [format "droop_transient_600ns_mv_%s = %.4f" $tag [expr {$rate * 600e-9 * 1e3}]]
}
puts [format "wake_us = %.4f" [expr {$wake_time * 1e6}]]
puts [format "sfdr_tracking_db = %.2f" $sfdr_tracking_db]
puts "sfdr_tracking_harmonic = $harmonic_tracking"
puts [format "sfdr64_db = %.2f" $sfdr64_db]
puts "sfdr64_harmonic = $harmonic64"
puts "sfdr_harmonic = $harmonic"
puts [format "sfdr_db = %.2f" $sfdr_db]
puts [format "ped_err_mv = %.5f" [expr {abs($worst)}]]
