package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require measure

proc usage {} {
    puts stderr "usage: tclsh tcl/figures.tcl pulses|enc|calibration|histogram --input PATH --png PATH --data FOLDER --run TEXT \[--record PATH\]"
    exit 2
}

proc need {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    return $path
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a double-quoted gnuplot string, whose newlines break the title's lines
proc title {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

# gnuplot script with the common terminal; the data file sits beside it
proc plot {name png body} {
    global options
    set script [file join [dict get $options data] $name.gp]
    set text "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced\n"
    append text "set output '[file normalize $png]'\n"
    append text "set grid lc rgb '#dddddd'\n"
    append text $body
    write_file $script $text
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
}

proc electrons {times current edge} {
    expr {abs([measure::integral $times $current [expr {$edge - 10e-9}] [expr {$edge + 200e-9}]]) / 1.602176634e-19}
}

proc group {value} {
    set digits [format %.0f [expr {round($value / 10.0) * 10}]]
    while {[regsub {^(-?\d+)(\d{3})} $digits {\1,\2} digits]} {}
    return $digits
}

# shaped pulses of the linearity bench, s less its baseline against the time from the charge's edge
proc pulses {} {
    global options
    set raw [need [file join [dict get $options input] spec linearity tt linearity.raw]]
    set plots [measure::read_raw $raw]
    if {[llength $plots] != 8} {
        error "$raw holds [llength $plots] runs, not the 8 of the linearity bench"
    }
    set data ""
    set lines {}
    set index 0
    foreach plot $plots {
        set times [dict get $plot columns time]
        set s [dict get $plot columns v(xchain.s)]
        set edge [measure::edge $times [dict get $plot columns v(charge_source)]]
        set baseline [measure::value_at $times $s [expr {$edge - 20e-9}]]
        set charge [electrons $times [dict get $plot columns i(vtest)] $edge]
        append data "# [group $charge] e-\n"
        foreach t $times v $s {
            if {$t >= $edge - 0.2e-6} {
                append data [format "%.5g %.6g\n" [expr {($t - $edge) * 1e6}] [expr {($v - $baseline) * 1e3}]]
            }
        }
        append data "\n\n"
        lappend lines "data index $index with lines lw 1.5 title '[group $charge] e-'"
        incr index
    }
    set data_file [file join [dict get $options data] pulses.dat]
    write_file $data_file $data
    plot pulses [dict get $options png] [subst {
set title [title "Shaped pulses at s, 4,500 to 36,000 e-, code 1 held\n[dict get $options run]"]
set xlabel 'time from the charge (us)'
set ylabel 's - baseline (mV)'
set xrange \[-0.2:3\]
set key right bottom
data = '[file normalize $data_file]'
plot [join $lines {, }]
}]
}

# ENC from the noise bench's values over a sweep of temperature
proc enc {} {
    global options
    set path [need [file join [dict get $options input] spec values.csv]]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set points {}
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value
        if {$row ne "enc"} {
            continue
        }
        if {![regexp {^tt temp=([-0-9.]+)$} $where -> temperature] || ![string is double -strict $value]} {
            error "$path: '$line' is not an ENC at tt and a temperature"
        }
        lappend points [list $temperature $value]
    }
    if {[llength $points] < 2} {
        error "$path holds [llength $points] ENC values at tt, not a sweep of temperature"
    }
    set data "# temperature (C), ENC (e- rms)\n"
    foreach point [lsort -real -index 0 $points] {
        append data [join $point " "] \n
    }
    set data_file [file join [dict get $options data] enc.dat]
    write_file $data_file $data
    plot enc [dict get $options png] [subst {
set title [title "ENC with 150 fF and 50 pA, tt\n[dict get $options run]"]
set xlabel 'temperature (C)'
set ylabel 'ENC (e- rms)'
set xrange \[-5:75\]
set yrange \[0:320\]
set key right bottom
plot '[file normalize $data_file]' using 1:2 with linespoints lw 1.5 pt 7 ps 0.8 title 'noise bench', \\
     300 with lines dt 2 lc rgb '#c00000' title 'limit 300 e-', \\
     200 with lines dt 3 lc rgb '#808080' title 'stretch 200 e-'
}]
}

# the calibration bench's nominal run: start-up, the search that cal_en starts, and the code
proc calibration {} {
    global options
    set raw [need [file join [dict get $options input] spec calibration tt calibration.raw]]
    set plot [lindex [measure::read_raw $raw] 0]
    set columns [dict get $plot columns]
    foreach name {time v(s) v(vbl) v(vth) v(done) v(half) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)} {
        if {![dict exists $columns $name]} {
            error "$raw has no $name"
        }
    }
    set data "# time (us), s - vbl (mV), vth - vbl (mV), trim code, done (V)\n"
    set codes ""
    set last -1
    set last_code ""
    foreach t [dict get $columns time] s [dict get $columns v(s)] vbl [dict get $columns v(vbl)] \
            vth [dict get $columns v(vth)] done [dict get $columns v(done)] half [dict get $columns v(half)] \
            t4 [dict get $columns v(trim4)] t3 [dict get $columns v(trim3)] t2 [dict get $columns v(trim2)] \
            t1 [dict get $columns v(trim1)] t0 [dict get $columns v(trim0)] {
        if {$t > 75e-6} {
            break
        }
        # points closer than 20 ns add nothing at this scale
        if {$t - $last < 20e-9} {
            continue
        }
        set last $t
        set magnitude [expr {8 * ($t3 > $half) + 4 * ($t2 > $half) + 2 * ($t1 > $half) + ($t0 > $half)}]
        set code [expr {$t4 > $half ? -$magnitude : $magnitude}]
        if {$code ne $last_code} {
            append codes [format "%.5g %d\n" [expr {$t * 1e6}] $code]
            set last_code $code
        }
        append data [format "%.5g %.5g %.5g %d %.4g\n" [expr {$t * 1e6}] [expr {($s - $vbl) * 1e3}] \
            [expr {($vth - $vbl) * 1e3}] $code $done]
    }
    append codes [format "%.5g %d\n" 75 $last_code]
    set data_file [file join [dict get $options data] calibration.dat]
    write_file $data_file "$data\n\n# time (us), trim code, where it changes\n$codes"
    set data_name [file normalize $data_file]
    plot calibration [dict get $options png] [subst {
set multiplot layout 3,1 title [title "Calibration at tt, nominal sample\n[dict get $options run]"]
set xrange \[0:75\]
set lmargin 10
set rmargin 3
set format x ''
set tmargin 0.5
set bmargin 0.5
set ylabel 'mV from vbl'
set yrange \[-60:60\]
set ytics 30
set key horizontal center top
plot '$data_name' index 0 using 1:2 with lines lw 1.2 title 's - vbl', \\
     '' index 0 using 1:3 with lines lw 1.2 title 'vth - vbl'
set ylabel 'trim code'
set yrange \[-16:16\]
set ytics 8
plot '$data_name' index 1 using 1:2 with steps lw 1.5 lc rgb '#006000' notitle
set format x '%g'
set bmargin 3
set xlabel 'time (us)'
set ylabel 'done (V)'
set yrange \[-0.2:2.2\]
set ytics 1
plot '$data_name' index 0 using 1:5 with lines lw 1.5 lc rgb '#800080' notitle
unset multiplot
}]
}

