# grove_ea layout: rows of kit PCells wired through Metal2 channels between the rows and Metal3 columns

set build build/layout

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c $layer
    port make
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Kit PCells, one static variant each
set cells {nmos_l60_w2 nmos_l60_w1 nmos_l20_w8 nmos_l4_w16 nmos_l4_w2 nmos_l4_w10 nmos_sw nmos_l05
    pmos_sw pmos_l05 pmos_l10_w5 pmos_l10_w20 pmos_l10_w2 pmos_l17_w1}
gds readonly true
gds rescale false
foreach cell $cells {
    gds read $build/ea_cells/$cell.gds
}

cellname create grove_ea
load grove_ea

# ---------------------------------------------------------------------------
# Floorplan description
# ---------------------------------------------------------------------------

# A row holds devices bottom-aligned. Its source and drain strips are wired into the channel on its
# sd side (up or down) and its gates into the channel on the other side. Taps have their own side.
set rows {}
set terminals {}
set wells {}

proc row {name sd {gap 0.0}} {
    global rows current
    set current [llength $rows]
    lappend rows [dict create name $name sd $sd gap $gap height 0.0 items {}]
}

proc other {side} {
    return [expr {$side eq "up" ? "down" : "up"}]
}

proc grow_row {height} {
    global rows current
    set entry [lindex $rows $current]
    dict set entry height [expr {max([dict get $entry height], $height)}]
    lset rows $current $entry
}

proc add_item {item} {
    global rows current
    set entry [lindex $rows $current]
    dict lappend entry items $item
    lset rows $current $entry
}

proc terminal {net x kind side height {extra {}}} {
    global terminals current
    lappend terminals [dict create row $current net $net x $x kind $kind side $side height $height extra $extra]
}

# Device: strips left to right, gates left to right; gate_at moves each gate contact along a long gate
proc mos {cell x l w ng strips gates {gate_at {}}} {
    global rows current
    set sd [dict get [lindex $rows $current] sd]
    set height [expr {double($w) / $ng}]
    set pitch [expr {$l + 0.38}]
    grow_row $height
    add_item [list mos $cell $x]
    set k 0
    foreach net $strips {
        terminal $net [expr {$x + 0.15 + $k * $pitch}] strip $sd $height
        incr k
    }
    set k 0
    foreach net $gates {
        set offset [expr {[llength $gate_at] > $k ? [lindex $gate_at $k] : 0.34 + $l / 2.0}]
        terminal $net [expr {$x + $offset + $k * $pitch}] gate [other $sd] $height [list $l]
        incr k
    }
}

# Substrate or well tie as a painted strip, wired at the given points
proc tap {type x1 x2 height net side points} {
    grow_row $height
    add_item [list tap $type $x1 $x2 $height]
    foreach x $points {
        terminal $net $x tap $side $height
    }
}

proc well {x1 x2} {
    global wells current
    lappend wells [list $current $x1 $x2]
}

# ---------------------------------------------------------------------------
# Rows, bottom to top
# ---------------------------------------------------------------------------

# NMOS loads and the ncas diode string, 60 um gates laid along the rows.
# ML1 and ML2 are split into 1 um units stacked ML1 ML2 ML2 ML1.
row tap_bottom up
tap ptap 1.0 60.0 0.8 vss up {30.5}
row mnn3 up
mos nmos_l60_w2 0.0 60 2 1 {vss nn2} {ncas} {2.0}
row mnn2 down
mos nmos_l60_w2 0.0 60 2 1 {nn nn2} {ncas} {2.0}
row tap_loads down
tap ptap 1.0 60.0 0.8 vss down {30.5}
row ml1_low up
mos nmos_l60_w1 0.0 60 1 1 {vss s1} {nd} {4.0}
row ml2_low down
mos nmos_l60_w1 0.0 60 1 1 {vss nd} {nd} {4.0}
row ml2_high up
mos nmos_l60_w1 0.0 60 1 1 {vss nd} {nd} {4.0}
row ml1_high down
mos nmos_l60_w1 0.0 60 1 1 {vss s1} {nd} {4.0}
row tap_middle down
tap ptap 1.0 60.0 0.8 vss down {30.5}
row mnn up
mos nmos_l60_w2 0.0 60 2 1 {ncas nn} {ncas} {2.0}

