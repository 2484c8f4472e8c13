# The model's photon train at one corner: the model bench gives the parameters and the noise bench the
# gain and the noise at s, both through signoff sim on the transistors; the train then runs in Icarus.
#
#   tclsh tcl/model/train.tcl CORNER FOLDER                 figures of one corner, also in FOLDER/figures.txt
#   tclsh tcl/model/train.tcl --record FOLDER CORNER ...    the record's lines from FOLDER/CORNER/figures.txt
#                                                           and the times in FOLDER/CORNER.time

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl model pileup.tcl]

namespace eval train {
    # the train
    variable photons 5000
    variable rate 1e6
    variable seed 1
    variable noise_seed 2
    variable line_kev 59.3
    variable line_share 0.25
    variable low_kev 20.0
    variable high_kev 160.0
    variable pair_ev 4.43
    variable threshold_e 3000.0
    variable leakage 50e-12
    variable window 700e-9
    variable spacing 2.5e-6
    variable step 2e-9
    variable noise_step 4e-9
    variable bin_e 60.0
    variable shifts 8
    variable resamples 50

    # the check of the step: a few photons far apart without noise, at 1 ns and at the train's step
    variable step_photons 20
    variable step_spacing 3e-6
    variable step_limit_pct 0.2

    variable sources {channel csa multiplier shaper discriminator rc_timer noise train_tb}
}

proc train::read_file {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc train::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# name = value lines, each name once; a line of another kind fails
proc train::read_values {path} {
    set values [dict create]
    foreach line [split [read_file $path] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]
                || [dict exists $values $name]} {
            error "$path: unread line '$line'"
        }
        dict set values $name $value
    }
    return $values
}

proc train::figure {name value} {
    variable figures
    lappend figures $name $value
    puts [format "%s = %.6g" $name $value]
}

