set netlist blocks/buffer.spice

# pitches and spacings (um)
set track_pitch 0.8
set track_offset 1.0
set tie_gap 1.0
set well_gap 2.0
set cap_column_pitch 24.0
set cap_row_pitch 21.0
set bridge 4.0

set output_dir build/layout
file mkdir $output_dir
drc off
snap internal
source layout/common.tcl

set rules $sg13g2::ruleset
set contact_offset [dict get $rules gate_to_diffcont]
set pad_offset [dict get $rules gate_to_polycont]

# sizes and unit counts from the netlist
set devices [netlist_devices $netlist]
set units [dict create]
foreach name [dict keys $devices] {
    regsub {[0-9]+$} $name "" group
    dict lappend units $group $name
}

proc parameter {name key} {
    global devices
    dict get $devices $name parameters $key
}

proc finger_width {name} {
    set fingers [expr {[dict exists $::devices $name parameters ng] ? [parameter $name ng] : 1}]
    expr {[parameter $name w] / $fingers}
}

proc same_size {names} {
    set sizes {}
    foreach name $names {
        lappend sizes [dict get $::devices $name parameters]
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "units differ in size: $names"
    }
    return [lindex $names 0]
}

set tail [same_size [dict get $units xtail]]
set source [same_size [dict get $units xsource]]
set miller [same_size [dict get $units xmiller]]
set cout [same_size [dict get $units xcout]]
same_size {xin_p xin_n}
same_size {xmirror_d xmirror_o}
set tail_units [llength [dict get $units xtail]]
set source_units [llength [dict get $units xsource]]
if {[parameter $tail w] != [parameter $source w] || [parameter $tail l] != [parameter $source l]
        || $tail_units % 2 || $source_units % 2} {
    error "the bias row wants even counts of one unit size"
}
if {[parameter xin_p ng] % 2} {
    error "the input pair wants an even finger count"
}
if {[llength [dict get $units xmiller]] != 6 || [llength [dict get $units xcout]] != 4} {
    error "the capacitor array is drawn for six miller and four output units"
}

# device cells
proc cell {name kind diffusion settings} {
    global extent
    set extent($name) [device $name $kind $diffusion $settings]
}
set finger {nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0}
cell buffer_bias_unit sg13_hv_pmos hvpdiff [concat [list w [finger_width $tail] l [parameter $tail l]] $finger]
cell buffer_input_finger sg13_hv_pmos hvpdiff [concat [list w [finger_width xin_p] l [parameter xin_p l]] $finger]
cell buffer_mirror_finger sg13_hv_nmos hvndiff [concat [list w [finger_width xmirror_d] l [parameter xmirror_d l]] $finger]
cell buffer_output_finger sg13_hv_nmos hvndiff [concat [list w [finger_width xout] l [parameter xout l]] $finger]
cell buffer_off_gate sg13_hv_nmos hvndiff [concat [list w [finger_width xoff_gate] l [parameter xoff_gate l]] $finger]
cell buffer_off_out sg13_hv_nmos hvndiff [concat [list w [finger_width xoff_out] l [parameter xoff_out l]] $finger]
cell buffer_cunit cap_cmim mimcap [list w [parameter $miller w] l [parameter $miller l] doports 0]
if {[parameter $cout w] != [parameter $miller w] || [parameter $cout l] != [parameter $miller l]} {
    error "the capacitor array wants one unit size"
}
cell buffer_zero rppd pres [list w [parameter xzero w] l [parameter xzero l] bar 0 guard 0 doports 0]

proc resistor_block {cell} {
    global output_dir
    load $cell
    select top cell
    box values -100um -100um 100um 100um
    select area poly
    lassign [select bbox] x1 y1 x2 y2
    select clear
    # the kit's own output rule grows the block 0.18 um past the resistor poly
    extblock_cell $output_dir/${cell}_block.gds ${cell}_block [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] \
        [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
}

# xlevel is one straight resistor. Split in two, its middle node, joined to nothing but
# the two rppd ends, left the model bench's DC sweep with a singular matrix
cell buffer_level rppd pres [list w [parameter xlevel w] l [parameter xlevel l] bar 0 guard 0 doports 0]
resistor_block buffer_zero
resistor_block buffer_level

# middle of the top terminal of a resistor cell, above its body
proc terminal_of {cell} {
    load $cell
    box values -100um 0 100um 100um
    select area via1
    set pad [select bbox]
    select clear
    expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0}
}

