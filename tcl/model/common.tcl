set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require measure

namespace eval model {
    variable root $::root
    variable config signoff/channel.toml
    variable limits signoff/channel.limits.toml
    variable parameter_names {CF A_REST CF2 R2 RISE K TAU W0 Q OFFSET LSB HALF DELAY}
    variable chain {csa multiplier shaper discriminator rc_timer channel}

    # lags of the noise's correlation in ns; the noise model is fitted at the middle one
    variable noise_lags {100 300 600}
    variable fitted_lag [lindex $noise_lags 1]
}

# running the benches

# one bench of the sign-off at one corner; the text it printed, or an error with its end
proc model::signoff_bench {bench corner out args} {
    variable root
    variable config
    set command [list signoff sim $config $bench --corner $corner --out $out {*}$args]
    if {[catch {exec -ignorestderr {*}$command < /dev/null 2>@1} output]} {
        set lines [split [string trim $output] "\n"]
        error "[join $command] failed:\n[join [lrange $lines end-19 end] \n]"
    }
    return $output
}

# the figures of one run in signoff's output, 'BENCH CORNER[ NAME=VALUE]: figure=value, ...'
proc model::bench_figures {output bench corner} {
    set found {}
    foreach line [split $output "\n"] {
        if {[regexp "^[string map {. \\.} $bench] ${corner}(?: \[^:\]*)?: (.*)$" $line -> list]} {
            lappend found $list
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] result lines of $bench at $corner, not 1"
    }
    set figures [dict create]
    foreach item [split [lindex $found 0] ","] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $item -> name value]} {
            error "$bench at $corner: unread figure '[string trim $item]'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc model::figure {figures name} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        error "no number for $name"
    }
    return [dict get $figures $name]
}

# the corner's temperature from the specification's corners
proc model::corner_temperature {corner} {
    variable root
    variable limits
    set channel [open [file join $root $limits] r]
    set text [read $channel]
    close $channel
    set found {}
    foreach block [lrange [split $text "\["] 1 end] {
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

# the parameters that the model bench wrote, 'NAME = value', each of the channel model's names once
proc model::read_parameters {path} {
    variable parameter_names
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set parameters [dict create]
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: unread line '$line'"
        }
        if {[dict exists $parameters $name]} {
            error "$path gives $name twice"
        }
        dict set parameters $name $value
    }
    foreach name $parameter_names {
        if {![dict exists $parameters $name]} {
            error "$path has no $name"
        }
    }
    return $parameters
}

# the model bench at a corner, and the parameters it wrote for the channel model
proc model::corner_parameters {corner out} {
    signoff_bench model $corner $out
    read_parameters [file join $out spec model $corner model_parameters.txt]
}

# a model top compiled with its parameters and run in Icarus with the plusargs given, as folder/name.vvp
# and name.log; the text it printed
proc model::icarus {folder name top files parameters args} {
    variable root
    set sources [lmap file $files {file join $root model $file.sv}]
    lappend sources [file join $root rtl calibration.sv]
    set arguments {}
    dict for {parameter value} $parameters {
        lappend arguments -P$top.$parameter=$value
    }
    set image [file join $folder $name.vvp]
    exec iverilog -g2012 -s $top -o $image {*}$arguments {*}$sources 2>@1
    if {[catch {exec vvp -n $image {*}$args 2>@1} log]} {
        error "vvp $name.vvp failed:\n$log"
    }
    set channel [open [file join $folder $name.log] w]
    puts $channel $log
    close $channel
    return $log
}

# a number that a model printed as 'name = value'
proc model::logged {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
        error "the log has no number for $name"
    }
    return $value
}

# measurements

