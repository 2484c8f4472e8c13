package require json

namespace eval flow_reports {
    variable corners {slow fast}
    variable number {[-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}

    proc read_text {path} {
        if {![file isfile $path]} {
            error "missing report: $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    # lines "CORNER setup|hold SLACK" from corners.tcl, into {corner {setup S hold S}}
    proc corner_slacks {text} {
        variable corners
        variable number
        set slacks {}
        foreach line [split $text "\n"] {
            set line [string trim $line]
            if {$line eq ""} continue
            if {![regexp "^(\\S+) (setup|hold) ($number)\$" $line -> corner check value]} {
                error "unparsed line in the corner report: $line"
            }
            if {[dict exists $slacks $corner $check]} {
                error "$check slack of corner $corner given twice"
            }
            dict set slacks $corner $check $value
        }
        foreach corner $corners {
            foreach check {setup hold} {
                if {![dict exists $slacks $corner $check]} {
                    error "no $check slack for corner $corner in the corner report"
                }
            }
        }
        if {[dict size $slacks] != [llength $corners]} {
            error "corners [dict keys $slacks] in the corner report, where [join $corners { and }] were expected"
        }
        return $slacks
    }

    proc worst {slacks check} {
        set values {}
        dict for {corner checks} $slacks {
            lappend values [dict get $checks $check]
        }
        return [tcl::mathfunc::min {*}$values]
    }

    proc metric {metrics key} {
        variable number
        if {![dict exists $metrics $key]} {
            error "no $key in the flow's metrics"
        }
        set value [dict get $metrics $key]
        if {![regexp "^$number\$" $value]} {
            error "$key is not a number in the flow's metrics: $value"
        }
        return $value
    }

    proc agree {name ours flows tolerance} {
        if {abs($ours - $flows) > $tolerance} {
            error "$name is $ours from the corner report but $flows from the flow's metrics"
        }
    }

    # every set_timing_derate of the SDC that the finish step read, into {early|late {cell F net F}}
    proc derates {text} {
        variable number
        set factors {}
        foreach line [split $text "\n"] {
            set line [string trim $line]
            if {![string match set_timing_derate* $line]} continue
            if {![regexp "^set_timing_derate -(early|late)(?: -(cell_delay|net_delay))? ($number)\$" \
                    $line -> side type factor]} {
                error "unparsed derate: $line"
            }
            if {$type eq ""} {
                set types {cell net}
            } else {
                set types [lindex [split $type _] 0]
            }
            foreach type $types {
                dict set factors $side $type $factor
            }
        }
        return $factors
    }

    proc check_derates {factors early late} {
        foreach type {cell net} {
            if {![dict exists $factors early $type] || [dict get $factors early $type] > $early} {
                error "no early derate of $early or less on $type delays"
            }
            if {![dict exists $factors late $type] || [dict get $factors late $type] < $late} {
                error "no late derate of $late or more on $type delays"
            }
        }
    }

    # the detailed router's report: a "violation type" line opens each marker
    proc route_violations {text} {
        set count 0
        foreach line [split $text "\n"] {
            set line [string trim $line]
            if {$line eq ""} continue
            if {[string match "violation type: *" $line]} {
                incr count
            } elseif {![string match "srcs:*" $line] && ![string match "bbox = *" $line]} {
                error "unparsed line in the router's report: $line"
            }
        }
        return $count
    }

    # the three figures from the flow's folders of one design and variant
    proc figures {reports logs results} {
        set slacks [corner_slacks [read_text [file join $reports 6_corners.rpt]]]
        set setup [worst $slacks setup]
        set hold [worst $slacks hold]

        # the corner report and the flow's own worst slack come from one session
        set finish [json::json2dict [read_text [file join $logs 6_report.json]]]
        agree "setup slack" $setup [metric $finish finish__timing__setup__ws] 0.001
        agree "hold slack" $hold [metric $finish finish__timing__hold__ws] 0.001

        check_derates [derates [read_text [file join $results 6_1_fill.sdc]]] 0.95 1.05

        set violations [route_violations [read_text [file join $reports 5_route_drc.rpt]]]
        set route [json::json2dict [read_text [file join $logs 5_2_route.json]]]
        set counted [metric $route detailedroute__route__drc_errors]
        if {$violations != $counted} {
            error "$violations violations in the router's report but $counted in its metrics"
        }

        return [dict create setup_slack_ns $setup hold_slack_ns $hold drc_errors $violations]
    }
}
