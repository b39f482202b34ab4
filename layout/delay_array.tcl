# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/delay_array.tcl

set build build/layout
file mkdir $build
cd $build

# Lengths are in Magic's internal units (5 nm).
proc u {um} { expr {int(round($um * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# The contacts carry the minimum enclosure on every side. The pads add what via2.4a, met3.4 and
# met4.3 ask beyond it.
proc via {layer x y} {
    switch $layer {
        via1 { box1 metal1 $x $y 52 64; box1 metal2 $x $y 52 64; box1 via1 $x $y 52 52 }
        via2 { box1 metal2 $x $y 64 100; box1 metal3 $x $y 76 76; box1 via2 $x $y 64 64 }
        via3 { box1 metal3 $x $y 76 76; box1 metal4 $x $y 76 76; box1 via3 $x $y 64 64 }
    }
}

proc box1 {layer x y w h} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# DEVICE CELLS
# Each size is drawn once by the kit's generator into its own cell. Its geometry is read back from
# the saved file, because the generator shifts a device that has gate contacts on one side only.
proc read_rects {file} {
    set rects [dict create]
    set layer ""
    set in [open $file]
    while {[gets $in line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $in
    return $rects
}

proc extent {rects layers} {
    set box {}
    foreach layer $layers {
        if {![dict exists $rects $layer]} continue
        foreach r [dict get $rects $layer] {
            if {$box eq {}} { set box $r; continue }
            lassign $box a b c d
            lassign $r x1 y1 x2 y2
            set box [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
        }
    }
    return $box
}

set devices [dict create]

proc device {kind w l nf} {
    global devices
    set name [string map {. p} "da_${kind}_w${w}_l${l}_nf${nf}"]
    if {[dict exists $devices $name]} { return $name }
    set type [dict get {
        n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8
        plvt sky130_fd_pr__pfet_01v8_lvt phvt sky130_fd_pr__pfet_01v8_hvt
    } $kind]
    set pfet [string match p* $kind]
    set side [expr {$pfet ? {topc 0 botc 1 viagt 100} : {topc 1 botc 0 viagb 100}}]
    set params [dict merge [sky130::${type}_defaults] [list w $w l $l nf $nf] $side]
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::${type}_draw $params
    save $name

    set rects [read_rects $name.mag]
    set diff [extent $rects {ndiff pdiff}]
    lassign $diff -> dy1 -> dy2
    set ring [extent $rects {psubdiff nsubdiff}]
    set pads {}
    set bar {}
    foreach r [dict get $rects metal1] {
        lassign $r x1 y1 x2 y2
        if {$y1 >= $dy2} { if {$pfet} { lappend bar $r } else { lappend pads $r } }
        if {$y2 <= $dy1} { if {$pfet} { lappend pads $r } else { lappend bar $r } }
    }
    set pitch [expr {[u $l] + 58}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {int(round(($i - $nf / 2.0) * $pitch))}]
    }
    set padbox [extent [dict create m $pads] m]
    dict set devices $name [dict create pfet $pfet ring $ring diff $diff strips $strips \
        pads $padbox bar [extent [dict create m $bar] m] well [extent $rects {pwell nwell}]]
    return $name
}

proc mim {size} {
    global devices
    set name [string map {. p} "da_mim_$size"]
    if {[dict exists $devices $name]} { return $name }
    set type sky130_fd_pr__cap_mim_m3_1
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] [list w $size l $size]]
    save $name
    set rects [read_rects $name.mag]
    set top [extent $rects mimcapcontact]
    set contact [lmap r [dict get $rects metal4] { if {[lindex $r 0] > [lindex $top 2]} { set r } else continue }]
    dict set devices $name [dict create m3 [extent $rects metal3] top $top \
        capm [extent $rects mimcap] bottom [extent [dict create m $contact] m]]
    return $name
}

proc place {cell x y {orient 0}} {
    snap internal
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent $x $y
}

# STRIPE
# A stripe is a row of nfets on the vssa rail at the bottom and a row of pfets under the vdda rail at
# the top, with a channel of horizontal metal3 tracks between them. Every terminal drops on metal2
# to its rail or to its track. A net used by both rows has one track in each half of the channel,
# joined by a metal2 column in the left margin, so that no nfet stub ever meets a pfet stub.
set rail 96
set track_pitch 140
set column_pitch 120

# Row tracks run over the device rows near the rails, out of the channel: metal4 under the MIMs in
# the nfet row, metal3 in the pfet row. The MIMs stand on mim_floor, clear of the third metal4 track.
set mim_floor 580

# nfets, pfets: lists of {kind w l nf gate source drain}.
# tracks: nfet half then pfet half, bottom to top. global: tracks that run the whole width.
# caps: {size top bottom left} over the nfet row, bottom plate on vssa.
# rows: {track side offset layer}, side n from the bottom and p from the top.
proc stripe {name nfets pfets ntracks ptracks global caps width margin {reach {}} {reserve {}} {joins {}} {fixed_height 0} {rows {}}} {
    global devices rail track_pitch column_pitch mim_floor
    foreach d [concat $nfets $pfets] { device {*}[lrange $d 0 3] }
    foreach c [concat $caps $reserve] { mim [lindex $c 0] }
    cellname create $name
    load $name

    # ROWS
    set placed {}
    set nrow_top 0
    set x $margin
    set first 1
    foreach d $nfets {
        set cell [device {*}[lrange $d 0 3]]
        set g [dict get $devices $cell]
        lassign [dict get $g ring] rx1 ry1 rx2 ry2
        lassign [dict get $g bar] -> by1
        if {!$first} { set x [expr {$x + 80}] }
        set cx [expr {$x - $rx1}]
        set cy [expr {24 - $by1}]
        place $cell $cx $cy
        lappend placed [list $cell $cx $cy {*}[lrange $d 4 6]]
        set x [expr {$cx + $rx2}]
        set nrow_top [expr {max($nrow_top, $cy + $ry2)}]
        set first 0
    }
    set nright $x
    set pdevices {}
    set prow_height 0
    set x $margin
    set first 1
    foreach d $pfets {
        set cell [device {*}[lrange $d 0 3]]
        set g [dict get $devices $cell]
        lassign [dict get $g ring] rx1 ry1 rx2 ry2
        lassign [dict get $g bar] -> -> -> by2
        if {!$first} { set x [expr {$x + 80}] }
        set cx [expr {$x - $rx1}]
        lappend pdevices [list $cell $cx [expr {-$by2 - 24}] {*}[lrange $d 4 6]]
        set x [expr {$cx + $rx2}]
        set prow_height [expr {max($prow_height, $by2 - $ry1 + 24)}]
        set first 0
    }
    set pright $x
    if {$width == 0} { set width [expr {max($nright, $pright) + 160}] }

    # CHANNEL
    # Tracks keep 1.34 um from every MIM (capm.11).
    set channel [expr {$nrow_top + 100}]
    foreach c [concat $caps $reserve] {
        set g [dict get $devices [mim [lindex $c 0]]]
        lassign [dict get $g m3] -> my1
        lassign [dict get $g capm] -> -> -> cy2
        set channel [expr {max($channel, $mim_floor - $my1 + $cy2 + 310)}]
    }
    set ty [dict create]
    set i 0
    foreach t [concat $ntracks $ptracks] {
        dict set ty $t [expr {$channel + $i * $track_pitch}]
        incr i
    }
    set channel_top [expr {$channel + ($i - 1) * $track_pitch + 100}]
    set top [expr {$channel_top + $prow_height}]
    if {$fixed_height} {
        if {$top > $fixed_height} { error "$name is taller than $fixed_height" }
        set top $fixed_height
    }
    set row_layer [dict create]
    foreach r $rows {
        lassign $r t side offset layer
        dict set ty $t [expr {$side eq "n" ? $offset : $top - $offset}]
        dict set row_layer $t $layer
    }
    foreach d $pdevices {
        lassign $d cell cx cy
        place $cell $cx [expr {$top + $cy}]
        lappend placed [lreplace $d 2 2 [expr {$top + $cy}]]
    }
    set height [expr {$top}]

    # RAILS
    foreach layer {metal1 metal2} {
        rect $layer 0 0 $width $rail
        rect $layer 0 [expr {$height - $rail}] $width $height
    }
    for {set x 100} {$x < $width - 60} {incr x 200} {
        box1 via1 $x [expr {$rail / 2}] 52 52
        box1 via1 $x [expr {$height - $rail / 2}] 52 52
    }
    set wells {}
    foreach d $placed {
        lassign $d cell cx cy
        set g [dict get $devices $cell]
        if {![dict get $g pfet]} continue
        lassign [dict get $g well] wx1 wy1 wx2 wy2
        lappend wells [expr {$cy + $wy1}]
    }
    if {[llength $wells]} { rect nwell 0 [tcl::mathfunc::min {*}$wells] $width [expr {$height + 30}] }

    # STUBS
    set row_gates {}
    set spans [dict create]
    set segments {}
    dict for {t xs} $reach { foreach x $xs { dict lappend spans $t $x } }
    foreach d $placed {
        lassign $d cell cx cy gate source drain
        set g [dict get $devices $cell]
        set pfet [dict get $g pfet]
        set railnet [expr {$pfet ? "vdda" : "vssa"}]
        set half [expr {$pfet ? "p" : "n"}]
        set rail_y [expr {$pfet ? $height - $rail / 2 : $rail / 2}]
        lassign [dict get $g diff] -> dy1 -> dy2
        set inner [expr {$pfet ? $cy + $dy1 + 40 : $cy + $dy2 - 40}]
        set outer [expr {$pfet ? $cy + $dy2 - 40 : $cy + $dy1 + 40}]
        set strips [dict get $g strips]
        set i 0
        foreach sx $strips {
            set net [expr {$i % 2 ? $drain : $source}]
            set x [expr {$cx + $sx}]
            if {$net eq $railnet} {
                via via1 $x $outer
                rect metal2 [expr {$x - 26}] $outer [expr {$x + 26}] $rail_y
                lappend segments [list $x $outer $rail_y $net]
            } else {
                set track [track_name $net $half $ty]
                via via1 $x $inner
                rect metal2 [expr {$x - 26}] $inner [expr {$x + 26}] [dict get $ty $track]
                via via2 $x [dict get $ty $track]
                dict lappend spans $track $x
                lappend segments [list $x $inner [dict get $ty $track] $net]
            }
            incr i
        }
        lassign [dict get $g pads] px1 py1 px2 py2
        set gx [expr {$cx + [lindex $strips 0] - 90}]
        set gy [expr {$cy + ($py1 + $py2) / 2}]
        rect metal1 [expr {$gx - 26}] [expr {$cy + $py1}] [expr {$cx + $px2}] [expr {$cy + $py2}]
        via via1 $gx $gy
        if {$gate eq $railnet} {
            rect metal2 [expr {$gx - 26}] $gy [expr {$gx + 26}] $rail_y
            lappend segments [list $gx $gy $rail_y $gate]
            continue
        }
        set track [track_name $gate $half $ty]
        rect metal2 [expr {$gx - 26}] $gy [expr {$gx + 26}] [dict get $ty $track]
        via via2 $gx [dict get $ty $track]
        if {[dict exists $row_layer $track]} {
            lappend row_gates $gx
            if {[dict get $row_layer $track] eq "metal4"} {
                via via3 $gx [dict get $ty $track]
                box1 metal3 $gx [dict get $ty $track] 100 100
            }
        }
        dict lappend spans $track $gx
        lappend segments [list $gx $gy [dict get $ty $track] $gate]
    }

    # CAPACITORS
    # A cap given "left TRACK" or "right TRACK" stands beside the devices of that track, so that their
    # stubs do not run under its bottom plate.
    set cap_right 0
    set lefts {}
    foreach c $caps {
        lassign $c size topnet bottomnet left
        set cell [mim $size]
        set g [dict get $devices $cell]
        lassign [dict get $g m3] mx1 my1 mx2 my2
        lassign [dict get $g top] tx1 -> tx2
        lassign $left side track
        if {$side eq "left"} {
            set left [expr {[tcl::mathfunc::min {*}[dict get $spans $track]] - 150 - ($mx2 - $mx1)}]
        } elseif {$side eq "right"} {
            set left [expr {max($cap_right, [tcl::mathfunc::max {*}[dict get $spans $track]] + 150)}]
        }
        lappend lefts $left
        set cap_right [expr {$left + $mx2 - $mx1 + 300}]
        set cx [expr {$left - $mx1}]
        set cy [expr {$mim_floor - $my1}]
        place $cell $cx $cy
        lassign [dict get $g bottom] bx1 by1 bx2 by2
        set x [expr {$cx + ($bx1 + $bx2) / 2}]
        if {$bottomnet eq "vssa"} {
            # A metal3 strap down from the bottom plate to the rail, clear of the via stacks of the
            # gates on the row tracks.
            set strap ""
            for {set d 0} {$d < $mx2 - $mx1} {incr d 10} {
                foreach xs [list [expr {$x - $d}] [expr {$x + $d}]] {
                    if {$xs - 50 < $cx + $mx1 || $xs + 50 > $cx + $mx2} continue
                    set clear 1
                    foreach gx $row_gates { if {abs($gx - $xs) < 150} { set clear 0 } }
                    if {$clear} { set strap $xs; break }
                }
                if {$strap ne ""} break
            }
            if {$strap eq ""} { error "no room for the bottom strap of a MIM in $name" }
            rect metal3 [expr {$strap - 38}] [expr {$cy + $my1 + 20}] [expr {$strap + 38}] [expr {$rail / 2 - 2}]
            via via2 $strap [expr {$rail / 2 - 2}]
        } else {
            set track [track_name $bottomnet n $ty]
            rect metal4 [expr {$x - 38}] [expr {$cy + $by2 - 20}] [expr {$x + 38}] [dict get $ty $track]
            via via3 $x [dict get $ty $track]
            dict lappend spans $track $x
        }
        lassign [dict get $g top] tx1 ty1 tx2 ty2
        set track [track_name $topnet n $ty]
        set x [expr {$cx + ($tx1 + $tx2) / 2}]
        rect metal4 [expr {$x - 38}] [expr {$cy + $ty2 - 20}] [expr {$x + 38}] [dict get $ty $track]
        via via3 $x [dict get $ty $track]
        dict lappend spans $track $x
    }

    # INNER JOINS
    # The two tracks of a signal net meet on a metal2 column inside their own span, at the first place
    # where no other net's metal2 runs within 0.5 um over the same height.
    foreach net $joins {
        set low ${net}_n
        set high ${net}_p
        if {![dict exists $spans $low] || ![dict exists $spans $high]} continue
        set y1 [dict get $ty $low]
        set y2 [dict get $ty $high]
        set xs [concat [dict get $spans $low] [dict get $spans $high]]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        set centre [expr {($x1 + $x2) / 2}]
        set candidates {}
        for {set x [expr {$x1 - 400}]} {$x <= $x2 + 400} {incr x 10} { lappend candidates [list [expr {abs($x - $centre)}] $x] }
        set found ""
        foreach candidate [lsort -integer -index 0 $candidates] {
            set x [lindex $candidate 1]
            set clear 1
            foreach segment $segments {
                lassign $segment sx sy1 sy2 snet
                if {abs($sx - $x) >= 100 || ($snet eq $net && $sx == $x)} continue
                if {max($sy1, $sy2) < $y1 - 60 || min($sy1, $sy2) > $y2 + 60} continue
                set clear 0
                break
            }
            if {$clear} { set found $x; break }
        }
        if {$found eq ""} { error "no room to join $net in $name" }
        rect metal2 [expr {$found - 26}] $y1 [expr {$found + 26}] $y2
        via via2 $found $y1
        via via2 $found $y2
        dict lappend spans $low $found
        dict lappend spans $high $found
        lappend segments [list $found $y1 $y2 $net]
    }

    # MARGIN COLUMNS
    set column 80
    foreach {from to} {vssa_t rail_vssa vdda_t rail_vdda} {
        if {![dict exists $ty $from]} continue
        set y1 [dict get $ty $from]
        set y2 [expr {$to eq "rail_vssa" ? $rail / 2 : $height - $rail / 2}]
        rect metal2 [expr {$column - 26}] $y1 [expr {$column + 26}] $y2
        via via2 $column $y1
        dict lappend spans $from $column
        incr column $column_pitch
    }
    foreach t $ntracks {
        set net [string range $t 0 end-2]
        if {[string range $t end-1 end] ne "_n" || ![dict exists $ty ${net}_p] || $net in $joins} continue
        if {![dict exists $spans $t] && ![dict exists $spans ${net}_p]} continue
        set y1 [dict get $ty $t]
        set y2 [dict get $ty ${net}_p]
        rect metal2 [expr {$column - 26}] $y1 [expr {$column + 26}] $y2
        via via2 $column $y1
        via via2 $column $y2
        dict lappend spans $t $column
        dict lappend spans ${net}_p $column
        incr column $column_pitch
    }

    # TRACKS
    dict for {t y} $ty {
        if {[dict exists $row_layer $t]} {
            if {$t in $global || [dict exists $spans $t]} {
                rect [dict get $row_layer $t] 0 [expr {$y - 38}] $width [expr {$y + 38}]
            }
        } elseif {$t in $global} {
            rect metal3 0 [expr {$y - 38}] $width [expr {$y + 38}]
        } elseif {[dict exists $spans $t]} {
            set xs [dict get $spans $t]
            rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 38}] [expr {$y - 38}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 38}] [expr {$y + 38}]
        }
    }
    property FIXED_BBOX "0 0 $width $height"
    save $name
    set extents [dict map {t xs} $spans { list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] }]
    return [dict create width $width height $height tracks $ty spans $extents caps $lefts]
}

