set netlist blocks/nonoverlap.spice

# pitches and clearances (um)
set column_gap 0.9
set drop_offset 0.45
set track_pitch 0.7
set track_offset 0.9
set track_space 0.3
set link_offset 0.6
set rail_clearance 1.2
set edge_margin 1.0

set output_dir build/layout
file mkdir $output_dir
drc off
snap internal
source layout/common.tcl

# ports of one subcircuit
proc subcircuit_ports {path subcircuit} {
    set channel [open $path]
    set ports {}
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $subcircuit} {
            set ports [lrange $fields 2 end]
        }
    }
    close $channel
    return $ports
}

set top_devices [netlist_devices $netlist nonoverlap]
set delay_devices [netlist_devices $netlist nonoverlap_delay]
set delay_ports [subcircuit_ports $netlist nonoverlap_delay]
set devices [dict merge $top_devices $delay_devices]

# device cells, one size each
set cells {
    en_n {xen_n}
    en_p {xen_p}
    logic_n {xg1n xg2n xna1 xna2 xnb1 xnb2 xnb3 xo1n xo3n}
    gate_p {xg1p xg2p}
    track_p {xpa1 xpa2}
    hold_p {xpb1 xpb2 xpb3}
    buffer_p {xo1p xo3p}
    output_n {xo2n xo4n}
    output_p {xo2p xo4p}
    delay_short_n {xd1n xd3n}
    delay_long_p {xd1p xd3p}
    delay_long_n {xd2n xd4n}
    delay_short_p {xd2p xd4p}
}
foreach {role names} $cells {
    set sizes {}
    foreach name $names {
        if {![dict exists $devices $name]} {error "$name is missing from $netlist"}
        set parameters [dict get $devices $name parameters]
        if {[dict exists $parameters ng] && [dict get $parameters ng] != 1} {error "$name has more than one finger"}
        lappend sizes [list [dict get $devices $name model] [dict get $parameters w] [dict get $parameters l]]
        set cell_of($name) nonoverlap_$role
    }
    if {[llength [lsort -unique $sizes]] != 1} {error "$names differ in size"}
    lassign [lindex $sizes 0] model width length
    if {$model eq "sg13_lv_nmos"} {
        set settings [list w $width l $length nf 1 topc 1 botc 0]
        set diffusion ndiff
    } elseif {$model eq "sg13_lv_pmos"} {
        set settings [list w $width l $length nf 1 topc 0 botc 1]
        set diffusion pdiff
    } else {
        error "unexpected model $model for $names"
    }
    set extent(nonoverlap_$role) [device nonoverlap_$role $model $diffusion \
        [concat $settings {viasrc 0 viadrn 0 viagate 0 doports 0}]]
    set width_of(nonoverlap_$role) $width
}

# columns west to east, an nmos below the channel and a pmos above it, each with the
# nets of its gate, west and east diffusion. the clock gate comes first, beside clk and en
set gate_columns {
    xen_n en          vss   enb         xen_p en          vdd           enb
    xg1n  clk         vss   clkb        xg2p  clk         clkb          clkb_stack
    xg2n  enb         clkb  vss         xg1p  enb         clkb_stack    vdd
    xna1  clkb        vss   first       xpa1  clkb        vdd           first_stack
    xna2  second_late vss   first       xpa2  second_late first_stack   first
    xnb3  enb         vss   second      xpb3  enb         vdd           second_stack2
    xnb1  clk         vss   second      xpb1  clk         second_stack2 second_stack
    xnb2  first_late  vss   second      xpb2  first_late  second_stack  second
}
set output_columns {
    xo1n  first       vss   first_bar   xo1p  first       vdd           first_bar
    xo2n  first_bar   vss   p1          xo2p  first_bar   vdd           p1
    xo3n  second      vss   second_bar  xo3p  second      vdd           second_bar
    xo4n  second_bar  vss   p2          xo4p  second_bar  vdd           p2
}

# delay chains, the subcircuit's stages as inverters with their nets renamed per instance
set chain_columns {}
set chain_nets {}
foreach instance {xdelay1 xdelay2} {
    if {[dict get $top_devices $instance model] ne "nonoverlap_delay"} {error "$instance is no delay chain"}
    set rename [dict create]
    foreach port $delay_ports net [dict get $top_devices $instance nets] {
        dict set rename $port $net
    }
    for {set stage 1} {[dict exists $delay_devices xd${stage}n]} {incr stage} {
        lassign [dict get $delay_devices xd${stage}n nets] n_drain n_gate n_source
        lassign [dict get $delay_devices xd${stage}p nets] p_drain p_gate p_source
        if {$n_drain ne $p_drain || $n_gate ne $p_gate || $n_source ne "vss" || $p_source ne "vdd"} {
            error "delay stage $stage is no inverter"
        }
        set row {}
        foreach net [list $n_gate $n_drain] {
            if {[dict exists $rename $net]} {
                lappend row [dict get $rename $net]
            } else {
                lappend row $instance.$net
                lappend chain_nets $instance.$net
            }
        }
        lassign $row gate output
        lappend chain_columns xd${stage}n $gate vss $output xd${stage}p $gate vdd $output
    }
}
set columns [concat $gate_columns $chain_columns $output_columns]