# The input pair, both choppers, the current sources and the folding cascodes are each symmetric
# about one vertical axis, and the wiring of g1 and g2, a1 and a2, f1 and f2 is mirrored about it
set axis 40.0

# Load cascode and tail, 2 um fingers like the bias diode MNB
row mirror up
mos nmos_l20_w8 0.0 20 8 1 {s1 out} {ncas}
mos nmos_l4_w16 22.33 4 16 8 {vss tail vss tail vss tail vss tail vss} [lrepeat 8 ibias]
tap ptap 60.0 61.0 8.0 vss up {60.5}

# Bias diode and its sinks, then the input pair, common centroid M1 M2 M2 M1 with a dummy at each end
row pair down
tap ptap 0.0 1.0 10.0 vss down {0.5}
mos nmos_l4_w2 2.0 4 2 1 {vss ibias} {ibias}
mos nmos_l4_w2 8.0 4 2 1 {vss pbias} {ibias}
mos nmos_l4_w2 14.0 4 2 1 {vss pcas} {ibias}
set x [expr {$axis - 18.54}]
tap ptap $x [expr {$x + 1.0}] 10.0 vss down [list [expr {$x + 0.5}]]
set x [expr {$x + 2.0}]
foreach {strips gate} {{vss vss} vss {tail a1} g1 {tail a2} g2 {a2 tail} g2 {a1 tail} g1 {vss vss} vss} {
    mos nmos_l4_w10 $x 4 10 1 $strips [list $gate]
    set x [expr {$x + 5.68}]
}
tap ptap $x [expr {$x + 1.0}] 10.0 vss down [list [expr {$x + 0.5}]]

# Chopper switches at 2 um pitch, NMOS halves below and PMOS halves right above them: output
# O2 O1, input I1 I3 I2 I4, output O3 O4. The mirror image about the axis swaps the two phases.
set switches [list \
    -11.405 {a2 f2 p1 p1b} -9.405 {a1 f1 p1 p1b} \
    -3.405 {inn g1 p1 p1b} -1.405 {inp g1 p2 p2b} 0.595 {g2 inp p1 p1b} 2.595 {g2 inn p2 p2b} \
    8.595 {f2 a1 p2 p2b} 10.595 {f1 a2 p2 p2b}]
set tie_left [expr {$axis - 16.0}]
set tie_right [expr {$axis + 15.0}]

row switch_n up
foreach x [list 0.0 $tie_left $tie_right] {
    tap ptap $x [expr {$x + 1.0}] 0.5 vss up [list [expr {$x + 0.5}]]
}
mos nmos_sw 3.0 0.13 0.5 1 {en vss} {en_n}
mos nmos_l05 6.0 0.5 0.5 1 {ibias vss} {en_n}
foreach {offset switch} $switches {
    lassign $switch left right gate_n gate_p
    mos nmos_sw [expr {$axis + $offset}] 0.13 0.5 1 [list $left $right] [list $gate_n]
}

row switch_p down
foreach x [list 0.0 $tie_left $tie_right] {
    tap ntap $x [expr {$x + 1.0}] 1.0 vdd down [list [expr {$x + 0.5}]]
}
mos pmos_sw 3.0 0.13 0.5 1 {en vdd} {en_n}
mos pmos_l05 6.0 0.5 0.5 1 {pbias vdd} {en}
foreach {offset switch} $switches {
    lassign $switch left right gate_n gate_p
    mos pmos_sw [expr {$axis + $offset}] 0.13 0.5 1 [list $left $right] [list $gate_p]
}
well -1.0 [expr {$tie_right + 2.0}]

