# spectrum and worst-of measurements shared by the model bench, the switch screen
# and the spectrum record; each proc raises an error rather than return a guess

# one number a line; blank lines and lines starting with # are skipped
proc read_samples {path} {
    if {![file exists $path]} { error "$path is missing" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set samples {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![string is double -strict $line] || !(abs(double($line)) <= 1e308)} {
            error "$path line $number holds '$line', not a finite number"
        }
        lappend samples [expr {double($line)}]
    }
    if {[llength $samples] == 0} { error "$path holds no samples" }
    return $samples
}

# magnitudes of bins 0 to points/2 by a radix-2 fft
proc spectrum {samples} {
    set pi 3.141592653589793
    set points [llength $samples]
    set bits 0
    while {(1 << $bits) < $points} { incr bits }
    if {$points < 4 || (1 << $bits) != $points} { error "a record of $points points is not a power of two" }
    foreach value $samples {
        if {![string is double -strict $value] || $value != $value} { error "the record holds '$value'" }
    }

    set real {}
    for {set i 0} {$i < $points} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} { set reversed [expr {($reversed << 1) | (($i >> $b) & 1)}] }
        lappend real [expr {double([lindex $samples $reversed])}]
    }
    set imag [lrepeat $points 0.0]
    for {set size 2} {$size <= $points} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [expr {cos(-2 * $pi * $j / $size)}]
            set wi [expr {sin(-2 * $pi * $j / $size)}]
            for {set p $j} {$p < $points} {incr p $size} {
                set q [expr {$p + $half}]
                set xr [lindex $real $q]
                set xi [lindex $imag $q]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $p]
                set ui [lindex $imag $p]
                lset real $p [expr {$ur + $tr}]
                lset imag $p [expr {$ui + $ti}]
                lset real $q [expr {$ur - $tr}]
                lset imag $q [expr {$ui - $ti}]
            }
        }
    }
    set magnitudes {}
    for {set b 0} {$b <= $points / 2} {incr b} { lappend magnitudes [expr {hypot([lindex $real $b], [lindex $imag $b])}] }
    return $magnitudes
}

# largest bin other than dc and the tone, in dBc, and the harmonic that folds onto it
# (0 where no harmonic up to points/2 lands there)
proc largest_spur {samples bin} {
    set points [llength $samples]
    if {![string is integer -strict $bin] || $bin < 1 || $bin >= $points / 2} {
        error "tone bin $bin lies outside 1 to [expr {$points / 2 - 1}]"
    }
    # a real tone at the nyquist bin reads twice its amplitude there
    set magnitudes [spectrum $samples]
    lset magnitudes end [expr {[lindex $magnitudes end] / 2}]
    set tone [lindex $magnitudes $bin]
    if {$tone <= 0} { error "the record holds no tone at bin $bin" }
    set worst 0.0
    set worst_bin 0
    for {set b 1} {$b <= $points / 2} {incr b} {
        if {$b != $bin && [lindex $magnitudes $b] > $worst} {
            set worst [lindex $magnitudes $b]
            set worst_bin $b
        }
    }
    set harmonic 0
    for {set n 2} {$n <= $points / 2} {incr n} {
        set folded [expr {($n * $bin) % $points}]
        if {$folded == $worst_bin || $points - $folded == $worst_bin} {
            set harmonic $n
            break
        }
    }
    set dbc [expr {$worst > 0 ? 20 * log10($worst / $tone) : -400.0}]
    return [list $dbc $harmonic]
}

# signed value of the largest magnitude; the first of equal magnitudes wins
proc largest_magnitude {values} {
    if {[llength $values] == 0} { error "no values to compare" }
    set worst ""
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} { error "'$value' is not a number" }
        if {$worst eq "" || abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}
