package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set image [file join [temporaryDirectory] plant.vvp]
exec iverilog -g2012 -o $image [file join $root rtl alnar_ctrl.sv] [file join $root tests rtl plant_tb.sv]

# Corner scalings of the delay stages and of the fixed f path outside the excess delay, from the
# timing table of the architecture (5.8 to 12.5 ns at slow_cold, 2.1 to 4.5 ns at fast_hot).
proc plant {arguments} {
    set output [exec vvp -n $::image {*}$arguments]
    if {![regexp {valid at ([0-9.]+) us} $output -> t_valid]} {
        return "no valid: $output"
    }
    if {![string match *PASS:* $output]} {
        return "lost lock: $output"
    }
    return [expr {$t_valid <= 2.0 ? "locked" : "late $t_valid us"}]
}

foreach {name arguments} {
    typical-low       {+u=1}
    typical-mid       {+u=8}
    typical-high      {+u=15}
    slow-low          {+u=1 +step_scale=1.67 +path_scale=1.71}
    slow-high         {+u=15 +step_scale=1.67 +path_scale=1.71}
    slow-double-edge  {+u=12 +step_scale=1.67 +path_scale=1.71}
    fast-low          {+u=1 +step_scale=0.61 +path_scale=0.62}
    fast-high         {+u=15 +step_scale=0.61 +path_scale=0.62}
} {
    test plant-$name "acquires within 2 us and holds lock ($arguments)" -body {
        plant $arguments
    } -result locked
}

cleanupTests