# Current sources, common centroid MP1 MP2 MP2 MP1 with the well tie on the axis and a dummy at each end
row sources down
set x [expr {$axis - 37.63}]
tap ntap $x [expr {$x + 1.0}] 5.0 vdd down [list [expr {$x + 0.5}]]
well [expr {$x - 1.0}] [expr {$axis + 38.63}]
set x [expr {$x + 2.0}]
foreach {strips gate} {{vdd vdd} vdd {vdd a1} pbias {vdd a2} pbias} {
    mos pmos_l10_w5 $x 10 5 1 $strips [list $gate]
    set x [expr {$x + 11.68}]
}
tap ntap [expr {$axis - 0.5}] [expr {$axis + 0.5}] 5.0 vdd down [list $axis]
set x [expr {$axis + 1.59}]
foreach {strips gate} {{a2 vdd} pbias {a1 vdd} pbias {vdd vdd} vdd} {
    mos pmos_l10_w5 $x 10 5 1 $strips [list $gate]
    set x [expr {$x + 11.68}]
}
tap ntap [expr {$x - 0.68}] [expr {$x + 0.32}] 5.0 vdd down [list [expr {$x - 0.18}]]

# Folding cascodes, each in its own well on its source
row cascodes down 1.5
set x [expr {$axis - 16.34}]
tap ntap $x [expr {$x + 1.0}] 20.0 f1 down [list [expr {$x + 0.5}]]
mos pmos_l10_w20 [expr {$x + 3.0}] 10 20 1 {f1 out} {pcas}
mos pmos_l10_w20 [expr {$x + 19.0}] 10 20 1 {nd f2} {pcas}
tap ntap [expr {$x + 31.68}] [expr {$x + 32.68}] 20.0 f2 down [list [expr {$x + 32.18}]]
well [expr {$x - 1.0}] [expr {$x + 14.68}]
well [expr {$x + 17.0}] [expr {$x + 33.68}]

# Bias diodes
row bias down 1.5
tap ntap 0.0 1.0 2.0 vdd down {0.5}
mos pmos_l10_w2 3.0 10 2 1 {vdd pbias} {pbias}
mos pmos_l10_w2 15.0 10 2 1 {vdd ncas} {pbias}
tap ntap 26.0 27.0 2.0 vdd down {26.5}
mos pmos_l17_w1 28.0 17.5 1.2 1 {vdd pcas} {pcas}
tap ntap 47.2 48.2 2.0 vdd down {47.7}
well -1.0 49.2

set ports {vdd vss en_n inp inn out ibias p1 p1b p2 p2b}

# Local columns on the axis side: mirrored pairs for g1 and g2, f1 and f2, two columns each for a1 and a2
set local_columns [dict create g1 [list [expr {$axis - 4.0}]] g2 [list [expr {$axis + 4.0}]] \
    a1 [list [expr {$axis - 5.0}] [expr {$axis + 5.0}]] a2 [list [expr {$axis - 6.0}] [expr {$axis + 6.0}]] \
    f1 [list [expr {$axis - 7.0}]] f2 [list [expr {$axis + 7.0}]]]

# Phase lines reach across the whole chopper row, so that each phase sees the same track length
set reach [list [expr {$axis - 11.5}] [expr {$axis + 11.5}]]
set track_reach [dict create p1 $reach p2 $reach p1b $reach p2b $reach]

# ---------------------------------------------------------------------------
# Channels: nets of the row below first, shared nets, then nets of the row above,
# so that stubs from the two rows only meet on a shared net
# ---------------------------------------------------------------------------

set row_count [llength $rows]

# The two phases of a chopper go to the two ends of their group of tracks, with the static lines
# between them, so that they do not couple to each other over the whole row. A supply track, where
# there is one, goes next to the other group to keep the phases off its signals.
proc spread {nets supply_side} {
    set first {}
    set last {}
    set middle {}
    set supplies {}
    foreach net $nets {
        switch $net {
            p1 - p1b {lappend first $net}
            p2 - p2b {lappend last $net}
            vdd - vss {lappend supplies $net}
            default {lappend middle $net}
        }
    }
    if {$supply_side eq "top"} {
        return [concat $first $middle $last $supplies]
    }
    return [concat $supplies $first $middle $last]
}

