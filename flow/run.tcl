# Runs the stock OpenROAD flow on the calibration logic into a work folder:
#   tclsh flow/run.tcl WORK_FOLDER

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/run.tcl WORK_FOLDER"
    exit 2
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        puts stderr "$name is not set to a folder"
        exit 1
    }
}
set config [file join [file dirname [file normalize [info script]]] config.mk]
set work [file normalize [lindex $argv 0]]

# make would take a report left by an earlier run as done, even one whose step failed
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work

# yosys-abc can hang where TERM is unset or dumb and the temporary folder's path is long
set env(TMPDIR) /tmp

if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work FLOW_VARIANT=base finish \
        >@ stdout 2>@ stderr
}]} {
    puts stderr "the flow failed: logs in [file join $work logs]"
    exit 1
}
