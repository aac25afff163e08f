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

# level of bins 0 to points/2 in dB against the tone at bin, -400 for an empty bin;
# a real tone at the nyquist bin reads twice its amplitude there, so that bin is halved
proc levels_dbc {samples bin} {
    set points [llength $samples]
    if {![string is integer -strict $bin] || $bin < 1 || $bin >= $points / 2} {
        error "tone bin $bin lies outside 1 to [expr {$points / 2 - 1}]"
    }
    set magnitudes [spectrum $samples]
    lset magnitudes end [expr {[lindex $magnitudes end] / 2}]
    set tone [lindex $magnitudes $bin]
    if {$tone <= 0} { error "the record holds no tone at bin $bin" }
    return [lmap magnitude $magnitudes {expr {$magnitude > 0 ? 20 * log10($magnitude / $tone) : -400.0}}]
}

# lowest harmonic of the tone at bin that folds onto spur, 0 where none up to points/2 does
proc harmonic_at {points bin spur} {
    for {set n 2} {$n <= $points / 2} {incr n} {
        set folded [expr {($n * $bin) % $points}]
        if {$folded == $spur || $points - $folded == $spur} { return $n }
    }
    return 0
}

# the count largest bins other than dc and the tone as {bin harmonic dBc}, largest
# first; of equal levels the lower bin comes first
proc spurs {samples bin count} {
    set points [llength $samples]
    set levels [levels_dbc $samples $bin]
    set found {}
    for {set b 1} {$b <= $points / 2} {incr b} {
        if {$b != $bin} { lappend found [list $b [lindex $levels $b]] }
    }
    set largest {}
    foreach spur [lrange [lsort -real -decreasing -index 1 $found] 0 [expr {$count - 1}]] {
        lassign $spur spur_bin dbc
        lappend largest [list $spur_bin [harmonic_at $points $bin $spur_bin] $dbc]
    }
    return $largest
}

# largest bin other than dc and the tone, in dBc, and its harmonic
proc largest_spur {samples bin} {
    lassign [lindex [spurs $samples $bin 1] 0] spur_bin harmonic dbc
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

# last crossing of level by a curve given as rising positive frequencies and values, read
# linearly in value against log frequency between the two bracketing points. The result is
# {falls F} where the curve meets the level up to F and at no point above it, {rises F} where
# it meets the level from F to its last point, and every or none where no crossing lies
# between the points. A point exactly at the level meets it
proc last_crossing {frequencies values level} {
    if {[llength $frequencies] == 0} { error "no frequencies" }
    if {[llength $frequencies] != [llength $values]} {
        error "[llength $frequencies] frequencies against [llength $values] values"
    }
    foreach value [concat $values [list $level]] {
        if {![string is double -strict $value] || !(abs(double($value)) <= 1e308)} { error "'$value' is not a finite number" }
    }
    set previous ""
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || !($frequency > 0) || !($frequency <= 1e308)} {
            error "frequency '$frequency' is not a finite positive number"
        }
        if {$previous ne "" && $frequency <= $previous} { error "frequency $frequency does not rise from $previous" }
        set previous $frequency
    }

    set last [expr {[llength $values] - 1}]
    set ends_met [expr {[lindex $values $last] >= $level}]
    set k $last
    while {$k >= 0 && ([lindex $values $k] >= $level) == $ends_met} { incr k -1 }
    if {$k < 0} { return [expr {$ends_met ? "every" : "none"}] }

    # the crossing lies between points k and k + 1, which sit on either side of the level
    set low_frequency [lindex $frequencies $k]
    set high_frequency [lindex $frequencies [expr {$k + 1}]]
    set below [lindex $values $k]
    set above [lindex $values [expr {$k + 1}]]
    set fraction [expr {($level - $below) / double($above - $below)}]
    set frequency [expr {$low_frequency * pow($high_frequency / double($low_frequency), $fraction)}]
    return [list [expr {$ends_met ? "rises" : "falls"}] $frequency]
}

# the sampler's state from its phases at an operating point: track with p1 above 90 % of
# the supply and p2 within 10 % of ground, hold the reverse, an error for anything else
proc phase_state {supply p1 p2} {
    foreach value [list $supply $p1 $p2] {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e3} { error "'$value' is not a voltage" }
    }
    if {$supply <= 0} { error "a supply of $supply V" }
    if {$p1 > 0.9 * $supply && abs($p2) < 0.1 * $supply} { return track }
    if {$p2 > 0.9 * $supply && abs($p1) < 0.1 * $supply} { return hold }
    error "p1 at $p1 V and p2 at $p2 V with the supply at $supply V are neither track nor hold"
}
