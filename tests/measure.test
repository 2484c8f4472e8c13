package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require measure

set cases [file join $root tests cases]

proc read_corners {path} {
    set channel [open $path r]
    set results {}
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] ne "" && ![string match #* $line]} {
            lappend results {*}$line
        }
    }
    close $channel
    return $results
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# raw files

test raw-pulse {the pulse case reads whole} -body {
    set plots [measure::read_raw [file join $cases pulse.raw]]
    list [llength [measure::vector $plots time]] [llength [measure::vector $plots v(s)]]
} -result {1001 1001}

test raw-truncated {a raw file cut short fails} -body {
    measure::read_raw [file join $cases truncated.raw]
} -returnCodes error -match glob -result {*fewer than 1001 points*}

test raw-missing-vector {asking for a vector that is not there fails} -body {
    measure::vector [measure::read_raw [file join $cases pulse.raw]] v(m)
} -returnCodes error -match glob -result {no vector*}

# crossings

test crossing-rising {a rising crossing inside the window} -body {
    within [measure::crossing {0 1 2 3 4} {0 0 1 1 0} 0.5 0 4 rising] 1.5 1e-12
} -result 1

test crossing-falling {the falling one of the same record} -body {
    within [measure::crossing {0 1 2 3 4} {0 0 1 1 0} 0.5 0 4 falling] 3.5 1e-12
} -result 1

test crossing-outside {a crossing before the window is not taken} -body {
    measure::crossing {0 1 2 3 4} {0 0 1 1 1} 0.5 2 4 rising
} -returnCodes error -match glob -result {no rising crossing*}

# edges

test edge-falling {a falling step is found at its middle} -body {
    within [measure::edge {0 1e-6 1.005e-6 2e-6} {0 0 -1 -1}] 1.0025e-6 1e-12
} -result 1

test edge-none {a flat record has no edge} -body {
    measure::edge {0 1 2} {0.5 0.5 0.5}
} -returnCodes error -result {no step in the record}

# peak and peaking time

set plots [measure::read_raw [file join $cases pulse.raw]]
set times [measure::vector $plots time]
set pulse [measure::vector $plots v(s)]
set inverted [measure::vector [measure::read_raw [file join $cases pulse_inverted.raw]] v(s)]

test peak-amplitude {a negative pulse gives its amplitude} -body {
    lassign [measure::peak $times $pulse 0.70 negative] time amplitude
    within $amplitude 0.38 0.0005
} -result 1

test peaking-time {the peak comes 315 ns after the edge} -body {
    within [measure::peaking_time $times $pulse 0.70 1e-6 negative] 315e-9 1e-9
} -result 1

test peaking-time-wrong-edge {counted from the start of the record instead of the edge, the answer is off} -body {
    within [measure::peaking_time $times $pulse 0.70 0.0 negative] 315e-9 20e-9
} -result 0

test peaking-time-late-edge {an edge after the extreme fails} -body {
    measure::peaking_time $times $pulse 0.70 1.5e-6 negative
} -returnCodes error -match glob -result {*before the edge*}

test peak-inverted {the inverted pulse gives the same amplitude and time} -body {
    lassign [measure::peak $times $inverted 0.70 positive] time amplitude
    list [within $amplitude 0.38 0.0005] [within [expr {$time - 1e-6}] 315e-9 1e-9]
} -result {1 1}

test peak-wrong-sign {the inverted pulse read as negative finds no pulse} -body {
    measure::peak $times $inverted 0.70 negative
} -returnCodes error -match glob -result {*edge of the record*}

# baseline return

test baseline-return {the residual 2 us after the pulse, in % of the peak} -body {
    set x [expr {2e-6 / 315e-9}]
    set expected [expr {100.0 * pow($x, 4) * exp(4.0 * (1.0 - $x))}]
    within [measure::baseline_return $times $pulse 0.70 3e-6 0.38] $expected [expr {0.01 * $expected}]
} -result 1

test baseline-return-outside {a time past the record fails} -body {
    measure::baseline_return $times $pulse 0.70 5e-6 0.38
} -returnCodes error -match glob -result {*outside the record*}

