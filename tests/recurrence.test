package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. tools recurrence.tcl]

proc round2 {value} {
    format %.2f $value
}

# TWO-PASS LATENCY
# No loop gain and a feed-forward equal to Delta over a fine step (0.25 ns an LSB at typical): a
# 4 LSB step goes uncompensated for two passes, 2.0 ns.
test recurrence-step-two-passes {a step is uncompensated for exactly two passes} -body {
    set result [recurrence::run -ki 0 -kp 0 -extrapolate 0 -ratio 5 -input {steps 8 10 12} -passes 40]
    list [round2 [dict get $result peak]] [round2 [dict get $result final]]
} -result {2.00 2.00}

test recurrence-step-slope {the code's last change takes back one of the two passes} -body {
    set result [recurrence::run -ki 0 -kp 0 -extrapolate 1 -ratio 5 -input {steps 8 10 12} -passes 40]
    round2 [dict get $result final]
} -result 1.00

test recurrence-step-down {a step down moves the arrival early by the same amount} -body {
    set result [recurrence::run -ki 0 -kp 0 -extrapolate 0 -ratio 5 -input {steps 12 10 8} -passes 40]
    round2 [dict get $result final]
} -result -2.00

# QUANTISATION OF THE RATIO
# Feed-forward 5 against a true ratio of 5.6 leaves 0.6 fine steps (30 ps) a pass for each LSB
# the input has moved since the search, so 10 passes at 1 LSB off drift 0.30 ns late.
test recurrence-ratio-residue {the ratio's residue drifts 30 ps a pass an LSB} -body {
    set early [recurrence::run -ki 0 -kp 0 -extrapolate 0 -ratio 5.6 -input {steps 5 10 6} -passes 30]
    set late [recurrence::run -ki 0 -kp 0 -extrapolate 0 -ratio 5.6 -input {steps 5 10 6} -passes 40]
    round2 [expr {[dict get $late final] - [dict get $early final]}]
} -result 0.30

# DECISION SIGN
# An early arrival (lead) raises the integral by one step, so the next arrival is 50 ps later.
test recurrence-lead-sign {lead moves the arrival later by one fine step} -body {
    set result [recurrence::run -ki 1 -kp 0 -extrapolate 0 -ratio 5 -input {dc 8} -x0 -0.5 -passes 3]
    round2 [dict get $result final]
} -result -0.45

test recurrence-lag-sign {lag moves the arrival earlier by one fine step} -body {
    set result [recurrence::run -ki 1 -kp 0 -extrapolate 0 -ratio 5 -input {dc 8} -x0 0.5 -passes 3]
    round2 [dict get $result final]
} -result 0.45

# WORST PICK
test recurrence-peak-orders {the peak is the largest magnitude in either order} -body {
    list [recurrence::peak {0.3 -0.7}] [recurrence::peak {-0.7 0.3}] [recurrence::peak {0.7 -0.3}] \
        [recurrence::peak {-0.3 0.7}]
} -result {0.7 0.7 0.7 0.7}

# BAD INPUT
test recurrence-no-values {a peak of nothing fails} -body {
    recurrence::peak {}
} -returnCodes error -result {recurrence: no values}

test recurrence-bad-corner {an unknown corner fails} -body {
    recurrence::run -corner nokit
} -returnCodes error -result {recurrence: unknown corner nokit}

test recurrence-bad-ratio {a ratio that is not positive fails} -body {
    recurrence::run -ratio 0
} -returnCodes error -result {recurrence: ratio must be positive}

test recurrence-garbled-gain {a gain that is not a number fails} -body {
    recurrence::run -ki one
} -returnCodes error -result {recurrence: -ki is not a number: one}

test recurrence-bad-option {an unknown option fails} -body {
    recurrence::run -gain 2
} -returnCodes error -result {recurrence: unknown option -gain}

test recurrence-bad-input {an unknown input fails} -body {
    recurrence::run -input {ramp 1}
} -returnCodes error -result {recurrence: unknown input ramp}

cleanupTests
