#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set work [file join $root build screen]
set record [file join $root doc records switch_screen.rst]
set started [clock milliseconds]
if {[auto_execok ngspice] eq ""} {
    puts stderr "screen: ngspice not found"
    exit 1
}
file mkdir $work
cd $work

set pi 3.141592653589793
set length 0.25
set junction 0.34
set strap_farad_per_um 0.09e-15
set hold_time 600e-9
set droop_allowed 0.45e-3
set settle_error 0.5e-3
set settle_allowed 150e-9
set source_ohm 1e3
set input_step 0.8
set center 0.6
set amplitude 0.4
set sweep_first 0.2
set sweep_step 0.01
set sweep_count 81
set cell_um 12.8

# candidates: finger width (um) and main finger count
set nmos_options {{1.25 2} {1.25 4} {1.25 8} {2 2} {2 4} {3 2} {3 4} {5 2} {5 4} {10 2} {20 2}}
set pmos_options {{4.5 4} {4.5 8} {4.5 12} {4.5 16} {4.5 20} {4.5 24} {4.5 32} {2.25 8} {2.25 16} {2.25 24}}
set first_cut {1.25 4 4.5 8}
set first_cut_cells 8

# name process vdd temperature cap corner
set ron_corners {
    {ss_cold ss 1.14 -40 wcs}
    {tt tt 1.2 27 typ}
    {ff_hot ff 1.26 85 bcs}
}
set leak_supplies {1.14 1.26}

set candidates {}
foreach nmos $nmos_options {
    foreach pmos $pmos_options {
        lappend candidates [concat $nmos $pmos]
    }
}
if {[lsearch -exact $candidates $first_cut] < 0 || [lsearch -exact $candidates {3 2 4.5 12}] < 0} {
    puts stderr "screen: the grid lost a reference gate"
    exit 1
}

set fh [open .spiceinit w]
puts $fh "set num_threads=1\nset ng_nomodcheck"
foreach library {psp103 psp103_nqs r3_cmc} { puts $fh "osdi [file join $kit osdi $library.osdi]" }
close $fh

# gates as the tgate block writes them
proc finger {width} {
    global length junction
    set area [expr {$width * $junction}]
    set perimeter [expr {2 * ($width + $junction)}]
    return [format "w=%gu l=%gu ng=1 as=%gp ad=%gp ps=%gu pd=%gu" $width $length $area $area $perimeter $perimeter]
}

proc gate_subckt {index candidate} {
    lassign $candidate nwidth ncount pwidth pcount
    set text ".subckt gate$index vin hold ph1 ph1b ph2 ph2b vdd vss\n"
    for {set i 1} {$i <= $ncount} {incr i} { append text "xmn$i vin ph1 hold vss sg13_lv_nmos [finger $nwidth]\n" }
    for {set i 1} {$i <= $pcount} {incr i} { append text "xmp$i vin ph1b hold vdd sg13_lv_pmos [finger $pwidth]\n" }
    for {set i 1} {$i <= $ncount / 2} {incr i} { append text "xdn$i hold ph2 hold vss sg13_lv_nmos [finger $nwidth]\n" }
    for {set i 1} {$i <= $pcount / 2} {incr i} { append text "xdp$i hold ph2b hold vdd sg13_lv_pmos [finger $pwidth]\n" }
    return "$text.ends\n"
}

set fh [open gates.spice w]
set index 0
foreach candidate $candidates {
    puts $fh [gate_subckt $index $candidate]
    incr index
}
close $fh

proc write_deck {name text} {
    set fh [open $name.sp w]
    puts $fh $text
    close $fh
}

proc column_list {prefix} {
    global candidates
    set names {}
    for {set k 0} {$k < [llength $candidates]} {incr k} { lappend names "i(${prefix}$k)" }
    return [join $names]
}

# on-resistance, dummies off, 1 mV across each gate
foreach corner $ron_corners {
    lassign $corner name process vdd temperature
    set text "screen on-resistance $name\n.lib [file join $kit models cornerMOSlv.lib] mos_$process\n.temp $temperature\n.include gates.spice\n"
    append text "vsupply vdd 0 $vdd\nvsweep x 0 0.6\n"
    for {set k 0} {$k < [llength $candidates]} {incr k} {
        append text "va$k in$k x 1m\nxg$k in$k x vdd 0 0 vdd vdd 0 gate$k\n"
    }
    set last [expr {$sweep_first + $sweep_step * ($sweep_count - 1)}]
    append text ".control\ndc vsweep $sweep_first $last $sweep_step\nset wr_singlescale\nset wr_vecnames\n"
    append text "wrdata ron_$name.txt [column_list va]\n.endc\n.end"
    write_deck ron_$name $text
}

