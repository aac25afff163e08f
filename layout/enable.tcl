set netlist blocks/enable.spice

# pitches and clearances (um)
set column_gap 1.8
set domain_pitch 5.2
set gap_top 6.4
set rail_clearance 1.2
set stack_pitch 1.3
set stack_offset 4.0

set output_dir build/layout
file mkdir $output_dir
drc off
snap internal
source layout/common.tcl

set devices [netlist_devices $netlist]

# one size for a group of netlist devices, as model, w and l
proc group_size {names} {
    global devices netlist
    set sizes {}
    foreach name $names {
        if {![dict exists $devices $name]} {error "$name is missing from $netlist"}
        set device [dict get $devices $name]
        set parameters [dict get $device parameters]
        if {[dict exists $parameters ng] && [dict get $parameters ng] != 1} {
            error "$name has more than one finger"
        }
        lappend sizes [list [dict get $device model] [dict get $parameters w] [dict get $parameters l]]
    }
    if {[llength [lsort -unique $sizes]] != 1} {error "$names differ in size"}
    return [lindex $sizes 0]
}

set stack_names {}
for {set i 1} {[dict exists $devices xstack$i]} {incr i} {
    lappend stack_names xstack$i
}
set stack_count [llength $stack_names]
if {$stack_count < 2 || $stack_count % 2} {error "the detector load wants an even stack"}

# device cells
set diffusion_layer [dict create sg13_lv_nmos ndiff sg13_lv_pmos pdiff sg13_hv_nmos hvndiff sg13_hv_pmos hvpdiff]
set groups [dict create \
    inv_n {xinv_n} inv_p {xinv_p} pull {xpull_on xpull_off} load {xload_on xload_off} \
    out_n {xon_n xoff_n} out_p {xon_p xoff_p} sense {xsense} hold {xhold} stack_unit $stack_names]