# charge

test integral-pulse {the area of the analytic pulse against its closed form} -body {
    # the pulse is 0.38 V x^4 exp(4 (1 - x)) with x = t / 315 ns, whose area is 0.38 V 315 ns e^4 4! / 4^5
    set area [measure::integral $times $pulse 0.0 4e-6]
    set expected [expr {-0.38 * 315e-9 * exp(4.0) * 24.0 / 1024.0 + 0.70 * 4e-6}]
    within $area $expected 1e-10
} -result 1

test integral-outside {a window past the record fails} -body {
    measure::integral $times $pulse 0.0 5e-6
} -returnCodes error -match glob -result {*outside the record*}

# noise

test enc-white {1 uV/rtHz over 1 MHz is 1 mV rms, 100 e- at 10 uV/e-} -body {
    within [measure::enc {0 1e6} {1e-6 1e-6} 1e-5] 100.0 1e-6
} -result 1

test enc-band {the integral follows the band edge} -body {
    set frequencies {}
    set densities {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {$k * 1e4}]
        lappend frequencies $f
        lappend densities [expr {$f <= 1e6 ? 1e-6 : 1e-9}]
    }
    within [measure::enc $frequencies $densities 1e-5] 100.0 1.0
} -result 1

test enc-unordered {frequencies that fall fail} -body {
    measure::enc {1e6 0} {1e-6 1e-6} 1e-5
} -returnCodes error -match glob -result {*must rise*}

test correlation-band {white noise up to 1 MHz is uncorrelated 500 ns apart, and half correlated near 302 ns} -body {
    set frequencies {}
    set densities {}
    for {set k 0} {$k <= 20000} {incr k} {
        lappend frequencies [expr {$k * 50.0}]
        lappend densities 1e-6
    }
    # the correlation of band-limited white noise is sin(2 pi B t) / (2 pi B t)
    list [within [measure::correlation $frequencies $densities 500e-9] 0.0 0.001] \
        [within [measure::correlation $frequencies $densities 302e-9] [expr {sin(2 * acos(-1) * 0.302) / (2 * acos(-1) * 0.302)}] 0.001]
} -result {1 1}

# linearity

test inl-bow {a 1% bow of full scale is found} -body {
    set charges {}
    set amplitudes {}
    foreach q {4500 9000 13500 18000 22500 27000 31500 36000} {
        set x [expr {($q - 4500.0) / 31500.0}]
        lappend charges $q
        lappend amplitudes [expr {0.38 * $q / 36000.0 - 0.0152 * $x * (1.0 - $x)}]
    }
    lassign [measure::best_fit_inl $charges $amplitudes] inl slope offset
    list [expr {$inl > 0.4 && $inl < 1.1}] [within $slope [expr {0.38 / 36000.0}] 1e-7]
} -result {1 1}

test inl-line {a straight line has no nonlinearity} -body {
    lindex [measure::best_fit_inl {1 2 3 4} {0.1 0.2 0.3 0.4}] 0
} -match regexp -result {^[0-9.e-]+$}

# worst of corners

test worst-forward {the largest of unequal results} -body {
    measure::worst [read_corners [file join $cases corners_forward.txt]] max
} -result {ss_cold 180.2}

test worst-reverse {the same in the other order} -body {
    measure::worst [read_corners [file join $cases corners_reverse.txt]] max
} -result {ss_cold 180.2}

test worst-minimum {the smallest, in both orders} -body {
    list [measure::worst [read_corners [file join $cases corners_forward.txt]] min] \
        [measure::worst [read_corners [file join $cases corners_reverse.txt]] min]
} -result {{ff_hot 95.0} {ff_hot 95.0}}

test worst-garbled {a value that is no number fails} -body {
    measure::worst {tt 1.0 ss_cold nan?} max
} -returnCodes error -match glob -result {ss_cold has no number*}


# responses for the model

