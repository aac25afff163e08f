# magic's own snap command is replaced here, so a script sets 'snap internal' first
proc snap {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc area {x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
}

proc name_net {text layer x y {port 0}} {
    if {$port} {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $text c $layer
    if {$port} {
        box values [snap [expr {$x - 0.01}]]um [snap [expr {$y - 0.01}]]um \
            [snap [expr {$x + 0.01}]]um [snap [expr {$y + 0.01}]]um
        select area label
        port make
        select clear
    }
}

# one via between metal n and n+1, with pads on both
proc via {n x y} {
    set metals {m1 m2 m3 m4 m5 m6}
    set lower [lindex $metals [expr {$n - 1}]]
    set upper [lindex $metals $n]
    if {$n == 5} {
        rect m5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
        rect m6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    } else {
        rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
    }
}

# substrate or well tie strip along x, with its metal1, thin or thick oxide
proc tie {kind x1 x2 y {oxide thin}} {
    set prefix [expr {$oxide eq "thick" ? "hv" : ""}]
    set diffusion ${prefix}[expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact ${prefix}[expr {$kind eq "p" ? "psc" : "nsc"}]
    if {$oxide eq "thick"} {
        rect $diffusion [expr {$x1 - 0.1}] [expr {$y - 0.25}] [expr {$x2 + 0.1}] [expr {$y + 0.25}]
        rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.2}] [expr {$x2 + 0.05}] [expr {$y + 0.2}]
    } else {
        rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
        rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
    }
    rect $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# device cell from the kit generator, returns its diffusion box
proc device {cell kind diffusion settings} {
    load $cell
    box values 0 0 0 0
    set parameters [sg13g2::${kind}_defaults]
    foreach {key value} $settings {
        dict set parameters $key $value
    }
    sg13g2::${kind}_draw $parameters
    box values -100um -100um 100um 100um
    select area $diffusion
    set extent [select bbox]
    select clear
    return $extent
}

# devices of a netlist's subcircuit lines by name, each a dict of name, nets, model and
# its size parameters in um (w, l) or as written (ng, b); all of the file's, or one
# subcircuit's where it is named
proc netlist_devices {path {subcircuit ""}} {
    set channel [open $path]
    set devices [dict create]
    set inside [expr {$subcircuit eq ""}]
    set found $inside
    while {[gets $channel line] >= 0} {
        regsub {;.*$} $line "" line
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$subcircuit ne "" && $first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $subcircuit}]
            if {$inside} {set found 1}
            continue
        }
        if {$subcircuit ne "" && $first eq ".ends"} {set inside 0}
        if {!$inside || ![string match x* $first]} continue
        set nets {}
        set model ""
        set parameters [dict create]
        foreach field [lrange $fields 1 end] {
            if {[regexp {^(\w+)=(.*)$} $field -> key value]} {
                regsub {u$} $value "" value
                dict set parameters $key $value
            } elseif {$model eq "" && [dict size $parameters] == 0} {
                lappend nets $field
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        dict set devices [lindex $fields 0] [dict create name [lindex $fields 0] nets $nets model $model parameters $parameters]
    }
    close $channel
    if {!$found} {error "no subcircuit $subcircuit in $path"}
    return $devices
}

# magic writes rppd without its implant block (EXTBlock, GDS 111/0), so the block is a
# cell of that layer alone, written here as GDS and read back read-only, which keeps the
# layer when the block's GDS is written
proc gds_record {type data} {
    if {[string length $data] % 2} {append data \0}
    binary format SSa* [expr {[string length $data] + 4}] $type $data
}

proc extblock_cell {path cell x1 y1 x2 y2} {
    set date [binary format S12 {2000 1 1 0 0 0 2000 1 1 0 0 0}]
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    set channel [open $path wb]
    puts -nonewline $channel [join [list \
        [gds_record 0x0002 [binary format S 600]] [gds_record 0x0102 $date] [gds_record 0x0206 $cell] \
        [gds_record 0x0305 [binary format H32 3e4189374bc6a7f03944b82fa09b5a54]] \
        [gds_record 0x0502 $date] [gds_record 0x0606 $cell] [gds_record 0x0800 ""] \
        [gds_record 0x0d02 [binary format S 111]] [gds_record 0x0e02 [binary format S 0]] \
        [gds_record 0x1003 [binary format I* $points]] [gds_record 0x1100 ""] \
        [gds_record 0x0700 ""] [gds_record 0x0400 ""]] ""]
    close $channel
    gds readonly true
    gds read $path
    gds readonly false
}
