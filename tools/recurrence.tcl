source [file join [file dirname [info script]] measure.tcl]

namespace eval recurrence {
    namespace export *

    # Fine step (ns) and Delta over a fine step at each corner
    variable corners {
        typical   {step 0.05   ratio 5.6}
        slow_cold {step 0.0835 ratio 5.1}
        fast_hot  {step 0.0305 ratio 5.4}
    }

    # Sampler timing at typical (ns), scaled with the fine step: r from the phase detector to done
    # beyond the DTC units, and f at the phase detector to lead and lag.
    variable done_gates 1.5
    variable decision_delay 0.4
}

proc recurrence::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "recurrence: unknown corner $name"
    }
    return [dict get $corners $name]
}

# Largest magnitude of a list, which must not be empty
proc recurrence::peak {values} {
    if {[llength $values] == 0} {
        error "recurrence: no values"
    }
    return [measure::largest_magnitude $values]
}

# Input in LSB at pass k. An input is {dc U}, {steps U0 K1 U1 K2 U2 ...} or {tone MEAN AMPLITUDE HZ}.
proc recurrence::input_at {input k} {
    switch -- [lindex $input 0] {
        dc {
            return [lindex $input 1]
        }
        steps {
            set value [lindex $input 1]
            foreach {start level} [lrange $input 2 end] {
                if {$k >= $start} {
                    set value $level
                }
            }
            return $value
        }
        tone {
            lassign $input - mean amplitude hz
            return [expr {$mean + $amplitude * sin(2.0 * acos(-1) * $hz * $k * 20e-9)}]
        }
        default {
            error "recurrence: unknown input [lindex $input 0]"
        }
    }
}

# Iterate the loop pass by pass after close. x is the f arrival at the phase detector against its
# clock edge (ns). Pass k leaves the sampler after arrival k with the code driven at done(k),
# which carries the feed-forward of the code before (two passes of latency) and the decision of
# arrival k when lag has settled by done(k), else of arrival k-1.
#
# Options: -corner, -input, -passes, -ff, -ki, -kp, -x0, -ratio (overrides the corner's),
# -latency (passes from a code to its effect, 2 as built), -settle (passes left out of the peak),
# -extrapolate (gain on the last change of the code, 1 as built).
proc recurrence::run {args} {
    variable done_gates
    variable decision_delay
    set options [dict merge {-corner typical -input {dc 8} -passes 400 -ff 5 -ki 1 -kp 2 -x0 0.0
        -latency 2 -settle 0 -extrapolate 1} $args]
    dict for {key value} $options {
        if {$key ni {-corner -input -passes -ff -ki -kp -x0 -ratio -latency -settle -extrapolate}} {
            error "recurrence: unknown option $key"
        }
        if {$key ni {-corner -input} && ![string is double -strict $value]} {
            error "recurrence: $key is not a number: $value"
        }
    }
    set figures [corner [dict get $options -corner]]
    set step [dict get $figures step]
    set ratio [dict get $figures ratio]
    if {[dict exists $options -ratio]} {
        set ratio [dict get $options -ratio]
    }
    if {$ratio <= 0} {
        error "recurrence: ratio must be positive"
    }
    set input [dict get $options -input]
    set ff [dict get $options -ff]
    set ki [dict get $options -ki]
    set kp [dict get $options -kp]
    set latency [dict get $options -latency]
    set extrapolate [dict get $options -extrapolate]
    if {$latency ni {1 2}} {
        error "recurrence: latency is 1 or 2 passes"
    }
    set delta [expr {$ratio * $step}]
    set scale [expr {$step / 0.05}]
    set lead_time [expr {$scale * ($done_gates - $decision_delay)}]

    # Search at the first input: the code that makes the loop period exact with no feed-forward,
    # rounded down as a binary search on lag does.
    set u0 [input_at $input 0]
    set neutral 200.0
    set searched [expr {floor($neutral - $ratio * $u0)}]

    set x [dict get $options -x0]
    set carried 0.0
    set held 0
    set codes {0 0}
    set integral $searched
    set decisions {0 0}
    set arrivals {}
    set slips 0
    set first_slip -1
    set passes [dict get $options -passes]

    for {set k 0} {$k < $passes} {incr k} {
        # Sampler: the DTC takes the code held, the TDC gives the new one.
        set u [input_at $input $k]
        set width [expr {$carried + $u - $held}]
        set error_lsb [expr {$carried - $held}]
        if {$width < 0} {
            set width 0.0
        } elseif {$width > 17} {
            set width 17.0
        }
        set code [expr {min(16, int(floor($width)))}]

        # Decision at done(k): arrival k's lag has settled when done comes after it.
        set decision [expr {$x < -0.1 ? 1 : ($x > 0.1 ? -1 : 0)}]
        set settled [expr {(2 - $error_lsb - $u) * $delta + $lead_time > 0}]
        set used [expr {$settled ? $decision : [lindex $decisions end]}]
        lappend decisions $decision

        # Code driven at done(k); the first toggle after close sees the injected pulse, the
        # second loads the integral.
        set previous [expr {$latency == 2 ? [lindex $codes end] : $code}]
        if {$k == 0} {
            set fine $searched
        } elseif {$k == 1} {
            set integral [expr {$searched + $ff * $previous}]
            set fine $searched
        } else {
            set integral [expr {min(255, max(0, $integral + $ki * $used))}]
            set slope [expr {$previous - [lindex $codes end-1]}]
            set fine [expr {min(255, max(0, $integral + $kp * $used - $ff * $previous
                - $extrapolate * $ff * $slope))}]
        }
        lappend codes $code
        set held $code
        set carried $width

        # Excess delay and VTC to arrival k+1
        set next [input_at $input [expr {$k + 1}]]
        set x [expr {$x + $step * ($fine - $neutral) + $delta * $next}]
        if {abs($x) > 10.0} {
            incr slips
            if {$first_slip < 0} {
                set first_slip $k
            }
            set x [expr {$x > 0 ? $x - 20.0 : $x + 20.0}]
        }
        if {$k >= [dict get $options -settle]} {
            lappend arrivals $x
        }
    }
    return [dict create peak [peak $arrivals] slips $slips first_slip $first_slip \
        final [lindex $arrivals end]]
}

# TABLES
proc recurrence::report {} {
    set cases {
        {DC 1 LSB}              {dc 1}
        {DC 8 LSB}              {dc 8}
        {DC 15 LSB}             {dc 15}
        {steps 1 to 15 to 1}    {steps 1 50 15 150 1}
        {8 to 17.6 and back}    {steps 8 50 17.6 200 8}
        {tone 1 MHz}            {tone 8 4 1e6}
        {tone 200 kHz}          {tone 8 4 2e5}
    }
    puts "| Case | Feed-forward | typical | slow_cold | fast_hot |"
    puts "|---|---|---|---|---|"
    # Every case starts 0.3 ns off, as a search leaves it.
    foreach {label input} $cases {
        foreach {form extrapolate} {{code and its last change} 1 {code only} 0} {
            set row "| $label | $form |"
            foreach name {typical slow_cold fast_hot} {
                set result [run -corner $name -input $input -extrapolate $extrapolate -x0 0.3 -passes 600 \
                    -settle 20]
                if {[dict get $result slips] > 0} {
                    append row [format " slips (pass %d) |" [dict get $result first_slip]]
                } else {
                    append row [format " %.2f ns |" [dict get $result peak]]
                }
            }
            puts $row
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    recurrence::report
}
