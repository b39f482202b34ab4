package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. tools measure.tcl]

proc ramp {count step {offset 0.0}} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$offset + $index * $step}]
    }
    return $values
}

proc scratch {name text} {
    set path [makeFile {} $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ENDPOINT INL
test inl-straight {a straight transfer has no INL and the LSB is its step} -body {
    set result [measure::endpoint_inl [ramp 17 250e-12 1e-9]]
    list [format %.6f [dict get $result inl_lsb]] [format %.3f [dict get $result lsb_ps]]
} -result {0.000000 250.000}

test inl-known {one code off by 0.05 LSB reads 0.05, not twice that} -body {
    set delays [ramp 17 250e-12]
    lset delays 5 [expr {[lindex $delays 5] + 0.05 * 250e-12}]
    format %.4f [dict get [measure::endpoint_inl $delays] inl_lsb]
} -result 0.0500

test inl-dnl {a displaced code makes DNL on both of its steps} -body {
    set delays [ramp 17 250e-12]
    lset delays 5 [expr {[lindex $delays 5] + 0.05 * 250e-12}]
    format %.4f [dict get [measure::endpoint_inl $delays] dnl_lsb]
} -result 0.0500

test inl-worst-both-orders {the larger error wins whichever code holds it} -body {
    set first [ramp 17 250e-12]
    lset first 3 [expr {[lindex $first 3] + 0.08 * 250e-12}]
    lset first 10 [expr {[lindex $first 10] - 0.03 * 250e-12}]
    set second [ramp 17 250e-12]
    lset second 3 [expr {[lindex $second 3] - 0.03 * 250e-12}]
    lset second 10 [expr {[lindex $second 10] + 0.08 * 250e-12}]
    list [format %.3f [dict get [measure::endpoint_inl $first] inl_lsb]] \
        [format %.3f [dict get [measure::endpoint_inl $second] inl_lsb]]
} -result {0.080 0.080}

test inl-falling {a transfer that falls is an error, not a figure} -body {
    measure::endpoint_inl [ramp 17 -250e-12 5e-9]
} -returnCodes error -match glob -result {*does not increase*}

test inl-short {two codes are not a transfer} -body {
    measure::endpoint_inl {1e-9 2e-9}
} -returnCodes error -match glob -result {*at least three*}

# READING
test figures-meas {a .meas line with targ and trig is read by its first value} -body {
    set path [scratch run1.log "dtc_d3              =  1.234500e-09 targ=  2.0e-09 trig=  7.655e-10\nnoise line\nbad = failed\n"]
    set figures [measure::figures $path]
    list [dict get $figures dtc_d3] [dict exists $figures bad]
} -result {1.234500e-09 0}

test dtc-missing {a missing code fails} -body {
    set text ""
    for {set code 0} {$code < 17} {incr code} {
        if {$code != 7} {append text "dtc_d$code = [expr {$code * 250e-12}]\n"}
    }
    measure::dtc_delays [measure::figures [scratch run2.log $text]]
} -returnCodes error -result {measure: dtc_d7 is missing}

test figures-no-file {a missing log fails} -body {
    measure::figures /nonexistent/run.log
} -returnCodes error -match glob -result {*cannot read*}

test table-garbled {a row that is not numeric fails} -body {
    measure::table [scratch codes1.txt "1e-9 0 1\n2e-9 x 1\n"]
} -returnCodes error -match glob -result {*line 2 is not numeric*}

test table-empty {an empty record fails} -body {
    measure::table [scratch codes2.txt "\n"]
} -returnCodes error -match glob -result {*no rows*}

# CODES
proc row {time code valid {vin 0.35} {vref 0.15} {vdd 1.8}} {
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1 ? $vdd : 0.0}]
    }
    return [concat $time $bits [expr {$valid ? $vdd : 0.0}] $vin $vref $vdd]
}

proc record {codes valids {period 20e-9} {vins {}}} {
    set cycles {}
    set index 0
    foreach code $codes valid $valids {
        set vin [expr {[llength $vins] ? [lindex $vins $index] : 0.35}]
        lappend cycles [measure::decode_row [row [expr {$index * $period}] $code $valid $vin]]
        incr index
    }
    return $cycles
}

test decode-bit-order {code0 is the least significant bit} -body {
    dict get [measure::decode_row {1e-6 0.0 1.8 1.8 0.0 0.0 1.8 0.35 0.15 1.8}] code
} -result 6