# hold-node leakage at ff_hot, main devices off and dummies on, and the devices' capacitance on the hold node
foreach supply $leak_supplies {
    set text "screen leakage ff_hot $supply V\n.lib [file join $kit models cornerMOSlv.lib] mos_ff\n.temp 85\n.include gates.spice\n"
    append text "vsupply vdd 0 $supply\nvfar far 0 1.0\nvhold h 0 dc 0.2 ac 1\n"
    for {set k 0} {$k < [llength $candidates]} {incr k} {
        append text "vh$k hold$k h 0\nxg$k far hold$k 0 vdd vdd 0 vdd 0 gate$k\n"
    }
    set columns [column_list vh]
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "op\nwrdata leak_${supply}_low.txt $columns\nac lin 1 1meg 1meg\nwrdata cap_${supply}_low.txt $columns\n"
    append text "alter vhold dc=1.0\nalter vfar dc=0.2\n"
    append text "op\nwrdata leak_${supply}_high.txt $columns\nac lin 1 1meg 1meg\nwrdata cap_${supply}_high.txt $columns\n"
    append text ".endc\n.end"
    write_deck leak_$supply $text
}

# one cap_cmim cell at each cap corner
foreach cap {typ bcs wcs} {
    set text "screen cap_cmim cell $cap\n.lib [file join $kit models cornerCAP.lib] cap_$cap\n"
    append text "vtop top 0 dc 0.6 ac 1\nxcell top 0 cap_cmim w=${cell_um}u l=${cell_um}u\n"
    append text ".control\nop\nac lin 1 1meg 1meg\nlet cell = -imag(i(vtop)) / (2 * pi * 1e6)\nprint cell\n.endc\n.end"
    write_deck cell_$cap $text
}

# run the decks, two ngspice processes at a time
source [file join $root scripts jobs.tcl]
file delete {*}[glob -nocomplain *.txt *.log]
set decks {ron_ss_cold ron_tt leak_1.14 leak_1.26 ron_ff_hot cell_typ cell_bcs cell_wcs}
write_logs [run_jobs [lmap name $decks {list $name $work "ngspice -b $name.sp"}] 2 screen] $work
set simulated [clock milliseconds]

# results
proc read_columns {file expected} {
    if {![file exists $file]} {
        puts stderr "screen: $file was not written, see the deck's log"
        exit 1
    }
    set fh [open $file]
    set lines [lrange [split [string trim [read $fh]] \n] 1 end]
    close $fh
    set rows {}
    foreach line $lines {
        set row [lrange $line 1 end]
        if {[llength $row] != $expected} {
            puts stderr "screen: $file has [llength $row] columns, expected $expected"
            exit 1
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                puts stderr "screen: $file holds '$value'"
                exit 1
            }
        }
        lappend rows $row
    }
    return $rows
}

set count [llength $candidates]
foreach corner $ron_corners {
    set name [lindex $corner 0]
    set rows [read_columns ron_$name.txt $count]
    if {[llength $rows] != $sweep_count} {
        puts stderr "screen: ron_$name.txt has [llength $rows] points, expected $sweep_count"
        exit 1
    }
    for {set k 0} {$k < $count} {incr k} {
        set table {}
        foreach row $rows {
            set current [expr {-[lindex $row $k]}]
            if {$current <= 0} {
                puts stderr "screen: gate $k conducts no current at $name"
                exit 1
            }
            lappend table [expr {1e-3 / $current}]
        }
        set ron($name,$k) $table
    }
}

foreach supply $leak_supplies {
    foreach side {low high} {
        set leak_row [lindex [read_columns leak_${supply}_$side.txt $count] 0]
        set cap_row [lindex [read_columns cap_${supply}_$side.txt [expr {2 * $count}]] 0]
        for {set k 0} {$k < $count} {incr k} {
            set leak($supply,$side,$k) [lindex $leak_row $k]
            set device_cap [expr {abs([lindex $cap_row [expr {2 * $k + 1}]]) / (2 * $pi * 1e6)}]
            if {![info exists hold_cap($k)] || $device_cap > $hold_cap($k)} { set hold_cap($k) $device_cap }
        }
    }
}

