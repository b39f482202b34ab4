#!/usr/bin/env tclsh
source [file join [file dirname [info script]] measure.tcl]

set mode [lindex $argv 0]
set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : $env(SIGNOFF_DIR)}]

if {[catch {
    set figures [measure::figures [file join $folder run.log]]
    set period [measure::require $figures bench_period]

    set rows [measure::table [file join $folder codes.txt]]
    set cycles {}
    foreach row $rows {
        lappend cycles [measure::decode_row $row]
    }
    measure::check_spacing $cycles $period

    switch -- $mode {
        wakeup {
            set result [measure::wakeup $cycles [measure::require $figures bench_release]]

            # Power counts only while the loop converts through the whole power window.
            set window [lrange [measure::column $cycles valid] end-31 end]
            if {[llength $window] < 32 || [lsearch $window 0] >= 0} {
                dict lappend result missing "not converting over the power window"
            } else {
                set current [expr {-[measure::require $figures bench_i_active]}]
                dict set result p_active_mw [expr {$current * [lindex $rows end 9] * 1e3}]
            }

            # f arrival at the phase detector against the clock, over the cycles after valid
            set edges [measure::table [file join $folder edges.txt]]
            set threshold [expr {[lindex $rows end 9] / 2.0}]
            set start [expr {[measure::require $figures bench_release] + [dict get $result t_valid_us] * 1e-6}]
            set offsets [measure::arrivals [measure::rising_edges $edges 1 $threshold] \
                [measure::rising_edges $edges 2 $threshold] $start]
            dict set result f_wander_ns [expr {[measure::largest_magnitude $offsets] * 1e9}]

            # A figure that cannot be measured is left out, so that its rows fail, and the reason
            # goes to stderr; valid that never rises is an error above.
            if {[dict exists $result missing]} {
                puts stderr "measure: [join [dict get $result missing] {; }]; only the figures printed were measured"
            }
            set names {}
            foreach name {t_valid_us code_step_lsb code_error_lsb settled_code p_active_mw f_wander_ns} {
                if {[dict exists $result $name]} {lappend names $name}
            }
        }
        levels {
            set result [measure::levels $cycles 3]
            foreach value [dict get $result means] index {1 2 3} {
                dict set result mean_code$index $value
            }
            set names {code_error_lsb mean_code1 mean_code2 mean_code3}
        }
        phases {
            set names {}
            set result [dict create]
            set index 0
            foreach phase [measure::phases $cycles] {
                incr index
                foreach name {start vin nominal code valid_end valid_all} {
                    dict set result phase${index}_$name [dict get $phase $name]
                    lappend names phase${index}_$name
                }
            }
        }
        default {
            error "usage: codes.tcl wakeup|levels|phases ?folder?"
        }
    }
} message]} {
    puts stderr $message
    exit 1
}

foreach name $names {
    puts [format "%s = %.5g" $name [dict get $result $name]]
}