proc track_name {net half ty} {
    if {$net eq "vssa"} { return vssa_t }
    if {$net eq "vdda"} { return vdda_t }
    if {[dict exists $ty ${net}_$half]} { return ${net}_$half }
    if {[dict exists $ty $net]} { return $net }
    error "no track for $net in the $half half"
}

# UNIT
# Every unit carries the devices of a tap load. Where the schematic has no load, they are tied off
# as dummies, so that every unit sees the same surroundings. The devices on the middle node stand
# side by side. The bias and clear nets run on row tracks, and gates tied off drop straight to their
# rail, so that the channel holds only the signal and starver nets. The signal tracks sit next to
# their rows with an empty track between each of them, and the starver nets take the middle.
set unit_ntracks {out_n space2 middle_n space3 in_n sn1 sn2}
set unit_ptracks {sp2 sp1 in_p space4 middle_p space5 out_p}
set unit_global {vbn clearn clearb vbp}
# The replica's clear tracks, absent from the main units, sit between the bias and the clear tracks,
# which then run about 1 um apart. Side by side they coupled about 100 fF along the array.
set unit_rows {{vbn n 194 metal4} {rclearn n 334 metal4} {clearn n 474 metal4} {vbp p 194 metal3} {rclearb p 334 metal3} {clearb p 474 metal3}}

