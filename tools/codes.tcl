#!/usr/bin/env tclsh
source [file join [file dirname [info script]] measure.tcl]

set mode [lindex $argv 0]
set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : $env(SIGNOFF_DIR)}]

if {[catch {
    set figures [measure::figures [file join $folder run.log]]
    set vdd [measure::require $figures bench_vdd]
    set period [measure::require $figures bench_period]
    set start [measure::require $figures bench_first_sample]

    set codes {}
    set valids {}
    foreach row [measure::table [file join $folder codes.txt]] {
        lassign [measure::decode_row $row $vdd] time code valid
        if {$time < $start - 1e-12} continue
        lappend codes $code
        lappend valids $valid
    }

    switch -- $mode {
        wakeup {
            set nominal [measure::nominal_code [measure::require $figures bench_vin] \
                [measure::require $figures bench_vref] $vdd]
            set result [measure::wakeup $codes $valids $period $start \
                [measure::require $figures bench_release] $nominal]

            # Power counts only while the loop converts through the whole window.
            set last [lrange $valids end-31 end]
            if {[llength $last] < 32 || [lsearch $last 0] >= 0} {
                error "measure: not converting over the power window"
            }
            dict set result p_active_mw [expr {[measure::require $figures bench_i_active] * $vdd * 1e3}]
            set names {t_valid_us code_step_lsb code_error_lsb settled_code p_active_mw}
        }
        levels {
            set levels {}
            foreach index {1 2 3} {
                set first [expr {int(round(([measure::require $figures bench_level${index}_start] - $start) / $period))}]
                set last [expr {int(round(([measure::require $figures bench_level${index}_end] - $start) / $period))}]
                set nominal [measure::nominal_code [measure::require $figures bench_vin$index] \
                    [measure::require $figures bench_vref] $vdd]
                lappend levels [list $first $last $nominal]
            }
            set result [measure::levels $codes $valids $levels]
            foreach value [dict get $result means] index {1 2 3} {
                dict set result mean_code$index $value
            }
            set names {code_error_lsb mean_code1 mean_code2 mean_code3}
        }
        default {
            error "usage: codes.tcl wakeup|levels ?folder?"
        }
    }
} message]} {
    puts stderr $message
    exit 1
}

foreach name $names {
    puts [format "%s = %.5g" $name [dict get $result $name]]
}
