#!/usr/bin/env tclsh
source [file join [file dirname [info script]] measure.tcl]

# Usage: inl.tcl ?-prefix NAME? ?LOG?, delays NAME0 to NAME16 (default dtc_d) from LOG.
set prefix dtc_d
if {[lindex $argv 0] eq "-prefix"} {
    if {[llength $argv] < 2} {
        puts stderr "inl: -prefix needs a name"
        exit 1
    }
    set prefix [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set log [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) run.log]}]

if {[catch {
    set result [measure::endpoint_inl [measure::delays [measure::figures $log] $prefix]]
} message]} {
    puts stderr $message
    exit 1
}

foreach name {inl_lsb dnl_lsb lsb_ps} {
    puts [format "%s = %.5g" $name [dict get $result $name]]
}