foreach cap {typ bcs wcs} {
    set fh [open cell_$cap.log]
    set log [read $fh]
    close $fh
    if {![regexp -line {^cell\s*=\s*([-+0-9.eE]+)\s*$} $log -> cell($cap)]} {
        puts stderr "screen: no cell capacitance in cell_$cap.log"
        exit 1
    }
}

# steady-state tracking through the source, c_in and the gate, sampled at the end of each track
proc on_resistance {table v} {
    global sweep_first sweep_step sweep_count
    set x [expr {($v - $sweep_first) / $sweep_step}]
    if {$x < 0} { set x 0.0 }
    if {$x > $sweep_count - 1} { set x [expr {$sweep_count - 1.0}] }
    set k [expr {min(int($x), $sweep_count - 2)}]
    set low [lindex $table $k]
    return [expr {$low + ($x - $k) * ([lindex $table [expr {$k + 1}]] - $low)}]
}

proc slope {table source a h c_in c_hold} {
    global source_ohm
    set current [expr {($a - $h) / [on_resistance $table [expr {($a + $h) / 2}]]}]
    return [list [expr {(($source - $a) / $source_ohm - $current) / $c_in}] [expr {$current / $c_hold}]]
}

proc slow_time_constant {resistance c_hold} {
    global source_ohm
    set trace [expr {1 / ($source_ohm * $c_hold) + 2 / ($resistance * $c_hold)}]
    set determinant [expr {1 / ($source_ohm * $c_hold * $resistance * $c_hold)}]
    return [expr {2 / ($trace - sqrt($trace * $trace - 4 * $determinant))}]
}

proc track_record {table c_hold points bin {refine 1}} {
    global pi center amplitude
    set period [expr {double($points) / $bin * 1e-6}]
    set omega [expr {2 * $pi / $period}]
    set least [tcl::mathfunc::min {*}$table]

    # rk4 is stable to about 2.8 fast time constants, so the step is kept under one
    set fast [expr {$least * $c_hold / 2}]
    set per_point [expr {8 * $refine}]
    while {$period / ($points * $per_point) > $fast} { set per_point [expr {2 * $per_point}] }
    set steps [expr {$points * $per_point}]
    set dt [expr {$period / $steps}]

    # settle for at least a quarter period and 40 slow time constants
    set lead [expr {$steps / 4}]
    set slow [slow_time_constant [tcl::mathfunc::max {*}$table] $c_hold]
    while {$lead * $dt < 40 * $slow} { incr lead [expr {$steps / 4}] }
    set a $center
    set h $center
    set held [lrepeat $points 0.0]
    for {set s 0} {$s < $lead + $steps} {incr s} {
        if {$s >= $lead && $s % $per_point == 0} { lset held [expr {($s % $steps) / $per_point}] $h }
        set t [expr {$s * $dt}]
        set v0 [expr {$center + $amplitude * sin($omega * $t)}]
        set v1 [expr {$center + $amplitude * sin($omega * ($t + $dt / 2))}]
        set v2 [expr {$center + $amplitude * sin($omega * ($t + $dt))}]
        lassign [slope $table $v0 $a $h $c_hold $c_hold] da1 dh1
        lassign [slope $table $v1 [expr {$a + $dt / 2 * $da1}] [expr {$h + $dt / 2 * $dh1}] $c_hold $c_hold] da2 dh2
        lassign [slope $table $v1 [expr {$a + $dt / 2 * $da2}] [expr {$h + $dt / 2 * $dh2}] $c_hold $c_hold] da3 dh3
        lassign [slope $table $v2 [expr {$a + $dt * $da3}] [expr {$h + $dt * $dh3}] $c_hold $c_hold] da4 dh4
        set a [expr {$a + $dt / 6 * ($da1 + 2 * $da2 + 2 * $da3 + $da4)}]
        set h [expr {$h + $dt / 6 * ($dh1 + 2 * $dh2 + 2 * $dh3 + $dh4)}]
    }

    # sample k at k us sees the tone at phase k bin / points of its period
    set samples {}
    for {set k 0} {$k < $points} {incr k} { lappend samples [lindex $held [expr {($k * $bin) % $points}]] }
    return $samples
}

source [file join $root model measure.tcl]