set track_pitch 0.6
set pad 0.16
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set below {}
    set above {}
    foreach term $terminals {
        set r [dict get $term row]
        set side [dict get $term side]
        if {$r == $channel - 1 && $side eq "up"} {
            lappend below [dict get $term net]
        } elseif {$r == $channel && $side eq "down"} {
            lappend above [dict get $term net]
        }
    }
    set below [lsort -unique $below]
    set above [lsort -unique $above]
    set below_only {}
    set shared {}
    set above_only {}
    foreach net $below {
        if {$net ni $above} {lappend below_only $net} else {lappend shared $net}
    }
    foreach net $above {
        if {$net ni $below} {lappend above_only $net}
    }
    set channel_nets($channel) [concat [spread $below_only top] $shared [spread $above_only bottom]]
}

# Vertical placement
set y 0.0
for {set r 0} {$r <= $row_count} {incr r} {
    set count [llength $channel_nets($r)]
    set height [expr {$count == 0 ? 1.2 : 2.0 + ($count - 1) * $track_pitch}]
    if {$r < $row_count} {
        set height [expr {$height + [dict get [lindex $rows $r] gap]}]
    }
    set channel_bottom($r) $y
    set track_base($r) [expr {$y + 1.0 + ($r < $row_count ? [dict get [lindex $rows $r] gap] / 2.0 : 0.0)}]
    set y [expr {$y + $height}]
    if {$r < $row_count} {
        set row_bottom($r) $y
        set y [expr {$y + [dict get [lindex $rows $r] height]}]
    }
}
set top $y

proc track_y {channel net} {
    global channel_nets track_base track_pitch
    set index [lsearch -exact $channel_nets($channel) $net]
    return [expr {$track_base($channel) + $index * $track_pitch}]
}

# ---------------------------------------------------------------------------
# Devices, taps and wells
# ---------------------------------------------------------------------------

set right_edge 0.0
for {set r 0} {$r < $row_count} {incr r} {
    set y0 $row_bottom($r)
    foreach item [dict get [lindex $rows $r] items] {
        switch [lindex $item 0] {
            mos {
                lassign $item kind cell x
                place $cell $x $y0
            }
            tap {
                lassign $item kind type x1 x2 height
                set diffusion [expr {$type eq "ptap" ? "psd" : "nsd"}]
                set contact [expr {$type eq "ptap" ? "psc" : "nsc"}]
                rect $diffusion $x1 $y0 $x2 [expr {$y0 + $height}]
                rect metal1 $x1 $y0 $x2 [expr {$y0 + $height}]
                rect $contact [expr {$x1 + 0.17}] [expr {$y0 + 0.17}] [expr {$x2 - 0.17}] [expr {$y0 + $height - 0.17}]
                set right_edge [expr {max($right_edge, $x2)}]
            }
        }
    }
}
foreach entry $wells {
    lassign $entry r x1 x2
    set height [dict get [lindex $rows $r] height]
    rect nwell $x1 [expr {$row_bottom($r) - 0.7}] $x2 [expr {$row_bottom($r) + $height + 0.7}]
    set right_edge [expr {max($right_edge, $x2)}]
}

# ---------------------------------------------------------------------------
# Stubs: Metal1 from each strip, gate contact or tap to its track
# ---------------------------------------------------------------------------

set channel_of {}
set stubs {}
foreach term $terminals {
    set r [dict get $term row]
    set side [dict get $term side]
    set net [dict get $term net]
    set x [dict get $term x]
    set height [dict get $term height]
    set channel [expr {$side eq "up" ? $r + 1 : $r}]
    set ty [track_y $channel $net]
    set edge [expr {$side eq "up" ? $row_bottom($r) + $height : $row_bottom($r)}]
    set sign [expr {$side eq "up" ? 1.0 : -1.0}]
    switch [dict get $term kind] {
        strip - tap {
            set start [expr {$edge - $sign * 0.1}]
        }
        gate {
            set length [lindex [dict get $term extra] 0]
            set neck [expr {min($length, 0.32)}]
            set pad_y [expr {$edge + $sign * 0.46}]
            rect poly [expr {$x - $neck / 2.0}] [expr {$edge + $sign * 0.1}] [expr {$x + $neck / 2.0}] $pad_y
            square poly $x $pad_y $pad
            square metal1 $x $pad_y $pad
            square pc $x $pad_y 0.08
            set start $pad_y
        }
    }
    rect metal1 [expr {$x - 0.1}] $start [expr {$x + 0.1}] $ty
    square metal1 $x $ty $pad
    square via1 $x $ty 0.1
    dict lappend channel_of $net $channel
    lappend stubs [list $channel $net $x [expr {min($start, $ty) - $pad}] [expr {max($start, $ty) + $pad}]]
    set right_edge [expr {max($right_edge, $x)}]
}

