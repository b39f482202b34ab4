namespace eval measure {
    namespace export *
}

# READING
# ngspice prints a .meas result as "name = value" or "name  =  value targ= ... trig= ...".
proc measure::figures {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set result [dict create]
    set handle [open $path r]
    while {[gets $handle line] >= 0} {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set result [string tolower $name] $value
            }
        }
    }
    close $handle
    return $result
}

proc measure::require {figures name} {
    if {![dict exists $figures $name]} {
        error "measure: $name is missing"
    }
    return [dict get $figures $name]
}

# Rows of numbers, as wrdata writes them. A row that is not all numbers is an error.
proc measure::table {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set rows {}
    set handle [open $path r]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        foreach word $line {
            if {![string is double -strict $word]} {
                close $handle
                error "measure: $path line $number is not numeric: $line"
            }
        }
        lappend rows $line
    }
    close $handle
    if {[llength $rows] == 0} {
        error "measure: $path has no rows"
    }
    return $rows
}

# DTC TRANSFER
# Endpoint-fit INL and DNL of a delay per code, in LSB of the endpoint line.
proc measure::endpoint_inl {delays} {
    set codes [llength $delays]
    if {$codes < 3} {
        error "measure: need at least three codes, got $codes"
    }
    set first [lindex $delays 0]
    set last [lindex $delays end]
    set lsb [expr {($last - $first) / ($codes - 1)}]
    if {$lsb <= 0} {
        error "measure: the transfer does not increase (lsb $lsb)"
    }
    set inl 0.0
    set dnl 0.0
    for {set code 0} {$code < $codes} {incr code} {
        set delay [lindex $delays $code]
        set error [expr {abs(($delay - $first) / $lsb - $code)}]
        if {$error > $inl} {set inl $error}
        if {$code > 0} {
            set step [expr {abs(($delay - [lindex $delays [expr {$code - 1}]]) / $lsb - 1.0)}]
            if {$step > $dnl} {set dnl $step}
        }
    }
    return [dict create inl_lsb $inl dnl_lsb $dnl lsb_ps [expr {$lsb * 1e12}]]
}

proc measure::dtc_delays {figures {codes 17}} {
    return [delays $figures dtc_d $codes]
}

# One delay a code, read as PREFIX0, PREFIX1 and so on.
proc measure::delays {figures prefix {codes 17}} {
    set delays {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend delays [require $figures $prefix$code]
    }
    return $delays
}