proc tracking_spur {table c_hold {points 1024} {bin 509} {refine 1}} {
    return [largest_spur [track_record $table $c_hold $points $bin $refine] $bin]
}

# known answers
proc parabola {base curvature} {
    global sweep_first sweep_step sweep_count center
    set table {}
    for {set k 0} {$k < $sweep_count} {incr k} {
        lappend table [expr {$base + $curvature * pow($sweep_first + $k * $sweep_step - $center, 2)}]
    }
    return $table
}
set check_hold 2e-12
set check_flat [lindex [tracking_spur [parabola 1000 0] $check_hold] 0]
set check_curvature 2000
set check_expected [expr {20 * log10(2 * $pi * 509e6 / 1024 * $check_hold * $check_curvature * $amplitude * $amplitude / 4)}]
lassign [tracking_spur [parabola 500 $check_curvature] $check_hold] check_parabola check_harmonic
set tone_samples {}
for {set k 0} {$k < 1024} {incr k} {
    lappend tone_samples [expr {0.6 + 0.4 * sin(2 * $pi * 509 * $k / 1024.0) + 0.4e-3 * sin(2 * $pi * 3 * 509 * $k / 1024.0 + 1)}]
}
lassign [largest_spur $tone_samples 509] check_dft check_dft_harmonic
set checks_pass [expr {$check_flat < -120 && abs($check_parabola - $check_expected) < 0.3 && $check_harmonic == 3
    && abs($check_dft + 60) < 0.01 && $check_dft_harmonic == 3}]

# every candidate
proc figures {table} {
    global sweep_first sweep_step
    set peak [tcl::mathfunc::max {*}$table]
    set at [expr {$sweep_first + $sweep_step * [lsearch -exact $table $peak]}]
    return [list $peak $at [tcl::mathfunc::min {*}$table]]
}

for {set k 0} {$k < $count} {incr k} {
    lassign [lindex $candidates $k] nwidth ncount pwidth pcount
    set worst 0.0
    foreach supply $leak_supplies {
        foreach side {low high} {
            if {abs($leak($supply,$side,$k)) > abs($worst)} {
                set worst $leak($supply,$side,$k)
                set worst_case($k) "$side, $supply V"
            }
        }
    }
    set worst_leak($k) $worst
    set scaled($k) [expr {abs($worst) * $hold_time / $droop_allowed}]
    set cells($k) [expr {int(ceil($scaled($k) / $cell(bcs)))}]
    set spur_scaled($k) [tracking_spur $ron(ss_cold,$k) $scaled($k)]
    set spur_ss($k) [tracking_spur $ron(ss_cold,$k) [expr {$cells($k) * $cell(wcs)}]]
    set spur_tt($k) [tracking_spur $ron(tt,$k) [expr {$cells($k) * $cell(typ)}]]
    set width($k) [expr {$nwidth * $ncount + $pwidth * $pcount}]
    set feedthrough($k) [expr {$strap_farad_per_um * $width($k) / ($cells($k) * $cell(typ)) * $input_step}]
    set slow [slow_time_constant [tcl::mathfunc::max {*}$ron(ss_cold,$k)] [expr {$cells($k) * $cell(wcs)}]]
    set settle($k) [expr {$slow * log($input_step / $settle_error)}]
}

# chosen point: best realised spur at ss_cold among the gates that settle in time,
# then the least feedthrough within 0.2 dB of it
set best_spur 0.0
set best_any 0.0
for {set k 0} {$k < $count} {incr k} {
    set best_any [expr {min($best_any, [lindex $spur_ss($k) 0])}]
    if {$settle($k) <= $settle_allowed} { set best_spur [expr {min($best_spur, [lindex $spur_ss($k) 0])}] }
}
set chosen -1
for {set k 0} {$k < $count} {incr k} {
    if {$settle($k) <= $settle_allowed && [lindex $spur_ss($k) 0] <= $best_spur + 0.2
            && ($chosen < 0 || $feedthrough($k) < $feedthrough($chosen))} { set chosen $k }
}
if {$chosen < 0} {
    puts stderr "screen: no gate settles within [expr {$settle_allowed * 1e9}] ns"
    exit 1
}
set first [lsearch -exact $candidates $first_cut]

