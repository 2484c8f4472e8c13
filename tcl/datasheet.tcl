package require csv

set datasheet_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $datasheet_root tcl]
package require measure

namespace eval datasheet {
    # what each bench simulates; the transient of the calibration bench holds the extracted
    # multiplier alone of the drawn cells, and its noise deck the whole extracted chain
    variable netlists {
        noise "extracted front end"
        pulse "extracted front end"
        linearity "extracted front end"
        tail "extracted front end"
        calibration "extracted front end"
        startup_50pa "extracted front end"
        startup "extracted front end"
        channel "extracted front end"
        csa_loop "extracted front end"
        multiplier_loop "extracted front end"
        shaper_loop "extracted front end"
        bias_start "schematic"
        bypass "schematic"
        model "model"
        logic "RTL in Icarus"
        flow "routed netlist"
    }
}

# configuration: a reader for the TOML that signoff's files use

proc datasheet::toml_error {text position message} {
    set line [expr {[regexp -all "\n" [string range $text 0 [expr {$position - 1}]]] + 1}]
    error "line $line: $message"
}

proc datasheet::toml_skip {text position {newlines 0}} {
    set blank [expr {$newlines ? " \t\r\n" : " \t"}]
    while {$position < [string length $text]} {
        set char [string index $text $position]
        if {[string first $char $blank] >= 0} {
            incr position
        } elseif {$char eq "#"} {
            set end [string first "\n" $text $position]
            if {$end < 0 || !$newlines} {
                set position [expr {$end < 0 ? [string length $text] : $end}]
                if {!$newlines} {
                    break
                }
            } else {
                set position $end
            }
        } else {
            break
        }
    }
    return $position
}