test decode-columns {a row without vdda fails} -body {
    measure::decode_row {1e-6 0.0 1.8 1.8 0.0 0.0 1.8 0.35 0.15}
} -returnCodes error -match glob -result {*columns*}

test decode-threshold {bits are read against the row's own supply} -body {
    dict get [measure::decode_row {1e-6 1.0 1.0 0.0 0.0 0.0 1.0 0.35 0.15 1.62}] code
} -result 3

test decode-no-supply {a row taken while the supply is still down is not valid} -body {
    set cycle [measure::decode_row {1e-8 0.0 0.0 0.0 0.0 0.0 0.01 0.35 0.15 0.02}]
    list [dict get $cycle code] [dict get $cycle valid]
} -result {0 0}

test nominal {mid-scale input is code 8} -body {
    format %.3f [measure::nominal_code [expr {0.15 + 0.111 * 1.8}] 0.15 1.8]
} -result 8.000

test valid-start {the run of valid that lasts to the end counts, not an earlier blip} -body {
    measure::valid_start {0 1 0 0 1 1 1}
} -result 4

test spacing {rows two periods apart are an error} -body {
    measure::check_spacing [record {1 1 1} {1 1 1} 40e-9] 20e-9
} -returnCodes error -match glob -result {*apart*}

test wakeup-known {valid at cycle 12, 2 cycles after release; 0.5 LSB step; 0.3 LSB error} -body {
    set codes [concat [lrepeat 12 0] [lrepeat 16 8] [lrepeat 16 8] [lrepeat 8 8] [lrepeat 8 9]]
    set valids [concat [lrepeat 12 0] [lrepeat 48 1]]
    set vin [expr {0.15 + 8.0 / 16 * 0.222 * 1.8}]
    set result [measure::wakeup [record $codes $valids 20e-9 [lrepeat 60 $vin]] 40e-9]
    list [format %.3f [dict get $result t_valid_us]] [format %.3f [dict get $result code_step_lsb]] \
        [format %.3f [dict get $result code_error_lsb]]
} -result {0.200 0.500 0.500}

test wakeup-step-sign {a settled mean below the early one reads the same size of step} -body {
    set codes [concat [lrepeat 16 9] [lrepeat 8 9] [lrepeat 16 8]]
    format %.3f [dict get [measure::wakeup [record $codes [lrepeat 40 1]] 0] code_step_lsb]
} -result 1.000

test wakeup-before-release {cycles before the release do not count as valid} -body {
    set result [measure::wakeup [record [lrepeat 50 8] [lrepeat 50 1]] 100e-9]
    format %.3f [dict get $result t_valid_us]
} -result 0.000

test wakeup-never-valid {no valid is an error, not a zero} -body {
    measure::wakeup [record [lrepeat 40 8] [lrepeat 40 0]] 0
} -returnCodes error -match glob -result {*never rises*}

test wakeup-short {valid too late for the code windows gives t_valid and no code figure} -body {
    set result [measure::wakeup [record [lrepeat 40 8] [concat [lrepeat 20 0] [lrepeat 20 1]]] 0]
    list [format %.3f [dict get $result t_valid_us]] [dict exists $result code_step_lsb] \
        [dict exists $result code_error_lsb] [string match {*need 32*} [dict get $result missing]]
} -result {0.400 0 0 1}

# F ARRIVAL
test edges-known {a rising crossing is interpolated between points and a falling one is skipped} -body {
    set rows {{0 0 0} {1e-9 1.8 0} {2e-9 0 0} {3e-9 0.9 0} {4e-9 1.8 0}}
    lmap edge [measure::rising_edges $rows 1 0.9] {format %.3g $edge}
} -result {5e-10 3e-09}

test edges-column {a row short of the column asked for fails} -body {
    measure::rising_edges {{0 0} {1e-9 1.8}} 2 0.9
} -returnCodes error -match glob -result {*column 2*}

test arrivals-known {f 0.3 ns late and 0.4 ns early against 20 ns clock edges} -body {
    set offsets [measure::arrivals {20.3e-9 39.6e-9} {0 20e-9 40e-9 60e-9} 0]
    list {*}[lmap offset $offsets {format %.3f [expr {$offset * 1e9}]}] \
        [format %.3f [expr {[measure::largest_magnitude $offsets] * 1e9}]]
} -result {0.300 -0.400 0.400}