proc train::run_corner {corner folder} {
    foreach name {photons rate seed noise_seed line_kev line_share low_kev high_kev pair_ev threshold_e leakage
            window spacing step noise_step bin_e shifts resamples step_photons step_spacing step_limit_pct sources
            figures} {
        variable $name
    }
    global root
    set figures {}
    file mkdir $folder
    set folder [file normalize $folder]
    cd $root
    file delete [file join $folder figures.txt]

    # model parameters and noise from the transistors at this corner, and the noise model fitted over the
    # train's length
    set parameters [model::corner_parameters $corner [file join $folder model_$corner]]
    set noise [model::corner_noise $corner [file join $folder noise_$corner]]
    set gain [dict get $noise gain]
    set fit [model::fitted_noise $folder $parameters $noise $noise_step $noise_seed [expr {$photons / $rate}]]

    # the step against 1 ns, on the same photons without noise
    set amplitudes {}
    foreach trial_step [list 1e-9 $step] name {step_fine step_train} {
        model::icarus $folder $name train_tb $sources [list {*}$parameters STEP $trial_step PHOTONS $step_photons \
            SPACING $step_spacing SEED $seed GAIN $gain THRESHOLD_E $threshold_e LEAKAGE $leakage WINDOW $window] \
            +out=[file join $folder $name.txt]
        lappend amplitudes [lmap photon [dict get [pileup::read_run [file join $folder $name.txt]] photons] {
            lindex $photon 3
        }]
    }
    if {[llength [lindex $amplitudes 0]] != $step_photons || [llength [lindex $amplitudes 1]] != $step_photons} {
        error "the runs of the step check hold other than $step_photons photons"
    }
    set step_change 0.0
    foreach fine [lindex $amplitudes 0] coarse [lindex $amplitudes 1] {
        set step_change [expr {max($step_change, abs(100.0 * ($coarse - $fine) / $fine))}]
    }
    if {$step_change >= $step_limit_pct} {
        error "the peak moves by [format %.3f $step_change]% from a 1 ns step to [expr {$step * 1e9}] ns"
    }

    # the train, and its line's photons far apart
    set common [list {*}$parameters STEP $step NOISE_STEP $noise_step PHOTONS $photons SEED $seed \
        NOISE_SEED $noise_seed SERIES [dict get $fit series] PARALLEL [dict get $fit parallel] LINE_KEV $line_kev \
        LINE_SHARE $line_share LOW_KEV $low_kev HIGH_KEV $high_kev PAIR_EV $pair_ev GAIN $gain \
        THRESHOLD_E $threshold_e LEAKAGE $leakage WINDOW $window]
    foreach name {train spaced} arguments [list [list RATE $rate] [list SPACING $spacing LINE_ONLY 1]] {
        model::icarus $folder $name train_tb $sources [list {*}$common {*}$arguments] +out=[file join $folder $name.txt]
        set run($name) [pileup::read_run [file join $folder $name.txt]]
    }

    # counting and the line's width, in electrons at the noise bench's gain
    foreach name {train spaced} {
        set list [dict get $run($name) photons]
        set arrivals [lmap photon $list {lindex $photon 0}]
        set flags [pileup::counted $arrivals [dict get $run($name) edges] $window]
        set lost($name) [expr {100.0 * ([llength $flags] - [tcl::mathop::+ {*}$flags]) / [llength $flags]}]
        set line($name) {}
        foreach photon $list flag $flags {
            if {$flag && [lindex $photon 2]} {
                lappend line($name) [expr {[lindex $photon 3] / $gain}]
            }
        }
        set width($name) [pileup::fwhm $line($name) $bin_e $shifts]
        set span($name) [expr {[lindex $arrivals end] - [lindex $arrivals 0]}]
        set count($name) [llength $list]
    }
    # spread of the widths and their ratio over resamples of both lines
    expr {srand($seed)}
    set ratios {}
    set widths(train) {}
    set widths(spaced) {}
    for {set trial 0} {$trial < $resamples} {incr trial} {
        foreach name {train spaced} {
            set trial_width($name) [pileup::fwhm [pileup::resample $line($name)] $bin_e $shifts]
            lappend widths($name) $trial_width($name)
        }
        lappend ratios [expr {100.0 * ($trial_width(train) / $trial_width(spaced) - 1.0)}]
    }

    set spaced_lines [llength [lsearch -all -index 2 [dict get $run(train) photons] 1]]
    if {$count(spaced) != $spaced_lines} {
        error "the spaced run holds $count(spaced) photons, the train $spaced_lines of the line"
    }

    figure pileup_loss_pct $lost(train)
    figure broadening_pct [expr {100.0 * ($width(train) / $width(spaced) - 1.0)}]
    figure photons $count(train)
    figure rate_mcps [expr {$rate * 1e-6}]
    figure line_kev $line_kev
    figure width_without_e $width(spaced)
    figure width_with_e $width(train)
    figure width_without_spread_e [pileup::deviation $widths(spaced)]
    figure width_with_spread_e [pileup::deviation $widths(train)]
    figure broadening_spread_pct [pileup::deviation $ratios]
    figure threshold_e $threshold_e
    figure seed $seed
    figure noise_seed $noise_seed
    figure line_share_pct [expr {100.0 * $line_share}]
    figure line_photons $spaced_lines
    figure line_counted_with [llength $line(train)]
    figure line_counted_without [llength $line(spaced)]
    figure loss_without_pct $lost(spaced)
    figure rate_drawn_mcps [expr {($count(train) - 1) / $span(train) * 1e-6}]
    figure line_e [expr {$line_kev * 1e3 / $pair_ev}]
    figure line_mean_without_e [pileup::mean $line(spaced)]
    figure line_mean_with_e [pileup::mean $line(train)]
    figure gain_uv_per_e [expr {$gain * 1e6}]
    figure noise_uv [dict get $noise noise_uv]
    figure noise_model_uv [expr {[pileup::value $run(train) noise_v] * 1e6}]
    figure noise_temp_c [dict get $noise temperature]
    foreach lag {100 300} {
        figure noise_correlation_${lag}ns [dict get $noise correlations $lag]
        figure noise_model_correlation_${lag}ns [dict get $fit statistics correlations $lag]
    }
    figure noise_model_series_pct [dict get $fit series_pct]
    figure trim_code [pileup::value $run(train) trim]
    figure step_ns [expr {$step * 1e9}]
    figure step_change_pct $step_change
    figure window_ns [expr {$window * 1e9}]
    figure bin_e $bin_e
    figure spacing_us [expr {$spacing * 1e6}]

    set text ""
    foreach {name value} $figures {
        append text [format "%s = %.6g\n" $name $value]
    }
    write_file [file join $folder figures.txt] $text
}