# the lines 'sample INDEX offset_v V trim CODE clocks N error_v V' of a threshold run, which must count up
# from 0 to the 'samples N' that closes it
proc model::sample_lines {log} {
    set samples {}
    set total {}
    foreach line [split $log "\n"] {
        if {[regexp {^samples (\d+)\s*$} $line -> total]} {
            continue
        }
        if {![string match "sample *" $line]} {
            continue
        }
        if {![regexp {^sample (\d+) offset_v (\S+) trim (-?\d+) clocks (\d+) error_v (\S+)\s*$} $line \
                -> index offset code clocks error]
                || ![string is double -strict $offset] || ![string is double -strict $error]} {
            error "unread sample line '$line'"
        }
        if {$index != [llength $samples]} {
            error "sample $index where [llength $samples] was due"
        }
        lappend samples [dict create offset $offset code $code clocks $clocks error $error]
    }
    if {$total eq ""} {
        error "the run did not end: no 'samples N' line after [llength $samples] samples"
    }
    if {$total != [llength $samples]} {
        error "the run gives $total samples and prints [llength $samples]"
    }
    return $samples
}

# worst (the value of the largest magnitude, with its sign), rms about zero, mean, and the share in % of
# the values whose magnitude is above each bound
proc model::statistics {values bounds} {
    if {![llength $values]} {
        error "no values"
    }
    set worst {}
    set sum 0.0
    set power 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
        }
        set sum [expr {$sum + $value}]
        set power [expr {$power + $value * $value}]
    }
    set count [llength $values]
    set result [dict create worst $worst rms [expr {sqrt($power / $count)}] mean [expr {$sum / $count}]]
    foreach bound $bounds {
        set over 0
        foreach value $values {
            if {abs($value) > $bound} {
                incr over
            }
        }
        dict set result over_$bound [expr {100.0 * $over / $count}]
    }
    return $result
}

# the noise bench at the corner's own temperature: its figures, the gain in V/e-, and the rms and the
# correlation at each lag from the .noise of s in its noise.raw
proc model::corner_noise {corner out} {
    set temperature [corner_temperature $corner]
    set figures [bench_figures [signoff_bench noise $corner $out --at temp=$temperature] noise $corner]
    set raw [glob -nocomplain [file join $out spec noise * noise.raw]]
    if {[llength $raw] != 1} {
        error "[llength $raw] noise.raw files under $out, not 1"
    }
    set noise [noise_target [lindex $raw 0]]
    set noise_uv [figure $figures noise_uv]
    if {abs([dict get $noise rms] * 1e6 - $noise_uv) > 1e-3 * $noise_uv} {
        error "noise.raw gives [dict get $noise rms] V rms, the bench $noise_uv uV"
    }
    dict set noise temperature $temperature
    dict set noise noise_uv $noise_uv
    dict set noise gain [expr {[figure $figures gain_uv_per_e] * 1e-6}]
    return $noise
}

# rms and correlation at each lag of the output noise spectrum in a raw file of .noise
proc model::noise_target {path} {
    variable noise_lags
    set plots [measure::read_raw $path]
    set frequencies [measure::vector $plots frequency]
    set densities [measure::vector $plots onoise_spectrum]
    set power 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            d0 [lrange $densities 0 end-1] d1 [lrange $densities 1 end] {
        set power [expr {$power + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($f1 - $f0)}]
    }
    set correlations [dict create]
    foreach lag $noise_lags {
        dict set correlations $lag [measure::correlation $frequencies $densities [expr {$lag * 1e-9}]]
    }
    dict create rms [expr {sqrt($power)}] correlations $correlations
}

# scales of two independent noise sources, each measured alone at scale 1 as {rms correlation}, whose
# sum has the rms and correlation asked for
proc model::noise_mix {rms correlation first second} {
    lassign $first first_rms first_correlation
    lassign $second second_rms second_correlation
    foreach value [list $rms $correlation {*}$first {*}$second] {
        if {![string is double -strict $value]} {
            error "noise_mix: '$value' is not a number"
        }
    }
    if {$first_rms <= 0 || $second_rms <= 0 || $rms <= 0} {
        error "noise_mix needs positive rms values"
    }
    if {$first_correlation == $second_correlation} {
        error "noise_mix: both sources have the correlation $first_correlation"
    }
    set share [expr {($correlation - $second_correlation) / ($first_correlation - $second_correlation)}]
    if {$share < 0 || $share > 1} {
        error "noise_mix: a correlation of $correlation lies outside the sources' $first_correlation and $second_correlation"
    }
    list [expr {$rms * sqrt($share) / $first_rms}] [expr {$rms * sqrt(1.0 - $share) / $second_rms}]
}