test arrivals-worst-both-orders {the larger arrival wins whichever edge holds it} -body {
    set early [measure::largest_magnitude [measure::arrivals {20.9e-9 40.2e-9} {0 20e-9 40e-9} 0]]
    set late [measure::largest_magnitude [measure::arrivals {20.2e-9 40.9e-9} {0 20e-9 40e-9} 0]]
    list [format %.3f [expr {$early * 1e9}]] [format %.3f [expr {$late * 1e9}]]
} -result {0.900 0.900}

test arrivals-start {edges before the start do not count} -body {
    set offsets [measure::arrivals {22e-9 40.1e-9} {0 20e-9 40e-9} 30e-9]
    format %.3f [expr {[measure::largest_magnitude $offsets] * 1e9}]
} -result 0.100

test arrivals-none {no f edge after the start fails, rather than reading zero} -body {
    measure::arrivals {10e-9} {0 20e-9} 30e-9
} -returnCodes error -match glob -result {*no f edge*}

test arrivals-no-clock {no clock edge fails} -body {
    measure::arrivals {10e-9} {} 0
} -returnCodes error -match glob -result {*no clock edge*}

proc level_vin {code} {expr {0.15 + $code / 16.0 * 0.222 * 1.8}}

test levels-worst-both-orders {the worst level wins in either position} -body {
    set vins [concat [lrepeat 10 [level_vin 3.5]] [lrepeat 10 [level_vin 6.1]] [lrepeat 10 [level_vin 9.0]]]
    set first [measure::levels [record [concat [lrepeat 10 3] [lrepeat 10 6] [lrepeat 10 9]] \
        [lrepeat 30 1] 20e-9 $vins] 3]
    set vins [concat [lrepeat 10 [level_vin 3.1]] [lrepeat 10 [level_vin 6.0]] [lrepeat 10 [level_vin 9.5]]]
    set second [measure::levels [record [concat [lrepeat 10 3] [lrepeat 10 6] [lrepeat 10 9]] \
        [lrepeat 30 1] 20e-9 $vins] 3]
    list [format %.3f [dict get $first code_error_lsb]] [format %.3f [dict get $second code_error_lsb]]
} -result {0.500 0.500}

test levels-window {only the last cycles of a level count} -body {
    set vins [concat [lrepeat 15 [level_vin 4]] [lrepeat 15 [level_vin 6]] [lrepeat 15 [level_vin 8]]]
    set codes [concat [lrepeat 5 0] [lrepeat 10 4] [lrepeat 5 9] [lrepeat 10 6] [lrepeat 15 8]]
    set valids [concat [lrepeat 5 0] [lrepeat 40 1]]
    format %.3f [dict get [measure::levels [record $codes $valids 20e-9 $vins] 3] code_error_lsb]
} -result 0.000

test levels-count {two levels where three are expected fail} -body {
    set vins [concat [lrepeat 15 [level_vin 4]] [lrepeat 15 [level_vin 6]]]
    measure::levels [record [lrepeat 30 5] [lrepeat 30 1] 20e-9 $vins] 3
} -returnCodes error -match glob -result {*found 2 input levels*}

test phases-report {each level reports its last cycles and how long valid held} -body {
    set vins [concat [lrepeat 20 [level_vin 8]] [lrepeat 20 [level_vin 17.6]]]
    set codes [concat [lrepeat 20 8] [lrepeat 10 12] [lrepeat 10 16]]
    set valids [concat [lrepeat 10 0] [lrepeat 10 1] [lrepeat 20 1]]
    set report [measure::phases [record $codes $valids 20e-9 $vins]]
    list [llength $report] [dict get [lindex $report 0] valid_all] [dict get [lindex $report 1] code] \
        [format %.1f [dict get [lindex $report 1] nominal]]
} -result {2 0.5 16.0 17.6}

test levels-ripple {kickback of a few mV on vin does not split a level} -body {
    set vins {}
    foreach code {4 6 8} {
        for {set index 0} {$index < 12} {incr index} {
            lappend vins [expr {[level_vin $code] + ($index % 2 ? 0.004 : -0.004)}]
        }
    }
    set result [measure::levels [record [concat [lrepeat 12 4] [lrepeat 12 6] [lrepeat 12 8]] \
        [lrepeat 36 1] 20e-9 $vins] 3]
    format %.2f [dict get $result code_error_lsb]
} -result 0.00

test levels-invalid {a level that holds an invalid cycle fails} -body {
    set vins [concat [lrepeat 10 [level_vin 4]] [lrepeat 10 [level_vin 6]] [lrepeat 10 [level_vin 8]]]
    measure::levels [record [lrepeat 30 5] [lreplace [lrepeat 30 1] 15 15 0] 20e-9 $vins] 3
} -returnCodes error -match glob -result {*valid is low*}

