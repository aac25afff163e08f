set blocks {sampler nonoverlap buffer bias enable}

# rings, from the inside out, and their pitch (um)
set rings {vdd vdda vss}
set ring_width 2.0
set ring_gap 1.5
set ring_margin 3.0

# channel between the sampler and the buffer, and the column east of the buffer
set channel 5.2
set column_gap 8.0
set block_gap 3.0

set output_dir build/layout
file mkdir $output_dir
drc off
snap internal
source layout/common.tcl

# names of the structures in a GDS file
proc gds_cells {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set names {}
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Su length
        binary scan $data @[expr {$offset + 2}]Su type
        if {$length < 4} {error "$path is not a GDS stream at byte $offset"}
        if {$type == 0x0606} {
            lappend names [string trimright [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]] \0]
        }
        incr offset $length
    }
    return $names
}

# Magic only warns when a GDS read replaces a cell that is already loaded, and the
# block read first would then take the other's geometry, so the names are checked first
foreach block $blocks {
    set path $output_dir/$block.gds
    if {![file exists $path]} {error "$path is missing: run make layout-$block"}
    set loaded [cellname list allcells]
    foreach cell [gds_cells $path] {
        if {$cell in $loaded} {error "cell $cell of $path already exists"}
    }
    gds readonly true
    gds read $path
    gds readonly false
}

# block outlines and pins in the block's own frame
proc outline {block} {
    load $block
    select top cell
    set extent [box values]
    select clear
    return $extent
}

proc pin {block name} {
    load $block
    box values 1000um 1000um 1000um 1000um
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 >= 1000} {error "$block has no pin $name"}
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

foreach block $blocks {
    set extent($block) [outline $block]
}

# placement: origin and turn of each block, and its points in the top frame
proc put {block x y turn} {
    global placed
    set x [expr {round($x * 100) / 100.0}]
    set y [expr {round($y * 100) / 100.0}]
    set placed($block) [list $x $y $turn]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $block $turn child 0 0
}

# points in the top frame are kept on the 0.01 um grid, because Magic writes no cut for
# a via whose centre is half a grid step off
proc at {block x y} {
    global placed
    lassign $placed($block) origin_x origin_y turn
    set sign [expr {$turn == 180 ? -1 : 1}]
    list [expr {round(($origin_x + $sign * $x) * 100) / 100.0}] [expr {round(($origin_y + $sign * $y) * 100) / 100.0}]
}

proc pin_at {block name {dx 0} {dy 0}} {
    global local
    lassign $local($block.$name) x y
    at $block [expr {$x + $dx}] [expr {$y + $dy}]
}

proc extent_at {block} {
    global extent
    lassign $extent($block) x1 y1 x2 y2
    lassign [at $block $x1 $y1] a b
    lassign [at $block $x2 $y2] c d
    list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]
}

# pin positions are read before the top cell is opened, because findlabel works in the
# loaded cell
foreach {block name} {
    sampler hold sampler vin sampler p1 sampler p2 sampler vdd sampler vss
    nonoverlap clk nonoverlap en nonoverlap p1 nonoverlap p2 nonoverlap vdd nonoverlap vss
    buffer inp buffer inn buffer out buffer vbp buffer off buffer vdda buffer vss
    bias vbp bias on bias off bias vdda bias vss
    enable en enable on enable off enable vdd enable vdda enable vss
} {
    set local($block.$name) [pin $block $name]
}

# far ends of the buffer's vss and out spines
proc paint_span {block layer x1 y1 x2 y2} {
    load $block
    area $x1 $y1 $x2 $y2
    select area $layer
    set span [select bbox]
    select clear
    return $span
}
foreach net {vss out} {
    lassign $local(buffer.$net) x
    set span($net) [paint_span buffer m3 [expr {$x - 0.05}] -1000 [expr {$x + 0.05}] 1000]
}

# the buffer's input pair taps, east along its input buses and clear of the tail spine
set inp_tap [list [expr {[lindex $local(buffer.inp) 0] + 5.955}] [lindex $local(buffer.inp) 1]]
set inn_tap [list [expr {[lindex $local(buffer.inn) 0] + 5.625}] [lindex $local(buffer.inn) 1]]

