# counts the switch dummies (drain and source both on hold) in the extracted core and fails
# unless there are exactly as many as in the switch schematic. a missing finger is then
# caught whether or not LVS compares devices with shorted source and drain
# usage: tclsh layout/count_dummies.tcl ?extracted netlist? ?switch schematic?

proc read_cards {path} {
    if {![file readable $path]} {
        puts stderr "count_dummies: can't read $path"
        exit 2
    }
    set channel [open $path]
    set cards {}
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {[string match +* $line] && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend cards $line
        }
    }
    close $channel
    return $cards
}

# drain gate source bulk model: the card order of both the kit's MOS and Magic's output
proc count {path} {
    set transistors 0
    set dummies 0
    foreach card [read_cards $path] {
        set fields [regexp -all -inline {\S+} $card]
        if {![regexp -nocase {^[xm]} [lindex $fields 0]]} continue
        if {![regexp {^sg13_(lv|hv)_[np]mos$} [lindex $fields 5]]} continue
        incr transistors
        if {[lindex $fields 1] eq "hold" && [lindex $fields 3] eq "hold"} {
            incr dummies
        }
    }
    if {$transistors == 0} {
        puts stderr "count_dummies: no transistors in $path"
        exit 2
    }
    return $dummies
}

set extracted [expr {$argc > 0 ? [lindex $argv 0] : "build/extracted/sampler.spice"}]
set schematic [expr {$argc > 1 ? [lindex $argv 1] : "blocks/tgate.spice"}]

set expected [count $schematic]
set found [count $extracted]
puts "dummies: $found in $extracted, $expected in $schematic"
if {$expected == 0} {
    puts stderr "count_dummies: the schematic has no dummies"
    exit 2
}
if {$found != $expected} {
    puts stderr "count_dummies: FAIL"
    exit 1
}
puts "count_dummies: PASS"