# SERIES and PARALLEL of the noise model for a target {rms R correlations {LAG_NS VALUE ...}}: each source
# alone at 1 nA a step, then their mix with the target's rms and correlation at the fitted lag, whose own run
# must come within 3% and 0.03. run is a command prefix that takes a name, SERIES and PARALLEL and returns
# the run's statistics in the target's form
proc model::fit_noise {target run} {
    variable fitted_lag
    set rms [dict get $target rms]
    set correlation [dict get $target correlations $fitted_lag]
    set sources {}
    foreach name {series parallel} scales {{1e-9 0.0} {0.0 1e-9}} {
        set alone [{*}$run $name {*}$scales]
        lappend sources [list [expr {[dict get $alone rms] / 1e-9}] [dict get $alone correlations $fitted_lag]]
    }
    lassign [noise_mix $rms $correlation {*}$sources] series parallel
    set mixed [{*}$run mix $series $parallel]
    set mixed_rms [dict get $mixed rms]
    set mixed_correlation [dict get $mixed correlations $fitted_lag]
    if {abs($mixed_rms / $rms - 1) > 0.03 || abs($mixed_correlation - $correlation) > 0.03} {
        error "the noise model misses its target: [format %.1f [expr {$mixed_rms * 1e6}]] uV rms and\
            [format %.3f $mixed_correlation] at $fitted_lag ns, against [format %.1f [expr {$rms * 1e6}]] uV\
            and [format %.3f $correlation]"
    }
    set series_power [expr {($series * [lindex $sources 0 0]) ** 2}]
    set share [expr {100.0 * $series_power / ($series_power + ($parallel * [lindex $sources 1 0]) ** 2)}]
    dict create series $series parallel $parallel series_pct $share statistics $mixed
}

# rms and correlation at each lag that a run of noise_tb printed
proc model::noise_statistics {log} {
    variable noise_lags
    set correlations [dict create]
    foreach lag $noise_lags {
        dict set correlations $lag [logged $log correlation_${lag}ns]
    }
    dict create rms [logged $log rms_v] correlations $correlations
}

# noise_tb in folder as noise_NAME, with settings that give the chain's parameters, STEP, SEED and
# DURATION
proc model::noise_run {folder settings name series parallel} {
    variable noise_lags
    lassign $noise_lags short middle long
    set lags [dict create SHORT_LAG ${short}e-9 LAG ${middle}e-9 LONG_LAG ${long}e-9]
    noise_statistics [icarus $folder noise_$name noise_tb {multiplier shaper noise noise_tb} \
        [dict merge $settings $lags [dict create SERIES $series PARALLEL $parallel]]]
}

# the noise model fitted to a corner's noise in folder, at the step, seed and duration that its use takes
proc model::fitted_noise {folder parameters noise step seed duration} {
    set settings [dict merge [dict filter $parameters key CF2 R2 RISE K TAU W0 Q] \
        [dict create STEP $step SEED $seed DURATION $duration]]
    fit_noise $noise [list model::noise_run $folder $settings]
}

# baseline of s before the test charge of each tail run, and the gain from the charge of the first:
# {gain_v_per_e {baseline_v ...}}. The baseline is the mean over the 400 ns before the edge
proc model::tail_baselines {plots} {
    if {[llength $plots] < 2} {
        error "[llength $plots] runs, where two or more are needed"
    }
    set baselines {}
    set gain {}
    foreach plot $plots {
        foreach name {time v(xchain.s) v(charge_source) i(vtest)} {
            if {![dict exists $plot columns $name]} {
                error "a run has no $name"
            }
        }
        set times [dict get $plot columns time]
        set s [dict get $plot columns v(xchain.s)]
        set edge [measure::edge $times [dict get $plot columns v(charge_source)]]
        set from [expr {$edge - 420e-9}]
        set to [expr {$edge - 20e-9}]
        if {$from < [lindex $times 0]} {
            error "the edge at $edge s leaves no 400 ns before it"
        }
        set baseline [expr {[measure::integral $times $s $from $to] / ($to - $from)}]
        lappend baselines $baseline
        if {$gain eq ""} {
            set later {}
            set later_s {}
            foreach time $times value $s {
                if {$time >= $edge && $time <= $edge + 2e-6} {
                    lappend later $time
                    lappend later_s $value
                }
            }
            lassign [measure::peak $later $later_s $baseline negative] peak_time amplitude
            set charge [measure::integral $times [dict get $plot columns i(vtest)] [expr {$edge - 10e-9}] [expr {$edge + 200e-9}]]
            set electrons [expr {abs($charge) / 1.602176634e-19}]
            if {$electrons <= 0} {
                error "the test charge carries no electrons"
            }
            set gain [expr {$amplitude / $electrons}]
        }
    }
    list $gain $baselines
}