# CODE RECORDS
# Index of the first cycle of the run of valid that lasts to the end of the record, or -1.
proc measure::valid_start {valids} {
    set start -1
    set index 0
    foreach valid $valids {
        if {$valid} {
            if {$start < 0} {set start $index}
        } else {
            set start -1
        }
        incr index
    }
    return $start
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Nominal ratiometric transfer: 16 LSB span 0.222 of the supply above vref.
proc measure::nominal_code {vin vref vdd} {
    return [expr {16.0 * ($vin - $vref) / (0.222 * $vdd)}]
}

# A record row, one a clock cycle: time, code0..code4, valid, vin, vref, vdda.
# Bits are read against half of that row's supply; a row without supply is not valid.
proc measure::decode_row {row} {
    if {[llength $row] != 10} {
        error "measure: expected time, code0..code4, valid, vin, vref and vdda, got [llength $row] columns"
    }
    lassign $row time
    set vdd [lindex $row 9]
    if {$vdd < 0.5} {
        return [dict create time $time code 0 valid 0 nominal 0.0 vin [lindex $row 7]]
    }
    set code 0
    set weight 1
    foreach volts [lrange $row 1 5] {
        if {$volts > $vdd / 2.0} {incr code $weight}
        set weight [expr {$weight * 2}]
    }
    return [dict create time $time code $code valid [expr {[lindex $row 6] > $vdd / 2.0}] \
        nominal [nominal_code [lindex $row 7] [lindex $row 8] $vdd] vin [lindex $row 7]]
}

proc measure::column {cycles name} {
    set values {}
    foreach cycle $cycles {lappend values [dict get $cycle $name]}
    return $values
}

# Rows must be one clock period apart.
proc measure::check_spacing {cycles period} {
    set times [column $cycles time]
    for {set index 1} {$index < [llength $times]} {incr index} {
        set step [expr {[lindex $times $index] - [lindex $times [expr {$index - 1}]]}]
        if {abs($step - $period) > 0.01 * $period} {
            error "measure: rows are $step s apart, the clock period is $period s"
        }
    }
}

# Wake-up: the window after valid and the settled window at the end are each `span` cycles. When
# valid rises too late for both windows, only t_valid_us is returned, with the reason under missing.
proc measure::wakeup {cycles release {span 16}} {
    set after_release {}
    foreach cycle $cycles {
        if {[dict get $cycle time] >= $release} {lappend after_release $cycle}
    }
    set valids [column $after_release valid]
    set first [valid_start $valids]
    if {$first < 0} {
        error "measure: valid never rises to stay"
    }
    set t_valid [expr {([dict get [lindex $after_release $first] time] - $release) * 1e6}]
    set count [expr {[llength $valids] - $first}]
    if {$count < 2 * $span} {
        return [dict create t_valid_us $t_valid \
            missing [list "only $count valid cycles, need [expr {2 * $span}] for the code windows"]]
    }
    set codes [column $after_release code]
    set after [mean [lrange $codes $first [expr {$first + $span - 1}]]]
    set settled [mean [lrange $codes end-[expr {$span - 1}] end]]
    set nominal [mean [lrange [column $after_release nominal] end-[expr {$span - 1}] end]]
    return [dict create \
        t_valid_us $t_valid \
        code_step_lsb [expr {abs($after - $settled)}] \
        code_error_lsb [expr {abs($settled - $nominal)}] \
        settled_code $settled]
}

# Runs of rows with one vin, in order. The input node carries kickback from the VTC, so a new level
# starts only when vin moves by more than `tolerance` volts from the first row of the run.
proc measure::runs {cycles {tolerance 0.01}} {
    set runs {}
    set run {}
    set level {}
    foreach cycle $cycles {
        set vin [dict get $cycle vin]
        if {[llength $run] && abs($vin - $level) > $tolerance} {
            lappend runs $run
            set run {}
        }
        if {![llength $run]} {set level $vin}
        lappend run $cycle
    }
    if {[llength $run]} {lappend runs $run}
    return $runs
}

# Disturbance report: for each input level, its vin, the mean code of its last `span` cycles,
# the share of those cycles with valid high, and the valid share over the whole level.
proc measure::phases {cycles {span 10}} {
    set report {}
    foreach run [runs $cycles] {
        set window [lrange $run end-[expr {$span - 1}] end]
        set valids [column $run valid]
        lappend report [dict create \
            start [dict get [lindex $run 0] time] \
            vin [dict get [lindex $run 0] vin] \
            nominal [dict get [lindex $run end] nominal] \
            code [mean [column $window code]] \
            valid_end [mean [column $window valid]] \
            valid_all [mean $valids]]
    }
    return $report
}

# DC levels: runs of rows with one vin. The last `span` cycles of each run are averaged and
# must all be valid. Returns the worst error against the nominal transfer and each mean.
proc measure::levels {cycles expected {span 10}} {
    set runs [runs $cycles]
    if {[llength $runs] != $expected} {
        error "measure: found [llength $runs] input levels, expected $expected"
    }
    set worst 0.0
    set means {}
    foreach run $runs {
        if {[llength $run] < $span} {
            error "measure: a level lasts [llength $run] cycles, need $span"
        }
        set window [lrange $run end-[expr {$span - 1}] end]
        if {[lsearch [column $window valid] 0] >= 0} {
            error "measure: valid is low within the level at vin [dict get [lindex $window 0] vin]"
        }
        set value [mean [column $window code]]
        lappend means $value
        set error [expr {abs($value - [mean [column $window nominal]])}]
        if {$error > $worst} {set worst $error}
    }
    return [dict create code_error_lsb $worst means $means]
}

# EDGES
# Rising crossings of one column of a raw record (time first), interpolated between points.
proc measure::rising_edges {rows column threshold} {
    set edges {}
    set previous {}
    foreach row $rows {
        if {[llength $row] <= $column} {
            error "measure: a record row has [llength $row] columns, column $column is wanted"
        }
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {[llength $previous]} {
            lassign $previous last_time last_value
            if {$last_value < $threshold && $value >= $threshold} {
                lappend edges [expr {$last_time + ($threshold - $last_value) * ($time - $last_time) / ($value - $last_value)}]
            }
        }
        set previous [list $time $value]
    }
    return $edges
}

# Each f edge from `start` on against the nearest clock edge, f minus clock (positive when f is late).
proc measure::arrivals {f_edges clock_edges start} {
    if {![llength $clock_edges]} {
        error "measure: no clock edge in the record"
    }
    set offsets {}
    foreach edge $f_edges {
        if {$edge < $start} continue
        set best {}
        foreach clock $clock_edges {
            set offset [expr {$edge - $clock}]
            if {$best eq {} || abs($offset) < abs($best)} {set best $offset}
        }
        lappend offsets $best
    }
    if {![llength $offsets]} {
        error "measure: no f edge after [format %.4g $start] s"
    }
    return $offsets
}

proc measure::largest_magnitude {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > $worst} {set worst [expr {abs($value)}]}
    }
    return $worst
}