load quellis_th

# the sampler at the origin; the buffer turned over above it with its input tap straight
# over the sampler's hold pin, so the hold node is one vertical metal4 run
put sampler 0 0 0
lassign $extent(sampler) sampler_west -> -> sampler_north
lassign $local(sampler.hold) hold_x hold_y
lassign $extent(buffer) -> -> -> buffer_north
set buffer_x [expr {$hold_x + [lindex $inp_tap 0]}]
set buffer_y [expr {$sampler_north + $channel + $buffer_north}]
put buffer $buffer_x $buffer_y 180

# the clock generator west of the sampler, its phases level with the sampler's
lassign $extent(nonoverlap) -> -> nov_east
set nov_x [expr {$sampler_west - $block_gap - $nov_east}]
set nov_y [expr {[lindex $local(sampler.p1) 1] - [lindex $local(nonoverlap.p1) 1]}]
put nonoverlap $nov_x $nov_y 0

# bias level with the buffer's vbp bus, enable above it
lassign [extent_at buffer] -> -> buffer_east_edge
set column_x [expr {$buffer_east_edge + $column_gap}]
lassign $extent(bias) bias_west
lassign [at buffer {*}$local(buffer.vbp)] -> vbp_y
put bias [expr {$column_x - $bias_west}] [expr {$vbp_y - [lindex $local(bias.vbp) 1]}] 0
lassign [extent_at bias] -> -> -> bias_top
lassign $extent(enable) enable_west enable_south
put enable [expr {$column_x - $enable_west}] [expr {$bias_top + $block_gap - $enable_south}] 0

# hold, from the sampler's hold pin up to the buffer's positive input
lassign [at buffer {*}$inp_tap] inp_x inp_y
stack 2 4 $hold_x $hold_y
stack 2 4 $inp_x $inp_y
rect m4 [expr {$hold_x - 0.2}] $hold_y [expr {$hold_x + 0.2}] $inp_y

# unity gain: the negative input joined to the output spine on metal3
lassign [at buffer {*}$inn_tap] inn_x inn_y
lassign [pin_at buffer out] out_x out_y
via 2 $inn_x $inn_y
rect m3 [expr {min($inn_x, $out_x) - 0.15}] [expr {$inn_y - 0.15}] [expr {max($inn_x, $out_x) + 0.15}] [expr {$inn_y + 0.15}]

# phases, straight across the gap
foreach phase {p1 p2} {
    lassign [pin_at nonoverlap $phase] from_x from_y
    lassign [pin_at sampler $phase] to_x to_y
    if {abs($from_y - $to_y) > 0.001} {error "$phase pins are not level"}
    rect m3 $from_x [expr {$from_y - 0.15}] $to_x [expr {$from_y + 0.15}]
}

# column straps east of the buffer: vss, vdda, then en
set vss_strap [expr {$buffer_east_edge + 1.5}]
set vdda_strap [expr {$buffer_east_edge + 4.0}]
set en_track [expr {$buffer_east_edge + 6.0}]

# bias current, on metal2 along the buffer's vbp bus
lassign [pin_at buffer vbp] vbp_x vbp_y
lassign [pin_at bias vbp] bias_vbp_x bias_vbp_y
rect m2 $vbp_x [expr {$vbp_y - 0.2}] $bias_vbp_x [expr {$vbp_y + 0.2}]
via 2 $bias_vbp_x $bias_vbp_y

# on and off down the column on metal4, taken from the enable block below its gate tracks
lassign [pin_at enable on 0 -1.2] on_x on_y
lassign [pin_at enable off 0 -1.2] off_x off_y
lassign [pin_at bias on] bias_on_x bias_on_y
lassign [pin_at bias off] bias_off_x bias_off_y
foreach {x y to_x to_y} [list $on_x $on_y $bias_on_x $bias_on_y $off_x $off_y $bias_off_x $bias_off_y] {
    stack 2 4 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$to_y - 0.2}] [expr {$x + 0.2}] $y
    rect m4 $to_x [expr {$to_y - 0.2}] $x [expr {$to_y + 0.2}]
    stack 2 4 $to_x $to_y
}