# one value from position: {value next}
proc datasheet::toml_value {text position} {
    set char [string index $text $position]
    if {$char eq "\""} {
        if {![regexp -start $position -indices {\A"((?:[^"\\\n]|\\.)*)"} $text whole inner]} {
            toml_error $text $position "an unterminated string"
        }
        set value [string map {\\\" \" \\\\ \\ \\n \n \\t \t} [string range $text {*}$inner]]
        return [list $value [expr {[lindex $whole 1] + 1}]]
    }
    if {$char eq "'"} {
        set end [string first ' $text [expr {$position + 1}]]
        if {$end < 0} {
            toml_error $text $position "an unterminated string"
        }
        return [list [string range $text [expr {$position + 1}] [expr {$end - 1}]] [expr {$end + 1}]]
    }
    if {$char eq "\["} {
        set items {}
        set position [toml_skip $text [expr {$position + 1}] 1]
        while {[string index $text $position] ne "\]"} {
            lassign [toml_value $text $position] item position
            lappend items $item
            set position [toml_skip $text $position 1]
            if {[string index $text $position] eq ","} {
                set position [toml_skip $text [expr {$position + 1}] 1]
            } elseif {[string index $text $position] ne "\]"} {
                toml_error $text $position "an array needs a comma or a closing bracket"
            }
        }
        return [list $items [expr {$position + 1}]]
    }
    if {$char eq "\{"} {
        set table [dict create]
        set position [toml_skip $text [expr {$position + 1}]]
        while {[string index $text $position] ne "\}"} {
            if {![regexp -start $position -indices {\A([A-Za-z0-9_-]+)\s*=\s*} $text whole key]} {
                toml_error $text $position "an inline table needs key = value"
            }
            lassign [toml_value $text [expr {[lindex $whole 1] + 1}]] item position
            dict set table [string range $text {*}$key] $item
            set position [toml_skip $text $position]
            if {[string index $text $position] eq ","} {
                set position [toml_skip $text [expr {$position + 1}]]
            } elseif {[string index $text $position] ne "\}"} {
                toml_error $text $position "an inline table needs a comma or a closing brace"
            }
        }
        return [list $table [expr {$position + 1}]]
    }
    if {[regexp -start $position -indices {\A(?:true|false|[-+]?[0-9][0-9_]*(?:\.[0-9_]+)?(?:[eE][-+]?[0-9]+)?)} $text whole]} {
        set word [string map {_ ""} [string range $text {*}$whole]]
        return [list $word [expr {[lindex $whole 1] + 1}]]
    }
    toml_error $text $position "a value of a kind this reader does not know"
}

# every table of a file, in order: a list of {name array fields}
proc datasheet::read_toml {path} {
    if {![file readable $path]} {
        error "$path: no such configuration"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set tables [list [list "" 0 [dict create]]]
    set position 0
    while {[set position [toml_skip $text $position 1]] < [string length $text]} {
        if {[regexp -start $position -indices {\A\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]} $text whole name]} {
            lappend tables [list [string range $text {*}$name] 1 [dict create]]
            set position [expr {[lindex $whole 1] + 1}]
        } elseif {[regexp -start $position -indices {\A\[\s*([A-Za-z0-9_.-]+)\s*\]} $text whole name]} {
            lappend tables [list [string range $text {*}$name] 0 [dict create]]
            set position [expr {[lindex $whole 1] + 1}]
        } elseif {[regexp -start $position -indices {\A([A-Za-z0-9_-]+)[ \t]*=[ \t]*} $text whole key]} {
            if {[catch {toml_value $text [expr {[lindex $whole 1] + 1}]} result]} {
                error "$path: $result"
            }
            lassign $result value position
            set last [lindex $tables end]
            set fields [lindex $last 2]
            dict set fields [string range $text {*}$key] $value
            lset tables end 2 $fields
        } else {
            catch {toml_error $text $position "neither a table nor key = value"} message
            error "$path: $message"
        }
        set position [toml_skip $text $position]
        if {$position < [string length $text] && [string index $text $position] ni {"\n" "\r"}} {
            catch {toml_error $text $position "more after a value"} message
            error "$path: $message"
        }
    }
    return $tables
}

# rows and corners of a configuration and the files it includes, which are relative to the project
proc datasheet::read_configuration {path root} {
    set rows [dict create]
    set corners {}
    set files {}
    set pending [list $path]
    while {[llength $pending]} {
        set pending [lassign $pending file]
        lappend files $file
        foreach table [read_toml [file join $root $file]] {
            lassign $table name array fields
            if {$name eq "" && [dict exists $fields include]} {
                foreach include [dict get $fields include] {
                    lappend pending $include
                }
            } elseif {$name eq "spec" && $array} {
                if {![dict exists $fields name] || ![dict exists $fields figure]} {
                    error "$file: a \[\[spec\]\] row without a name or a figure"
                }
                set row [dict get $fields name]
                if {[dict exists $rows $row]} {
                    error "$file: the row $row is given twice"
                }
                dict set rows $row $fields
            } elseif {$name eq "corner" && $array} {
                lappend corners [dict get $fields name]
            }
        }
    }
    if {![llength $corners]} {
        error "$path: no \[\[corner\]\] in the configuration"
    }
    return [dict create rows $rows corners $corners files $files]
}

# values: signoff's spec/values.csv, checked line by line

proc datasheet::read_values {path configuration} {
    if {![file readable $path]} {
        error "$path: no values file"
    }
    set channel [open $path r]
    set lines [split [string map {"\r" ""} [read $channel]] "\n"]
    close $channel

    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: the first line is not row,where,value,unit,netlist"
    }
    set rows [dict get $configuration rows]
    set corners [dict get $configuration corners]
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp -all {"} $line] % 2 || [llength [set fields [csv::split $line]]] != 5} {
            error "$path line $number: not five fields: $line"
        }
        lassign $fields row where value unit
        if {![dict exists $rows $row]} {
            error "$path line $number: the row '$row' is in no \[\[spec\]\] of the configuration"
        }
        if {![regexp {^([A-Za-z0-9_]+)(.*)$} $where -> corner condition] || $corner ni $corners} {
            error "$path line $number: '$where' names no corner of the configuration ($corners)"
        }
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            error "$path line $number: '$value' is not a finite number"
        }
        set expected [expr {[dict exists $rows $row unit] ? [dict get $rows $row unit] : ""}]
        if {$unit ne $expected} {
            error "$path line $number: the unit '$unit' of $row is '$expected' in the configuration"
        }
        dict lappend values $row [list $corner [string trimleft $condition " ,"] $value]
    }
    if {![dict size $values]} {
        error "$path: no values"
    }
    return $values
}

