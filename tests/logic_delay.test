package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. tools logic_delay.tcl]

# REPORTS, shortened from sta's report_checks
set flop_path {Startpoint: _1872_ (falling edge-triggered flip-flop clocked by done)
Endpoint: fine[1] (output port clocked by done)
Path Group: done
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
  10.000   10.000   clock done (fall edge)
   0.001   10.001   clock network delay (propagated)
   0.000   10.001 v _1872_/CLK_N (sky130_fd_sc_hd__dfrtn_1)
   0.653   10.654 ^ _1872_/Q (sky130_fd_sc_hd__dfrtn_1)
   0.702   11.663 ^ _1627_/Y (sky130_fd_sc_hd__a21oi_1)
   0.177   12.108 ^ _1650_/X (sky130_fd_sc_hd__xor2_1)
   0.001   12.109 ^ fine[1] (out)
           12.109   data arrival time

  20.000   20.000   clock done (rise edge)
   0.000   20.000   clock network delay (propagated)
   0.000   20.000   output external delay
           20.000   data required time
-----------------------------------------------------------
           20.000   data required time
          -12.109   data arrival time
-----------------------------------------------------------
            7.891   slack (MET)

}

set short_path {Startpoint: _1848_ (rising edge-triggered flip-flop clocked by done)
Endpoint: fine[4] (output port clocked by done)
Path Group: done
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock done (rise edge)
   0.001    0.001   clock network delay (propagated)
   0.000    0.001 ^ _1848_/CLK (sky130_fd_sc_hd__dfrtp_1)
   1.213    1.214 ^ fine[4] (out)
            1.214   data arrival time

  10.000   10.000   clock done (fall edge)
           10.000   data required time
-----------------------------------------------------------
            8.786   slack (MET)

}

set source_path {Startpoint: done (clock source 'done')
Endpoint: fine[7] (output port clocked by done)
Path Group: done
Path Type: min

   Delay     Time   Description
-----------------------------------------------------------
  10.000   10.000   clock done (fall edge)
   0.270   10.270   clock network delay
           10.270 v fine[7] (out)
           10.270   data arrival time

  10.000   10.000   clock done (fall edge)
           10.000   data required time
-----------------------------------------------------------
            0.270   slack (MET)

}

# PATHS
test paths-known {a flop on done's falling edge: arrival less the edge} -body {
    set path [lindex [logic_delay::paths $flop_path] 0]
    lmap key {start end type edge delay} {dict get $path $key}
} -result {_1872_ {fine[1]} max {done fall} 2.109}

test paths-source {done itself as data, its gates folded into the clock network delay} -body {
    dict get [lindex [logic_delay::paths $source_path] 0] delay
} -result 0.270

test paths-inverted-clock {a flop behind an inverter on clk, launched by clk'} -body {
    set report [string map {{clock done (rise edge)} {clock clk' (rise edge)}} $short_path]
    dict get [lindex [logic_delay::paths $report] 0] edge
} -result {clk' rise}

# EXTREMES
test extreme-max {the longer of two max paths, in either order} -body {
    list [dict get [logic_delay::extreme [logic_delay::paths $flop_path$short_path] max] delay] \
        [dict get [logic_delay::extreme [logic_delay::paths $short_path$flop_path] max] delay]
} -result {2.109 2.109}

test extreme-min {the shorter of two min paths, in either order} -body {
    set other [string map {{Path Type: max} {Path Type: min}} $short_path]
    list [dict get [logic_delay::extreme [logic_delay::paths $source_path$other] min] delay] \
        [dict get [logic_delay::extreme [logic_delay::paths $other$source_path] min] delay]
} -result {0.270 0.270}

test extreme-type {a report of max paths gives no min figure} -body {
    logic_delay::extreme [logic_delay::paths $flop_path] min
} -returnCodes error -result {logic_delay: no min path in the report}

# BROKEN REPORTS
test paths-empty {an empty report is refused} -body {
    logic_delay::paths ""
} -returnCodes error -result {logic_delay: no path in the report}

test paths-none {sta's answer when nothing connects is refused} -body {
    logic_delay::paths "No paths found.\n"
} -returnCodes error -result {logic_delay: no path in the report}

test paths-truncated {a path cut off before its arrival is refused, not read as zero} -body {
    set cut [string range $flop_path 0 [string first "   0.702" $flop_path]-1]
    logic_delay::paths $short_path$cut
} -returnCodes error -result {logic_delay: path from _1872_ has no arrival}

test paths-garbled {a path whose times are not numbers is refused} -body {
    logic_delay::paths [string map {10.000 ten} $flop_path]
} -returnCodes error -result {logic_delay: path from _1872_ has no launch}

cleanupTests