# The replica's clear nets run only through the replica and the dummies at the right end, and are fed
# from that end. Through every unit they would carry about 250 fF against the gates of four units,
# so the replica's clear would release several ns after its input rises. The line's clear nets stop
# short of the replica for the same reason.
proc unit {name cmid load clear width {reach {}} {caps {}} {rclear 0}} {
    global unit_ntracks unit_ptracks unit_global unit_rows
    set global $unit_global
    if {$rclear} { set global {vbn vbp rclearn rclearb} }
    set dummy [expr {$clear eq "dummy"}]
    set clearn [expr {$clear eq "replica" ? "rclearn" : "clearn"}]
    set clearb [expr {$clear eq "replica" ? "rclearb" : "clearb"}]
    set tap [expr {$load ? "out" : "vssa"}]
    set nfets [list \
        [list n 4 1.5 6 vbn vssa sn1] \
        [list n 4 0.5 1 in sn1 middle] \
        [list n 3 0.5 1 middle sn2 out] \
        [list n 1.5 0.15 1 $clearn vssa out] \
        [list n 0.84 0.15 1 $tap vssa vssa] \
        [list n 1 0.15 1 $tap vssa vssa] \
        [list n 4 0.5 2 vbn vssa sn2]]
    set tap [expr {$load ? "out" : "vdda"}]
    set pfets [list \
        [list plvt 0.42 8 1 vbp vdda sp1] \
        [list plvt 0.5 0.35 1 in sp1 middle] \
        [list p 2 0.15 1 $clearb vdda middle] \
        [list plvt 4 0.35 1 middle sp2 out] \
        [list p 2 0.15 1 $tap vdda vdda] \
        [list plvt 4 1 6 vbp vdda sp2]]
    if {$caps eq ""} { set caps [list [list $cmid middle vssa {left middle_n}] [list 1.5 out vssa {right out_n}]] }
    if {$dummy} {
        set nfets [lmap d $nfets { list {*}[lrange $d 0 3] vssa vssa vssa }]
        set pfets [lmap d $pfets { list {*}[lrange $d 0 3] vdda vdda vdda }]
        set caps [lmap c $caps { lreplace $c 1 1 vssa }]
    }
    # The MIMs of a dummy are tied off through a vssa track in place of sn1.
    set ntracks [expr {$dummy ? [lreplace $unit_ntracks 0 0 vssa_t] : $unit_ntracks}]
    set unit [stripe $name $nfets $pfets $ntracks $unit_ptracks $global $caps $width 400 $reach {{4.1}} {in middle out} 0 $unit_rows]

    # SHIELDS
    # Where the replica's clear tracks are absent, a rail track takes their place, because the clear
    # edges kicked vbn and vbp through about 50 fF each and the bias drifted along a conversion.
    if {!$rclear} {
        set ty [dict get $unit tracks]
        set width [dict get $unit width]
        set height [dict get $unit height]
        load $name
        set y [dict get $ty rclearn]
        rect metal4 200 [expr {$y - 38}] [expr {$width - 250}] [expr {$y + 38}]
        via via3 250 $y
        box1 metal3 250 $y 100 100
        via via2 250 $y
        rect metal2 224 [expr {$y - 50}] 276 48
        set y [dict get $ty rclearb]
        rect metal3 200 [expr {$y - 38}] [expr {$width - 250}] [expr {$y + 38}]
        via via2 250 $y
        rect metal2 224 $y 276 [expr {$height - 48}]
        save $name
    }
    return $unit
}

