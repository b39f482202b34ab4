#!/usr/bin/env tclsh
source [file join [file dirname [info script]] measure.tcl]

set log [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) run.log]}]

if {[catch {
    set result [measure::endpoint_inl [measure::dtc_delays [measure::figures $log]]]
} message]} {
    puts stderr $message
    exit 1
}

foreach name {inl_lsb dnl_lsb lsb_ps} {
    puts [format "%s = %.5g" $name [dict get $result $name]]
}
