package provide measure 1.0

namespace eval measure {
    namespace export read_raw vector crossing edge peak peaking_time value_at baseline_return integral enc correlation best_fit_inl worst
    namespace export decay all_pole_fit third_order
}

# ngspice raw files

proc measure::read_raw {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set plots {}
    set position 0
    while {$position < [string length $data]} {
        set header [dict create]
        set names {}
        while 1 {
            set end [string first "\n" $data $position]
            if {$end < 0} {
                error "$path: the header ends before its data"
            }
            set line [string trimright [string range $data $position [expr {$end - 1}]] "\r"]
            set position [expr {$end + 1}]
            if {[regexp {^(Binary|Values):} $line -> form]} {
                break
            }
            if {$line eq "Variables:"} {
                dict set header reading_names 1
                continue
            }
            if {[dict exists $header reading_names] && [regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> index name kind]} {
                lappend names $name
                continue
            }
            if {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
                dict set header $key $value
            }
        }
        foreach key {Plotname Flags {No. Variables} {No. Points}} {
            if {![dict exists $header $key]} {
                error "$path: the header has no '$key'"
            }
        }
        set count [dict get $header {No. Variables}]
        set points [dict get $header {No. Points}]
        if {[llength $names] != $count} {
            error "$path: [llength $names] variables listed, $count announced"
        }
        set complex [string match *complex* [dict get $header Flags]]
        set width [expr {$complex ? 2 : 1}]

        if {$form eq "Binary"} {
            set bytes [expr {$points * $count * $width * 8}]
            if {$position + $bytes > [string length $data]} {
                error "$path: [dict get $header Plotname] holds fewer than $points points"
            }
            binary scan [string range $data $position [expr {$position + $bytes - 1}]] q* numbers
            set position [expr {$position + $bytes}]
        } else {
            set numbers {}
            set needed [expr {$points * ($count + 1)}]
            set words {}
            while {[llength $words] < $needed && $position < [string length $data]} {
                set end [string first "\n" $data $position]
                if {$end < 0} {
                    set end [string length $data]
                }
                set line [string trim [string range $data $position [expr {$end - 1}]]]
                set position [expr {$end + 1}]
                if {$line eq ""} {
                    continue
                }
                if {[regexp {^[A-Za-z]} $line]} {
                    set position [expr {$position - [string length $line] - 1}]
                    break
                }
                lappend words {*}[split [regsub -all {\s+} $line " "] " "]
            }
            if {[llength $words] < $needed} {
                error "$path: [dict get $header Plotname] holds fewer than $points points"
            }
            for {set point 0} {$point < $points} {incr point} {
                set base [expr {$point * ($count + 1)}]
                if {[lindex $words $base] != $point} {
                    error "$path: point $point is out of order"
                }
                foreach word [lrange $words [expr {$base + 1}] [expr {$base + $count}]] {
                    lappend numbers {*}[split $word ,]
                }
            }
        }
        foreach number $numbers {
            if {![string is double -strict $number]} {
                error "$path: '$number' is not a number"
            }
        }

        # columns by name; a complex column holds its magnitudes
        set columns [dict create]
        for {set index 0} {$index < $count} {incr index} {
            set column {}
            for {set point 0} {$point < $points} {incr point} {
                set at [expr {($point * $count + $index) * $width}]
                if {$complex} {
                    lassign [lrange $numbers $at [expr {$at + 1}]] real imaginary
                    lappend column [expr {hypot($real, $imaginary)}]
                } else {
                    lappend column [lindex $numbers $at]
                }
            }
            dict set columns [string tolower [lindex $names $index]] $column
        }
        lappend plots [dict create name [dict get $header Plotname] names [string tolower $names] columns $columns]
        while {$position < [string length $data] && [string index $data $position] in {"\n" "\r"}} {
            incr position
        }
    }
    if {![llength $plots]} {
        error "$path: no plot"
    }
    return $plots
}

# one column of the first plot that has it
proc measure::vector {plots name} {
    set name [string tolower $name]
    foreach plot $plots {
        if {[dict exists $plot columns $name]} {
            return [dict get $plot columns $name]
        }
    }
    error "no vector '$name' in [join [lmap plot $plots {dict get $plot name}] {, }]"
}

# pulses