# BIAS, CLAMPS AND CLEAR DRIVERS
proc bias_block {name reach} {
    set nfets {
        {n 2.41 1.5 1 vbn vssa vbn}
        {n 1 1.5 1 bias_feed vssa bias_feed}
        {n 1 1.5 6 bias_feed vssa vbp}
        {n 0.42 1 1 pd_a vssa pd_b}
        {n 1 0.5 1 pd_a vssa vbn}
        {n 0.42 0.5 1 pd_a vssa bias_feed}
        {n 2 0.15 1 clear vssa clearb}
        {n 2 0.15 1 rst vssa clearb}
        {n 2 0.15 1 clearb vssa clearn}
    }
    set pfets {
        {plvt 4 1 1 ib_line vdda ib_line}
        {plvt 4 1 6 ib_line vdda vbn}
        {plvt 4 1 1 ib_line vdda bias_feed}
        {plvt 2.41 1 1 vbp vdda vbp}
        {phvt 0.42 1 1 pd_a vdda pd_b}
        {p 0.42 0.5 1 pd_b vdda ib_line}
        {p 1 0.5 1 pd_b vdda vbp}
        {p 4 0.15 1 clear vdda clear_mid}
        {p 4 0.15 1 rst clear_mid clearb}
        {p 4 0.15 1 clearb vdda clearn}
    }
    set shared {vbn vbp bias_feed pd_a pd_b clear rst clearb clearn}
    set ntracks [concat vssa_t [lmap n $shared { string cat $n _n }]]
    set ptracks [concat [lmap n $shared { string cat $n _p }] replica_in_p ib_line clear_mid vdda_t]
    set caps {{10 vbn vssa 3800} {10 vdda vbp 6600}}
    set margin [expr {80 + 15 * 120 + 200}]
    stripe $name $nfets $pfets $ntracks $ptracks {} $caps 0 $margin $reach
}

