set bias_netlist blocks/bias.spice
set resistor_segments 5

set output_dir build/layout
file mkdir $output_dir
drc off
snap internal
source layout/common.tcl

set devices [netlist_devices $bias_netlist]

# each cell is drawn from the first device named for it, and every other device
# placed in it must have the same size
proc size_of {name} {
    global devices
    if {![dict exists $devices $name]} {
        error "$name is not in the bias netlist"
    }
    set device [dict get $devices $name]
    set parameters [dict get $device parameters]
    list [dict get $device model] [dict get $parameters w] [dict get $parameters l]
}

proc device_cell {cell names gate_side} {
    set size [size_of [lindex $names 0]]
    foreach name $names {
        if {[size_of $name] ne $size} {
            error "$name differs in size from [lindex $names 0]"
        }
    }
    lassign $size model width length
    set diffusion [expr {$model eq "sg13_hv_nmos" ? "hvndiff" : "hvpdiff"}]
    set top [expr {$gate_side eq "top"}]
    device $cell $model $diffusion [list w $width l $length nf 1 topc $top botc [expr {!$top}] \
        viasrc 0 viadrn 0 viagate 0 doports 0]
}

set pair_names {xn1 xn2a xn2b xn2c xn2d}
set pull_names {xpd1 xpd2 xpd3 xpd4}
set extent(bias_nunit) [device_cell bias_nunit $pair_names top]
set extent(bias_off_n) [device_cell bias_off_n {xoff_vbn xoff_kick} top]
set extent(bias_punit) [device_cell bias_punit {xpb xpa xsense} bottom]
set extent(bias_off_p) [device_cell bias_off_p {xoff_vbp} bottom]
set extent(bias_kick_open) [device_cell bias_kick_open {xkick_open} bottom]
set extent(bias_kick) [device_cell bias_kick {xkick} bottom]
set extent(bias_pd_unit) [device_cell bias_pd_unit $pull_names top]
set cap_names {xpull_cap1 xpull_cap2 xpull_cap3}
set pull_cap [size_of [lindex $cap_names 0]]
foreach name $cap_names {
    if {[size_of $name] ne $pull_cap} {error "$name differs in size from xpull_cap1"}
}
lassign $pull_cap model cap_width cap_length
if {$model ne "cap_cmim" || $cap_width != $cap_length} {error "the pull-down capacitors want square cap_cmim"}
device bias_pull_cap cap_cmim mimcap [list w $cap_width l $cap_length guard 0 doports 0]

set resistor [dict get $devices xr]
if {[dict get $resistor model] ne "rppd"} {error "xr is no rppd"}
set segment_length [expr {[dict get $resistor parameters l] / $resistor_segments}]
set extent(bias_runit) [device bias_runit rppd ppolyres [list w [dict get $resistor parameters w] \
    l $segment_length guard 0 bar 0 doports 0]]
lassign $extent(bias_runit) x1 y1 x2 y2
extblock_cell $output_dir/bias_extblock.gds bias_extblock \
    [expr {$x1 - 0.18}] [expr {$y1 - 0.61}] [expr {$x2 + 0.18}] [expr {$y2 + 0.61}]

# rows: device, cell, x, then the nets of gate, west and east diffusion.
# the pair runs dummy B B A B B dummy, with A as xn1
set nmos_row {
    dummy_west bias_nunit  0.0 vss  vss    vss
    xn2a       bias_nunit  4.0 vbn  degen  vbp
    xn2b       bias_nunit  8.0 vbn  degen  vbp
    xn1        bias_nunit 12.0 vbn  vss    vbn
    xn2c       bias_nunit 16.0 vbn  degen  vbp
    xn2d       bias_nunit 20.0 vbn  degen  vbp
    dummy_east bias_nunit 24.0 vss  vss    vss
    xoff_vbn   bias_off_n 28.0 off  vss    vbn
    xoff_kick  bias_off_n 30.5 off  vss    kick
}
set pmos_row {
    xpb        bias_punit      0.0 vbp   vdda         vbp
    xpa        bias_punit      4.0 vbp   vdda         vbn
    xsense     bias_punit      8.0 vbp   vdda         kick
    xoff_vbp   bias_off_p     11.0 on    vdda         vbp
    xkick_open bias_kick_open 13.0 off   vdda         kick_source
    xkick      bias_kick      15.5 kick  kick_source  vbn
}

# bus heights (um): metal2 under the nmos row, in the gate channel and over the pmos row,
# with the substrate and well ties on metal1
set nmos_top 1.905
set pmos_bottom 7.0
set lower_bus [dict create degen -3.0 vbp -3.7 vbn -4.4 kick -5.1 vss -6.0]
set channel_bus [dict create vbn 3.0 off 3.7 on 4.4 vbp 5.1 kick 5.8]
set upper_bus [dict create vbp 17.8 vbn 18.5 kick 19.2 kick_source 19.9 vss 20.6 vdda 21.5]
set spine [dict create vbp -4.0 vbn -4.7 kick -5.4 vss -6.1]
set port_x -2.7

