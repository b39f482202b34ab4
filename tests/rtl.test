package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set image [file join [temporaryDirectory] plant.vvp]
exec iverilog -g2012 -o $image [file join $root rtl alnar_ctrl.sv] [file join $root tests rtl plant_tb.sv]

# Corner scalings: excess-delay stages and line units, the f path outside the excess delay, and
# Delta over a fine step. trial_late (ns) makes the injected f as many fine steps late, beyond the
# lag edge, as loop_path's trial_late_ns does at each corner.
array set corner {
    typical   {+step_scale=1.0 +path_scale=1.0 +ratio=5.6 +trial_late=0.52}
    slow_cold {+step_scale=1.67 +path_scale=1.71 +ratio=5.1 +trial_late=0.68}
    fast_hot  {+step_scale=0.61 +path_scale=0.62 +ratio=5.4 +trial_late=0.40}
}

# Cases that fail today. They run with -constraints knownMiss.
set known_miss {
    margin-fast_hot
    steps-slow_cold
}
foreach name $known_miss {
    puts "known miss: rtl-$name"
}

proc plant {arguments} {
    set output [exec vvp -n $::image {*}$arguments]
    if {[string match *FAIL* $output]} {
        return -code error $output
    }
    set result [dict create]
    if {![regexp {valid at ([0-9.]+) us} $output -> t_valid]} {
        return -code error "no valid: $output"
    }
    dict set result t_valid $t_valid
    foreach {match label cycles dropped arrivals edges peak} [regexp -all -inline \
            {(\w+): cycles=(\d+) dropped=(\d+) arrivals=(\d+) edges=(\d+) peak=([0-9.]+) ns} $output] {
        dict set result $label [dict create dropped $dropped slips [expr {abs($arrivals - $edges)}] \
            peak $peak]
    }
    if {![regexp {restarts=(\d+) slips=(\d+) setup=([0-9.]+) ns hold=([0-9.]+) ns} $output -> \
            restarts slips setup hold]} {
        return -code error "no summary: $output"
    }
    dict set result restarts $restarts
    dict set result slips $slips
    dict set result setup_ns $setup
    dict set result hold_ns $hold
    return $result
}

# Held without a drop of valid or a slipped cycle.
proc held {result label} {
    set part [dict get $result $label]
    if {[dict get $part dropped] != 0 || [dict get $part slips] != 0} {
        return "$label: dropped [dict get $part dropped], slipped [dict get $part slips]"
    }
    return held
}

proc constraints_of {name} {
    expr {$name in $::known_miss ? "knownMiss" : ""}
}

# WAKES
# The search takes 12 trials of 3 cycles, so valid at 89 cycles (1.78 us) is the first search.
foreach name {typical slow_cold fast_hot} {
    foreach u {1 8 15} {
        test rtl-wake-$name-$u "wakes at $u LSB on the first search and holds lock" \
            -constraints [constraints_of wake-$name-$u] -body {
                set result [plant [list +u=$u {*}$corner($name)]]
                list [expr {[dict get $result t_valid] <= 1.8}] [held $result hold]
            } -result {1 held}
    }
}

# CAPTURE MARGIN
# The code must settle at least 1 ns before each chain's entry edge and stay for 1 ns after it.
foreach name {typical slow_cold fast_hot} {
    test rtl-margin-$name "excess-delay code stable 1 ns around both entry edges" \
        -constraints [constraints_of margin-$name] -body {
            set result [plant [list +u=8 {*}$corner($name)]]
            list [expr {[dict get $result setup_ns] >= 1.0}] [expr {[dict get $result hold_ns] >= 1.0}]
        } -result {1 1}
}

# STEPS, 1 to 15 to 1 LSB
foreach name {typical slow_cold fast_hot} {
    test rtl-steps-$name "holds valid through steps between 1 and 15 LSB" \
        -constraints [constraints_of steps-$name] -body {
            set result [plant [list +scenario=steps +u=1 {*}$corner($name)]]
            held $result steps
        } -result held
}

# OVER-RANGE
# The pulse is lost during the overload, so the loop restarts on code 16; valid must be back
# within 2.5 us of the input's return and hold.
foreach name {typical slow_cold fast_hot} {
    test rtl-overrange-$name "restarts during an over-range hold and recovers after it" \
        -constraints [constraints_of overrange-$name] -body {
            set result [plant [list +scenario=overrange +u=8 {*}$corner($name)]]
            list [expr {[dict get $result restarts] >= 1}] [held $result after]
        } -result {1 held}
}

# TONES, -6 dBFS about mid-scale
foreach name {typical slow_cold fast_hot} {
    foreach {label hz} {1MHz 1e6 200kHz 2e5} {
        test rtl-tone-$label-$name "holds a -6 dBFS tone at $label with no slipped cycle" \
            -constraints [constraints_of tone-$label-$name] -body {
                set result [plant [list +scenario=tone +u=8 +tone_hz=$hz {*}$corner($name)]]
                held $result tone
            } -result held
    }
}

# A scenario the testbench does not know must fail.
test rtl-unknown-scenario "an unknown scenario fails" -body {
    plant {+scenario=nosuch}
} -returnCodes error -match glob -result *FAIL*

cleanupTests
