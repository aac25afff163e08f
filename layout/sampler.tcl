# the sizes come from the block netlists, so the layout and its schematic can't drift apart
set driver_netlist blocks/clkdrv.spice
set switch_netlist blocks/tgate.spice
set capacitor_netlist blocks/chold.spice

# pitches and spacings (um)
set column_pitch 2.0
set track_pitch 0.7
set cap_pitch 14.6
set fence_gap 18.0
set top_width 1.8

set output_dir build/layout
file mkdir $output_dir
drc off
snap internal
source layout/common.tcl

proc device_cells_from_netlist {path} {
    set channel [open $path]
    set devices {}
    while {[gets $channel line] >= 0} {
        set fields [split [string trim $line]]
        set fields [lsearch -all -inline -not -exact $fields {}]
        if {![string match -nocase x* [lindex $fields 0]]} continue
        set model [lindex $fields 5]
        if {![string match sg13_lv_?mos $model]} {
            error "unexpected device in $path: $line"
        }
        set width ""
        set length ""
        foreach field [lrange $fields 6 end] {
            if {[regexp {^w=([0-9.]+)u$} $field -> value]} {set width $value}
            if {[regexp {^l=([0-9.]+)u$} $field -> value]} {set length $value}
        }
        if {$width eq "" || $length eq ""} {
            error "no w or l in $path: $line"
        }
        lappend devices [list [lindex $fields 1] [lindex $fields 2] [lindex $fields 3] $model $width $length]
    }
    close $channel
    return $devices
}

# one finger size a gate net, as many fingers as the netlist repeats
proc fingers_on {devices gate} {
    set sizes {}
    set count 0
    foreach device $devices {
        lassign $device drain device_gate source model width length
        if {$device_gate ne $gate} continue
        incr count
        lappend sizes [list $model $width $length]
    }
    if {$count == 0 || [llength [lsort -unique $sizes]] != 1} {
        error "the fingers on $gate are missing or differ in size"
    }
    return [concat $count [lindex $sizes 0]]
}

set switch_devices [device_cells_from_netlist $switch_netlist]
lassign [fingers_on $switch_devices ph1] n_main n_model n_width n_length
lassign [fingers_on $switch_devices ph1b] p_main p_model p_width p_length
lassign [fingers_on $switch_devices ph2] n_dummies
lassign [fingers_on $switch_devices ph2b] p_dummies
if {$n_model ne "sg13_lv_nmos" || $p_model ne "sg13_lv_pmos" || $n_length != $p_length
        || $n_main % 2 || $p_main % 2 || 2 * $n_dummies != $n_main || 2 * $p_dummies != $p_main} {
    error "the layout wants even main fingers of one length with half as many dummies"
}
set switch_length $n_length