# first time a waveform crosses a level within a window, rising or falling
proc measure::crossing {times values level from to direction} {
    set sign [dict get {rising 1.0 falling -1.0} $direction]
    set previous_time {}
    foreach t $times v $values {
        if {$t > $to} {
            break
        }
        if {$previous_time ne {} && $previous_time >= $from
                && $sign * ($previous - $level) < 0 && $sign * ($v - $level) >= 0} {
            return [expr {$previous_time + ($t - $previous_time) * ($level - $previous) / ($v - $previous)}]
        }
        set previous_time $t
        set previous $v
    }
    error "no $direction crossing of $level between $from and $to s"
}

# first time a step passes halfway from its first value to its last
proc measure::edge {times values} {
    set middle [expr {0.5 * ([lindex $values 0] + [lindex $values end])}]
    set rising [expr {[lindex $values end] > [lindex $values 0]}]
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach t $times v $values {
        if {($rising && $v >= $middle && $previous < $middle) || (!$rising && $v <= $middle && $previous > $middle)} {
            return [expr {$previous_time + ($t - $previous_time) * ($middle - $previous) / ($v - $previous)}]
        }
        set previous_time $t
        set previous $v
    }
    error "no step in the record"
}

# extreme of a pulse against its baseline: {time amplitude}, the amplitude positive for either polarity
proc measure::peak {times values baseline {polarity negative}} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "peak needs matching time and value lists of three points or more"
    }
    set sign [dict get {negative -1.0 positive 1.0} $polarity]
    set best 0
    set index 0
    foreach value $values {
        if {$sign * ($value - $baseline) > $sign * ([lindex $values $best] - $baseline)} {
            set best $index
        }
        incr index
    }
    if {$best == 0 || $best == [llength $values] - 1} {
        error "the pulse has its extreme at the edge of the record"
    }

    # parabola through the extreme and its neighbours
    lassign [lrange $times [expr {$best - 1}] [expr {$best + 1}]] t0 t1 t2
    lassign [lrange $values [expr {$best - 1}] [expr {$best + 1}]] v0 v1 v2
    set denominator [expr {($t0 - $t1) * ($t0 - $t2) * ($t1 - $t2)}]
    set a [expr {($t2 * ($v1 - $v0) + $t1 * ($v0 - $v2) + $t0 * ($v2 - $v1)) / $denominator}]
    set b [expr {($t2 * $t2 * ($v0 - $v1) + $t1 * $t1 * ($v2 - $v0) + $t0 * $t0 * ($v1 - $v2)) / $denominator}]
    if {$a == 0} {
        return [list $t1 [expr {$sign * ($v1 - $baseline)}]]
    }
    set time [expr {-$b / (2.0 * $a)}]
    if {$time < $t0 || $time > $t2} {
        return [list $t1 [expr {$sign * ($v1 - $baseline)}]]
    }
    set c [expr {$v1 - $a * $t1 * $t1 - $b * $t1}]
    set value [expr {$a * $time * $time + $b * $time + $c}]
    return [list $time [expr {$sign * ($value - $baseline)}]]
}

# time from the charge's edge to the extreme
proc measure::peaking_time {times values baseline edge {polarity negative}} {
    lassign [peak $times $values $baseline $polarity] time amplitude
    if {$time <= $edge} {
        error "the extreme lies before the edge at $edge s"
    }
    return [expr {$time - $edge}]
}

# value at a time, linear between samples
proc measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "$time s is outside the record"
    }
    set index 0
    foreach t $times {
        if {$t >= $time} {
            break
        }
        incr index
    }
    if {$index == 0} {
        return [lindex $values 0]
    }
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# distance from the baseline at a time, in % of the pulse amplitude
proc measure::baseline_return {times values baseline time amplitude} {
    if {$amplitude <= 0} {
        error "the amplitude must be positive"
    }
    return [expr {100.0 * abs([value_at $times $values $time] - $baseline) / $amplitude}]
}

# area under a waveform between two times, trapezoids on the samples inside
proc measure::integral {times values from to} {
    if {$from >= $to} {
        error "the window must run forward"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "the window $from to $to s is outside the record"
    }
    set points [list [list $from [value_at $times $values $from]]]
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $to [value_at $times $values $to]]
    set area 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set area [expr {$area + 0.5 * ([lindex $a 1] + [lindex $b 1]) * ([lindex $b 0] - [lindex $a 0])}]
    }
    return $area
}

# responses for the model