# REPLICA CLEAR DRIVERS
# They stand at the right end of the lower row, next to the replica, with the unit's height and its
# rails and replica clear row tracks at the same places, so that all of these abut. Fed
# from the bias stripe, the two clear nets ran 450 um and released the replica about 2 ns after its
# input rose, while its starvers fought the clear devices.
proc rclear_block {name width height reach} {
    set nfets {
        {n 0.5 0.15 1 replica_in vssa replica_low}
        {n 1 0.15 1 replica_low vssa rclearb}
        {n 1 0.15 1 rst vssa rclearb}
        {n 0.5 0.15 1 rclearb vssa rclearn}
    }
    set pfets {
        {p 1 0.15 1 replica_in vdda replica_low}
        {p 2 0.15 1 replica_low vdda rclear_mid}
        {p 2 0.15 1 rst rclear_mid rclearb}
        {p 1 0.15 1 rclearb vdda rclearn}
    }
    set ntracks {rclearn_n replica_in_n replica_low_n rst_n rclearb_n}
    set ptracks {rst_p replica_in_p replica_low_p rclear_mid rclearn_p rclearb_p}
    set rows {{rclearn n 334 metal4} {rclearb p 334 metal3}}
    set block [stripe $name $nfets $pfets $ntracks $ptracks {rclearn rclearb} {} $width 1000 $reach {{4.1}} {} $height $rows]

    # CHANNEL TO ROW TRACKS
    set ty [dict get $block tracks]
    load $name
    foreach {from to x} {rclearn_n rclearn 680 rclearb_p rclearb 800} {
        set y1 [dict get $ty $from]
        set y2 [dict get $ty $to]
        rect metal2 [expr {$x - 26}] $y1 [expr {$x + 26}] $y2
        rect metal3 [expr {$x - 38}] [expr {$y1 - 38}] 1000 [expr {$y1 + 38}]
        via via2 $x $y1
        via via2 $x $y2
        if {$to eq "rclearn"} {
            via via3 $x $y2
            box1 metal3 $x $y2 100 100
        }
    }
    save $name
    return $block
}