proc pitch_of {cell} {
    global extent contact_offset
    lassign $extent($cell) x1 y1 x2 y2
    # gate length is the diffusion width less both contacted ends
    set length [expr {$x2 - $x1 - 2 * ($contact_offset + 0.15)}]
    expr {$length + 2 * $contact_offset}
}

load buffer
set buses {}

# one row of single-finger cells with the diffusion tops at top. fingers are
# {cell x gate}, straps {x net}; gate tracks go above and strap tracks below.
# returns the y of the last track below
proc row {top fingers straps gate_nets strap_nets} {
    global extent buses track_pitch track_offset pad_offset
    set bottom $top
    foreach finger $fingers {
        lassign $finger cell x gate
        lassign $extent($cell) x1 y1 x2 y2
        place $cell $x [expr {$top - $y2}]
        set bottom [expr {min($bottom, $top - ($y2 - $y1))}]
        set y [expr {$top + $track_offset + [lsearch -exact $gate_nets $gate] * $track_pitch}]
        rect m1 [expr {$x - 0.13}] [expr {$top + $pad_offset - 0.08}] [expr {$x + 0.13}] $y
        via 1 $x $y
        dict lappend gate_span $gate $x
    }
    set strap_top $bottom
    foreach finger $fingers {
        lassign $finger cell
        lassign $extent($cell) x1 y1 x2 y2
        set strap_top [expr {max($strap_top, $top - ($y2 - $y1) + 0.5)}]
    }
    foreach strap $straps {
        lassign $strap x net
        set y [expr {$bottom - $track_offset - [lsearch -exact $strap_nets $net] * $track_pitch}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] $strap_top
        via 1 $x $y
        dict lappend strap_span $net $x
    }
    foreach {net xs} $gate_span {
        set y [expr {$top + $track_offset + [lsearch -exact $gate_nets $net] * $track_pitch}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        lappend buses [list $net m2 $y $x1 $x2]
    }
    foreach {net xs} $strap_span {
        set y [expr {$bottom - $track_offset - [lsearch -exact $strap_nets $net] * $track_pitch}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        lappend buses [list $net m2 $y $x1 $x2]
    }
    expr {$bottom - $track_offset - ([llength $strap_nets] - 1) * $track_pitch}
}

proc row_top {tie_y gate_nets} {
    global track_offset track_pitch tie_gap
    expr {$tie_y - $tie_gap - $track_offset - ([llength $gate_nets] - 1) * $track_pitch}
}

proc tie_row {kind net x1 x2 y} {
    global buses
    tie $kind $x1 $x2 $y thick
    lappend buses [list $net m1 $y [expr {$x1 - 0.05}] [expr {$x2 + 0.05}]]
}

proc finger_positions {count pitch} {
    set xs {}
    for {set j 0} {$j < $count} {incr j} {
        lappend xs [expr {($j - ($count - 1) / 2.0) * $pitch}]
    }
    return $xs
}

# bias row
# tail pairs spread evenly among the source pairs, symmetric about the middle
set pairs [expr {($tail_units + $source_units) / 2}]
set tail_pairs [expr {$tail_units / 2}]
set drains {}
for {set p 0} {$p < $pairs} {incr p} {lappend drains out}
for {set k 0} {$k < $tail_pairs} {incr k} {
    lset drains [expr {round(($k + 0.5) * $pairs / double($tail_pairs) - 0.5)}] tail
}
set bias_pitch [pitch_of buffer_bias_unit]
set count [expr {2 * $pairs + 2}]
set xs [finger_positions $count $bias_pitch]
set fingers {}
for {set j 0} {$j < $count} {incr j} {
    set gate [expr {$j == 0 || $j == $count - 1 ? "vdda" : "vbp"}]
    lappend fingers [list buffer_bias_unit [lindex $xs $j] $gate]
}
for {set j 0} {$j <= $count} {incr j} {
    set x [expr {[lindex $xs 0] + ($j - 0.5) * $bias_pitch}]
    if {$j % 2 == 0 && $j >= 2 && $j <= $count - 2} {
        set net [lindex $drains [expr {$j / 2 - 1}]]
    } else {
        set net vdda
    }
    lappend straps [list $x $net]
}
set bias_west [expr {[lindex $xs 0] - $bias_pitch}]
set bias_east [expr {[lindex $xs end] + $bias_pitch}]
set top_tie 0.0
tie_row n vdda $bias_west $bias_east $top_tie
set low [row [row_top $top_tie {vbp vdda}] $fingers $straps {vbp vdda} {vdda out tail}]
set tie_y [expr {$low - $tie_gap}]
tie_row n vdda $bias_west $bias_east $tie_y

# straps of a row whose neighbours share every other diffusion: the shared net on the
# odd straps, and the two drains taking turns on the even ones
proc shared_straps {xs pitch shared first second} {
    set straps {}
    for {set j 0} {$j <= [llength $xs]} {incr j} {
        set x [expr {[lindex $xs 0] + ($j - 0.5) * $pitch}]
        if {$j % 2} {
            set net $shared
        } else {
            set net [expr {(($j / 2) % 2) ? $second : $first}]
        }
        lappend straps [list $x $net]
    }
    return $straps
}

# input pair, common centroid
# finger j lies between straps j and j+1 and belongs to device (j+1)/2 mod 2, so
# neighbours share a tail or a drain and the fingers run abba. a dummy on its own
# diffusion ends the row on each side, every terminal of it on vdda
set input_pitch [pitch_of buffer_input_finger]
set count [expr {2 * [parameter xin_p ng]}]
set xs [finger_positions $count $input_pitch]
lassign $extent(buffer_input_finger) x1 y1 x2 y2
set dummy_offset [expr {$x2 - $x1 + 0.6}]
set fingers {}
for {set j 0} {$j < $count} {incr j} {
    set gate [expr {(($j + 1) / 2) % 2 ? "inn" : "inp"}]
    lappend fingers [list buffer_input_finger [lindex $xs $j] $gate]
}
set straps [shared_straps $xs $input_pitch tail n1 nd]
foreach side {-1 1} {
    set x [expr {$side > 0 ? [lindex $xs end] + $dummy_offset : [lindex $xs 0] - $dummy_offset}]
    lappend fingers [list buffer_input_finger $x vdda]
    lappend straps [list [expr {$x - $input_pitch / 2.0}] vdda] [list [expr {$x + $input_pitch / 2.0}] vdda]
}
set low [row [row_top $tie_y {inp inn vdda}] $fingers $straps {inp inn vdda} {tail n1 nd vdda}]
set tie_y [expr {$low - $tie_gap}]
tie_row n vdda $bias_west $bias_east $tie_y
rect nwell [expr {$bias_west - 0.8}] [expr {$tie_y - 0.9}] [expr {$bias_east + 0.8}] [expr {$top_tie + 0.9}]

# mirror, interdigitated as the input pair, sources shared
set tie_y [expr {$tie_y - $well_gap}]
set mirror_pitch [pitch_of buffer_mirror_finger]
set count [expr {2 * [parameter xmirror_d ng]}]
set xs [finger_positions $count $mirror_pitch]
set fingers {}
for {set j 0} {$j < $count} {incr j} {
    lappend fingers [list buffer_mirror_finger [lindex $xs $j] nd]
}
set straps [shared_straps $xs $mirror_pitch vss ndd n1]
set mirror_west [expr {[lindex $xs 0] - $mirror_pitch}]
set mirror_east [expr {[lindex $xs end] + $mirror_pitch}]
set mirror_tie $tie_y
tie_row p vss $mirror_west $mirror_east $tie_y
set low [row [row_top $tie_y {nd}] $fingers $straps {nd} {vss ndd n1}]
set tie_y [expr {$low - $tie_gap}]
tie_row p vss $mirror_west $mirror_east $tie_y

# power-down switches
set off_pitch [pitch_of buffer_off_out]
set fingers [list [list buffer_off_gate -2.0 off] [list buffer_off_out 2.0 off]]
set straps [list [list [expr {-2.0 - $off_pitch / 2.0}] n1] [list [expr {-2.0 + $off_pitch / 2.0}] vss] \
    [list [expr {2.0 - $off_pitch / 2.0}] vss] [list [expr {2.0 + $off_pitch / 2.0}] out]]
set low [row [row_top $tie_y {off}] $fingers $straps {off} {n1 vss out}]
set tie_y [expr {$low - $tie_gap}]
set off_tie $tie_y

# output device
set output_pitch [pitch_of buffer_output_finger]
set count [expr {2 * ([parameter xout ng] / 2)}]
if {$count != [parameter xout ng]} {error "the output device wants an even finger count"}
set xs [finger_positions $count $output_pitch]
set fingers {}
set straps {}
for {set j 0} {$j < $count} {incr j} {
    lappend fingers [list buffer_output_finger [lindex $xs $j] n1]
}
for {set j 0} {$j <= $count} {incr j} {
    lappend straps [list [expr {[lindex $xs 0] + ($j - 0.5) * $output_pitch}] [expr {$j % 2 ? "out" : "vss"}]]
}
set output_west [expr {[lindex $xs 0] - $output_pitch}]
set output_east [expr {[lindex $xs end] + $output_pitch}]
tie_row p vss $output_west $output_east $off_tie
set low [row [row_top $tie_y {n1}] $fingers $straps {n1} {vss out}]
set tie_y [expr {$low - $tie_gap}]
tie_row p vss $output_west $output_east $tie_y
set bottom_tie $tie_y

# spines on metal3, one a net, west to east
set spine [dict create vdda [expr {$bias_west + 1.5}] ndd -13.6 nd -12.0 tail -4.0 n1 6.0 vss 20.0 out 22.4]
set taps [dict create]

# level resistor, west of the mirror
set level_x [expr {$bias_west + 3.5}]
lassign $extent(buffer_level) x1 y1 x2 y2
set level_top [expr {$mirror_tie - 0.5}]
set level_y [expr {$level_top - $y2}]
place buffer_level $level_x $level_y
place buffer_level_block $level_x $level_y
set terminal [terminal_of buffer_level]
load buffer
set head [expr {$level_y + $terminal}]
set foot [expr {$level_y - $terminal}]
stack 2 3 $level_x $head
rect m3 [expr {$level_x - 0.15}] $head [expr {$level_x + 0.15}] [expr {$head + 1.5}]
via 3 $level_x [expr {$head + 1.5}]
rect m4 $level_x [expr {$head + 1.3}] [dict get $spine nd] [expr {$head + 1.7}]
via 3 [dict get $spine nd] [expr {$head + 1.5}]
dict lappend taps nd [expr {$head + 1.5}]
stack 2 4 $level_x $foot
rect m4 [dict get $spine ndd] [expr {$foot - 0.2}] $level_x [expr {$foot + 0.2}]
via 3 [dict get $spine ndd] $foot
dict lappend taps ndd $foot

# capacitor array: the west column and the top east unit are miller units, the
# rest of the east column the output capacitor
set cap_west [expr {$bias_east + 12.0}]
set east_column [expr {$cap_west + $cap_column_pitch}]
set cap_bottom [expr {$bottom_tie + 9.7}]
set half [expr {[parameter $miller w] / 2.0}]
for {set r 0} {$r < 5} {incr r} {
    set y [expr {$cap_bottom + $r * $cap_row_pitch}]
    place buffer_cunit $cap_west $y
    place buffer_cunit $east_column $y
    lappend cap_rows $y
}
set cap_top [lindex $cap_rows end]
set b [expr {$bridge / 2.0}]

# west column and the top east unit: nz on top plates, out on bottom plates
rect m6 [expr {$cap_west - $b}] $cap_bottom [expr {$cap_west + $b}] $cap_top
rect m5 [expr {$cap_west - $b}] $cap_bottom [expr {$cap_west + $b}] $cap_top
rect m6 $cap_west [expr {$cap_top - $b}] $east_column [expr {$cap_top + $b}]
rect m5 $cap_west [expr {$cap_top - $b}] $east_column [expr {$cap_top + $b}]

# rest of the east column: out on top plates, vss on bottom plates
set cout_top [lindex $cap_rows end-1]
rect m6 [expr {$east_column - $b}] $cap_bottom [expr {$east_column + $b}] $cout_top
rect m5 [expr {$east_column - $b}] $cap_bottom [expr {$east_column + $b}] $cout_top

# out joins across the column gap: west bottom plates up to the east top plates
set gap_x [expr {($cap_west + $east_column) / 2.0}]
foreach y [lrange $cap_rows 0 end-1] {
    rect m5 $cap_west [expr {$y - 1.0}] [expr {$gap_x + 0.45}] [expr {$y + 1.0}]
    rect m6 [expr {$gap_x - 0.85}] [expr {$y - 1.0}] $east_column [expr {$y + 1.0}]
    via 5 $gap_x $y
}

# a metal5 tab from a column of bottom plates, down to metal4 and along it to a spine
proc plate_tab {net y column tab} {
    global spine taps
    rect m5 [expr {min($column, $tab - 0.45)}] [expr {$y - 1.0}] [expr {max($column, $tab + 0.45)}] [expr {$y + 1.0}]
    via 4 $tab $y
    rect m4 [dict get $spine $net] [expr {$y - 0.2}] $tab [expr {$y + 0.2}]
    via 3 [dict get $spine $net] $y
    dict lappend taps $net $y
}

# bottom plates of the output capacitor to vss, and out from its spine to the west
# bottom plates, each under the array on metal4
plate_tab vss [lindex $cap_rows 0] $east_column [expr {$east_column + $half + 2.0}]
plate_tab out [lindex $cap_rows 3] $cap_west [expr {$cap_west - $half - 2.0}]

# zero resistor beside the array, so nz stays a few um long
set nz_y [lindex $cap_rows 1]
set zero_x [expr {$cap_west - $half - 5.0}]
set terminal [terminal_of buffer_zero]
load buffer
set zero_y [expr {$nz_y - $terminal}]
place buffer_zero $zero_x $zero_y
place buffer_zero_block $zero_x $zero_y
set nz_tab [expr {$cap_west - $half - 2.2}]
rect m6 [expr {$nz_tab - 0.85}] [expr {$nz_y - 1.0}] $cap_west [expr {$nz_y + 1.0}]
stack 4 6 $nz_tab $nz_y
stack 2 4 $zero_x $nz_y
rect m4 $zero_x [expr {$nz_y - 0.2}] $nz_tab [expr {$nz_y + 0.2}]
set zero_foot [expr {$zero_y - $terminal}]
stack 2 4 $zero_x $zero_foot
rect m4 [dict get $spine n1] [expr {$zero_foot - 0.2}] $zero_x [expr {$zero_foot + 0.2}]
via 3 [dict get $spine n1] $zero_foot
dict lappend taps n1 $zero_foot

# spines and the bus ends that reach them
dict for {net x} $spine {
    set ys [expr {[dict exists $taps $net] ? [dict get $taps $net] : {}}]
    foreach bus $buses {
        lassign $bus bus_net layer y x1 x2
        if {$bus_net ne $net} continue
        lappend ys $y
        if {$x < $x1} {rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]}
        if {$x > $x2} {rect $layer $x2 [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
        if {$layer eq "m1"} {via 1 $x $y}
        via 2 $x $y
    }
    rect m3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
    set spine_span($net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# ports: the supplies and out on their spines, inputs at the west ends of their buses
foreach net {vdda vss out} {
    name_net $net m3 [dict get $spine $net] [lindex $spine_span($net) 1] 1
}
foreach bus $buses {
    lassign $bus net layer y x1 x2
    if {$net in {inp inn vbp off}} {
        name_net $net m2 [expr {$x1 + 0.2}] $y 1
    }
}

select top cell
gds write $output_dir/buffer.gds
quit -noprompt