proc realised {k cell_count} {
    global ron cell leak leak_supplies hold_time strap_farad_per_um width input_step
    set result [dict create cells $cell_count]
    foreach {corner cap} {ss_cold wcs tt typ ff_hot bcs} {
        set c_hold [expr {$cell_count * $cell($cap)}]
        lassign [figures $ron($corner,$k)] peak at least
        dict set result $corner peak $peak
        dict set result $corner at $at
        dict set result $corner least $least
        dict set result $corner spur [tracking_spur $ron($corner,$k) $c_hold]
        dict set result $corner spur64 [tracking_spur $ron($corner,$k) $c_hold 64 31]
    }
    set worst 0.0
    foreach supply $leak_supplies {
        foreach side {low high} { if {abs($leak($supply,$side,$k)) > abs($worst)} { set worst $leak($supply,$side,$k) } }
    }
    dict set result droop [expr {abs($worst) * $hold_time / ($cell_count * $cell(bcs))}]
    dict set result feedthrough [expr {$strap_farad_per_um * $width($k) / ($cell_count * $cell(bcs)) * $input_step}]
    return $result
}
set chosen_figures [realised $chosen $cells($chosen)]
set chosen_slow [slow_time_constant [tcl::mathfunc::max {*}$ron(ss_cold,$chosen)] [expr {$cells($chosen) * $cell(wcs)}]]
set first_figures [realised $first $first_cut_cells]
set refined [lindex [tracking_spur $ron(ss_cold,$chosen) [expr {$cells($chosen) * $cell(wcs)}] 1024 509 2] 0]
set check_step [expr {abs($refined - [lindex $spur_ss($chosen) 0])}]
if {$check_step > 0.05} { set checks_pass 0 }
set finished [clock milliseconds]

# record
proc csv_table {header rows} {
    set text ".. csv-table::\n   :header: \"[join $header {", "}]\"\n\n"
    foreach row $rows { append text "   \"[join $row {", "}]\"\n" }
    return "$text\n"
}

proc heading {title mark} {
    return "$title\n[string repeat $mark [string length $title]]\n\n"
}

proc ohm {value} { return [format %.0f $value] }
proc db {value} { return [format %.1f $value] }
proc spur_text {spur} { return "[format %.1f [lindex $spur 0]] (H[lindex $spur 1])" }

set spurs_scaled {}
for {set k 0} {$k < $count} {incr k} { lappend spurs_scaled [lindex $spur_scaled($k) 0] }
set bound_best [tcl::mathfunc::min {*}$spurs_scaled]
set bound_worst [tcl::mathfunc::max {*}$spurs_scaled]
set caps {}
for {set k 0} {$k < $count} {incr k} { lappend caps [expr {$hold_cap($k) / $scaled($k)}] }
set chosen_cells $cells($chosen)
lassign [lindex $candidates $chosen] chosen_nwidth chosen_ncount chosen_pwidth chosen_pcount

set out [heading "Switch screen" =]
append out "Generated by scripts/screen.tcl (make screen) from plain ngspice runs of the kit's corner models. Do not edit by hand.\n\n"
append out "Every candidate is a transmission gate written as the tgate block writes it: repeated single-finger sg13_lv_nmos and sg13_lv_pmos instances at L = $length um, with junction areas as = ad = w x $junction um and ps = pd = 2 (w + $junction um), and half as many dummy fingers of the same width on the hold side. "
append out "The grid crosses [llength $nmos_options] NMOS options with [llength $pmos_options] PMOS options, $count gates in all. "
append out "The chosen gate has $chosen_ncount NMOS fingers of $chosen_nwidth um and $chosen_pcount PMOS fingers of $chosen_pwidth um, with C_H and C_in of $chosen_cells cap_cmim cells each. "
append out "The run took [format %.0f [expr {($finished - $started) / 1000.0}]] s, of which [format %.0f [expr {($simulated - $started) / 1000.0}]] s were ngspice, two processes at a time.\n\n"