# off to the buffer: metal4 out of the buffer, metal3 across the straps, then up to
# the enable block's off track
lassign [pin_at buffer off 2.2 0] buffer_off_x buffer_off_y
set hop_x [expr {$buffer_east_edge - 0.6}]
stack 2 4 $buffer_off_x $buffer_off_y
rect m4 $buffer_off_x [expr {$buffer_off_y - 0.2}] $hop_x [expr {$buffer_off_y + 0.2}]
via 3 $hop_x $buffer_off_y
rect m3 $hop_x [expr {$buffer_off_y - 0.15}] $off_x [expr {$buffer_off_y + 0.15}]
via 3 $off_x $buffer_off_y
rect m4 [expr {$off_x - 0.2}] $off_y [expr {$off_x + 0.2}] $buffer_off_y

# en: the channel track west to the pin, down to the clock generator and up to the
# enable block
set en_y [expr {$sampler_north + $channel / 2.0}]
lassign [pin_at nonoverlap en] nov_en_x nov_en_y
lassign [pin_at enable en] enable_en_x enable_en_y
set en_drop [expr {$nov_en_x - 1.5}]
rect m3 $en_drop [expr {$en_y - 0.15}] $en_track [expr {$en_y + 0.15}]
via 3 $en_drop $en_y
rect m4 [expr {$en_drop - 0.2}] $nov_en_y [expr {$en_drop + 0.2}] $en_y
via 3 $en_drop $nov_en_y
rect m3 $en_drop [expr {$nov_en_y - 0.15}] $nov_en_x [expr {$nov_en_y + 0.15}]
via 3 $en_track $en_y
rect m4 [expr {$en_track - 0.2}] $en_y [expr {$en_track + 0.2}] $enable_en_y
via 3 $en_track $enable_en_y
rect m3 $en_track [expr {$enable_en_y - 0.15}] $enable_en_x [expr {$enable_en_y + 0.15}]

# rings around everything placed so far
select top cell
lassign [box values] core_west core_south core_east core_north
select clear
set core_west [expr {min($core_west, $en_drop - 1.0)}]
set k 0
foreach net $rings {
    set offset [expr {$ring_margin + $k * ($ring_width + $ring_gap) + $ring_width / 2.0}]
    set ring($net) [list [expr {$core_west - $offset}] [expr {$core_south - $offset}] \
        [expr {$core_east + $offset}] [expr {$core_north + $offset}]]
    incr k
}
set half [expr {$ring_width / 2.0}]
foreach net $rings {
    lassign $ring($net) west south east north
    rect m3 [expr {$west - $half}] [expr {$south - $half}] [expr {$east + $half}] [expr {$south + $half}]
    rect m3 [expr {$west - $half}] [expr {$north - $half}] [expr {$east + $half}] [expr {$north + $half}]
    rect m4 [expr {$west - $half}] [expr {$south - $half}] [expr {$west + $half}] [expr {$north + $half}]
    rect m4 [expr {$east - $half}] [expr {$south - $half}] [expr {$east + $half}] [expr {$north + $half}]
    foreach {x y} [list $west $south $west $north $east $south $east $north] {
        foreach dx {-0.5 0.5} {
            foreach dy {-0.5 0.5} {
                via 3 [expr {$x + $dx}] [expr {$y + $dy}]
            }
        }
    }
}
lassign $ring(vss) edge_west edge_south edge_east edge_north
set edge_west [expr {$edge_west - $half}]
set edge_south [expr {$edge_south - $half}]
set edge_east [expr {$edge_east + $half}]
set edge_north [expr {$edge_north + $half}]

# a supply pin to its ring: metal4 up or down to a north or south side, metal3 across to
# a west or east side, with two vias on the ring
proc to_ring {net x y side {from 1}} {
    global ring
    lassign $ring($net) west south east north
    switch $side {
        north - south {
            set ring_y [expr {$side eq "north" ? $north : $south}]
            stack $from 4 $x $y
            rect m4 [expr {$x - 0.3}] [expr {min($y, $ring_y)}] [expr {$x + 0.3}] [expr {max($y, $ring_y)}]
            via 3 $x [expr {$ring_y - 0.45}]
            via 3 $x [expr {$ring_y + 0.45}]
        }
        west - east {
            set ring_x [expr {$side eq "west" ? $west : $east}]
            stack $from 3 $x $y
            rect m3 [expr {min($x, $ring_x)}] [expr {$y - 0.3}] [expr {max($x, $ring_x)}] [expr {$y + 0.3}]
            via 3 [expr {$ring_x - 0.45}] $y
            via 3 [expr {$ring_x + 0.45}] $y
        }
    }
}