# ARRAY
# Two rows of units, the upper one turned by 180 degrees and shifted by half a unit. The line
# steps from row to row, so every link is the same half-unit run in the channel between the rows,
# on track a upwards and on track b downwards. The replica continues the same pattern at the right
# end, and a dummy unit closes each row.
set order {
    xfront1 xfront2 xunit1 xunit2 xunit3 xunit4 xunit5 xunit6 xunit7 xunit8 xunit9 xunit10
    xunit11 xunit12 xunit13 xunit14 xunit15 xunit16 xend1 xend2 xreplica1 xreplica2 xreplica3 xreplica4
}
set nets {
    line_in front1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
    tap15 tap16 end1 line_end replica_in replica1 replica2 replica3 replica_out
}
set offset 400

proc draw_array {} {
    global order nets offset rail
    set probe [unit da_unit_probe 2.8 0 main 0]
    set width [dict get $probe width]
    if {$width % 2} { incr width }
    set half [expr {$width / 2}]
    set spans [dict get $probe spans]
    lassign [dict get $spans in_p] x1 x2
    set pin_in [expr {($x1 + $x2) / 2}]
    lassign [dict get $spans out_p] x1 x2
    set pin_out [expr {($x1 + $x2) / 2}]
    set shift [expr {$pin_in + $pin_out - $half}]
    set reach [list in_p $pin_in out_p $pin_out]
    set unit [unit da_unit 2.8 0 main $width $reach]
    set caps [dict get $unit caps]
    unit da_unit_load 2.8 1 main $width $reach [list [list 2.8 middle vssa [lindex $caps 0]] [list 1.5 out vssa [lindex $caps 1]]]
    unit da_unit_replica 4.1 1 replica $width $reach [list [list 4.1 middle vssa {left middle_n}] [list 1.5 out vssa [lindex $caps 1]]] 1
    set dummy_caps [list [list 2.8 middle vssa [lindex $caps 0]] [list 1.5 out vssa [lindex $caps 1]]]
    unit da_unit_dummy 2.8 0 dummy $width {} $dummy_caps
    unit da_unit_dummy_end 2.8 0 dummy $width {} $dummy_caps 1
    set height [dict get $unit height]
    set ty [dict get $unit tracks]
    set track_a [expr {$height + 150}]
    set track_b [expr {$track_a + 280}]
    set row1 [expr {$track_b + 150}]
    set top [expr {$row1 + $height}]

    # TOP CELL
    cellname create delay_array
    load delay_array
    set slots [expr {[llength $order] / 2 + 2}]
    for {set s 0} {$s < $slots} {incr s} {
        set p0 [expr {2 * ($s - 1)}]
        set p1 [expr {$p0 + 1}]
        if {$s == 0 || $s == $slots - 1} {
            set dummy [expr {$s == 0 ? "da_unit_dummy" : "da_unit_dummy_end"}]
            place $dummy [expr {$s * $width}] 0
            place $dummy [expr {($s + 1) * $width + $shift}] $top 180
            continue
        }
        place [unit_cell [lindex $order $p0]] [expr {$s * $width}] 0
        place [unit_cell [lindex $order $p1]] [expr {($s + 1) * $width + $shift}] $top 180
    }

    # LINKS
    set pins {}
    for {set p 0} {$p < [llength $order]} {incr p} {
        set s [expr {$p / 2 + 1}]
        if {$p % 2 == 0} {
            set x0 [expr {$s * $width}]
            lappend pins [list $p in [expr {$x0 + $pin_in}] [dict get $ty in_p] $track_b]
            lappend pins [list $p out [expr {$x0 + $pin_out}] [dict get $ty out_p] $track_a]
        } else {
            set x0 [expr {$s * $width + $shift}]
            lappend pins [list $p in [expr {$x0 + $width - $pin_in}] [expr {$top - [dict get $ty in_p]}] $track_a]
            lappend pins [list $p out [expr {$x0 + $width - $pin_out}] [expr {$top - [dict get $ty out_p]}] $track_b]
        }
    }
    foreach pin $pins {
        lassign $pin p side x y track
        via via3 $x $y
        rect metal4 [expr {$x - 38}] $y [expr {$x + 38}] $track
        via via3 $x $track
    }
    set ends {}
    foreach pin $pins {
        lassign $pin p side x y track
        set net [lindex $nets [expr {$p + ($side eq "out") + ($p >= 20)}]]
        dict lappend ends $net [list $x $track]
    }
    dict for {net points} $ends {
        lassign [lindex $points 0] x track
        if {[llength $points] == 2} {
            set x2 [lindex $points 1 0]
        } elseif {$net in {line_in replica_in line_end}} {
            set x2 [expr {$x - $half / 2 + 150}]
        } else {
            set x2 [expr {$x + $half / 2 - 150}]
        }
        rect metal3 [expr {min($x, $x2) - 38}] [expr {$track - 38}] [expr {max($x, $x2) + 38}] [expr {$track + 38}]
        if {![string match {end1} $net] && ![regexp {^(front1|replica[123])$} $net]} {
            port_label $net [expr {($x + $x2) / 2}] $track metal3
        }
    }

    # BIAS
    set columns {vssa vdda vbn vbp clearn clearb}
    set column_x [dict create]
    set i 0
    foreach net $columns {
        dict set column_x $net [expr {-300 - $i * 160}]
        incr i
    }
    set bias_x [expr {-300 - $i * 160 - 2000}]
    set reach [dict create]
    dict for {net x} $column_x {
        set track [expr {$net in {vssa vdda} ? "${net}_t" : "${net}_p"}]
        dict lappend reach $track [expr {$x - $bias_x}]
    }
    set replica_x [expr {([llength $order] / 2 - 1) * $width + 200}]
    dict lappend reach replica_in_p [expr {$replica_x - $bias_x}]
    set end [expr {$slots * $width}]
    set rclear_width [expr {$shift + 1000}]
    set feed_x [dict create replica_in_p [expr {$end + $rclear_width + 200}] rst_p [expr {$end + $rclear_width + 360}]]
    dict for {track x} $feed_x { dict lappend reach $track [expr {$x - $bias_x}] }
    set bias [bias_block da_bias $reach]
    load delay_array
    set bias_y [expr {-[dict get $bias height] - 200}]
    place da_bias $bias_x $bias_y
    set bias_ty [dict get $bias tracks]
    # The rails and the metal4 row tracks are reached through a via at the dummy's outer end, the
    # metal3 row tracks by running on to them.
    dict for {net x} $column_x {
        set track [expr {$net in {vssa vdda} ? "${net}_t" : "${net}_p"}]
        set yb [expr {$bias_y + [dict get $bias_ty $track]}]
        switch $net {
            vssa { set y0 [expr {$rail / 2}]; set landing via2 }
            vdda { set y0 [expr {$height - $rail / 2}]; set landing via2 }
            vbn - clearn { set y0 [dict get $ty $net]; set landing via3 }
            default { set y0 [dict get $ty $net]; set landing "" }
        }
        set y1 [expr {$top - $y0}]
        rect metal4 [expr {$x - 38}] [expr {min($yb, $y0)}] [expr {$x + 38}] $y1
        via via3 $x $yb
        via via3 $x $y0
        via via3 $x $y1
        if {$landing eq ""} {
            rect metal3 [expr {$x - 38}] [expr {$y0 - 38}] 0 [expr {$y0 + 38}]
            rect metal3 [expr {$x - 38}] [expr {$y1 - 38}] [expr {$width + $half}] [expr {$y1 + 38}]
        } else {
            rect metal3 [expr {$x - 38}] [expr {$y0 - 38}] 138 [expr {$y0 + 38}]
            rect metal3 [expr {$x - 38}] [expr {$y1 - 38}] [expr {$shift + 138}] [expr {$y1 + 38}]
            via $landing 100 $y0
            via $landing [expr {$shift + 100}] $y1
        }
    }

    # REPLICA CLEAR
    # Inputs come up from the bias stripe, and the upper row takes the clear nets from a riser past
    # its right end.
    set up_x [expr {$end + $shift + 400}]
    set rreach [dict create]
    dict for {track x} $feed_x { dict lappend rreach $track [expr {$x - $end}] }
    set rclear [rclear_block da_rclear $rclear_width $height $rreach]
    load delay_array
    place da_rclear $end 0
    set rty [dict get $rclear tracks]
    foreach net {rclearn rclearb} {
        if {[dict get $rty $net] != [dict get $ty $net]} { error "replica clear block: $net off its track" }
    }
    dict for {track x} $feed_x {
        set yb [expr {$bias_y + [dict get $bias_ty $track]}]
        set y0 [dict get $rty $track]
        rect metal4 [expr {$x - 38}] $yb [expr {$x + 38}] $y0
        via via3 $x $yb
        via via3 $x $y0
    }
    set y0 [dict get $ty rclearn]
    set y1 [expr {$top - $y0}]
    rect metal4 [expr {$up_x - 38}] $y0 [expr {$up_x + 38}] $y1
    rect metal4 [expr {$end + $shift - 200}] [expr {$y1 - 38}] [expr {$up_x + 38}] [expr {$y1 + 38}]
    set x [expr {$up_x + 160}]
    set y0 [dict get $ty rclearb]
    set y1 [expr {$top - $y0}]
    rect metal4 [expr {$x - 38}] $y0 [expr {$x + 38}] $y1
    via via3 $x $y0
    via via3 $x $y1
    rect metal3 [expr {$end + $shift - 200}] [expr {$y1 - 38}] [expr {$x + 38}] [expr {$y1 + 38}]

    # REPLICA INPUT
    # It hops over the metal4 row tracks of the lower row on metal5.
    set yb [expr {$bias_y + [dict get $bias_ty replica_in_p]}]
    set hop [list -300 1000]
    rect metal4 [expr {$replica_x - 38}] $yb [expr {$replica_x + 38}] [lindex $hop 0]
    rect metal5 [expr {$replica_x - 180}] [lindex $hop 0] [expr {$replica_x + 180}] [lindex $hop 1]
    foreach y $hop {
        box1 metal4 $replica_x $y 300 300
        box1 via4 $replica_x $y 240 240
        box1 metal5 $replica_x $y 360 360
    }
    rect metal4 [expr {$replica_x - 38}] [lindex $hop 1] [expr {$replica_x + 38}] $track_b
    via via3 $replica_x $yb
    via via3 $replica_x $track_b
    set p20 [lindex [dict get $ends replica_in] 0 0]
    rect metal3 [expr {$replica_x - 38}] [expr {$track_b - 38}] [expr {$p20 + 38}] [expr {$track_b + 38}]

    # PORTS
    foreach {net track} {ib_line ib_line rst rst_p pd_a pd_a_p clear clear_p vbn vbn_p vbp vbp_p} {
        set y [expr {$bias_y + [dict get $bias_ty $track]}]
        set x [expr {$bias_x + [lindex [dict get $bias spans $track] 0]}]
        box1 metal3 $x $y 76 76
        port_label $net $x $y metal3
    }
    box1 metal1 200 48 80 80
    port_label vssa 200 48 metal1
    box1 metal1 200 [expr {$height - 48}] 80 80
    port_label vdda 200 [expr {$height - 48}] metal1
    return [dict create width $width height $height top $top bias_x $bias_x bias_y $bias_y bias $bias]
}

proc unit_cell {instance} {
    if {[string match xreplica* $instance]} { return da_unit_replica }
    if {$instance in {xfront1 xend1}} { return da_unit_load }
    return da_unit
}

proc port_label {net x y layer} {
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $net c $layer
    port make
}

# BUILD
if {[catch draw_array message]} {
    puts stderr $message
    quit -noprompt
}
load delay_array
select top cell
set bbox [box values]
puts [format "area_um2 = %.1f" [expr {([lindex $bbox 2] - [lindex $bbox 0]) * ([lindex $bbox 3] - [lindex $bbox 1]) / 40000.0}]]
drc catchup
drc check
drc catchup
puts "drc_errors = [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] at [lrange $boxes 0 40]" }
save delay_array
gds write delay_array
quit -noprompt