append out [heading "Method" -]
append out "On-resistance is measured on each gate as instantiated, in DC with 1 mV across it, the main gates at the rails and the dummies off, for v_in from $sweep_first to 1.0 V in [expr {round($sweep_step * 1000)}] mV steps, at ss_cold (ss, 1.14 V, -40 C), tt (tt, 1.2 V, 27 C) and ff_hot (ff, 1.26 V, 85 C).\n\n"
append out "Hold-node leakage is the current of the source that forces the hold node at ff_hot (ff, 85 C), with the main devices off (ph1 = 0, ph1b = vdd) and the dummies on (ph2 = vdd, ph2b = 0). It contains the dummies' gate tunnelling and the off devices' channel and junction leakage. Four cases are run: hold at 0.2 V with the input at 1.0 V (low) and the reverse (high), each at vdd 1.14 and 1.26 V. A positive current charges the hold node.\n\n"
append out "C_H is scaled so that the worst of the four currents gives [expr {$droop_allowed * 1e3}] mV over [expr {round($hold_time * 1e9)}] ns. It is then realised as whole cap_cmim cells of $cell_um um square, counted at the bcs value of a cell because ff_hot runs with bcs passives, and C_in has as many cells. "
append out "The devices' own capacitance on the hold node (main junctions and overlaps, dummy gates) is [format %.1f [expr {100 * [tcl::mathfunc::min {*}$caps]}]] to [format %.1f [expr {100 * [tcl::mathfunc::max {*}$caps]}]] % of the scaled C_H, from a 1 MHz AC run of the same leakage decks. It is left out of C_H on both counts. It lowers the droop by that share, which stays as margin, and it raises the tracking spur by 20 log10 of one plus that share, [format %.1f [expr {20 * log10(1 + [tcl::mathfunc::max {*}$caps])}]] dB at most and [format %.1f [expr {20 * log10(1 + $hold_cap($chosen) / ($chosen_cells * $cell(typ)))}]] dB for the chosen gate, which the figures below do not include.\n\n"
append out "The tracking spur comes from the spectrum of the sampled hold node. A 0.8 Vpp tone centred at $center V drives the input node through [format %g [expr {$source_ohm / 1e3}]] kOhm, with C_in on that node and R_on(v) between it and C_H, where v is the mean of the two node voltages and R_on is interpolated linearly from the DC sweep. "
append out "The two node equations are integrated by fourth-order Runge-Kutta over at least a quarter period of the tone and 40 of the network's slowest time constants, and then over one full period, so that the record is in steady state, and the hold node is read at the instants where each track would end. "
append out "Track lasts at least 400 ns. The slowest time constant of the tracking network, at the peak of R_on at ss_cold with wcs cells, is [format %.1f [expr {$chosen_slow * 1e9}]] ns for the chosen gate, so a full-scale difference left by the previous hold decays to [format %.1g [expr {$input_step * exp(-400e-9 / $chosen_slow)}]] V by the end of track. Continuous tracking sampled at the end of each track therefore gives the held value. "
append out "The record is coherent: 1024 samples at 1 MS/s of a tone of 509/1024 MHz (497 kHz), and for comparison 64 samples of 31/64 MHz (484 kHz). The largest bin other than DC and the tone gives the spur, named by the harmonic that folds onto it.\n\n"
append out "The feedthrough estimate is [expr {$strap_farad_per_um * 1e15}] fF per um of main finger width (NMOS and PMOS) between source and drain with metal1 straps, over C_H, times a $input_step V input step.\n\n"

append out [heading "Known answers" -]
append out "The solver and spectrum must give these before any figure below is used. [expr {$checks_pass ? {Every case passed in this run.} : {AT LEAST ONE CASE FAILED IN THIS RUN, so the figures below must not be used.}}]\n\n"
set rows {}
lappend rows [list "constant R_on of 1 kOhm, C_H 2 pF" "below -120 dBc" "[format %.1f $check_flat] dBc"]
lappend rows [list "R_on = 500 Ohm + 2000 Ohm/V^2 x (v - 0.6 V)^2, C_H 2 pF" "[format %.2f $check_expected] dBc H3 (w dR C_H / 4), within 0.3 dB" "[format %.2f $check_parabola] dBc H$check_harmonic"]
lappend rows [list "sampled tone with a third harmonic at -60 dBc" "-60.00 dBc H3" "[format %.2f $check_dft] dBc H$check_dft_harmonic"]
lappend rows [list "chosen gate at ss_cold with half the time step" "within 0.05 dB" "[format %.3f $check_step] dB apart"]
append out [csv_table {"case" "expected" "result"} $rows]

set cells_text "[format %.1f [expr {$cell(typ) * 1e15}]] fF typical, [format %.1f [expr {$cell(bcs) * 1e15}]] fF bcs and [format %.1f [expr {$cell(wcs) * 1e15}]] fF wcs"
append out "A cap_cmim cell of $cell_um um square measures $cells_text (op and 1 MHz AC in ngspice).\n\n"