# histogram of the model's threshold errors, sample lines 'sample CORNER INDEX ERROR_E'
proc histogram {} {
    global options
    set path [need [dict get $options input]]
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    if {![regexp {^# written by (make \S+ on [^:\s]+)} [lindex $lines 0] -> written]} {
        error "$path does not start with '# written by make TARGET on DATE'"
    }
    set errors [dict create]
    foreach line $lines {
        if {[lindex $line 0] ne "sample"} {
            continue
        }
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            error "$path: '$line' is not 'sample CORNER INDEX ERROR_E'"
        }
        dict lappend errors [lindex $line 1] [lindex $line 3]
    }
    if {![dict size $errors]} {
        error "$path has no sample lines"
    }
    set width 10.0
    set data ""
    set series {}
    set index 0
    dict for {corner values} $errors {
        set counts [dict create]
        foreach value $values {
            dict incr counts [expr {int(floor($value / $width))}]
        }
        append data "# $corner, [llength $values] samples, bins of $width e-\n"
        set bins [lsort -integer [dict keys $counts]]
        for {set bin [expr {[lindex $bins 0] - 1}]} {$bin <= [lindex $bins end] + 1} {incr bin} {
            append data "[expr {($bin + 0.5) * $width}] [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]\n"
        }
        append data "\n\n"
        lappend series "data index $index using 1:2 with histeps lw 1.5 title '$corner ([llength $values])'"
        incr index
    }
    dict set options run "[dict get $options run] ($written)"
    set data_file [file join [dict get $options data] histogram.dat]
    write_file $data_file $data
    plot histogram [dict get $options png] [subst {
set title [title "Threshold error after calibration, model samples\n[dict get $options run]"]
set xlabel 'threshold error (e-)'
set ylabel 'samples in 10 e-'
set key right top
data = '[file normalize $data_file]'
plot [join $series {, }]
}]
}

set kind [lindex $argv 0]
if {$kind ni {pulses enc calibration histogram} || [llength $argv] % 2 == 0} {
    usage
}
set options [dict create]
foreach {option value} [lrange $argv 1 end] {
    if {![regexp {^--(input|png|data|run|record)$} $option -> key]} {
        usage
    }
    dict set options $key $value
}
foreach key {input png data run} {
    if {![dict exists $options $key]} {
        usage
    }
}

if {[catch {$kind} message]} {
    puts stderr "$kind: $message"
    exit 1
}
if {[dict exists $options record]} {
    set channel [open [dict get $options record] a]
    puts $channel "$kind = [dict get $options run]"
    close $channel
}
puts "wrote [dict get $options png]"
