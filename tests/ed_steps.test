package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. tools ed_steps.tcl]

# Runs the measurement on ideal edges and returns its printed figures as a dict.
proc run_synthetic {codes delays} {
    set path [makeFile [ed_steps::synthetic $codes $delays] ed_steps_synthetic.sp]
    set log [exec ngspice -b $path 2>@1]
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {dict set figures $name $value}
    }
    return $figures
}

# Delays in ps of a straight line, two passes a code, with faults added to one chain.
proc line_delays {codes step {faults {}}} {
    set delays {}
    foreach code $codes {
        foreach chain {a b} {
            set delay [expr {800.0 + $step * $code}]
            if {[dict exists $faults $chain$code]} {set delay [expr {$delay + [dict get $faults $chain$code]}]}
            lappend delays $delay
        }
    }
    return $delays
}

set codes {0 1 2 3 4 31 32 255}

# GRAY CODE
test gray-known {the Gray code that alnar_ctrl drives} -body {
    lmap code {0 1 2 3 127 128 255} {ed_steps::gray $code}
} -result {0 1 3 2 64 192 128}

test gray-range {a code outside 0 to 255 is refused} -body {
    ed_steps::gray 256
} -returnCodes error -match glob -result {*not an integer from 0 to 255}

test gray-garbled {a code that is not a number is refused} -body {
    ed_steps::gray x
} -returnCodes error -match glob -result {*not an integer from 0 to 255}

# SCHEDULE
test starts-known {two passes a code, each 12 ns and 0.2 ns a code long} -body {
    ed_steps::starts {0 1} 3.0
} -result {3.0000 15.0000 27.0000 39.2000 51.4000}

test starts-order {codes out of order are refused} -body {
    ed_steps::starts {0 4 2} 3.0
} -returnCodes error -match glob -result {*codes must rise*}

test bit-known {g0 rises at the first pass of code 1, holds through code 2 (Gray 11), falls at code 4 (Gray 110)} -body {
    ed_steps::bit_pwl {0 1 2 4} [ed_steps::starts {0 1 2 4} 3.0] 0
} -result {pwl(0 0 27.0000n 0 27.1000n {vdd} 76.2000n {vdd} 76.3000n 0)}

test bit-count {a schedule of the wrong length is refused} -body {
    ed_steps::bit_pwl {0 1} {3.0 15.0} 0
} -returnCodes error -match glob -result {*start times for 2 codes}

test deck-inputs {f follows r by 1 ns and every code bit has a source and a kit buffer} -body {
    set deck [ed_steps::deck]
    regexp -line {^vr r_s 0 pwl\(0 \{vdd\} ([0-9.]+)n} $deck -> r
    regexp -line {^vf f_s 0 pwl\(0 \{vdd\} ([0-9.]+)n} $deck -> f
    list [expr {$f - $r}] [llength [regexp -all -inline -line {^xbuf_g[0-7] g[0-7]_in } $deck]]
} -result {1.0 8}

# MEASUREMENT, on ideal edges
test measure-line {a straight line of 50 ps a code gives one step at every carry} -body {
    set figures [run_synthetic $codes [line_delays $codes 50]]
    list [format %.2f [dict get $figures fine_step_ps]] [format %.3f [dict get $figures carry_min_steps]]
} -result {50.00 1.000}

test measure-worst-b {a carry 7 steps back on chain b is the row's figure, not chain a's 3 back} -body {
    set figures [run_synthetic $codes [line_delays $codes 50 {a32 -200 b32 -400}]]
    format %.3f [dict get $figures carry_min_steps]
} -result {-7.000}

test measure-worst-a {the same with the chains' faults swapped} -body {
    set figures [run_synthetic $codes [line_delays $codes 50 {a32 -400 b32 -200}]]
    format %.3f [dict get $figures carry_min_steps]
} -result {-7.000}

test measure-low-code {a carry at the bottom of the code counts, 1 to 2 flat} -body {
    set figures [run_synthetic $codes [line_delays $codes 50 {a2 -50 b2 -50 a3 -50 b3 -50 a4 -50 b4 -50}]]
    format %.3f [dict get $figures carry_min_steps]
} -result {0.000}

test measure-missing {a pass without r_out prints missing_passes and no figure} -body {
    set delays [lreplace [line_delays $codes 50] 5 5 {}]
    set figures [run_synthetic $codes $delays]
    list [dict get $figures missing_passes] [dict exists $figures carry_min_steps]
} -result {1 0}

test synthetic-garbled {a delay that is not a number is refused} -body {
    ed_steps::synthetic {0 1} {800 850 x 850}
} -returnCodes error -match glob -result {*is not a number}

cleanupTests