# column centres, each diffusion pair's wider half apart from the next by the gap, the
# gate drop west of each column
proc half_width {cell} {
    global extent
    lindex $extent($cell) 2
}
set x 0
set column_x {}
set previous_half 0
foreach {n_name n_gate n_west n_east p_name p_gate p_west p_east} $columns {
    if {$n_gate ne $p_gate} {error "$n_name and $p_name want one gate net"}
    set half [expr {max([half_width $cell_of($n_name)], [half_width $cell_of($p_name)])}]
    if {[llength $column_x] > 0} {
        set x [expr {$x + $previous_half + $column_gap + $half}]
    }
    lappend column_x $x
    lappend drop_x [expr {$x - $half - $drop_offset}]
    set previous_half $half
}
set west [expr {[lindex $drop_x 0] - $edge_margin - 0.5}]
set east [expr {[lindex $column_x end] + $previous_half + $edge_margin + 0.5}]

# connections: diffusions on their own supply go to the rail, a net on two facing pmos
# diffusions of neighbouring columns is linked over the row, every other net has a track
set points [dict create]
set k 0
foreach {n_name n_gate n_west n_east p_name p_gate p_west p_east} $columns x $column_x drop $drop_x {
    foreach row {n p} name [list $n_name $p_name] west_net [list $n_west $p_west] east_net [list $n_east $p_east] {
        set half [half_width $cell_of($name)]
        set strap [expr {$half - 0.15}]
        dict lappend points $west_net [list strap $row $k [expr {$x - $strap}] $cell_of($name)]
        dict lappend points $east_net [list strap $row $k [expr {$x + $strap}] $cell_of($name)]
    }
    dict lappend points $n_gate [list gate - $k $drop -]
    incr k
}
foreach {net x} [list clk [expr {$west + 0.2}] en [expr {$west + 0.2}] p1 [expr {$east - 0.2}] p2 [expr {$east - 0.2}]] {
    dict lappend points $net [list port - - $x -]
}
set links {}
set tracked {}
dict for {net uses} $points {
    if {$net in {vdd vss}} continue
    if {[llength $uses] == 2} {
        lassign $uses first second
        if {[lindex $first 0] eq "strap" && [lindex $second 0] eq "strap" && [lindex $first 1] eq "p"
                && [lindex $second 1] eq "p" && abs([lindex $first 2] - [lindex $second 2]) == 1} {
            lappend links $net
            continue
        }
    }
    lappend tracked $net
}

# tracks: p1 and p2 in the lowest two, the chains' inner nodes alike in the lowest, the
# others packed upward by their west ends
proc span {net} {
    global points west east
    set xs {}
    foreach use [dict get $points $net] {lappend xs [lindex $use 3]}
    list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
}
set fixed [dict create p1 0 p2 1]
foreach net $chain_nets {dict set fixed $net 0}
set order {}
foreach net $tracked {
    if {![dict exists $fixed $net]} {lappend order [list $net {*}[span $net]]}
}
set order [lsort -real -index 1 $order]
set occupied [dict create]
dict for {net row} $fixed {
    if {$net ni $tracked} continue
    set row_of($net) $row
    dict lappend occupied $row [span $net]
}
foreach entry $order {
    lassign $entry net low high
    for {set row 0} {1} {incr row} {
        set free 1
        if {[dict exists $occupied $row]} {
            foreach taken [dict get $occupied $row] {
                if {$low < [lindex $taken 1] + $track_space && $high > [lindex $taken 0] - $track_space} {set free 0}
            }
        }
        if {$free} break
    }
    set row_of($net) $row
    dict lappend occupied $row [list $low $high]
}
set rows [expr {[tcl::mathfunc::max {*}[dict keys $occupied]] + 1}]
set gap_top [expr {2 * $track_offset + ($rows - 1) * $track_pitch}]
foreach net $tracked {
    set track($net) [expr {$track_offset + $row_of($net) * $track_pitch}]
}