# capacitor units, hold side and vin side
set units [dict create hold {} vin {}]
set channel [open $capacitor_netlist]
while {[gets $channel line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    if {[lindex $fields 3] ne "cap_cmim" || ![regexp -nocase {^x} [lindex $fields 0]]} continue
    if {![regexp {w=([0-9.]+)u} $line -> width] || ![regexp {l=([0-9.]+)u} $line -> length]} {
        error "no w or l in $capacitor_netlist: $line"
    }
    dict lappend units [lindex $fields 1] [list $width $length]
}
close $channel
set hold_units [dict get $units hold]
set cap_units [llength $hold_units]
if {$cap_units == 0 || $cap_units % 2 || [llength [dict get $units vin]] != $cap_units
        || [llength [lsort -unique [concat $hold_units [dict get $units vin]]]] != 1
        || [lindex $hold_units 0 0] != [lindex $hold_units 0 1]} {
    error "the layout wants as many square units of one size on hold and vin, an even count"
}
set cap_side [lindex $hold_units 0 0]

set rules $sg13g2::ruleset
set finger_pitch [expr {$switch_length + 2 * [dict get $rules gate_to_diffcont]}]
set pad_offset [dict get $rules gate_to_polycont]

# switch fingers
set p_finger [device sampler_pfinger sg13_lv_pmos pdiff [list w $p_width l $switch_length nf 1 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
set n_finger [device sampler_nfinger sg13_lv_nmos ndiff [list w $n_width l $switch_length nf 1 \
    topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0]]

# tgate
# each row runs main, dummy, main per group, so every dummy sits between two hold
# diffusions and the dummies share the centroid of their row. the hold buses run on
# metal2 close to the fingers and the vin bus on metal1 in the middle of the channel,
# because every 0.1 um that vin comes closer to them adds coupling into the held node
load tgate
set p_groups [expr {$p_main / 2}]
set n_groups [expr {$n_main / 2}]
set p_fingers [expr {3 * $p_groups}]
set n_fingers [expr {3 * $n_groups}]

set p_bottom 2.3
set n_top -2.3
set hold_p 1.95
set hold_n -1.95
set p_origin [expr {$p_bottom - [lindex $p_finger 1]}]
set n_origin [expr {$n_top - [lindex $n_finger 3]}]
set p_top [expr {$p_origin + [lindex $p_finger 3]}]
set n_bottom [expr {$n_origin + [lindex $n_finger 1]}]

proc finger_x {fingers j} {
    global finger_pitch
    expr {($j - ($fingers - 1) / 2.0) * $finger_pitch}
}

proc strap_x {fingers i} {
    global finger_pitch
    expr {($i - $fingers / 2.0) * $finger_pitch}
}

# main fingers, then the dummies between them
for {set g 0} {$g < $p_groups} {incr g} {
    place sampler_pfinger [finger_x $p_fingers [expr {3 * $g}]] $p_origin
    place sampler_pfinger [finger_x $p_fingers [expr {3 * $g + 2}]] $p_origin
}
for {set g 0} {$g < $p_groups} {incr g} {
    place sampler_pfinger [finger_x $p_fingers [expr {3 * $g + 1}]] $p_origin
}
for {set g 0} {$g < $n_groups} {incr g} {
    place sampler_nfinger [finger_x $n_fingers [expr {3 * $g}]] $n_origin
    place sampler_nfinger [finger_x $n_fingers [expr {3 * $g + 2}]] $n_origin
}
for {set g 0} {$g < $n_groups} {incr g} {
    place sampler_nfinger [finger_x $n_fingers [expr {3 * $g + 1}]] $n_origin
}

set west [expr {[strap_x $p_fingers 0] - 1.0}]
set east [expr {[strap_x $p_fingers $p_fingers] + 1.0}]
if {[strap_x $n_fingers 0] - 1.0 < $west} {
    set west [expr {[strap_x $n_fingers 0] - 1.0}]
    set east [expr {[strap_x $n_fingers $n_fingers] + 1.0}]
}

# source and drain straps, metal1 only over the fingers
foreach {fingers row_edge hold_y inward} [list $p_fingers $p_bottom $hold_p 1 $n_fingers $n_top $hold_n -1] {
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [strap_x $fingers $i]
        set inner [expr {$row_edge + 0.2 * $inward}]
        if {$i % 3 == 0} {
            rect m1 [expr {$x - 0.13}] [expr {-0.2 * $inward}] [expr {$x + 0.13}] $inner
        } else {
            rect m1 [expr {$x - 0.13}] [expr {$hold_y - 0.15 * $inward}] [expr {$x + 0.13}] $inner
            via 1 $x $hold_y
        }
    }
    rect m2 [expr {[strap_x $fingers 1] - 0.2}] [expr {$hold_y - 0.2}] [expr {$east + 0.2}] [expr {$hold_y + 0.2}]
}
rect m1 $west -0.2 [expr {[strap_x $p_fingers $p_fingers] + 0.13}] 0.2
rect m2 [expr {$east - 0.2}] [expr {$hold_n - 0.2}] [expr {$east + 0.2}] [expr {$hold_p + 0.2}]

# gates: main fingers to metal2 buses, dummies to metal1 buses beyond them
set p_pad [expr {$p_top + $pad_offset}]
set n_pad [expr {$n_bottom - $pad_offset}]
set ph1b_y [expr {$p_pad + 0.6}]
set ph2b_y [expr {$p_pad + 1.4}]
set ph1_y [expr {$n_pad - 0.6}]
set ph2_y [expr {$n_pad - 1.4}]
foreach {fingers pad main_y dummy_y} [list $p_fingers $p_pad $ph1b_y $ph2b_y $n_fingers $n_pad $ph1_y $ph2_y] {
    for {set j 0} {$j < $fingers} {incr j} {
        set x [finger_x $fingers $j]
        if {$j % 3 == 1} {
            rect m1 [expr {$x - 0.1}] [expr {min($pad, $dummy_y)}] [expr {$x + 0.1}] [expr {max($pad, $dummy_y)}]
        } else {
            rect m1 [expr {$x - 0.1}] [expr {min($pad, $main_y)}] [expr {$x + 0.1}] [expr {max($pad, $main_y)}]
            via 1 $x $main_y
        }
    }
    set last [finger_x $fingers [expr {$fingers - 1}]]
    rect m2 $west [expr {$main_y - 0.2}] [expr {$last + 0.2}] [expr {$main_y + 0.2}]
    rect m1 $west [expr {$dummy_y - 0.15}] [expr {$last + 0.15}] [expr {$dummy_y + 0.15}]
}

# well and substrate ties
set ntie_y [expr {$ph2b_y + 1.0}]
set ptie_y [expr {$ph2_y - 1.0}]
tie n $west $east $ntie_y
tie p $west $east $ptie_y
rect nwell [expr {$west - 0.5}] [expr {$p_bottom - 0.31}] [expr {$east + 0.5}] [expr {$ntie_y + 0.6}]

name_net vin m1 [expr {$west + 0.2}] 0
name_net hold m2 $east 0
name_net ph1b m2 [expr {$west + 0.2}] $ph1b_y
name_net ph2b m1 [expr {$west + 0.2}] $ph2b_y
name_net ph1 m2 [expr {$west + 0.2}] $ph1_y
name_net ph2 m1 [expr {$west + 0.2}] $ph2_y
name_net vdd m1 [expr {$west + 0.2}] $ntie_y
name_net vss m1 [expr {$west + 0.2}] $ptie_y

set tgate_west $west
set tgate_east $east
set tgate_buses [list ph1b m2 $ph1b_y ph2b m1 $ph2b_y ph1 m2 $ph1_y ph2 m1 $ph2_y]
set tgate_ntie $ntie_y
set tgate_ptie $ptie_y

# clock drivers
# one column an inverter, read from the driver netlist, with n below and p above a shared
# gap. the gap carries the input links on metal1 and poly and the port tracks on metal3,
# and the outputs rise on metal2
set devices [device_cells_from_netlist $driver_netlist]
set inverters {}
foreach n_device $devices {
    lassign $n_device drain gate source model width length
    if {$model ne "sg13_lv_nmos"} continue
    set partner ""
    foreach p_device $devices {
        if {[lindex $p_device 3] eq "sg13_lv_pmos" && [lindex $p_device 0] eq $drain \
                && [lindex $p_device 1] eq $gate} {
            set partner $p_device
        }
    }
    if {$partner eq "" || $source ne "vss" || [lindex $partner 2] ne "vdd"} {
        error "clock driver stage $drain is no inverter"
    }
    lappend inverters [list $gate $drain $width $length [lindex $partner 4] [lindex $partner 5]]
}
set outputs {}
set inputs {}
foreach inverter $inverters {
    lappend outputs [lindex $inverter 1]
    lappend inputs [lindex $inverter 0]
}
set tracks {}
foreach inverter $inverters {
    set input [lindex $inverter 0]
    if {$input ni $outputs && $input ni $tracks} {lappend tracks $input}
}
set clock_outputs {}
foreach output $outputs {
    if {$output ni $inputs} {
        lappend tracks $output
        lappend clock_outputs $output
    }
}

set widest_n 0
set widest_p 0
foreach inverter $inverters {
    set widest_n [expr {max($widest_n, [lindex $inverter 2])}]
    set widest_p [expr {max($widest_p, [lindex $inverter 4])}]
}
set input_y 0.9
set first_track 1.6
set track_count [llength $tracks]
set gap_top [expr {$first_track + ($track_count - 1) * $track_pitch + 0.9}]
set vss_y [expr {-$widest_n - 1.0}]
set vdd_y [expr {$gap_top + $widest_p + 1.0}]
set driver_east [expr {([llength $inverters] - 1) * $column_pitch + 1.5}]

set k 0
foreach inverter $inverters {
    lassign $inverter input output nmos_width nmos_length pmos_width pmos_length
    set n_extent [device sampler_drvn$k sg13_lv_nmos ndiff [list w $nmos_width l $nmos_length nf 1 topc 1 botc 0 \
        viasrc 100 viadrn 0 viagate 0 doports 0]]
    set p_extent [device sampler_drvp$k sg13_lv_pmos pdiff [list w $pmos_width l $pmos_length nf 1 topc 0 botc 1 \
        viasrc 100 viadrn 0 viagate 0 doports 0]]
    lappend driver_cells [list $k $n_extent $p_extent]
    incr k
}

load clkdrv
set k 0
foreach inverter $inverters {
    lassign $inverter input output nmos_width nmos_length pmos_width pmos_length
    lassign [lindex $driver_cells $k] -> n_extent p_extent
    set x [expr {$k * $column_pitch}]
    place sampler_drvn$k $x [expr {-[lindex $n_extent 3]}]
    place sampler_drvp$k $x [expr {$gap_top - [lindex $p_extent 1]}]
    set strap [expr {$nmos_length / 2.0 + [dict get $rules gate_to_diffcont]}]

    # supplies from the west straps
    rect m1 [expr {$x - $strap - 0.13}] [expr {$vss_y}] [expr {$x - $strap + 0.13}] [expr {-$nmos_width + 0.3}]
    rect m1 [expr {$x - $strap - 0.13}] [expr {$gap_top + $pmos_width - 0.3}] [expr {$x - $strap + 0.13}] $vdd_y

    # the generator's gate pads stand alone here, so they grow to the metal1 minimum area
    rect m1 [expr {$x - 0.13}] [expr {$pad_offset - 0.08}] [expr {$x + 0.13}] [expr {$pad_offset + 0.28}]
    rect m1 [expr {$x - 0.13}] [expr {$gap_top - $pad_offset + 0.08}] [expr {$x + 0.13}] [expr {$gap_top - $pad_offset - 0.28}]
    rect m1 [expr {$x + $strap - 0.13}] [expr {-$nmos_width - 0.2}] [expr {$x + $strap + 0.13}] -0.07
    rect m1 [expr {$x + $strap - 0.13}] [expr {$gap_top + 0.07}] [expr {$x + $strap + 0.13}] [expr {$gap_top + $pmos_width + 0.2}]

    # gate: poly through the gap, contacted west of the column
    rect poly [expr {$x - $nmos_length / 2.0}] $pad_offset [expr {$x + $nmos_length / 2.0}] [expr {$gap_top - $pad_offset}]
    rect poly [expr {$x - 0.8}] [expr {$input_y - 0.1}] $x [expr {$input_y + 0.1}]
    poly_contact [expr {$x - 0.8}] $input_y

    # output up the east strap
    rect m2 [expr {$x + $strap - 0.1}] -0.5 [expr {$x + $strap + 0.1}] [expr {$gap_top + 0.5}]

    set track [lsearch -exact $tracks $input]
    if {$track >= 0} {
        set y [expr {$first_track + $track * $track_pitch}]
        rect m1 [expr {$x - 0.9}] $input_y [expr {$x - 0.7}] $y
        stack 1 3 [expr {$x - 0.8}] $y
        rect m3 [expr {-1.5}] [expr {$y - 0.15}] [expr {$x - 0.8}] [expr {$y + 0.15}]
    } else {
        set previous [expr {$x - $column_pitch + $strap}]
        via 1 $previous $input_y
        rect m1 $previous [expr {$input_y - 0.15}] [expr {$x - 0.8}] [expr {$input_y + 0.15}]
    }
    set track [lsearch -exact $tracks $output]
    if {$track >= 0 && $output in $clock_outputs} {
        set y [expr {$first_track + $track * $track_pitch}]
        via 2 [expr {$x + $strap}] $y
        rect m3 [expr {$x + $strap}] [expr {$y - 0.15}] $driver_east [expr {$y + 0.15}]
    }
    incr k
}
rect m1 -1.5 [expr {$vss_y - 0.3}] $driver_east [expr {$vss_y + 0.3}]
rect m1 -1.5 [expr {$vdd_y - 0.3}] $driver_east [expr {$vdd_y + 0.3}]
tie p -1.3 [expr {$driver_east - 0.2}] $vss_y
tie n -1.3 [expr {$driver_east - 0.2}] $vdd_y

# n-well ties between the columns as well, since the rail alone is too far from the
# foot of the tall p devices for the latch-up rule
for {set k -1} {$k < [llength $inverters]} {incr k} {
    set x [expr {($k + 0.5) * $column_pitch}]
    rect nsd [expr {$x - 0.15}] [expr {$gap_top + 0.23}] [expr {$x + 0.15}] [expr {$vdd_y - 0.15}]
    rect m1 [expr {$x - 0.13}] [expr {$gap_top + 0.25}] [expr {$x + 0.13}] $vdd_y
    rect nsc [expr {$x - 0.08}] [expr {$gap_top + 0.3}] [expr {$x + 0.08}] [expr {$vdd_y - 0.2}]
}
rect nwell -2.0 [expr {$gap_top - 0.7}] [expr {$driver_east + 0.5}] [expr {$vdd_y + 0.6}]

# hold capacitor unit
device sampler_cunit cap_cmim mimcap [list w $cap_side l $cap_side doports 0]

# sampler
load sampler
set driver_y [expr {-($first_track + ($track_count - 1) * $track_pitch / 2.0)}]
place clkdrv 0 $driver_y
foreach name $tracks {
    set track_y($name) [expr {$driver_y + $first_track + [lsearch -exact $tracks $name] * $track_pitch}]
}

# clock turns on metal4 from the driver tracks to the switch buses
set turn [expr {$driver_east + 1.0}]
foreach name $clock_outputs {
    set bus [lsearch -exact $tgate_buses $name]
    if {$bus < 0} {error "switch has no bus for $name"}
    set layer [lindex $tgate_buses [expr {$bus + 1}]]
    set bus_y [lindex $tgate_buses [expr {$bus + 2}]]
    set turn_x($name) $turn
    set turn_layer($name) $layer
    set turn_y($name) $bus_y
    rect m3 $driver_east [expr {$track_y($name) - 0.15}] $turn [expr {$track_y($name) + 0.15}]
    via 3 $turn $track_y($name)
    rect m4 [expr {$turn - 0.15}] [expr {min($track_y($name), $bus_y)}] \
        [expr {$turn + 0.15}] [expr {max($track_y($name), $bus_y)}]
    via 3 $turn $bus_y
    via 2 $turn $bus_y
    if {$layer eq "m1"} {via 1 $turn $bus_y}
    set turn [expr {$turn + 1.0}]
}
set vin_x [expr {$turn + 0.2}]
set tgate_x [expr {$vin_x + 1.0 - $tgate_west}]
place tgate $tgate_x 0
foreach name $clock_outputs {
    set width [expr {$turn_layer($name) eq "m1" ? 0.15 : 0.2}]
    rect $turn_layer($name) $turn_x($name) [expr {$turn_y($name) - $width}] \
        [expr {$tgate_x + $tgate_west + 0.5}] [expr {$turn_y($name) + $width}]
}

# capacitor array, rows vin hold hold vin from the bottom, each row one side
set columns [expr {$cap_units / 2}]
set plate [expr {$cap_side / 2.0 - 0.2}]
set hold_spine [expr {$tgate_x + $tgate_east + 4.0}]
set first_column [expr {$hold_spine + $top_width / 2.0 + 2.0 + $plate}]
set last_column [expr {$first_column + ($columns - 1) * $cap_pitch}]
set row_y [list [expr {-$cap_pitch / 2.0 - $fence_gap}] [expr {-$cap_pitch / 2.0}] \
    [expr {$cap_pitch / 2.0}] [expr {$cap_pitch / 2.0 + $fence_gap}]]
set row_net {vin hold hold vin}
for {set r 0} {$r < 4} {incr r} {
    set y [lindex $row_y $r]
    for {set c 0} {$c < $columns} {incr c} {
        place sampler_cunit [expr {$first_column + $c * $cap_pitch}] $y
    }
    rect m6 [expr {$first_column}] [expr {$y - 2.0}] [expr {$last_column}] [expr {$y + 2.0}]
}
set fence_east [expr {$last_column + $plate + 1.7 + $top_width / 2.0}]
set vin_spine [expr {$fence_east + $top_width + 1.7}]

# hold rows join on the west, vin rows on the east
foreach r {1 2} {
    set y [lindex $row_y $r]
    rect m6 [expr {$hold_spine - $top_width / 2.0}] [expr {$y - 2.0}] $first_column [expr {$y + 2.0}]
}
rect m6 [expr {$hold_spine - $top_width / 2.0}] [expr {[lindex $row_y 1] - 2.0}] \
    [expr {$hold_spine + $top_width / 2.0}] [expr {[lindex $row_y 2] + 2.0}]
foreach r {0 3} {
    set y [lindex $row_y $r]
    rect m6 $last_column [expr {$y - 2.0}] [expr {$vin_spine + $top_width / 2.0}] [expr {$y + 2.0}]
}
rect m6 [expr {$vin_spine - $top_width / 2.0}] [expr {[lindex $row_y 0] - 2.0}] \
    [expr {$vin_spine + $top_width / 2.0}] [expr {[lindex $row_y 3] + 2.0}]
set y [lindex $row_y 0]
rect m6 $hold_spine [expr {$y - 2.0}] $first_column [expr {$y + 2.0}]

# grounded fences between the hold plates and every vin plate
set fence_low [expr {([lindex $row_y 0] + [lindex $row_y 1]) / 2.0}]
set fence_high [expr {([lindex $row_y 2] + [lindex $row_y 3]) / 2.0}]
set fence_west [expr {$hold_spine - $top_width / 2.0 - 2.5}]
foreach y [list $fence_low $fence_high] {
    rect m6 $fence_west [expr {$y - $top_width / 2.0}] [expr {$fence_east + $top_width / 2.0}] [expr {$y + $top_width / 2.0}]
    for {set x [expr {$fence_west + 1.0}]} {$x < $fence_east} {set x [expr {$x + 8.0}]} {
        via 5 $x $y
    }
}
rect m6 [expr {$fence_east - $top_width / 2.0}] $fence_low [expr {$fence_east + $top_width / 2.0}] $fence_high
via 5 $fence_east 0

# vss on metal5: a strip under each row and fence, joined on the east and fed from a
# band over the driver and switch ties. no piece is wider than the 30 um slit limit
set core_west -3.0
set core_east [expr {$vin_spine + $top_width / 2.0 + 1.0}]
set bottom_plate [expr {$cap_side / 2.0 + 0.6}]
foreach y $row_y {
    rect m5 [expr {$first_column - $bottom_plate}] [expr {$y - $bottom_plate}] \
        [expr {$fence_east + 1.2}] [expr {$y + $bottom_plate}]
}
foreach y [list $fence_low $fence_high] {
    rect m5 $fence_west [expr {$y - 1.2}] [expr {$fence_east + 1.2}] [expr {$y + 1.2}]
}
rect m5 [expr {$fence_east - 1.2}] [expr {[lindex $row_y 0] - $bottom_plate}] \
    [expr {$fence_east + 1.2}] [expr {[lindex $row_y 3] + $bottom_plate}]
set driver_vss [expr {$driver_y + $vss_y}]
set band_low [expr {min($driver_vss, $tgate_ptie) - 1.0}]
set band_high [expr {max($driver_vss, $tgate_ptie) + 1.0}]
rect m5 $core_west $band_low [expr {$first_column - $bottom_plate + 1.0}] $band_high

# hold from the switch to the west spine
set hold_x [expr {$tgate_x + $tgate_east}]
rect m2 $hold_x -0.2 $hold_spine 0.2
stack 2 6 $hold_spine 0

# vin from the switch, down the west side and under to the lower vin row
set vin_row [lindex $row_y 0]
rect m1 $vin_x -0.2 [expr {$tgate_x + $tgate_west + 0.5}] 0.2
stack 1 3 $vin_x 0
rect m3 [expr {$vin_x - 0.15}] $vin_row [expr {$vin_x + 0.15}] 0
rect m3 $vin_x [expr {$vin_row - 0.15}] $hold_spine [expr {$vin_row + 0.15}]
stack 3 6 $hold_spine $vin_row

# supplies: vss down from the plane, vdd on metal4 to the n-well ties
set driver_vdd [expr {$driver_y + $vdd_y}]
for {set x 0} {$x < $driver_east - 1.5} {set x [expr {$x + 2 * $column_pitch}]} {
    stack 1 5 [expr {$x + $column_pitch / 2.0}] $driver_vss
    stack 1 4 [expr {$x + $column_pitch / 2.0}] $driver_vdd
}
set tgate_middle [expr {$tgate_x + ($tgate_west + $tgate_east) / 2.0}]
foreach x [list [expr {$tgate_x + $tgate_west + 1.0}] $tgate_middle [expr {$tgate_x + $tgate_east - 1.0}]] {
    stack 1 5 $x $tgate_ptie
}
stack 1 4 $tgate_middle $tgate_ntie
rect m4 0 [expr {$driver_vdd - 0.2}] [expr {$tgate_middle + 0.2}] [expr {$driver_vdd + 0.2}]
rect m4 [expr {$tgate_middle - 0.2}] $tgate_ntie [expr {$tgate_middle + 0.2}] $driver_vdd

# ports
name_net vin m3 $vin_x [expr {$vin_row / 2.0}] 1
name_net hold m2 [expr {$hold_spine - 2.0}] 0 1
name_net p1 m3 -1.2 $track_y(p1) 1
name_net p2 m3 -1.2 $track_y(p2) 1
name_net vdd m1 -1.0 $driver_vdd 1
name_net vss m1 -1.0 $driver_vss 1

select top cell
gds write $output_dir/sampler.gds

# the switch alone, with its own ports, for its feedthrough floor
load tgate
foreach {name layer x y} [list vin m1 [expr {$tgate_west + 0.2}] 0 hold m2 $tgate_east 0] {
    box values [snap [expr {$x - 0.01}]]um [snap [expr {$y - 0.01}]]um [snap [expr {$x + 0.01}]]um [snap [expr {$y + 0.01}]]um
    select area label
    port make
    select clear
}
foreach {name layer y} $tgate_buses {
    set x [expr {$tgate_west + 0.2}]
    box values [snap [expr {$x - 0.01}]]um [snap [expr {$y - 0.01}]]um [snap [expr {$x + 0.01}]]um [snap [expr {$y + 0.01}]]um
    select area label
    port make
    select clear
}
foreach y [list $tgate_ntie $tgate_ptie] {
    set x [expr {$tgate_west + 0.2}]
    box values [snap [expr {$x - 0.01}]]um [snap [expr {$y - 0.01}]]um [snap [expr {$x + 0.01}]]um [snap [expr {$y + 0.01}]]um
    select area label
    port make
    select clear
}
gds write $output_dir/tgate.gds
quit -noprompt