# records

# the 'name = value' lines and 'sample CORNER INDEX ERROR_E' lines of one corner's output
proc model::corner_output {text corner required} {
    set values [dict create]
    set samples {}
    foreach line [split $text "\n"] {
        if {[regexp {^([a-z_0-9]+) = (\S.*)$} $line -> name value]} {
            if {[dict exists $values $name]} {
                error "$corner gives $name twice"
            }
            dict set values $name $value
        } elseif {[regexp {^sample (\S+) (\d+) (\S+)$} $line -> where index error]} {
            if {$where ne $corner || $index != [llength $samples] || ![string is double -strict $error]} {
                error "$corner: unread sample line '$line'"
            }
            lappend samples $line
        } elseif {[string trim $line] ne ""} {
            error "$corner: [string trim $line]"
        }
    }
    foreach name $required {
        if {![dict exists $values ${name}_$corner]} {
            error "$corner gives no ${name}_$corner"
        }
    }
    list $values $samples
}

# the body of the threshold record from each corner's output: the figures of each corner, the common count
# of samples, then every sample
proc model::threshold_record {outputs} {
    set required {error_worst_e error_sigma_e error_mean_e over_150_pct over_80_pct samples}
    set text ""
    set lines {}
    set count {}
    dict for {corner output} $outputs {
        lassign [corner_output $output $corner $required] values samples
        set total [dict get $values samples_$corner]
        if {$total != [llength $samples]} {
            error "$corner gives $total samples and prints [llength $samples]"
        }
        if {$count ne "" && $total != $count} {
            error "$corner has $total samples, another corner $count"
        }
        set count $total
        foreach name [lrange $required 0 end-1] {
            append text "${name}_$corner = [dict get $values ${name}_$corner]\n"
        }
        dict for {name value} $values {
            if {[regsub "_$corner$" $name "" bare] && $bare ni $required} {
                append text "$name = $value\n"
            }
        }
        lappend lines {*}$samples
    }
    append text "samples = $count\n"
    append text [join $lines "\n"]
    return $text
}

# the body of the drift record: the model's drift at each corner, the transistors' at one, and the
# model's difference from the transistors there in % of the transistors'
proc model::drift_record {model transistor check} {
    set text ""
    dict for {corner output} $model {
        lassign [corner_output $output $corner drift_e_per_pa] values
        append text "drift_e_per_pa_$corner = [dict get $values drift_e_per_pa_$corner]\n"
        dict for {name value} $values {
            if {$name ne "drift_e_per_pa_$corner"} {
                append text "$name = $value\n"
            }
        }
    }
    if {![dict exists $model $check]} {
        error "no model run at $check for the transistors' check"
    }
    lassign [corner_output $transistor $check transistor_drift_e_per_pa] values
    set drift [dict get $values transistor_drift_e_per_pa_$check]
    append text "transistor_drift_e_per_pa_$check = $drift\n"
    dict for {name value} $values {
        if {$name ne "transistor_drift_e_per_pa_$check"} {
            append text "$name = $value\n"
        }
    }
    lassign [corner_output [dict get $model $check] $check drift_e_per_pa] model_values
    set model_drift [dict get $model_values drift_e_per_pa_$check]
    if {$drift == 0} {
        error "the transistors show no drift at $check"
    }
    append text [format "model_minus_transistor_pct_%s = %.1f" $check [expr {100.0 * ($model_drift - $drift) / $drift}]]
    return $text
}