set widest_n 0
set widest_p 0
foreach {n_name n_gate n_west n_east p_name p_gate p_west p_east} $columns {
    set widest_n [expr {max($widest_n, $width_of($cell_of($n_name)))}]
    set widest_p [expr {max($widest_p, $width_of($cell_of($p_name)))}]
}
set vss_y [expr {-$widest_n - $rail_clearance}]
set vdd_y [expr {$gap_top + $widest_p + $rail_clearance}]
set n_pad 0.22
set p_pad [expr {$gap_top - 0.22}]

load nonoverlap

# devices, diffusion edges on the channel
foreach {n_name n_gate n_west n_east p_name p_gate p_west p_east} $columns x $column_x {
    lassign $extent($cell_of($n_name)) -> bottom -> top
    place $cell_of($n_name) $x [expr {-$top}]
    lassign $extent($cell_of($p_name)) -> bottom -> top
    place $cell_of($p_name) $x [expr {$gap_top - $bottom}]
}

# diffusion straps
foreach {net uses} $points {
    foreach use $uses {
        lassign $use kind row column x cell
        if {$kind ne "strap"} continue
        set width $width_of($cell)
        if {$row eq "n"} {
            set inner [expr {-$width + 0.1}]
            set outer [expr {-$width - 0.05}]
            set rail $vss_y
        } else {
            set inner [expr {$gap_top + $width - 0.1}]
            set outer [expr {$gap_top + $width + 0.05}]
            set rail $vdd_y
        }
        if {$net eq [expr {$row eq "n" ? "vss" : "vdd"}]} {
            rect m1 [expr {$x - 0.13}] $rail [expr {$x + 0.13}] $inner
        } elseif {$net in {vdd vss}} {
            error "$net on a diffusion of the $row row"
        } elseif {$net in $links} {
            lappend link_x($net) $x
            lappend link_top($net) [expr {$gap_top + $width}]
        } else {
            via 1 $x $outer
            rect m2 [expr {$x - 0.1}] [expr {min($outer, $track($net))}] [expr {$x + 0.1}] [expr {max($outer, $track($net))}]
            via 2 $x $track($net)
        }
    }
}

# stack nodes, linked over the pmos row
foreach net $links {
    set y [expr {[tcl::mathfunc::max {*}$link_top($net)] + $link_offset}]
    foreach x $link_x($net) top $link_top($net) {
        rect m1 [expr {$x - 0.13}] [expr {$top - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    set xs [lsort -real $link_x($net)]
    rect m1 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.13}]
}

# gates: both pads to a drop west of the column, and on to the net's track or rail
foreach {n_name n_gate n_west n_east p_name p_gate p_west p_east} $columns x $column_x drop $drop_x {
    set net $n_gate
    foreach pad_y [list $n_pad $p_pad] {
        rect m1 [expr {$drop - 0.1}] [expr {$pad_y - 0.08}] [expr {$x + 0.1}] [expr {$pad_y + 0.08}]
    }
    set low [expr {$net eq "vss" ? $vss_y : $n_pad - 0.08}]
    set high [expr {$net eq "vdd" ? $vdd_y : $p_pad + 0.08}]
    rect m1 [expr {$drop - 0.1}] $low [expr {$drop + 0.1}] $high
    if {$net ni {vdd vss}} {stack 1 3 $drop $track($net)}
}

# tracks as tall as their via pads, and pads closer than a track pitch joined on metal2
foreach net $tracked {
    set y $track($net)
    lassign [span $net] low high
    rect m3 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
    set xs {}
    foreach use [dict get $points $net] {
        if {[lindex $use 0] ne "port"} {lappend xs [lindex $use 3]}
    }
    set xs [lsort -real $xs]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left < $track_pitch} {rect m2 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]}
    }
}

# rails with their ties, the n-well over the pmos row
rect m1 $west [expr {$vss_y - 0.2}] $east [expr {$vss_y + 0.2}]
rect m1 $west [expr {$vdd_y - 0.2}] $east [expr {$vdd_y + 0.2}]
tie p [expr {$west + 0.5}] [expr {$east - 0.5}] $vss_y
tie n [expr {$west + 0.5}] [expr {$east - 0.5}] $vdd_y
rect nwell $west [expr {$gap_top - 0.4}] $east [expr {$vdd_y + 0.6}]

# ports
name_net clk m3 [expr {$west + 0.2}] $track(clk) 1
name_net en m3 [expr {$west + 0.2}] $track(en) 1
name_net p1 m3 [expr {$east - 0.2}] $track(p1) 1
name_net p2 m3 [expr {$east - 0.2}] $track(p2) 1
name_net vdd m1 [expr {$west + 0.15}] $vdd_y 1
name_net vss m1 [expr {$west + 0.15}] $vss_y 1

select top cell
puts "nonoverlap bbox [box values]"
gds write $output_dir/nonoverlap.gds
quit -noprompt