proc exponential {amplitude tau delay} {
    set times {}
    set values {}
    for {set i 0} {$i <= 200} {incr i} {
        set t [expr {$i * 5e-9}]
        lappend times $t
        lappend values [expr {0.7 - $amplitude * exp(-($t - $delay) / $tau)}]
    }
    list $times $values
}

test decay-known {a known exponential gives back its amplitude and time constant} -body {
    lassign [exponential 0.05 195e-9 100e-9] times values
    lassign [measure::decay $times $values 0.7 250e-9 800e-9 100e-9] amplitude tau
    list [within $amplitude 0.05 1e-9] [within $tau 195e-9 1e-15]
} -result {1 1}

test decay-reference {the amplitude is taken at the reference time, not at the window} -body {
    lassign [exponential 0.05 195e-9 100e-9] times values
    lassign [measure::decay $times $values 0.7 250e-9 800e-9 295e-9] amplitude tau
    within $amplitude [expr {0.05 / exp(1)}] 1e-9
} -result 1

test decay-crossing {a record that crosses its baseline fails} -body {
    measure::decay {0 1 2 3} {0.1 0.05 -0.02 -0.01} 0 0 3 0
} -returnCodes error -match glob -result {*crosses its baseline*}

test decay-growing {a record that grows fails} -body {
    measure::decay {0 1 2 3} {0.01 0.02 0.04 0.08} 0 0 3 0
} -returnCodes error -match glob -result {*does not decay*}

# response of k / ((1 + tau s)(1 + s/(w0 q) + s^2/w0^2)) on a grid: {frequencies reals imaginaries}
proc third_order_response {k tau w0 q} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set i 0} {$i <= 80} {incr i} {
        set f [expr {1e4 * pow(10, $i / 20.0)}]
        set w [expr {2 * acos(-1) * $f}]
        # denominator (1 + j w tau)(1 - w^2/w0^2 + j w/(w0 q))
        set are 1.0
        set aim [expr {$w * $tau}]
        set bre [expr {1.0 - $w * $w / ($w0 * $w0)}]
        set bim [expr {$w / ($w0 * $q)}]
        set dre [expr {$are * $bre - $aim * $bim}]
        set dim [expr {$are * $bim + $aim * $bre}]
        set d2 [expr {$dre * $dre + $dim * $dim}]
        lappend frequencies $f
        lappend reals [expr {$k * $dre / $d2}]
        lappend imaginaries [expr {-$k * $dim / $d2}]
    }
    list $frequencies $reals $imaginaries
}

test all-pole-known {a third-order response gives back its gain and poles} -body {
    lassign [third_order_response 2.2 120e-9 9e6 0.8] frequencies reals imaginaries
    lassign [measure::all_pole_fit $frequencies $reals $imaginaries 1e4 5e6] k b1 b2 b3
    lassign [measure::third_order $b1 $b2 $b3] tau w0 q
    list [within $k 2.2 1e-6] [within $tau 120e-9 1e-12] [within $w0 9e6 1] [within $q 0.8 1e-6]
} -result {1 1 1 1}

test all-pole-slow-pair {a pair slower than the real pole is told apart from it} -body {
    lassign [third_order_response 1.5 20e-9 4e6 1.1] frequencies reals imaginaries
    lassign [measure::all_pole_fit $frequencies $reals $imaginaries 1e4 5e6] k b1 b2 b3
    lassign [measure::third_order $b1 $b2 $b3] tau w0 q
    list [within $k 1.5 1e-6] [within $tau 20e-9 1e-12] [within $w0 4e6 1] [within $q 1.1 1e-6]
} -result {1 1 1 1}

test all-pole-few-points {a window with too few points fails} -body {
    lassign [third_order_response 2.2 120e-9 9e6 0.8] frequencies reals imaginaries
    measure::all_pole_fit $frequencies $reals $imaginaries 1e4 1.2e4
} -returnCodes error -match glob -result {*four or more points*}

test third-order-unstable {a denominator with no positive cubic term fails} -body {
    measure::third_order 1e-7 1e-14 -1e-22
} -returnCodes error -match glob -result {*not a stable*}

cleanupTests