# Stubs in one channel keep Metal1 spacing, also on one net (notch), unless they coincide
set clashes 0
foreach first $stubs {
    foreach second $stubs {
        lassign $first c1 n1 x1 low1 high1
        lassign $second c2 n2 x2 low2 high2
        set apart [expr {abs($x1 - $x2)}]
        set close [expr {$apart < 0.5 && ($n1 ne $n2 || $apart > 0.001)}]
        if {$c1 == $c2 && $close && $low1 < $high2 + 0.18 && $low2 < $high1 + 0.18} {
            puts "stub clash in channel $c1: $n1 at $x1 and $n2 at $x2"
            incr clashes
        }
    }
}
if {$clashes > 0} {
    puts "grove_ea stopped: $clashes stub clashes"
    quit -noprompt
}

# ---------------------------------------------------------------------------
# Tracks and Metal3 columns
# ---------------------------------------------------------------------------

# A net gets a column when it uses more than one channel or is a port. The phase lines come last,
# each between a vss and a vdd column, so that no phase line runs beside out or another phase line.
set phase_block {vss p1 vdd p2 vss p1b vdd p2b vss}
set spine {}
foreach net [lsort [dict keys $channel_of]] {
    set used [lsort -unique [dict get $channel_of $net]]
    if {[dict exists $local_columns $net] || $net in $phase_block} {
        continue
    }
    if {[llength $used] > 1 || $net in $ports} {
        lappend spine $net
    }
}
set columns $local_columns
set column_x [expr {$right_edge + 3.0}]
foreach net [concat $spine $phase_block] {
    dict lappend columns $net $column_x
    set column_x [expr {$column_x + 1.0}]
}
set block_right [expr {$column_x + 1.0}]

for {set channel 0} {$channel <= $row_count} {incr channel} {
    foreach net $channel_nets($channel) {
        set xs {}
        foreach stub $stubs {
            if {[lindex $stub 0] == $channel && [lindex $stub 1] eq $net} {
                lappend xs [lindex $stub 2]
            }
        }
        if {[dict exists $columns $net]} {
            lappend xs {*}[dict get $columns $net]
        }
        if {[dict exists $track_reach $net]} {
            lappend xs {*}[dict get $track_reach $net]
        }
        set ty [track_y $channel $net]
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
        set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.16, $low + 0.6)}]
        rect metal2 $low [expr {$ty - 0.15}] $high [expr {$ty + 0.15}]
        if {[dict exists $columns $net]} {
            foreach x [dict get $columns $net] {
                square via2 $x $ty 0.1
            }
            lappend column_ys($net) $ty
        }
    }
}

# Port columns end at the top edge, every other one 1.5 um higher so that the labels stay apart
set port_index 0
dict for {net xs} $columns {
    set low [expr {[tcl::mathfunc::min {*}$column_ys($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$column_ys($net)] + 0.3}]
    if {$net in $ports} {
        set high [expr {$top + 1.0 + ($port_index % 2) * 1.5}]
        incr port_index
    }
    foreach x $xs {
        rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    }
    if {$net in $ports} {
        pin $net metal3 [expr {$x - 0.2}] [expr {$high - 0.8}] [expr {$x + 0.2}] $high
    }
}

set missing {}
foreach net $ports {
    if {![dict exists $columns $net]} {
        lappend missing $net
    }
}
if {[llength $missing] > 0} {
    puts "grove_ea stopped: ports without wiring: $missing"
    quit -noprompt
}

foreach r [lsort -integer [array names row_bottom]] {
    puts [format "row %-12s y %7.2f" [dict get [lindex $rows $r] name] $row_bottom($r)]
}

select top cell
puts "grove_ea bbox [box values]"
gds write $build/grove_ea.gds
quit -noprompt