# exponential return to a baseline between two times: {amplitude tau}, the amplitude being the distance
# from the baseline that the fitted exponential has at the reference time
proc measure::decay {times values baseline from to reference} {
    set count 0
    set st 0.0
    set sy 0.0
    set stt 0.0
    set sty 0.0
    set sign 0
    foreach t $times v $values {
        if {$t < $from || $t > $to} {
            continue
        }
        set distance [expr {$v - $baseline}]
        set side [expr {$distance > 0 ? 1 : ($distance < 0 ? -1 : 0)}]
        if {$side == 0 || ($sign != 0 && $side != $sign)} {
            error "the record crosses its baseline at [format %.4g $t] s"
        }
        set sign $side
        set y [expr {log(abs($distance))}]
        set x [expr {$t - $reference}]
        incr count
        set st [expr {$st + $x}]
        set sy [expr {$sy + $y}]
        set stt [expr {$stt + $x * $x}]
        set sty [expr {$sty + $x * $y}]
    }
    if {$count < 3} {
        error "decay needs three or more points between $from and $to s"
    }
    set slope [expr {($count * $sty - $st * $sy) / ($count * $stt - $st * $st)}]
    if {$slope >= 0} {
        error "the record does not decay between $from and $to s"
    }
    set intercept [expr {($sy - $slope * $st) / $count}]
    return [list [expr {exp($intercept)}] [expr {-1.0 / $slope}]]
}

# all-pole fit of a low-pass response, H = k / (1 + b1 s + b2 s^2 + b3 s^3), from its real and imaginary
# parts between two frequencies: 1/H is linear in the coefficients, and each point is weighted by |H| so
# that every frequency counts by its relative error. Returns {k b1 b2 b3}
proc measure::all_pole_fit {frequencies reals imaginaries from to} {
    set pi [expr {acos(-1)}]
    foreach name {r00 r01 r11 ry0 ry1 i00 i01 i11 iy0 iy1} {
        set $name 0.0
    }
    set count 0
    foreach f $frequencies re $reals im $imaginaries {
        if {$f < $from || $f > $to} {
            continue
        }
        set magnitude2 [expr {$re * $re + $im * $im}]
        if {$magnitude2 <= 0} {
            error "the response is zero at $f Hz"
        }
        set w [expr {2 * $pi * $f}]
        set inverse_re [expr {$re / $magnitude2}]
        set inverse_im [expr {-$im / $magnitude2}]
        set weight $magnitude2

        # real part a0 - a2 w^2, imaginary part a1 w - a3 w^3
        set x0 1.0
        set x1 [expr {-$w * $w}]
        set r00 [expr {$r00 + $weight * $x0 * $x0}]
        set r01 [expr {$r01 + $weight * $x0 * $x1}]
        set r11 [expr {$r11 + $weight * $x1 * $x1}]
        set ry0 [expr {$ry0 + $weight * $x0 * $inverse_re}]
        set ry1 [expr {$ry1 + $weight * $x1 * $inverse_re}]
        set x0 $w
        set x1 [expr {-$w * $w * $w}]
        set i00 [expr {$i00 + $weight * $x0 * $x0}]
        set i01 [expr {$i01 + $weight * $x0 * $x1}]
        set i11 [expr {$i11 + $weight * $x1 * $x1}]
        set iy0 [expr {$iy0 + $weight * $x0 * $inverse_im}]
        set iy1 [expr {$iy1 + $weight * $x1 * $inverse_im}]
        incr count
    }
    if {$count < 4} {
        error "all_pole_fit needs four or more points between $from and $to Hz"
    }
    set determinant [expr {$r00 * $r11 - $r01 * $r01}]
    set a0 [expr {($ry0 * $r11 - $ry1 * $r01) / $determinant}]
    set a2 [expr {($r00 * $ry1 - $r01 * $ry0) / $determinant}]
    set determinant [expr {$i00 * $i11 - $i01 * $i01}]
    set a1 [expr {($iy0 * $i11 - $iy1 * $i01) / $determinant}]
    set a3 [expr {($i00 * $iy1 - $i01 * $iy0) / $determinant}]
    if {$a0 == 0} {
        error "the response has no gain at low frequency"
    }
    return [list [expr {1.0 / $a0}] [expr {$a1 / $a0}] [expr {$a2 / $a0}] [expr {$a3 / $a0}]]
}

