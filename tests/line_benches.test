package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. tools line_benches.tcl]

# PULSES
test pulses-known {two pulses give their edges at the given times} -body {
    line_benches::pulses {10 30} 2.0
} -result {pwl(0 0 10.0000n 0 10.1000n {vddd} 12.0000n {vddd} 12.1000n 0 30.0000n 0 30.1000n {vddd} 32.0000n {vddd} 32.1000n 0)}

test pulses-overlap {a pulse that starts before the previous one has fallen is refused} -body {
    line_benches::pulses {10 11} 2.0
} -returnCodes error -match glob -result {*starts before the previous one ends}

test pulses-order {start times out of order are refused} -body {
    line_benches::pulses {30 10} 2.0
} -returnCodes error -match glob -result {*starts before*}

test pulses-garbled {a start time that is not a number is refused} -body {
    line_benches::pulses {10 x} 2.0
} -returnCodes error -match glob -result {*is not a number}

test pulses-width {a width no longer than the edge is refused} -body {
    line_benches::pulses {10} 0.1
} -returnCodes error -match glob -result {*not above the edge time*}

# LEVELS
test step-known {a level falls at the given time} -body {
    line_benches::step_down {{vdd}} 35
} -result {pwl(0 {vdd} 35.0000n {vdd} 35.1000n 0)}

test step-garbled {a missing step time is refused} -body {
    line_benches::step_down {{vdd}} {}
} -returnCodes error -match glob -result {*not a positive number}

# DECKS
test dtc-widths {the f pulses of the pair deck lie the listed widths after r} -body {
    set deck [line_benches::dtc_tdc]
    regexp -line {^vr r_src 0 pwl\(0 0 ([0-9.]+)n} $deck -> first_r
    regexp -line {^vf f_src 0 pwl\(0 0 ([0-9.]+)n} $deck -> first_f
    regexp -line {^vf f_src 0 pwl\((.*)\)$} $deck -> points
    set seventh [lindex [regexp -all -inline {[0-9.]+n 0 [0-9.]+n \{vddd\}} $points] 7]
    list $first_r $first_f [lindex $seventh 0]
} -result {10.0000 11.1000 151.0000n}

test dtc-names {the pair deck keeps the figures that sign-off reads} -body {
    set deck [line_benches::dtc_tdc]
    set missing {}
    foreach name {clamp_errors delta_ps i_avg_ua offset_ps busy_ns} {
        if {![regexp -line "^\\.meas tran $name " $deck]} {lappend missing $name}
    }
    set missing
} -result {}

test inl-codes {the transfer deck measures codes 0 to 16, each in its own cycle} -body {
    set deck [line_benches::array_inl]
    set found {}
    foreach {-> code td} [regexp -all -line -inline {^\.meas tran dtc_d([0-9]+) .* td=([0-9.]+)n targ} $deck] {
        lappend found $code $td
    }
    list [llength $found] [lrange $found 0 1] [lrange $found end-1 end]
} -result {34 {0 29.500} {16 349.500}}

test inl-levels {state j is forced low from cycle j on} -body {
    set deck [line_benches::array_inl]
    regexp -line {^vlevel1 level1 0 pwl\(0 \{vdd\} ([0-9.]+)n} $deck -> first
    regexp -line {^vlevel16 level16 0 pwl\(0 \{vdd\} ([0-9.]+)n} $deck -> last
    list $first $last
} -result {35.0000 335.0000}

test decks-stamp {both decks say in their first lines how they were made} -body {
    list [lindex [split [line_benches::dtc_tdc] \n] 1] [lindex [split [line_benches::array_inl] \n] 1]
} -match glob -result {{*tclsh tools/line_benches.tcl*} {*tclsh tools/line_benches.tcl*}}

cleanupTests
