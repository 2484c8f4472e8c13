# The model's photon train at one corner: the model bench gives the parameters and the noise bench the
# gain and the noise at s, both through signoff sim on the transistors; the train then runs in Icarus.
#
#   tclsh tcl/model/train.tcl CORNER FOLDER                 figures of one corner, also in FOLDER/figures.txt
#   tclsh tcl/model/train.tcl --record FOLDER CORNER ...    the record's lines from FOLDER/CORNER/figures.txt
#                                                           and the times in FOLDER/CORNER.time

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require measure
source [file join $root tcl model pileup.tcl]

namespace eval train {
    variable config signoff/channel.toml
    variable limits signoff/channel.limits.toml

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

    variable names {CF A_REST CF2 R2 RISE K TAU W0 Q OFFSET LSB HALF DELAY}
    variable sources {channel csa multiplier shaper discriminator rc_timer noise}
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

proc train::need {values names path} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path has no $name"
        }
    }
}

# the corner's temperature from the specification's corners
proc train::corner_temperature {corner} {
    variable limits
    global root
    set found {}
    foreach block [lrange [split [read_file [file join $root $limits]] "\["] 1 end] {
        if {[regexp {^\[corner\]\]} "\[$block"] && [regexp -line "^name\\s*=\\s*\"$corner\"" $block]} {
            if {![regexp -line {^temp\s*=\s*(-?[0-9.]+)\s*$} $block -> found]} {
                error "corner $corner has no temp in $limits"
            }
        }
    }
    if {$found eq ""} {
        error "no corner $corner in $limits"
    }
    return $found
}

# one signoff sim into its own folder, its output kept in a log there
proc train::signoff_sim {folder log args} {
    variable config
    global root
    file mkdir [file dirname $folder]
    set status [catch {exec -ignorestderr signoff sim $config {*}$args --out $folder >& $log} message]
    if {$status} {
        set tail [lrange [split [string trimright [read_file $log] "\n"] "\n"] end-9 end]
        error "signoff sim $args failed: $message\n[join $tail \n]"
    }
}

proc train::icarus {folder name top parameters} {
    variable sources
    global root
    set files [lmap source [list $top {*}$sources] {file join $root model $source.sv}]
    lappend files [file join $root rtl calibration.sv]
    set arguments [lmap {key value} $parameters {string cat -P $top. $key = $value}]
    exec iverilog -g2012 -s $top -o [file join $folder $name.vvp] {*}$arguments {*}$files 2>@1
}

proc train::vvp {folder name args} {
    set status [catch {exec vvp -n [file join $folder $name.vvp] {*}$args 2>@1} output]
    write_file [file join $folder $name.log] $output\n
    if {$status} {
        error "vvp $name failed: $output"
    }
    return $output
}

proc train::logged {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "no number for $name in the log"
    }
    return $value
}

proc train::figure {name value} {
    variable figures
    lappend figures $name $value
    puts [format "%s = %.6g" $name $value]
}

proc train::run_corner {corner folder} {
    foreach name {photons rate seed noise_seed line_kev line_share low_kev high_kev pair_ev threshold_e leakage
            window spacing step noise_step bin_e shifts resamples step_photons step_spacing step_limit_pct names
            figures} {
        variable $name
    }
    global root
    set figures {}
    file mkdir $folder
    set folder [file normalize $folder]
    cd $root
    file delete [file join $folder figures.txt]

    # model parameters and noise from the transistors at this corner
    set temperature [corner_temperature $corner]
    signoff_sim [file join $folder model_$corner] [file join $folder model.log] model --corner $corner
    set path [file join $folder model_$corner spec model $corner model_parameters.txt]
    set model [read_values $path]
    need $model $names $path

    signoff_sim [file join $folder noise_$corner] [file join $folder noise.log] noise --corner $corner \
        --at temp=$temperature
    set runs [glob -nocomplain -type d [file join $folder noise_$corner spec noise ${corner}_*]]
    if {[llength $runs] != 1} {
        error "expected one noise run folder at $corner, found [llength $runs]"
    }
    set path [file join [lindex $runs 0] post.log]
    set noise [read_values $path]
    need $noise {noise_uv gain_uv_per_e enc_e} $path
    set gain [expr {[dict get $noise gain_uv_per_e] * 1e-6}]
    set target [expr {[dict get $noise noise_uv] * 1e-6}]
    set spectrum [measure::read_raw [file join [lindex $runs 0] noise.raw]]
    set frequencies [measure::vector $spectrum frequency]
    set densities [measure::vector $spectrum onoise_spectrum]

    set parameters {}
    foreach name $names {
        lappend parameters $name [dict get $model $name]
    }

    # the noise model alone, for its scale
    set shape [list DECAY [expr {[dict get $model R2] * [dict get $model CF2]}] K [dict get $model K] \
        TAU [dict get $model TAU] W0 [dict get $model W0] Q [dict get $model Q]]
    icarus $folder noise train_noise_tb [list {*}$shape SEED $noise_seed STEP $noise_step \
        DURATION [expr {$photons / $rate}] SHORT_LAG 100e-9 LONG_LAG 300e-9]
    set log [vvp $folder noise]
    set scale [expr {$target / [logged $log rms]}]

    # the step against 1 ns, on the same photons without noise
    set amplitudes {}
    foreach trial_step [list 1e-9 $step] name {step_fine step_train} {
        icarus $folder $name train_tb [list {*}$parameters STEP $trial_step PHOTONS $step_photons \
            SPACING $step_spacing SEED $seed GAIN $gain THRESHOLD_E $threshold_e LEAKAGE $leakage WINDOW $window]
        vvp $folder $name +out=[file join $folder $name.txt]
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
        NOISE_SEED $noise_seed NOISE_SCALE $scale LINE_KEV $line_kev LINE_SHARE $line_share LOW_KEV $low_kev \
        HIGH_KEV $high_kev PAIR_EV $pair_ev GAIN $gain THRESHOLD_E $threshold_e LEAKAGE $leakage WINDOW $window]
    icarus $folder train train_tb [list {*}$common RATE $rate]
    icarus $folder spaced train_tb [list {*}$common SPACING $spacing LINE_ONLY 1]
    foreach name {train spaced} {
        vvp $folder $name +out=[file join $folder $name.txt]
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
    figure noise_uv [expr {$target * 1e6}]
    figure noise_model_uv [expr {[pileup::value $run(train) noise_v] * 1e6}]
    figure noise_temp_c $temperature
    figure noise_correlation_100ns [measure::correlation $frequencies $densities 100e-9]
    figure noise_model_correlation_100ns [logged $log correlation_short]
    figure noise_correlation_300ns [measure::correlation $frequencies $densities 300e-9]
    figure noise_model_correlation_300ns [logged $log correlation_long]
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