foreach {role names} $groups {
    lassign [group_size $names] model width length
    if {![dict exists $diffusion_layer $model]} {error "unexpected model $model for $names"}
    if {[string match *nmos $model] || $role eq "stack_unit"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set extent($role) [device enable_$role $model [dict get $diffusion_layer $model] [concat \
        [list w $width l $length nf 1] $contacts {viasrc 0 viadrn 0 viagate 0 doports 0}]]
    set size($role) [list $model $width $length]
}
lassign [group_size xstart] model cap_width cap_length
if {$model ne "cap_cmim"} {error "xstart is no cap_cmim"}
device enable_start cap_cmim mimcap [list w $cap_width l $cap_length guard 0 doports 0]

load enable

# columns: n device below the gate channel, p device above it, each diffusion's contact
# strap 0.15 um in from its edge
proc half_width {role} {
    global extent
    expr {$role eq "" ? 0 : [lindex $extent($role) 2]}
}
set columns {
    inv_n inv_p
    pull load
    pull load
    out_n out_p
    out_n out_p
    sense {}
    hold {}
}
# the inverter's n-well is on vdd, so the next column keeps the two wells 1.8 um apart
set x 0
set column_x {}
foreach {n_role p_role} $columns {
    set half [expr {max([half_width $n_role], [half_width $p_role])}]
    if {[llength $column_x] > 0} {
        set x [expr {$x + $previous_half + $half + $column_gap}]
        if {[llength $column_x] == 1} {set x [expr {max($x, $domain_pitch)}]}
    }
    lappend column_x $x
    set previous_half $half
}

set widest_n 0
set widest_p 0
foreach {n_role p_role} $columns {
    set widest_n [expr {max($widest_n, [lindex $size($n_role) 1])}]
    if {$p_role ne ""} {set widest_p [expr {max($widest_p, [lindex $size($p_role) 1])}]}
}
set vss_y [expr {-$widest_n - $rail_clearance}]
set vdda_y [expr {$gap_top + $widest_p + $rail_clearance}]
set n_pad 0.22
set p_pad [expr {$gap_top - 0.22}]

foreach {n_role p_role} $columns x $column_x {
    lassign $extent($n_role) -> bottom -> top
    place enable_$n_role $x [expr {-$top}]
    set strap [expr {[half_width $n_role] - 0.15}]
    set width [lindex $size($n_role) 1]
    rect m1 [expr {$x - $strap - 0.13}] $vss_y [expr {$x - $strap + 0.13}] [expr {-$width + 0.1}]
    via 1 [expr {$x + $strap}] [expr {-$width - 0.05}]
    set drain_x [expr {$x + $strap}]
    set drain_bottom [expr {-$width - 0.05}]
    set drain_top $gap_top
    if {$p_role ne ""} {
        lassign $extent($p_role) -> bottom -> top
        place enable_$p_role $x [expr {$gap_top - $bottom}]
        set p_strap [expr {[half_width $p_role] - 0.15}]
        set p_width [lindex $size($p_role) 1]
        rect m1 [expr {$x - $p_strap - 0.13}] [expr {$gap_top + $p_width - 0.1}] [expr {$x - $p_strap + 0.13}] $vdda_y
        set drain_top [expr {$gap_top + $p_width + 0.05}]
        via 1 [expr {$x + $p_strap}] $drain_top
        rect m2 $drain_x [expr {$drain_top - 0.2}] [expr {$x + $p_strap}] [expr {$drain_top + 0.2}]
    }
    rect m2 [expr {$drain_x - 0.1}] $drain_bottom [expr {$drain_x + 0.1}] $drain_top
    lappend drains $drain_x
}

# gate channel tracks on metal3
set track_names {absent vdd en enb onb offb}
set k 0
foreach name $track_names {
    set track($name) [expr {1.2 + 0.8 * $k}]
    set track_points($name) {}
    incr k
}

proc on_track {name x {from 2}} {
    global track track_points
    stack $from 3 $x $track($name)
    lappend track_points($name) $x
}

# gate pads to a track, on metal1 west of the drain's metal2
proc gate_drop {x pads drop_x to_y} {
    foreach pad_y $pads {
        rect m1 [expr {min($x - 0.1, $drop_x - 0.1)}] [expr {$pad_y - 0.08}] [expr {max($x + 0.1, $drop_x + 0.1)}] [expr {$pad_y + 0.08}]
    }
    set low [tcl::mathfunc::min {*}$pads $to_y]
    set high [tcl::mathfunc::max {*}$pads $to_y]
    rect m1 [expr {$drop_x - 0.1}] [expr {$low - 0.08}] [expr {$drop_x + 0.1}] [expr {$high + 0.08}]
}

lassign $column_x x_inv x_pull_on x_pull_off x_on x_off x_sense x_hold
lassign $drains d_inv d_pull_on d_pull_off d_on d_off d_sense d_hold

# en complement
set drop [expr {$x_inv - 0.25}]
gate_drop $x_inv [list $n_pad $p_pad] $drop $track(en)
on_track en $drop 1
on_track enb $d_inv

# level shifter, the two halves drawn alike
foreach {x drain n_gate p_gate own} [list $x_pull_on $d_pull_on en offb onb $x_pull_off $d_pull_off enb onb offb] {
    gate_drop $x $n_pad [expr {$x - 0.15}] $track($n_gate)
    on_track $n_gate [expr {$x - 0.15}] 1
    gate_drop $x $p_pad [expr {$x - 0.8}] $track($p_gate)
    on_track $p_gate [expr {$x - 0.8}] 1
    on_track $own $drain
}

# output inverters
foreach {x gate} [list $x_on onb $x_off offb] {
    gate_drop $x [list $n_pad $p_pad] [expr {$x - 0.15}] $track($gate)
    on_track $gate [expr {$x - 0.15}] 1
}

# detector
gate_drop $x_sense $n_pad [expr {$x_sense - 0.15}] $track(vdd)
on_track vdd [expr {$x_sense - 0.15}] 1
on_track absent $d_sense
gate_drop $x_hold $n_pad [expr {$x_hold - 0.15}] $track(absent)
on_track absent [expr {$x_hold - 0.15}] 1
on_track offb $d_hold

# supplies of the gate rows
set vdd_x [expr {$x_inv - 1.0}]
tie p [expr {$x_inv - 1.2}] [expr {$x_hold + 1.0}] $vss_y
tie n [expr {$x_inv - 0.6}] [expr {$x_inv + 0.6}] $vdda_y
rect m1 [expr {$vdd_x - 0.2}] [expr {$vdda_y - 0.15}] [expr {$x_inv - 0.6}] [expr {$vdda_y + 0.15}]
via 1 $vdd_x $vdda_y
rect m2 [expr {$vdd_x - 0.1}] $track(vdd) [expr {$vdd_x + 0.1}] $vdda_y
on_track vdd $vdd_x
set lv_p [half_width inv_p]
rect nwell [expr {$x_inv - 1.1}] [expr {$gap_top - 0.4}] [expr {$x_inv + $lv_p + 0.5}] [expr {$vdda_y + 0.6}]
set hv_west [expr {$x_pull_on - [half_width load] - 0.62}]
set hv_east [expr {$x_off + [half_width out_p] + 0.62}]
tie n [expr {$hv_west + 0.8}] [expr {$hv_east - 0.8}] $vdda_y
rect nwell $hv_west [expr {$gap_top - 0.62}] $hv_east [expr {$vdda_y + 0.8}]

# detector load: the units turned upright in one row, chained end to end, gates on a
# metal2 bar across their middles
lassign $extent(stack_unit) end_west side_low end_east side_high
set stack_x [expr {$x_hold + $stack_offset}]
set stack_bottom [expr {$vss_y + 1.3}]
set stack_y [expr {$stack_bottom + $end_east}]
set contact_x [expr {($side_low + $side_high) / 2.0}]
set gate_x [expr {$side_high + 0.22}]
set end_y [expr {$end_east - 0.15}]
set top_bar [expr {$stack_y + $end_east + 0.55}]
set bottom_bar [expr {$stack_y - $end_east - 0.55}]
for {set i 0} {$i < $stack_count} {incr i} {
    set x [expr {$stack_x + $i * $stack_pitch}]
    box values [snap $x]um [snap $stack_y]um [snap $x]um [snap $stack_y]um
    getcell enable_stack_unit 90 child 0 0
    set sd [expr {$x + $contact_x}]
    rect m1 [expr {$sd - 0.08}] [expr {$stack_y + $end_y}] [expr {$sd + 0.08}] [expr {$top_bar + 0.15}]
    rect m1 [expr {$sd - 0.08}] [expr {$bottom_bar - 0.15}] [expr {$sd + 0.08}] [expr {$stack_y - $end_y}]
    if {$i % 2 == 0} {
        set next [expr {$sd + $stack_pitch}]
        rect m1 [expr {$sd - 0.08}] [expr {$top_bar - 0.15}] [expr {$next + 0.08}] [expr {$top_bar + 0.15}]
    } elseif {$i < $stack_count - 1} {
        set next [expr {$sd + $stack_pitch}]
        rect m1 [expr {$sd - 0.08}] [expr {$bottom_bar - 0.15}] [expr {$next + 0.08}] [expr {$bottom_bar + 0.15}]
    }
    via 1 [expr {$x + $gate_x}] $stack_y
}
set stack_east [expr {$stack_x + ($stack_count - 1) * $stack_pitch}]
set first_sd [expr {$stack_x + $contact_x}]
set last_sd [expr {$stack_east + $contact_x}]

set vss_x [expr {$stack_x - 3.0}]
set vdda_x [expr {$stack_x - 2.0}]
rect m2 [expr {$vss_x - 0.2}] [expr {$stack_y - 0.15}] [expr {$stack_east + $gate_x}] [expr {$stack_y + 0.15}]
rect m2 [expr {$vss_x - 0.1}] $vss_y [expr {$vss_x + 0.1}] $stack_y
via 1 $vss_x $vss_y
rect m1 [expr {$x_hold + 1.0}] [expr {$vss_y - 0.15}] $vss_x [expr {$vss_y + 0.15}]

# stack ties, the lower one joined to the vdda end of the chain
set low_tie $vss_y
set high_tie [expr {$top_bar + 0.9}]
foreach y [list $low_tie $high_tie] {
    tie n [expr {$stack_x - 0.5}] [expr {$stack_east + 0.5}] $y
    rect m1 [expr {$vdda_x - 0.15}] [expr {$y - 0.15}] [expr {$stack_x - 0.5}] [expr {$y + 0.15}]
}
rect m1 [expr {$last_sd - 0.08}] $low_tie [expr {$last_sd + 0.08}] $bottom_bar
rect m1 [expr {$vdda_x - 0.15}] $low_tie [expr {$vdda_x + 0.15}] $high_tie
rect m1 $hv_east [expr {$vdda_y - 0.15}] $vdda_x [expr {$vdda_y + 0.15}]
rect m1 [expr {$hv_west + 0.8}] [expr {$vdda_y - 0.15}] $hv_east [expr {$vdda_y + 0.15}]
rect nwell [expr {$stack_x - 1.4}] [expr {$low_tie - 0.8}] [expr {$stack_east + 1.4}] [expr {$high_tie + 0.8}]

# absent from the first unit's free end
stack 1 3 $first_sd $bottom_bar
rect m3 [expr {$first_sd - 0.15}] $bottom_bar [expr {$first_sd + 0.15}] $track(absent)
lappend track_points(absent) $first_sd

# start-up capacitor over the pull-downs, plate to vss and top to offb. Its centre is
# kept on the 0.01 um grid, because a via half a grid step off loses its cut
set cap_x [expr {round(($x_pull_on + $x_off) * 50.0) / 100.0}]
set cap_y [expr {$vss_y + $cap_width / 2.0}]
place enable_start $cap_x $cap_y
stack 1 5 $cap_x $vss_y
set cap_half [expr {$cap_width / 2.0}]
rect m6 [expr {$cap_x - $cap_half}] [expr {$cap_y - $cap_half}] [expr {$cap_x + $cap_half}] [expr {$cap_y + $cap_half}]
rect m6 [expr {$cap_x - 1.0}] $cap_y [expr {$cap_x + 1.0}] $track(offb)
stack 3 6 $cap_x $track(offb)
lappend track_points(offb) $cap_x

# tracks
set en_west [expr {$x_inv - 2.0}]
lappend track_points(en) $en_west
foreach name $track_names {
    set xs [lsort -real $track_points($name)]
    rect m3 [lindex $xs 0] [expr {$track($name) - 0.15}] [lindex $xs end] [expr {$track($name) + 0.15}]
}

# ports
name_net en m3 $en_west $track(en) 1
name_net on m2 $d_on [expr {($track(absent) + $track(vdd)) / 2.0}] 1
name_net off m2 $d_off [expr {($track(absent) + $track(vdd)) / 2.0}] 1
name_net vdd m1 [expr {$x_inv + 0.3}] $vdda_y 1
name_net vdda m1 [expr {$vdda_x}] [expr {$vdda_y + 2.0}] 1
name_net vss m1 [expr {$x_inv - 0.8}] $vss_y 1

select top cell
puts "enable bbox [box values]"
gds write $output_dir/enable.gds
quit -noprompt
