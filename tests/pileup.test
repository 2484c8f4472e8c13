package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model train.tcl]

set cases [file join $root tests cases train]

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# values on a grid of 5, each repeated by a gaussian about 1,000: FWHM 2.3548 sigma, 235.5 for 100
proc gaussian_values {{sigma 100.0}} {
    set values {}
    for {set x -1000} {$x <= 1000} {incr x 5} {
        lappend values {*}[lrepeat [expr {round(2000.0 * exp(-0.5 * ($x / $sigma) ** 2))}] [expr {1000 + $x}]]
    }
    return $values
}

# run files

test train-run-read {a run file reads whole, header, photons and edges} -body {
    set run [pileup::read_run [file join $cases run.txt]]
    list [pileup::value $run trim] [llength [dict get $run photons]] [dict get $run edges] \
        [lindex [dict get $run photons] 2]
} -result {-1 3 {2.13e-05 2.24e-05} {2.22e-05 13386.005 1 1.80e-01}}

test train-run-garbled {a photon line with no number in it fails} -body {
    pileup::read_run [file join $cases run_garbled.txt]
} -returnCodes error -match glob -result {*unread line 'photon 2.2e-05 6000.000 0 0.60e-O1'}

test train-run-cut {a run cut before its end line fails} -body {
    pileup::read_run [file join $cases run_cut.txt]
} -returnCodes error -match glob -result {*no end line*}

test train-run-count {an end line that counts other than the file holds fails} -body {
    pileup::read_run [file join $cases run_count.txt]
} -returnCodes error -match glob -result {*does not match 3 photons and 2 edges}

test train-run-missing {a missing run file fails} -body {
    pileup::read_run [file join $cases no_such_run.txt]
} -returnCodes error -match glob -result {no run file *}

test train-run-value {a header value the run lacks fails} -body {
    pileup::value [pileup::read_run [file join $cases run.txt]] gain
} -returnCodes error -result {the run has no gain}

# counting

test train-counted-known {own windows: the second photon's edge falls after the third arrives} -body {
    pileup::counted {0 1e-6 1.2e-6 3e-6 5e-6} {-1e-7 0.3e-6 0.4e-6 1.25e-6 3.9e-6 5.2e-6} 0.7e-6
} -result {1 0 1 0 1}

test train-counted-window-end {an edge exactly at the window's end belongs to no photon} -body {
    pileup::counted {0 2e-6} {0.7e-6 2.1e-6} 0.7e-6
} -result {0 1}

test train-counted-none {no edges, nothing counted} -body {
    pileup::counted {0 1e-6 2e-6} {} 0.7e-6
} -result {0 0 0}

test train-counted-window {a window of zero fails} -body {
    pileup::counted {0 1e-6} {0.3e-6} 0
} -returnCodes error -result {the window must be positive}

# widths

test train-fwhm-bins {plain histogram 1 2 4 2 1: the half level sits on the centres of the 2s} -body {
    within [pileup::fwhm {0.5 1.5 1.5 2.5 2.5 2.5 2.5 3.5 3.5 4.5} 1.0] 2.0 1e-9
} -result 1

test train-fwhm-gaussian {a gaussian of sigma 100 gives 235.5, shifted histograms of 20} -body {
    within [pileup::fwhm [gaussian_values] 20.0 8] 235.5 3.0
} -result 1

test train-fwhm-gaussian-plain {the same with one shift, the plain histogram} -body {
    within [pileup::fwhm [gaussian_values] 20.0] 235.5 6.0
} -result 1

test train-fwhm-order {the order of the values does not matter} -body {
    set values [gaussian_values]
    expr {[pileup::fwhm $values 20.0 8] == [pileup::fwhm [lreverse $values] 20.0 8]}
} -result 1

test train-fwhm-wider {a wider line of the same count gives the wider width, in either order} -body {
    set narrow [gaussian_values]
    set wide [gaussian_values 150.0]
    list [expr {[pileup::fwhm $wide 20.0 8] > [pileup::fwhm $narrow 20.0 8]}] \
        [expr {[pileup::fwhm [concat $narrow $wide] 20.0 8] == [pileup::fwhm [concat $wide $narrow] 20.0 8]}] \
        [within [pileup::fwhm $wide 20.0 8] 353.2 5.0]
} -result {1 1 1}

test train-fwhm-garbled {a value that is no number fails} -body {
    pileup::fwhm {1 2 3 4 5 6 7 8 x 10} 1.0
} -returnCodes error -result {fwhm: 'x' is no number}

test train-fwhm-few {fewer than ten values fail} -body {
    pileup::fwhm {1 2 3} 1.0
} -returnCodes error -match glob -result {fwhm needs ten or more values*}

test train-fwhm-bin {a bin of zero fails} -body {
    pileup::fwhm {1 2 3 4 5 6 7 8 9 10} 0
} -returnCodes error -result {the bin width must be positive}

test train-resample {a resample keeps the count and draws only given values} -body {
    expr {srand(3)}
    set drawn [pileup::resample {1 2 3}]
    list [llength $drawn] [expr {[llength [lsearch -all -not -inline -regexp $drawn {^[123]$}]] == 0}]
} -result {3 1}

# the record

test train-record-forward {tt unsuffixed, the others suffixed, the worst of each over the corners} -body {
    set text [train::record [file join $cases record_forward] {tt ss_cold ff_hot}]
    list [regexp -line {^pileup_loss_pct = 40$} $text] [regexp -line {^broadening_pct_ss_cold = 35$} $text] \
        [regexp -line {^photons_ff_hot = 5000$} $text] [regexp -line {^pileup_loss_pct_worst = 50$} $text] \
        [regexp -line {^pileup_loss_pct_worst_corner = ff_hot$} $text] [regexp -line {^broadening_pct_worst = 35$} $text] \
        [regexp -line {^broadening_pct_worst_corner = ss_cold$} $text] [regexp -line {^cpu_user_s_ff_hot = 201.5$} $text]
} -result {1 1 1 1 1 1 1 1}

test train-record-reverse {the same figures the other way round pick tt} -body {
    set text [train::record [file join $cases record_reverse] {tt ss_cold ff_hot}]
    list [regexp -line {^pileup_loss_pct_worst_corner = tt$} $text] [regexp -line {^broadening_pct_worst = 35$} $text] \
        [regexp -line {^broadening_pct_worst_corner = tt$} $text]
} -result {1 1 1}

test train-record-missing {a corner without figures fails the record and is named} -body {
    train::record [file join $cases record_missing] {tt ss_cold ff_hot}
} -returnCodes error -match glob -result {ff_hot failed: *figures.txt is missing*no figures from ff_hot}

test train-record-garbled {a figure that is no number fails the record} -body {
    train::record [file join $cases record_garbled] {tt ss_cold}
} -returnCodes error -match glob -result {ss_cold failed: *unread line 'broadening_pct = 3x5'*}

test train-record-untimed {a corner whose time is missing fails the record} -body {
    train::record [file join $cases record_untimed] {tt}
} -returnCodes error -match glob -result {*tt.time is missing}

cleanupTests