proc tap {bus net x} {
    global taps
    lappend taps($bus,$net) $x
}

load bias

# transistor rows
foreach {row buses} [list nmos_row $lower_bus pmos_row $upper_bus] {
    foreach {name cell x gate west east} [set $row] {
        lassign $extent($cell) x1 y1 x2 y2
        if {$row eq "nmos_row"} {
            set y [expr {$nmos_top - $y2}]
            set diffusion_edge [expr {$y + $y1 + 0.17}]
            set pad [expr {$nmos_top + 0.22}]
            set tie vss
        } else {
            set y [expr {$pmos_bottom - $y1}]
            set diffusion_edge [expr {$y + $y2 - 0.17}]
            set pad [expr {$pmos_bottom - 0.22}]
            set tie vdda
        }
        place $cell $x $y

        foreach net [list $west $east] strap [list [expr {$x + $x1 + 0.15}] [expr {$x + $x2 - 0.15}]] {
            set bus_y [dict get $buses $net]
            rect m1 [expr {$strap - 0.13}] $diffusion_edge [expr {$strap + 0.13}] $bus_y
            if {$net ne $tie} {
                via 1 $strap $bus_y
                tap [expr {$row eq "nmos_row" ? "lower" : "upper"}] $net $strap
            }
        }

        # a dummy's gate goes to its own west diffusion
        if {$gate eq $tie} {
            rect m1 [expr {$x + $x1 + 0.02}] [expr {$pad - 0.4}] $x [expr {$pad + 0.08}]
            continue
        }
        set bus_y [dict get $channel_bus $gate]
        rect m1 [expr {$x - 0.15}] [expr {min($pad, $bus_y)}] [expr {$x + 0.15}] [expr {max($pad, $bus_y)}]
        via 1 $x $bus_y
        tap channel $gate $x
    }
}

# pull-down stack, one above the other east of the pmos row, west ends at x
set pull_x [expr {17.2 - [lindex $extent(bias_pd_unit) 0]}]
set pull_y {9.0 10.6 12.2 13.8}
lassign $extent(bias_pd_unit) x1 y1 x2 y2
set pull_west [expr {$pull_x + $x1}]
set pull_east [expr {$pull_x + $x2}]
foreach y $pull_y {
    place bias_pd_unit $pull_x $y
    set contact [expr {$y + ($y1 + $y2) / 2.0}]
    rect m1 [expr {$pull_west - 0.45}] [expr {$contact - 0.08}] [expr {$pull_west + 0.26}] [expr {$contact + 0.08}]
    rect m1 [expr {$pull_east - 0.26}] [expr {$contact - 0.08}] [expr {$pull_east + 0.45}] [expr {$contact + 0.08}]
    set pull_contact([lsearch $pull_y $y]) $contact
}
set gate_offset [expr {$y2 + 0.22}]

# xpd1 drain and gates on vss, links east, west, east, and xpd4's source to kick
set first_gate [expr {[lindex $pull_y 0] + $gate_offset}]
rect m1 $pull_west [expr {$pull_contact(0) - 0.08}] [expr {$pull_west + 0.5}] [expr {$first_gate + 0.08}]
rect m1 [expr {$pull_x - 0.15}] $first_gate [expr {$pull_x + 0.15}] [dict get $upper_bus vss]
via 1 $pull_x [dict get $upper_bus vss]
tap upper vss $pull_x
foreach {from to side} [list 0 1 $pull_east 1 2 $pull_west 2 3 $pull_east] {
    set strip [expr {$side == $pull_east ? $side + 0.3 : $side - 0.3}]
    rect m1 [expr {$strip - 0.15}] [expr {$pull_contact($from) - 0.08}] [expr {$strip + 0.15}] [expr {$pull_contact($to) + 0.08}]
}
set strip [expr {$pull_west - 0.3}]
rect m1 [expr {$strip - 0.15}] [expr {$pull_contact(3) - 0.08}] [expr {$strip + 0.15}] [dict get $upper_bus kick]
via 1 $strip [dict get $upper_bus kick]
tap upper kick $strip

