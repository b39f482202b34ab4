#!/usr/bin/env tclsh
namespace eval logic_delay {
    namespace export *
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {typical tt_025C_1v80 slow_cold ss_n40C_1v60 fast_hot ff_100C_1v95}
    variable period_ns 20
    variable transition_ns 0.1
    variable load_pf 0.003                 ;# kit buf_1 input and its wire
}

proc logic_delay::liberty {name} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "logic_delay: PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$name.lib]
    if {![file readable $path]} {
        error "logic_delay: cannot read $path"
    }
    return $path
}

proc logic_delay::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc logic_delay::read_text {path} {
    if {![file readable $path]} {
        error "logic_delay: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# SYNTHESIS
# The kit's OpenLane list of excluded cells is kept out of mapping too, so that abc builds no
# gates from the lpflow isolation cells or the _0 sizes.
proc logic_delay::excluded_cells {} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.tech openlane sky130_fd_sc_hd drc_exclude.cells]
    set cells {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {lappend cells $line}
    }
    if {![llength $cells]} {
        error "logic_delay: no cells listed in $path"
    }
    return $cells
}

proc logic_delay::synthesise {folder} {
    variable root
    set liberty [liberty tt_025C_1v80]
    set dont_use [join [lmap cell [excluded_cells] {string cat "-dont_use " $cell}]]
    set netlist [file join $folder alnar_ctrl.v]
    set script [file join $folder synth.ys]
    set log [file join $folder synth.log]
    file delete $netlist
    write_text $script [join [list \
        "read_slang --threads 1 --top alnar_ctrl [file join $root rtl alnar_ctrl.sv]" \
        "synth -top alnar_ctrl -flatten" \
        "dfflibmap $dont_use -liberty $liberty" \
        "abc $dont_use -liberty $liberty" \
        "opt_clean -purge" \
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
        "splitnets" \
        "opt_clean" \
        "stat -liberty $liberty" \
        "write_verilog -noattr -noexpr $netlist"] \n]\n
    if {[catch {exec yosys -q -l $log -s $script 2>@1} message]} {
        error "logic_delay: yosys failed, see $log\n$message"
    }

    # An unmapped flop would link in sta as a black box and lose its paths without a word.
    set text [read_text $netlist]
    if {[regexp -line {^\s*\\?\$\S+\s} $text cell]} {
        error "logic_delay: $netlist keeps a generic cell: [string trim $cell]"
    }
    if {![regexp {sky130_fd_sc_hd__df} $text]} {
        error "logic_delay: $netlist has no kit flops"
    }
    return $netlist
}

# TIMING
# Both edges of done are output clocks for fine, and both edges of clk for coarse, so every path
# has half a period to go and the worst slack is also the longest or shortest delay. The figure
# itself is the arrival less the launch edge, read from each path. coarse comes from flops on the
# falling edge of clk and has no path from done, so its figure is taken from either clock. The
# last report takes every output from clk, the search's fine code included.
proc logic_delay::sta_script {liberty netlist folder} {
    variable period_ns
    variable transition_ns
    variable load_pf
    set options "-group_path_count 1000 -endpoint_path_count 4 -digits 3"
    return [join [list \
        "read_liberty {$liberty}" \
        "read_verilog {$netlist}" \
        "link_design alnar_ctrl" \
        "" \
        "create_clock -name done -period $period_ns \[get_ports done\]" \
        "create_clock -name clk -period $period_ns \[get_ports clk\]" \
        "set_propagated_clock \[all_clocks\]" \
        "set_input_transition $transition_ns \[all_inputs\]" \
        "set_load $load_pf \[all_outputs\]" \
        "set_wire_load_model -name Small" \
        "" \
        "set fine \[get_ports {fine\[*\]}\]" \
        "set coarse \[get_ports {coarse\[*\]}\]" \
        "set_output_delay 0 -clock done \$fine" \
        "set_output_delay 0 -clock done -clock_fall -add_delay \$fine" \
        "set_output_delay 0 -clock clk \$coarse" \
        "set_output_delay 0 -clock clk -clock_fall -add_delay \$coarse" \
        "" \
        "report_checks -from \[get_clocks done\] -to \$fine -path_delay max $options > {[file join $folder fine_max.rpt]}" \
        "report_checks -from \[get_clocks done\] -to \$fine -path_delay min $options > {[file join $folder fine_min.rpt]}" \
        "report_checks -from \[get_clocks {done clk}\] -to \$coarse -path_delay max $options > {[file join $folder coarse_max.rpt]}" \
        "" \
        "set others \[get_ports {pd_a rst acq code\[*\] valid}\]" \
        "set_output_delay 0 -clock clk \$others" \
        "set_output_delay 0 -clock clk -clock_fall -add_delay \$others" \
        "set_output_delay 0 -clock clk -add_delay \$fine" \
        "set_output_delay 0 -clock clk -clock_fall -add_delay \$fine" \
        "report_checks -from \[get_clocks clk\] -to \[concat \$fine \$others\] -path_delay max $options > {[file join $folder clock_max.rpt]}"] \n]\n
}

