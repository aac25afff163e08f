#!/usr/bin/env tclsh
# largest output noise contributions by device, from the integrated noise vectors that
# the noise deck writes with 'print all' after a .noise run with its summary flag

# devices as ngspice names them, type letter first (n.xdut.xbuf.xsource3.nsg13_hv_pmos, or rsrc at the top),
# grouped by the instance that the netlist repeats for one array (xbuf.xsource)
proc noise_group {device} {
    if {![regexp {^[\w.]+$} $device]} { error "'$device' is not a device name" }
    set path [split $device .]
    if {[llength $path] == 1} { return $device }
    if {[llength $path] < 3 || ![regexp {^[a-z]$} [lindex $path 0]]} { error "'$device' is not an instance path and a device" }
    set path [lrange $path 1 end-1]
    if {[lindex $path 0] eq "xdut" && [llength $path] > 1} { set path [lrange $path 1 end] }
    lset path end [regsub {\d+$} [lindex $path end] ""]

    # an extracted block's devices are numbered x0, x1 and so on, so they group as the block
    if {[lindex $path end] in {x ""} && [llength $path] > 1} { set path [lrange $path 0 end-1] }
    return [join $path .]
}

# text: 'print all' of a noise summary plot. Result: the total and a list of group and
# rms pairs, largest first. Each device's mechanisms add in quadrature, because the bare
# per-device totals that ngspice prints beside them carry the wrong names
proc noise_parts {text} {
    set total ""
    set values [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*(onoise|inoise)_total(?:_(.+?))?\s+=\s+(\S+)\s*$} $line -> kind name value]} {
            error "unparsed line '$line'"
        }
        if {![string is double -strict $value] || $value != $value || $value < 0 || $value > 1e3} {
            error "'$line' holds no noise voltage"
        }
        if {$kind eq "inoise"} { continue }
        if {$name eq ""} {
            if {$total ne ""} { error "onoise_total is given twice" }
            set total $value
        } else {
            dict lappend values $name $value
        }
    }
    if {$total eq ""} { error "no onoise_total" }
    if {$total == 0} { error "onoise_total is zero" }

    set squares [dict create]
    set devices {}
    dict for {name list} $values {
        set device [string range $name 0 [expr {[string last _ $name] - 1}]]
        if {$device eq "" || ![dict exists $values $device]} { continue }
        lappend devices $device
        set group [noise_group $device]
        if {![dict exists $squares $group]} { dict set squares $group 0.0 }
        foreach value $list { dict set squares $group [expr {[dict get $squares $group] + $value * $value}] }
    }
    dict for {name list} $values {
        set device [string range $name 0 [expr {[string last _ $name] - 1}]]
        if {$name ni $devices && ($device eq "" || ![dict exists $values $device])} {
            error "'$name' is neither a device nor one of its mechanisms"
        }
    }
    if {[dict size $squares] == 0} { error "no device mechanisms" }

    set sum 0.0
    dict for {group square} $squares { set sum [expr {$sum + $square}] }
    if {abs(sqrt($sum) - $total) > 1e-3 * $total} {
        error [format "the devices add to %.6g V but onoise_total is %.6g V" [expr {sqrt($sum)}] $total]
    }
    set parts {}
    dict for {group square} $squares { lappend parts [list $group [expr {sqrt($square)}]] }
    return [list $total [lsort -real -decreasing -index 1 $parts]]
}

proc noise_read {path} {
    if {![file isfile $path]} { error "$path is missing" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return [noise_parts $text]
}

# the noise bench's post step: the largest groups of each run, largest first, in uV rms
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "noise_parts: SIGNOFF_DIR is not set"
        exit 1
    }
    foreach {run count} {track 3 hold 6} {
        if {[catch {noise_read [file join $::env(SIGNOFF_DIR) noise_$run.txt]} result]} {
            puts stderr "noise_parts: $result"
            exit 1
        }
        set parts [lindex $result 1]
        foreach part [lrange $parts 0 [expr {$count - 1}]] {
            lassign $part group rms
            puts [format "vn_%s_%s_uvrms = %.3f" $run [string map {. _} $group] [expr {$rms * 1e6}]]
        }
    }
}
