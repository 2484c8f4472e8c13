package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

set cases [file join $root tests cases flow]
set pass [file join $cases pass]

proc case {name} {
    flow_reports::read_text [file join $::cases $name]
}

# a copy of the passing reports, with one file left out or replaced
proc altered {name {text ""}} {
    set folder [makeDirectory altered]
    foreach path [glob -directory $::pass *] {
        file copy -force $path $folder
    }
    if {$text eq ""} {
        file delete [file join $folder $name]
    } else {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }
    return $folder
}

# the worst of two corners

test corners-worst {setup worst at the first corner listed, hold at the second} -body {
    set slacks [flow_reports::corner_slacks [case pass/6_corners.rpt]]
    list [flow_reports::worst $slacks setup] [flow_reports::worst $slacks hold]
} -result {61.2500 0.1375}

test corners-worst-reversed {the same corners in the other order} -body {
    set slacks [flow_reports::corner_slacks [case fast_first.rpt]]
    list [flow_reports::worst $slacks setup] [flow_reports::worst $slacks hold]
} -result {61.2500 0.1375}

test corners-one {a report with the slow corner alone fails} -body {
    flow_reports::corner_slacks [case one_corner.rpt]
} -returnCodes error -result {no setup slack for corner fast in the corner report}

test corners-garbled {a line without its slack fails} -body {
    flow_reports::corner_slacks [case garbled.rpt]
} -returnCodes error -result {unparsed line in the corner report: slow hold}

test corners-empty {an empty report fails} -body {
    flow_reports::corner_slacks ""
} -returnCodes error -match glob -result {no setup slack for corner slow*}

# derates

test derate-pass {one early and one late derate cover cells and nets} -body {
    flow_reports::check_derates [flow_reports::derates [case pass/6_1_fill.sdc]] 0.95 1.05
} -result {}

test derate-missing {no early derate on nets fails} -body {
    flow_reports::check_derates [flow_reports::derates [case late_only.sdc]] 0.95 1.05
} -returnCodes error -result {no early derate of 0.95 or less on net delays}

# routing violations

test route-clean {an empty report of the router counts none} -body {
    flow_reports::route_violations [case pass/5_route_drc.rpt]
} -result 0

test route-three {three markers} -body {
    flow_reports::route_violations [case violations.rpt]
} -result 3

test route-garbled {a line of another kind fails} -body {
    flow_reports::route_violations [case garbled_drc.rpt]
} -returnCodes error -match glob -result {unparsed line in the router's report: *}

# the figures from the folders of a run

test figures-pass {the three figures of a passing run} -body {
    flow_reports::figures $pass $pass $pass
} -result {setup_slack_ns 61.2500 hold_slack_ns 0.1375 drc_errors 0}

test figures-no-corner-report {a run without the corner report fails} -body {
    set folder [altered 6_corners.rpt]
    flow_reports::figures $folder $folder $folder
} -returnCodes error -match glob -result {missing report: */6_corners.rpt}

test figures-no-router-report {a run without the router's report fails} -body {
    set folder [altered 5_route_drc.rpt]
    flow_reports::figures $folder $folder $folder
} -returnCodes error -match glob -result {missing report: */5_route_drc.rpt}

test figures-disagree {a corner report that disagrees with the flow's worst slack fails} -body {
    set folder [altered 6_report.json {{"finish__timing__setup__ws": 58.1, "finish__timing__hold__ws": 0.1375}}]
    flow_reports::figures $folder $folder $folder
} -returnCodes error -result {setup slack is 61.2500 from the corner report but 58.1 from the flow's metrics}

test figures-no-metric {metrics without the router's count fail} -body {
    set folder [altered 5_2_route.json {{"detailedroute__route__drc_errors__iter:0": 12}}]
    flow_reports::figures $folder $folder $folder
} -returnCodes error -result {no detailedroute__route__drc_errors in the flow's metrics}

test figures-count-disagree {a router report that disagrees with its metrics fails} -body {
    set folder [altered 5_route_drc.rpt [string trimright [case violations.rpt]]]
    flow_reports::figures $folder $folder $folder
} -returnCodes error -result {3 violations in the router's report but 0 in its metrics}

cleanupTests