append out [heading "Candidates" -]
append out "R_on is in Ohm, peak and least over 0.2 to 1.0 V. Leakage is the worst of the four cases, into the hold node. C_H scaled is the capacitance for [expr {$droop_allowed * 1e3}] mV of droop, and cells the whole cap_cmim cells that realise it at bcs. The scaled spur is at ss_cold with exactly the scaled C_H. The realised spurs use the cells at the corner's cap value (wcs at ss_cold, typical at tt), with the harmonic in parentheses. Feedthrough is for the realised C_H at the typical cell value. Settling is the time for the tracking network (source, C_in, R_on at its ss_cold peak and C_H, all at wcs) to bring a [expr {$input_step}] V step within [expr {$settle_error * 1e3}] mV, from its slowest time constant.\n\n"
set header {"NMOS (um x fingers)" "PMOS (um x fingers)" "ss_cold R_on peak" "ss_cold R_on least" "tt R_on peak" "tt R_on least" "leakage (nA)" "case" "C_H scaled (pF)" "cells" "spur ss_cold scaled (dBc)" "spur ss_cold (dBc)" "spur tt (dBc)" "feedthrough (mV)" "feedthrough (dB)" "settling (ns)" "note"}
set rows {}
for {set k 0} {$k < $count} {incr k} {
    lassign [lindex $candidates $k] nwidth ncount pwidth pcount
    lassign [figures $ron(ss_cold,$k)] ss_peak ss_at ss_least
    lassign [figures $ron(tt,$k)] tt_peak tt_at tt_least
    set note ""
    if {$k == $first} { set note "first cut" }
    if {$k == $chosen} { set note "chosen" }
    lappend rows [list "$nwidth x $ncount" "$pwidth x $pcount" [ohm $ss_peak] [ohm $ss_least] [ohm $tt_peak] [ohm $tt_least] \
        [format %.3f [expr {$worst_leak($k) * 1e9}]] $worst_case($k) [format %.2f [expr {$scaled($k) * 1e12}]] $cells($k) \
        [db [lindex $spur_scaled($k) 0]] [spur_text $spur_ss($k)] [spur_text $spur_tt($k)] \
        [format %.2f [expr {$feedthrough($k) * 1e3}]] [db [expr {20 * log10($feedthrough($k) / $input_step)}]] [format %.0f [expr {$settle($k) * 1e9}]] $note]
}
append out [csv_table $header $rows]

append out [heading "Bound on the SFDR row" -]
set best_by_nmos {}
foreach nmos $nmos_options {
    set best 0.0
    for {set k 0} {$k < $count} {incr k} {
        if {[lrange [lindex $candidates $k] 0 1] eq $nmos} { set best [expr {min($best, [lindex $spur_scaled($k) 0])}] }
    }
    lappend best_by_nmos $best
}
set short_scaled [expr {62 + $bound_best}]
set short_realised [expr {62 + [lindex $spur_ss($chosen) 0]}]
append out "With C_H scaled exactly to [expr {$droop_allowed * 1e3}] mV of droop, the tracking spur at ss_cold lies between [db $bound_worst] and [db $bound_best] dBc over the $count gates. "
append out "Each NMOS option at its best PMOS option lies between [db [tcl::mathfunc::max {*}$best_by_nmos]] and [db [tcl::mathfunc::min {*}$best_by_nmos]] dBc, the wider NMOS fingers at the better end, at the price of a larger C_H. "
append out "The product of the on-resistance peak and the hold leakage is nearly fixed, because the leakage is mostly the dummies' gate tunnelling, which grows with the same gate area that sets the mid-rail conductance. Finger width and the NMOS to PMOS ratio move a gate along that product but hardly past it.\n\n"
if {$short_scaled > 0} {
    append out "The specification's SFDR row (62 dB at the worst corner) is therefore out of reach at ss_cold. The best gate of the grid misses it by [format %.1f $short_scaled] dB with C_H scaled exactly. "
    append out "The chosen gate misses it by [format %.1f [expr {62 + [lindex $spur_scaled($chosen) 0]}]] dB with C_H scaled exactly, and by [format %.1f $short_realised] dB ([db [lindex $spur_ss($chosen) 0]] dBc) realised in whole cells, counted at bcs for the droop and simulated at wcs as ss_cold requires. "
} else {
    append out "The best gate meets the specification's SFDR row (62 dB) at ss_cold on this estimate by [format %.1f [expr {-$short_scaled}]] dB with C_H scaled exactly, and realised in whole cells it reaches [db $best_spur] dBc. "
}
append out "The estimate is the tracking spur alone. Pedestal shape, buffer transfer and droop add to it on the transistors.\n\n"