# the record's lines: tt's figures by their names, the other corners' with the corner's name after them,
# and the worst of two over the corners. A corner without figures fails, after lines that say why
proc train::record {folder corners} {
    set text ""
    set failed {}
    foreach corner $corners {
        set path [file join $folder $corner figures.txt]
        if {[catch {read_values $path} values($corner)]} {
            lappend failed $corner
            append text "$corner failed: $values($corner)\n"
            set log [file join $folder $corner.log]
            if {[file readable $log]} {
                foreach line [lrange [split [string trimright [read_file $log] "\n"] "\n"] end-5 end] {
                    append text "$corner: $line\n"
                }
            }
        }
    }
    if {[llength $failed]} {
        return -code error "${text}no figures from [join $failed {, }]"
    }
    variable window
    variable bin_e
    variable shifts
    variable spacing
    variable line_share
    variable line_kev
    variable low_kev
    variable high_kev
    variable pair_ev
    append text "spectrum = [format %g [expr {100 * $line_share}]]% of the photons in a line at $line_kev keV,\
        the rest from [format %g $low_kev] to [format %g $high_kev] keV with a density falling linearly to zero\
        at [format %g $high_kev] keV, $pair_ev eV per electron\n"
    append text "own_hit = a rising edge of hit from the photon's arrival to the next photon's arrival or\
        [format %g [expr {$window * 1e9}]] ns after its own, whichever is first; pile-up loss is the share of\
        photons without one\n"
    append text "amplitude = lowest s plus noise in the photon's own window, below the baseline before the train\n"
    append text "width = FWHM of the line's counted photons, from histograms of [format %g $bin_e] e- at $shifts\
        shifts averaged; without pile-up the line's photons alone [format %g [expr {$spacing * 1e6}]] us apart;\
        spread = deviation over resamples\n"
    foreach corner $corners {
        set suffix [expr {$corner eq "tt" ? "" : "_$corner"}]
        dict for {name value} $values($corner) {
            append text "$name$suffix = $value\n"
        }
        set path [file join $folder $corner.time]
        set times [lindex [split [string trim [read_file $path]] "\n"] end]
        if {[llength $times] != 3 || ![string is double -strict [lindex $times 0]]
                || ![string is double -strict [lindex $times 1]] || ![string is double -strict [lindex $times 2]]} {
            error "$path: no user, system and wall time in '$times'"
        }
        foreach name {cpu_user_s cpu_system_s wall_s} time $times {
            append text "$name$suffix = $time\n"
        }
    }
    foreach name {pileup_loss_pct broadening_pct} {
        set results {}
        foreach corner $corners {
            if {![dict exists $values($corner) $name]} {
                error "[file join $folder $corner figures.txt] has no $name"
            }
            lappend results $corner [dict get $values($corner) $name]
        }
        lassign [measure::worst $results max] corner value
        append text "${name}_worst = $value\n${name}_worst_corner = $corner\n"
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--record" && [llength $argv] >= 3} {
        if {[catch {train::record [lindex $argv 1] [lrange $argv 2 end]} text]} {
            puts stderr $text
            exit 1
        }
        puts -nonewline $text
    } elseif {[llength $argv] == 2} {
        if {[catch {train::run_corner {*}$argv} message]} {
            puts stderr "[lindex $argv 0]: $message"
            exit 1
        }
    } else {
        puts stderr "usage: tclsh tcl/model/train.tcl CORNER FOLDER | --record FOLDER CORNER ..."
        exit 2
    }
}