# inner-node capacitors over the stack, top plate to the node and the bottom plate up to
# the vss bus. pull1 and pull2 rise from their link strips; pull3 shares the east end with
# pull1, so it runs west on metal2 and rises beside its capacitor, clear of pull1's topmetal
set cap_half [expr {$cap_width / 2.0}]
set vss_bus [dict get $upper_bus vss]
foreach {node side cap_x} [list 0 $pull_east 39.5 1 $pull_west 22.0 2 $pull_east 31.5] {
    set strip [expr {$side == $pull_east ? $side + 0.3 : $side - 0.3}]
    set y [expr {round(($pull_contact($node) + $pull_contact([expr {$node + 1}])) * 50.0) / 100.0}]
    if {$node == 2} {
        set rise [expr {$cap_x + $cap_half + 1.6}]
        via 1 $strip $y
        rect m2 $rise [expr {$y - 0.15}] $strip [expr {$y + 0.15}]
        stack 2 6 $rise $y
    } else {
        set rise $strip
        stack 1 6 $rise $y
    }
    place bias_pull_cap $cap_x $y
    rect m6 [expr {$cap_x - $cap_half}] [expr {$y - $cap_half}] [expr {$cap_x + $cap_half}] [expr {$y + $cap_half}]
    rect m6 [expr {min($rise, $cap_x)}] [expr {$y - 0.9}] [expr {max($rise, $cap_x)}] [expr {$y + 0.9}]
    rect m5 [expr {$cap_x - 0.5}] $y [expr {$cap_x + 0.5}] $vss_bus
    stack 2 5 $cap_x $vss_bus
    tap upper vss $cap_x
}

# degeneration resistor, equal segments in series from degen to vss
set resistor_x 48.0
set resistor_y 4.0
set resistor_pitch 2.0
lassign $extent(bias_runit) x1 y1 x2 y2
set resistor_low [expr {$resistor_y + $y1 - 0.24}]
set resistor_high [expr {$resistor_y + $y2 + 0.24}]
for {set k 0} {$k < $resistor_segments} {incr k} {
    place bias_runit [expr {$resistor_x + $k * $resistor_pitch}] $resistor_y
    place bias_extblock [expr {$resistor_x + $k * $resistor_pitch}] $resistor_y
}
for {set k 1} {$k < $resistor_segments} {incr k} {
    set y [expr {$k % 2 ? $resistor_high : $resistor_low}]
    rect m1 [expr {$resistor_x + ($k - 1) * $resistor_pitch - 0.48}] [expr {$y - 0.145}] \
        [expr {$resistor_x + $k * $resistor_pitch + 0.48}] [expr {$y + 0.145}]
}
set resistor_end [expr {$resistor_x + ($resistor_segments - 1) * $resistor_pitch}]
set end_y [expr {$resistor_segments % 2 ? $resistor_high : $resistor_low}]
rect m2 [expr {$resistor_x - 0.15}] $resistor_low [expr {$resistor_x + 0.15}] [dict get $lower_bus degen]
tap lower degen $resistor_x
rect m2 [expr {$resistor_end - 0.15}] $end_y [expr {$resistor_end + 0.15}] [dict get $upper_bus vss]
tap upper vss $resistor_end

# buses, run west to their spine where the net leaves the band
foreach {band buses} [list lower $lower_bus channel $channel_bus upper $upper_bus] {
    dict for {net y} $buses {
        if {![info exists taps($band,$net)]} continue
        set west [tcl::mathfunc::min {*}$taps($band,$net)]
        set east [tcl::mathfunc::max {*}$taps($band,$net)]
        if {[dict exists $spine $net]} {
            set west [dict get $spine $net]
            via 2 $west $y
        } elseif {$net in {on off}} {
            set west $port_x
        }
        rect m2 [expr {$west - 0.15}] [expr {$y - 0.15}] [expr {$east + 0.15}] [expr {$y + 0.15}]
    }
}
dict for {net x} $spine {
    set ys {}
    foreach {band buses} [list lower $lower_bus channel $channel_bus upper $upper_bus] {
        if {[dict exists $buses $net] && ([info exists taps($band,$net)] || $net eq "vss")} {
            lappend ys [dict get $buses $net]
        }
    }
    rect m3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}

# substrate and well ties, and the well
set vss_y [dict get $lower_bus vss]
set vdda_y [dict get $upper_bus vdda]
tie p -3.0 32.0 $vss_y
rect m1 [expr {[dict get $spine vss] - 0.2}] [expr {$vss_y - 0.15}] -3.0 [expr {$vss_y + 0.15}]
stack 1 3 [dict get $spine vss] $vss_y
tie n -2.0 [expr {$pull_east + 0.4}] $vdda_y
rect nwell -2.6 [expr {$pmos_bottom - 0.62}] [expr {$pull_east + 1.0}] [expr {$vdda_y + 0.7}]

# ports
name_net vbp m3 [dict get $spine vbp] 0 1
name_net on m2 $port_x [dict get $channel_bus on] 1
name_net off m2 $port_x [dict get $channel_bus off] 1
name_net vdda m1 -1.8 $vdda_y 1
name_net vss m1 -2.8 $vss_y 1

select top cell
gds write $output_dir/bias.gds
quit -noprompt