# a row's limit in words, and how far a value lies within it (negative outside)
proc datasheet::limit_words {fields} {
    set low [expr {[dict exists $fields min] ? [number [dict get $fields min]] : ""}]
    set high [expr {[dict exists $fields max] ? [number [dict get $fields max]] : ""}]
    if {$low ne "" && $high ne ""} {
        set words "$low to $high"
    } elseif {$low ne ""} {
        set words "at least $low"
    } elseif {$high ne ""} {
        set words "at most $high"
    } else {
        set words "none"
    }
    if {[dict exists $fields stretch] && [dict get $fields stretch]} {
        append words " (stretch)"
    }
    return $words
}

proc datasheet::margin {fields value} {
    set margins {}
    if {[dict exists $fields min]} {
        lappend margins [expr {$value - [dict get $fields min]}]
    }
    if {[dict exists $fields max]} {
        lappend margins [expr {[dict get $fields max] - $value}]
    }
    if {![llength $margins]} {
        return 0.0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# the value that a row shows at one corner: the one nearest its limit, or outside it farthest
proc datasheet::pick {fields entries} {
    set pairs {}
    set index 0
    foreach entry $entries {
        lappend pairs $index [margin $fields [lindex $entry 2]]
        incr index
    }
    lassign [measure::worst $pairs min] chosen
    return [lindex $entries $chosen]
}

proc datasheet::number {value} {
    if {$value == 0} {
        return 0
    }
    if {abs($value) >= 1000} {
        set digits [format %.0f $value]
        while {[regsub {^(-?\d+)(\d{3})} $digits {\1,\2} digits]} {}
        return $digits
    }
    if {abs($value) < 1e-3} {
        return [format %.3e $value]
    }
    set text [format %.4g $value]
    if {[string first e $text] >= 0} {
        set text [format %.4f $value]
    }
    return $text
}

proc datasheet::condition {text} {
    set words {}
    foreach part [split $text " "] {
        if {[regexp {^temp=(.+)$} $part -> value]} {
            lappend words "$value C"
        } elseif {[regexp {^vdd=(.+)$} $part -> value]} {
            lappend words "$value V"
        } elseif {$part ne ""} {
            lappend words $part
        }
    }
    return [join $words " "]
}

proc datasheet::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# one table row: quantity, unit, limit, a cell a corner, netlist, run
proc datasheet::table_row {row configuration values label} {
    variable netlists
    set fields [dict get $configuration rows $row]
    set bench [lindex [split [dict get $fields figure] .] 0]
    if {![dict exists $netlists $bench]} {
        error "the bench $bench of row $row has no netlist in the generator's mapping"
    }
    set entries [expr {[dict exists $values $row] ? [dict get $values $row] : {}}]
    set specified [expr {[dict exists $fields corners] ? [dict get $fields corners] : [dict get $configuration corners]}]

    set cells {}
    set missing {}
    foreach corner [dict get $configuration corners] {
        set here [lmap entry $entries {expr {[lindex $entry 0] eq $corner ? $entry : [continue]}}]
        if {![llength $here]} {
            lappend cells "— (not run)"
            lappend missing $corner
            continue
        }
        lassign [pick $fields $here] -> where value
        set notes {}
        if {$where ne ""} {
            lappend notes [condition $where]
        }
        if {[llength $here] > 1} {
            lappend notes "worst of [llength $here]"
        }
        lappend cells [expr {[llength $notes] ? "[number $value] ([join $notes {, }])" : [number $value]}]
    }

    set unspecified [lmap corner $missing {expr {$corner in $specified ? [continue] : $corner}}]
    set unrun [lmap corner $missing {expr {$corner in $specified ? $corner : [continue]}}]
    set reason [expr {[dict exists $fields reason] ? " ([dict get $fields reason])" : ""}]
    if {[llength $entries]} {
        set run "bench ``$bench``, $label"
        if {[llength $unspecified]} {
            append run "; the row is taken at [series $specified] only$reason"
        }
        if {[llength $unrun]} {
            append run "; [series $unrun] not run in this run"
        }
    } else {
        set run "bench ``$bench``, not run in $label"
        if {[llength $unspecified]} {
            append run "; the row is taken at [series $specified] only$reason"
        }
    }

    set about [expr {[dict exists $fields about] ? [dict get $fields about] : $row}]
    set quantity "[string toupper [string index $about 0]][string range $about 1 end] (``$row``)"
    set unit [expr {[dict exists $fields unit] ? [dict get $fields unit] : ""}]
    return [list $quantity $unit [limit_words $fields] {*}$cells [dict get $netlists $bench] $run]
}

proc datasheet::list_table {rows configuration values label} {
    set corners [dict get $configuration corners]
    set widths [list 26 7 9 {*}[lrepeat [llength $corners] 10] 9 [expr {49 - 10 * [llength $corners]}]]
    set text ".. list-table::\n   :header-rows: 1\n   :widths: $widths\n\n"
    set header [list Quantity Unit Limit {*}$corners Netlist Run]
    foreach line [list $header {*}[lmap row $rows {table_row $row $configuration $values $label}]] {
        set first 1
        foreach cell $line {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return [string trimright $text \n]
}

# records under doc/runs: a first line '# written by make TARGET on DATE' and 'name = value' lines

proc datasheet::read_record {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set lines [split [string map {"\r" ""} [read $channel]] "\n"]
    close $channel
    if {![regexp {^# written by (make \S+ on [^:\s]+)} [lindex $lines 0] -> written]} {
        error "$path does not start with '# written by make TARGET on DATE'"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            if {[dict exists $values $name]} {
                error "$path gives $name twice"
            }
            dict set values $name $value
        }
    }
    return [dict create written $written values $values]
}

# the template with its references filled in
proc datasheet::generate {options} {
    foreach key {template values run config records output command} {
        if {![dict exists $options $key] || [dict get $options $key] eq ""} {
            error "datasheet needs --$key"
        }
    }
    set draft [expr {[dict exists $options draft] && [dict get $options draft]}]
    set root [expr {[dict exists $options root] ? [dict get $options root] : [pwd]}]
    set configuration [read_configuration [dict get $options config] $root]
    set values [read_values [dict get $options values] $configuration]
    set label [dict get $options run]

    set template [dict get $options template]
    if {![file readable $template]} {
        error "$template: no template"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel

    set errors {}
    set gaps {}
    set records [dict create]
    set placed {}
    set output ""
    set position 0
    set pattern {@([a-z]+)(?::([^@\s]*))?@}
    while {[regexp -start $position -indices $pattern $text whole kind argument]} {
        append output [string range $text $position [expr {[lindex $whole 0] - 1}]]
        set position [expr {[lindex $whole 1] + 1}]
        set reference [string range $text {*}$whole]
        set kind [string range $text {*}$kind]
        set argument [expr {[lindex $argument 0] < 0 ? "" : [string range $text {*}$argument]}]
        switch -- $kind {
            run {
                append output $label
            }
            table {
                set rows [split $argument ,]
                foreach row $rows {
                    if {![dict exists $configuration rows $row]} {
                        lappend errors "$reference: the configuration has no row $row"
                    } elseif {$row in $placed} {
                        lappend errors "$reference: the row $row is in two tables"
                    }
                    lappend placed $row
                }
                if {![llength $errors]} {
                    if {[catch {list_table $rows $configuration $values $label} table]} {
                        lappend errors "$reference: $table"
                    } else {
                        append output $table
                    }
                }
            }
            record - written {
                set parts [split $argument :]
                set name [lindex $parts 0]
                set path [file join [dict get $options records] $name.txt]
                if {![dict exists $records $name]} {
                    if {[catch {read_record $path} record]} {
                        dict set records $name [dict create error $record]
                    } else {
                        dict set records $name $record
                    }
                }
                set record [dict get $records $name]
                if {$kind eq "written" && [llength $parts] == 1 && ![dict exists $record error]} {
                    append output [dict get $record written]
                } elseif {$kind eq "record" && [llength $parts] == 2 && ![dict exists $record error]
                        && [dict exists $record values [lindex $parts 1]]} {
                    append output [dict get $record values [lindex $parts 1]]
                } else {
                    if {[dict exists $record error]} {
                        set message "$reference: [dict get $record error]"
                    } elseif {[llength $parts] != ($kind eq "record" ? 2 : 1)} {
                        set message "$reference: write @record:NAME:VALUE@ or @written:NAME@"
                    } else {
                        set message "$reference: $path has no value [lindex $parts 1]"
                    }
                    if {$draft && ![string match "*write @*" $message]} {
                        lappend gaps $message
                        append output "\[missing: $argument\]"
                    } else {
                        lappend errors $message
                    }
                }
            }
            default {
                lappend errors "$reference: no such reference (run, table, record, written)"
            }
        }
    }
    append output [string range $text $position end]

    foreach row [dict keys [dict get $configuration rows]] {
        if {$row ni $placed} {
            lappend errors "the row $row of the configuration is in no @table@ of $template"
        }
    }
    if {[llength $errors]} {
        error [join [lsort -unique $errors] \n]
    }

    set used [lsort [dict keys $records]]
    set header ".. Generated by tcl/datasheet.tcl, do not edit: change the template and run it again.\n"
    append header "   Command: [dict get $options command]\n"
    append header "   Template: $template\n"
    append header "   Values: [dict get $options values] ($label)\n"
    append header "   Configuration: [join [dict get $configuration files] {, }]\n"
    if {[llength $used]} {
        append header "   Records: [join [lmap name $used {file join [dict get $options records] $name.txt}] {, }]\n"
    }
    if {[llength $gaps]} {
        append header "   DRAFT: [llength [lsort -unique $gaps]] record references were missing and are marked \[missing: ...\] in the text.\n"
    }
    set result "$header\n$output"

    set target [dict get $options output]
    set partial $target.partial
    set channel [open $partial w]
    puts -nonewline $channel $result
    close $channel
    file rename -force $partial $target
    return [lsort -unique $gaps]
}

proc datasheet::main {argv} {
    set options [dict create template doc/datasheet.rst.in config signoff/channel.toml \
        records doc/runs output doc/datasheet.rst draft 0]
    set words {}
    foreach word [list tclsh tcl/datasheet.tcl {*}$argv] {
        lappend words [expr {[regexp {[\s"']} $word] ? "\"$word\"" : $word}]
    }
    dict set options command [join $words " "]
    set rest $argv
    while {[llength $rest]} {
        set rest [lassign $rest option]
        if {$option eq "--draft"} {
            dict set options draft 1
            continue
        }
        if {![regexp {^--(template|values|run|config|records|output|root)$} $option -> key] || ![llength $rest]} {
            puts stderr {usage: tclsh tcl/datasheet.tcl --values VALUES.csv --run LABEL [--template T] [--config C] [--records DIR] [--output O] [--root DIR] [--draft]}
            exit 2
        }
        set rest [lassign $rest value]
        dict set options $key $value
    }
    if {[catch {generate $options} gaps]} {
        puts stderr "datasheet not written:\n$gaps"
        exit 1
    }
    foreach gap $gaps {
        puts stderr "draft: $gap"
    }
    puts "wrote [dict get $options output]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    datasheet::main $argv
}