proc logic_delay::run_sta {corner netlist folder} {
    variable corners
    file mkdir $folder
    foreach name {fine_max fine_min coarse_max clock_max} {
        file delete [file join $folder $name.rpt]
    }
    set script [file join $folder sta.tcl]
    set log [file join $folder sta.log]
    write_text $script [sta_script [liberty [dict get $corners $corner]] $netlist $folder]
    set failed [catch {exec sta -no_init -no_splash -threads 1 -exit $script 2>@1} output]
    write_text $log $output
    if {$failed} {
        error "logic_delay: sta failed at $corner, see $log\n$output"
    }
    set warnings [regexp -all -inline -line {^(?:Warning|Error).*$} $output]
    if {[llength $warnings]} {
        error "logic_delay: sta warned at $corner, see $log\n[join $warnings \n]"
    }
}

# REPORT PARSING
# One dict per path of a full report_checks text: start, end, type, launch edge, launch time,
# arrival and delay. The launch edge is the first clock line before the data arrival; a clock
# source that reaches an output as data shows its gates only as clock network delay.
proc logic_delay::paths {report} {
    set found {}
    set path {}
    foreach line [split $report \n] {
        if {[regexp {^Startpoint: (\S+)} $line -> start]} {
            if {[dict size $path]} {lappend found [complete $path]}
            set path [dict create start $start]
        } elseif {![dict size $path]} {
            continue
        } elseif {[regexp {^Endpoint: (\S+)} $line -> end]} {
            dict set path end $end
        } elseif {[regexp {^Path Type: (\S+)} $line -> type]} {
            dict set path type $type
        } elseif {[dict exists $path arrival]} {
            continue
        } elseif {[regexp {(-?\d+\.\d+)\s+clock (\S+) \((rise|fall) edge\)\s*$} $line -> time clock edge]} {
            if {![dict exists $path launch]} {
                dict set path launch $time
                dict set path edge "$clock $edge"
            }
        } elseif {[regexp {(-?\d+\.\d+)\s+data arrival time\s*$} $line -> time]} {
            dict set path arrival $time
        }
    }
    if {[dict size $path]} {lappend found [complete $path]}
    if {![llength $found]} {
        error "logic_delay: no path in the report"
    }
    return $found
}

proc logic_delay::complete {path} {
    foreach key {end type launch arrival} {
        if {![dict exists $path $key]} {
            error "logic_delay: path from [dict get $path start] has no $key"
        }
    }
    dict set path delay [format %.3f [expr {[dict get $path arrival] - [dict get $path launch]}]]
    return $path
}

# The longest of the max paths or the shortest of the min paths
proc logic_delay::extreme {paths type} {
    set best {}
    foreach path $paths {
        if {[dict get $path type] ne $type} continue
        set delay [dict get $path delay]
        if {![dict size $best] ||
            ($type eq "max" && $delay > [dict get $best delay]) ||
            ($type eq "min" && $delay < [dict get $best delay])} {
            set best $path
        }
    }
    if {![dict size $best]} {
        error "logic_delay: no $type path in the report"
    }
    return $best
}

proc logic_delay::figure {path type} {
    if {[catch {extreme [paths [read_text $path]] $type} best]} {
        error "$best ($path)"
    }
    return [dict get $best delay]
}

# MAIN
proc logic_delay::main {} {
    variable root
    variable corners
    set folder [file join $root build logic_delay]
    file mkdir $folder
    set netlist [synthesise $folder]

    # figures per corner
    set rows {}
    foreach corner [dict keys $corners] {
        set reports [file join $folder $corner]
        run_sta $corner $netlist $reports
        lappend rows [list $corner \
            [figure [file join $reports fine_max.rpt] max] \
            [figure [file join $reports fine_min.rpt] min] \
            [figure [file join $reports coarse_max.rpt] max] \
            [figure [file join $reports clock_max.rpt] max]]
    }
    puts "corner fine_max_ns fine_min_ns coarse_max_ns clock_max_ns"
    foreach row $rows {
        puts [join $row]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic_delay::main} message]} {
        puts stderr $message
        exit 1
    }
}