append out [heading "Chosen gate" -]
append out "The spur keeps improving slowly as the gate and C_H grow, because wider NMOS fingers conduct more per um. The choice is therefore bounded by settling: the tracking network must bring a [expr {$input_step}] V step within [expr {$settle_error * 1e3}] mV in [expr {round($settle_allowed * 1e9)}] ns at ss_cold, the settling budget, which leaves the rest of the 250 ns to the buffer. "
append out "Among the gates that do, the chosen one has the best realised spur at ss_cold within 0.2 dB, and of those the least feedthrough. Without the settling bound the grid's best is [db $best_any] dBc. "
append out "It has $chosen_ncount NMOS fingers of $chosen_nwidth um and $chosen_pcount PMOS fingers of $chosen_pwidth um at L = $length um, [expr {$chosen_ncount / 2}] NMOS and [expr {$chosen_pcount / 2}] PMOS dummy fingers, and C_H and C_in of $chosen_cells cells each ([format %.2f [expr {$chosen_cells * $cell(typ) * 1e12}]] pF typical). "
append out "The first cut, with four 1.25 um NMOS and eight 4.5 um PMOS fingers and $first_cut_cells cells a side, is shown beside it on the same estimates.\n\n"
set rows {}
foreach corner {ss_cold tt ff_hot} {
    foreach {label key} {"R_on peak (Ohm)" peak "R_on least (Ohm)" least "tracking spur, 1024 points (dBc)" spur "tracking spur, 64 points (dBc)" spur64} {
        set row [list "$corner $label"]
        foreach result [list $chosen_figures $first_figures] {
            set value [dict get $result $corner $key]
            if {$key eq "peak"} {
                lappend row "[ohm $value] at [format %.2f [dict get $result $corner at]] V"
            } elseif {$key eq "least"} {
                lappend row [ohm $value]
            } else {
                lappend row [spur_text $value]
            }
        }
        lappend rows $row
    }
}
lappend rows [list "ff_hot leakage, worst case (nA)" "[format %.3f [expr {$worst_leak($chosen) * 1e9}]] ($worst_case($chosen))" "[format %.3f [expr {$worst_leak($first) * 1e9}]] ($worst_case($first))"]
lappend rows [list "ff_hot droop over 600 ns, bcs cells (mV)" [format %.3f [expr {[dict get $chosen_figures droop] * 1e3}]] [format %.3f [expr {[dict get $first_figures droop] * 1e3}]]]
lappend rows [list "ff_hot feedthrough of a 0.8 V step, bcs cells (mV)" [format %.2f [expr {[dict get $chosen_figures feedthrough] * 1e3}]] [format %.2f [expr {[dict get $first_figures feedthrough] * 1e3}]]]
lappend rows [list "device capacitance on the hold node (fF)" [format %.0f [expr {$hold_cap($chosen) * 1e15}]] [format %.0f [expr {$hold_cap($first) * 1e15}]]]
append out [csv_table [list "figure" "chosen, $chosen_cells cells" "first cut, $first_cut_cells cells"] $rows]

append out [heading "On-resistance against input" -]
append out "R_on in Ohm, DC with 1 mV across, every 50 mV.\n\n"
set rows {}
for {set k 0} {$k < $sweep_count} {incr k 5} {
    set row [list [format %.2f [expr {$sweep_first + $k * $sweep_step}]]]
    foreach corner {ss_cold tt ff_hot} { lappend row [ohm [lindex $ron($corner,$chosen) $k]] }
    foreach corner {ss_cold tt} { lappend row [ohm [lindex $ron($corner,$first) $k]] }
    lappend rows $row
}
append out [csv_table {"v_in (V)" "chosen ss_cold" "chosen tt" "chosen ff_hot" "first cut ss_cold" "first cut tt"} $rows]

file mkdir [file dirname $record]
set fh [open $record w]
puts -nonewline $fh [string trimright $out]\n
close $fh
puts "screen: wrote $record"
if {!$checks_pass} {
    puts stderr "screen: a known-answer case failed"
    exit 1
}