# column straps from the bias block to the north side of their rings, and taps onto them
lassign [pin_at bias vss] -> strap_low
foreach {net x} [list vss $vss_strap vdda $vdda_strap] {
    rect m4 [expr {$x - 0.5}] [expr {$strap_low - 1.0}] [expr {$x + 0.5}] [lindex $ring($net) 3]
    via 3 $x [expr {[lindex $ring($net) 3] - 0.45}]
    via 3 $x [expr {[lindex $ring($net) 3] + 0.45}]
}
proc to_strap {x y strap {from 1}} {
    stack $from 3 $x $y
    rect m3 [expr {min($x, $strap)}] [expr {$y - 0.3}] [expr {max($x, $strap)}] [expr {$y + 0.3}]
    via 3 $strap $y
}
foreach {block net strap} [list bias vss $vss_strap bias vdda $vdda_strap] {
    lassign [pin_at $block $net] x y
    to_strap $x $y $strap
}

# the enable block's vss strip carried west of its last source strap first
lassign [pin_at enable vss] x y
rect m1 [expr {$x - 1.2}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
to_strap [expr {$x - 1.0}] $y $vss_strap
lassign [pin_at buffer vdda] spine_x spine_y
to_strap $spine_x [expr {$spine_y + 20.0}] $vdda_strap 3

# supplies straight to the rings
foreach {block net side} {
    enable vdd north enable vdda north nonoverlap vdd west nonoverlap vss west sampler vdd west sampler vss west
} {
    lassign [pin_at $block $net] x y
    to_ring $net $x $y $side
}

# the buffer's vss spine from its far end, clear of the buffer's own metal4
lassign [at buffer [lindex $local(buffer.vss) 0] [lindex $span(vss) 1]] x y
to_ring vss $x [expr {$y - 0.3}] north 3

# pins on the edge: signals on metal3 to the west and metal4 to the south and north,
# vdd and vdda as their straps carried out to the edge, vss on its ring
proc edge_pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    name_net $name $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 1
}
lassign [pin_at nonoverlap clk] clk_x clk_y
edge_pin clk m3 $edge_west [expr {$clk_y - 0.15}] $clk_x [expr {$clk_y + 0.15}]
edge_pin en m3 $edge_west [expr {$en_y - 0.15}] $en_drop [expr {$en_y + 0.15}]
lassign [pin_at sampler vin] vin_x vin_y
via 3 $vin_x $vin_y
edge_pin vin m4 [expr {$vin_x - 0.2}] $edge_south [expr {$vin_x + 0.2}] $vin_y
lassign [at buffer [lindex $local(buffer.out) 0] [lindex $span(out) 1]] vout_x vout_y
set vout_y [expr {$vout_y - 0.3}]
via 3 $vout_x $vout_y
edge_pin vout m4 [expr {$vout_x - 0.2}] $vout_y [expr {$vout_x + 0.2}] $edge_north
lassign [pin_at sampler vdd] -> vdd_y
edge_pin vdd m3 $edge_west [expr {$vdd_y - 0.3}] [lindex $ring(vdd) 0] [expr {$vdd_y + 0.3}]
edge_pin vdda m4 [expr {$vdda_strap - 0.5}] [lindex $ring(vdda) 3] [expr {$vdda_strap + 0.5}] $edge_north
set vss_middle [expr {($edge_west + $edge_east) / 2.0}]
edge_pin vss m3 [expr {$vss_middle - 1.0}] $edge_south [expr {$vss_middle + 1.0}] [expr {$edge_south + $ring_width}]

select top cell
puts "quellis_th bbox [box values]"
gds write $output_dir/quellis_th.gds
lef write $output_dir/quellis_th.lef -hide
quit -noprompt
