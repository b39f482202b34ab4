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
    set delays {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend delays [require $figures dtc_d$code]
    }
    return $delays
}

# CODE RECORDS
# One row a clock cycle: code and valid. Returns the index of the first cycle of the first
# unbroken run of valid that lasts to the end of the record, or -1.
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

# Wake-up record: cycle period, the time of cycle 0, the pd release time, and one
# {code valid} a cycle. The window after valid and the settled window are each `span` cycles.
proc measure::wakeup {codes valids period start release nominal {span 16}} {
    set first [valid_start $valids]
    if {$first < 0} {
        error "measure: valid never rises to stay"
    }
    set cycles [llength $codes]
    if {$cycles - $first < 2 * $span} {
        error "measure: only [expr {$cycles - $first}] valid cycles, need [expr {2 * $span}]"
    }
    set after [mean [lrange $codes $first [expr {$first + $span - 1}]]]
    set settled [mean [lrange $codes end-[expr {$span - 1}] end]]
    set t_valid [expr {$start + $first * $period - $release}]
    return [dict create \
        t_valid_us [expr {$t_valid * 1e6}] \
        code_step_lsb [expr {abs($after - $settled)}] \
        code_error_lsb [expr {abs($settled - $nominal)}] \
        settled_code $settled]
}

# Mean code of each DC level: levels are {first last nominal} in cycle indices.
# Every cycle of a level must be valid.
proc measure::levels {codes valids levels} {
    set worst 0.0
    set means {}
    foreach level $levels {
        lassign $level first last nominal
        if {$first < 0 || $last >= [llength $codes] || $last < $first} {
            error "measure: level $first..$last is outside the record"
        }
        foreach valid [lrange $valids $first $last] {
            if {!$valid} {error "measure: valid is low within level $first..$last"}
        }
        set value [mean [lrange $codes $first $last]]
        lappend means $value
        set error [expr {abs($value - $nominal)}]
        if {$error > $worst} {set worst $error}
    }
    return [dict create code_error_lsb $worst means $means]
}

# Nominal ratiometric transfer: 16 LSB span 0.222 of the supply above vref.
proc measure::nominal_code {vin vref vdd} {
    return [expr {16.0 * ($vin - $vref) / (0.222 * $vdd)}]
}

# Code and valid from the bridged outputs: bit voltages against half the supply.
proc measure::decode_row {row vdd} {
    set bits [lrange $row 1 end]
    if {[llength $bits] != 6} {
        error "measure: expected time, code0..code4 and valid, got [llength $row] columns"
    }
    set code 0
    set weight 1
    foreach volts [lrange $bits 0 4] {
        if {$volts > $vdd / 2.0} {incr code $weight}
        set weight [expr {$weight * 2}]
    }
    return [list [lindex $row 0] $code [expr {[lindex $bits 5] > $vdd / 2.0}]]
}