# 1 + b1 s + b2 s^2 + b3 s^3 as (1 + tau s)(1 + s/(w0 q) + s^2/w0^2): {tau w0 q}. The real pole is the
# one that leaves the pair with the highest q, found by bisection between sign changes on a grid of tau
proc measure::third_order {b1 b2 b3} {
    if {$b3 <= 0 || $b1 <= 0} {
        error "not a stable third-order denominator"
    }
    set cubic {apply {{b1 b2 b3 tau} {
        set s [expr {-1.0 / $tau}]
        expr {1.0 + $b1 * $s + $b2 * $s * $s + $b3 * $s * $s * $s}
    }}}
    set best {}
    set previous_tau [expr {$b1 * 1e-4}]
    set previous [{*}$cubic $b1 $b2 $b3 $previous_tau]
    for {set step 1} {$step <= 400} {incr step} {
        set tau [expr {$b1 * 1e-4 * pow(10, $step / 100.0)}]
        set value [{*}$cubic $b1 $b2 $b3 $tau]
        if {$previous * $value <= 0} {
            set low $previous_tau
            set high $tau
            for {set iteration 0} {$iteration < 100} {incr iteration} {
                set middle [expr {sqrt($low * $high)}]
                if {[{*}$cubic $b1 $b2 $b3 $middle] * [{*}$cubic $b1 $b2 $b3 $low] <= 0} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            set root [expr {sqrt($low * $high)}]
            set c2 [expr {$b3 / $root}]
            set c1 [expr {$b1 - $root}]
            if {$c1 > 0 && $c2 > 0} {
                set q [expr {sqrt($c2) / $c1}]
                if {![llength $best] || $q > [lindex $best 2]} {
                    set best [list $root [expr {1.0 / sqrt($c2)}] $q]
                }
            }
        }
        set previous_tau $tau
        set previous $value
    }
    if {![llength $best]} {
        error "no real pole with a stable pair"
    }
    return $best
}

# noise

# equivalent noise charge: output noise density integrated over frequency, over the gain in V per electron
proc measure::enc {frequencies densities gain} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "enc needs matching frequency and density lists"
    }
    if {$gain <= 0} {
        error "the gain must be positive"
    }
    set power 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            d0 [lrange $densities 0 end-1] d1 [lrange $densities 1 end] {
        if {$f1 <= $f0} {
            error "frequencies must rise"
        }
        set power [expr {$power + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($f1 - $f0)}]
    }
    return [expr {sqrt($power) / $gain}]
}

# correlation of a noise at a time lag, from its density: the cosine transform over the power
proc measure::correlation {frequencies densities lag} {
    set power 0.0
    set shifted 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            d0 [lrange $densities 0 end-1] d1 [lrange $densities 1 end] {
        set width [expr {$f1 - $f0}]
        set power [expr {$power + 0.5 * ($d0 * $d0 + $d1 * $d1) * $width}]
        set shifted [expr {$shifted + 0.5 * ($d0 * $d0 * cos(2 * acos(-1) * $f0 * $lag)
                                             + $d1 * $d1 * cos(2 * acos(-1) * $f1 * $lag)) * $width}]
    }
    if {$power <= 0} {
        error "the noise has no power"
    }
    return [expr {$shifted / $power}]
}

# linearity

# largest distance from the least-squares line, in % of the largest amplitude
proc measure::best_fit_inl {charges amplitudes} {
    set count [llength $charges]
    if {$count < 3 || $count != [llength $amplitudes]} {
        error "best_fit_inl needs three or more matching points"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $charges y $amplitudes {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    set worst 0.0
    set full 0.0
    foreach x $charges y $amplitudes {
        set worst [expr {max($worst, abs($y - $slope * $x - $offset))}]
        set full [expr {max($full, abs($y))}]
    }
    return [list [expr {100.0 * $worst / $full}] $slope $offset]
}

# corners

# worst of {corner value ...}: the largest for a maximum, the smallest for a minimum
proc measure::worst {results bound} {
    if {![llength $results] || [llength $results] % 2} {
        error "worst needs pairs of corner and value"
    }
    set sign [dict get {max 1.0 min -1.0} $bound]
    set chosen {}
    foreach {corner value} $results {
        if {![string is double -strict $value]} {
            error "$corner has no number: '$value'"
        }
        if {![llength $chosen] || $sign * $value > $sign * [lindex $chosen 1]} {
            set chosen [list $corner $value]
        }
    }
    return $chosen
}
