package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. tools ed_capture.tcl]

set changes {{0 0 - 0} {0 100 b 6.0} {0 0 a 6.0} {0 100 b 0.3} {0 0 a 0.3} {0 100 a 6.0}}
set pairs {3 1 4 2}

# Runs the measurement on ideal edges and returns its printed figures as a dict.
proc run_synthetic {changes pairs delays} {
    set path [makeFile [ed_capture::synthetic $changes $pairs $delays] ed_capture_synthetic.sp]
    set log [exec ngspice -b $path 2>@1]
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {dict set figures $name $value}
    }
    return $figures
}

# Delays {r f} in ps of every pass, 40 ps a fine code, with faults added to chosen passes.
proc pass_delays {changes {faults {}}} {
    set delays {}
    set pass 0
    foreach change $changes count [ed_capture::passes $changes] {
        for {set k 0} {$k < $count} {incr k} {
            set r [expr {900.0 + 40.0 * [lindex $change 1]}]
            set f [expr {$r + 5.0}]
            if {[dict exists $faults r$pass]} {set r [expr {$r + [dict get $faults r$pass]}]}
            if {[dict exists $faults f$pass]} {set f [expr {$f + [dict get $faults f$pass]}]}
            lappend delays [list $r $f]
            incr pass
        }
    }
    return $delays
}

# SCHEDULE
test passes-chains {a fourth pass is added where the next change must meet the other chain} -body {
    list [ed_capture::passes $changes] [ed_capture::first_passes $changes]
} -result {{3 3 3 3 4 3} {0 3 6 9 12 16}}

test starts-known {12 ns a pass, 0.15 ns a fine code and 3.5 ns a coarse code} -body {
    ed_capture::starts {{0 0 - 0} {2 10 b 1.0}} 3.0
} -result {3.0000 15.0000 27.0000 39.0000 59.5000 80.0000 100.5000}

test bit-setup {the code moves its setup before r of the change's first pass, r being 6 ns into a pass} -body {
    set list {{0 0 - 0} {0 1 b 1.5}}
    ed_capture::bit_pwl $list [ed_capture::starts $list 3.0] g0
} -result {pwl(0 0 43.5000n 0 43.6000n {vdd})}

test bit-coarse {a coarse pin follows its own bit of the coarse code} -body {
    set list {{0 0 - 0} {2 0 b 1.0} {0 0 a 1.0}}
    set starts [ed_capture::starts $list 3.0]
    list [ed_capture::bit_pwl $list $starts c0] [ed_capture::bit_pwl $list $starts c1]
} -result {{pwl(0 0)} {pwl(0 0 44.0000n 0 44.1000n {vdd} 101.0000n {vdd} 101.1000n 0)}}

test first-chain {the first code takes no chain} -body {
    ed_capture::passes {{0 0 a 0} {0 1 b 1.0}}
} -returnCodes error -match glob -result {*first code has no chain*}

test change-garbled {a change with a garbled setup is refused} -body {
    ed_capture::passes {{0 0 - 0} {0 1 b x}}
} -returnCodes error -match glob -result {*setup 'x'*}

test pin-garbled {a pin that does not exist is refused} -body {
    ed_capture::level {0 0 - 0} c5
} -returnCodes error -match glob -result {*not c0 to c3 or g0 to g7}

# MEASUREMENT, on ideal edges
test measure-clean {clean captures read no error and the fine step of the line} -body {
    set figures [run_synthetic $changes $pairs [pass_delays $changes]]
    list [format %.2f [dict get $figures fine_step_ps]] [dict get $figures wrong_captures] \
        [format %.3f [dict get $figures error_steps]]
} -result {40.00 0 0.000}

test measure-reference {a reference pass one step long counts as much as the pass under test} -body {
    set figures [run_synthetic $changes $pairs [pass_delays $changes {r3 40}]]
    list [dict get $figures wrong_captures] [format %.3f [dict get $figures error_steps]]
} -result {1 1.000}

test measure-r-late {r one step long at the first change under test is one wrong capture of 1 step} -body {
    set figures [run_synthetic $changes $pairs [pass_delays $changes {r9 40}]]
    list [dict get $figures wrong_captures] [format %.3f [dict get $figures error_steps]]
} -result {1 1.000}

test measure-worst-f {the larger error is taken, f's 3 steps short against r's 1 step long} -body {
    set figures [run_synthetic $changes $pairs [pass_delays $changes {r9 40 f9 -120}]]
    format %.3f [dict get $figures error_steps]
} -result {3.000}

test measure-worst-r {the same with r and f swapped} -body {
    set figures [run_synthetic $changes $pairs [pass_delays $changes {r9 -120 f9 40}]]
    format %.3f [dict get $figures error_steps]
} -result {3.000}

test measure-half {a quarter step is no wrong capture, three quarters is one} -body {
    set quarter [run_synthetic $changes $pairs [pass_delays $changes {f12 10}]]
    set three [run_synthetic $changes $pairs [pass_delays $changes {f12 30}]]
    list [dict get $quarter wrong_captures] [dict get $three wrong_captures]
} -result {0 1}

test measure-missing {a pass without outputs prints missing_passes and no figure} -body {
    set delays [lreplace [pass_delays $changes] 6 6 {}]
    set figures [run_synthetic $changes $pairs $delays]
    list [dict get $figures missing_passes] [dict exists $figures error_steps]
} -result {1 0}

test pairs-differ {a reference with another code or chain is refused} -body {
    ed_capture::control $changes {3 2}
} -returnCodes error -match glob -result {*differ in code, chain or the code before}

test last-code {the last code must give the fine step in chain a} -body {
    ed_capture::control [lreplace $changes end end {0 100 b 6.0}] $pairs
} -returnCodes error -match glob -result {*meet chain a}

test synthetic-garbled {a delay that is not a number is refused} -body {
    set list {{0 0 - 0} {0 100 a 6.0}}
    ed_capture::synthetic $list {1 1} {{900 905} {900 905} {900 905} {900 905} {900 x} {900 905} {900 905}}
} -returnCodes error -match glob -result {*is not a*}

cleanupTests