# COMMAND LINE
test inl-command {the INL script prints its figures from a log} -body {
    set text ""
    for {set code 0} {$code < 17} {incr code} {append text "dtc_d$code = [expr {1e-9 + $code * 250e-12}]\n"}
    set path [scratch run3.log $text]
    exec tclsh [file join [file dirname [info script]] .. tools inl.tcl] $path
} -match regexp -result {^inl_lsb = [0-9.]+e-1[0-9]\ndnl_lsb = [0-9.]+e-1[0-9]\nlsb_ps = 250$}

test inl-command-prefix {the INL script reads another prefix, and the tap that bends shows} -body {
    set text ""
    for {set code 0} {$code < 17} {incr code} {
        set delay [expr {1e-9 + $code * 250e-12 + ($code == 8 ? 50e-12 : 0.0)}]
        append text "tap_d$code = $delay\ndtc_d$code = [expr {1e-9 + $code * 250e-12}]\n"
    }
    set path [scratch run4.log $text]
    exec tclsh [file join [file dirname [info script]] .. tools inl.tcl] -prefix tap_d $path
} -result "inl_lsb = 0.2\ndnl_lsb = 0.2\nlsb_ps = 250"

test inl-command-prefix-missing {a prefix with no delays fails} -body {
    set path [scratch run5.log "dtc_d0 = 1e-9\n"]
    catch {exec tclsh [file join [file dirname [info script]] .. tools inl.tcl] -prefix tap_d $path} message
    set message
} -match glob -result {*tap_d0 is missing*}

test inl-command-missing {the INL script fails on a missing log} -body {
    catch {exec tclsh [file join [file dirname [info script]] .. tools inl.tcl] /nonexistent/run.log} message options
    dict get $options -errorcode
} -match glob -result {CHILDSTATUS * 1}

test codes-command-missing {the code script fails when the record is missing} -body {
    set folder [makeDirectory emptyrun]
    catch {exec tclsh [file join [file dirname [info script]] .. tools codes.tcl] wakeup $folder} message options
    dict get $options -errorcode
} -match glob -result {CHILDSTATUS * 1}

# A wake-up run folder: valid from cycle 10, f 0.25 ns late on every cycle but one, 0.6 ns early there
proc wakeup_folder {name with_edges} {
    set folder [makeDirectory $name]
    set handle [open [file join $folder run.log] w]
    puts $handle "bench_period = 2e-08\nbench_release = 0\nbench_i_active = -5e-4"
    close $handle
    set handle [open [file join $folder codes.txt] w]
    for {set cycle 0} {$cycle < 50} {incr cycle} {
        puts $handle [row [expr {$cycle * 20e-9}] 8 [expr {$cycle >= 10}]]
    }
    close $handle
    if {$with_edges} {
        set handle [open [file join $folder edges.txt] w]
        for {set cycle 1} {$cycle < 50} {incr cycle} {
            set clock [expr {$cycle * 20e-9}]
            set f [expr {$clock + ($cycle == 30 ? -0.6e-9 : 0.25e-9)}]
            set times [lsort -real [list [expr {$clock - 5e-9}] [expr {$f - 50e-12}] [expr {$f + 50e-12}] \
                [expr {$clock - 50e-12}] [expr {$clock + 50e-12}] [expr {$clock + 9e-9}]]]
            foreach time $times {
                set high [expr {$time < $clock + 8e-9}]
                set f_volts [expr {$high && $time > $f ? 1.8 : 0.0}]
                set clock_volts [expr {$high && $time > $clock ? 1.8 : 0.0}]
                puts $handle "$time $f_volts $clock_volts"
            }
        }
        close $handle
    }
    return $folder
}

test codes-command-wander {the wake-up script prints the largest f arrival after valid} -body {
    set output [exec tclsh [file join [file dirname [info script]] .. tools codes.tcl] wakeup [wakeup_folder wakeuprun 1]]
    regexp {f_wander_ns = ([0-9.]+)} $output -> wander
    set wander
} -result 0.6

test codes-command-no-edges {the wake-up script fails without the edge record} -body {
    catch {exec tclsh [file join [file dirname [info script]] .. tools codes.tcl] wakeup [wakeup_folder noedges 0]} message options
    dict get $options -errorcode
} -match glob -result {CHILDSTATUS * 1}

cleanupTests
