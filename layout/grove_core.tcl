# grove_core layout, first part: bipolar and rppd arrays only; mirror, bias devices and MIM come later, right of the bipolar array and over the rppd row

set build build/layout

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c $layer
    if {$port} {
        port make
    }
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
}

# Via1 or via2 cut of 0.19 um centred on x y, metal pads painted by the caller
proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Kit cells keep their own layers: npn13G2 from the kit library, rppd from KLayout's PCells
gds readonly true
gds rescale false
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
foreach cell {rppd_r2 rppd_r1 rppd_r30 rppd_tap} {
    gds read $build/cells/$cell.gds
}

cellname create grove_core
load grove_core

# ---------------------------------------------------------------------------
# Bipolar array
# ---------------------------------------------------------------------------

# 12 x 18 units in 3 x 3 blocks with Q1 at each block's centre, and a ring of dummies.
# At this pitch the pSD rings of neighbouring units abut.
set columns 20
set rows 14
set pitch_x 6.7
set pitch_y 7.11
set array_x 0.0
set array_y 60.0

proc unit_kind {column row} {
    global columns rows
    if {$column == 0 || $row == 0 || $column == $columns - 1 || $row == $rows - 1} {
        return dummy
    }
    if {($column - 1) % 3 == 1 && ($row - 1) % 3 == 1} {
        return q1
    }
    return q2
}

# Unit origin is the emitter centre; B strip below it, C strip above, E on Metal2
set va_offset -0.55
set nq_offset 0.55
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$array_x + $column * $pitch_x}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$array_y + $row * $pitch_y}]
        place npn13G2 $x $y
        switch [unit_kind $column $row] {
            dummy {
                rect metal1 [expr {$x - 0.35}] [expr {$y - 1.25}] [expr {$x + 0.35}] [expr {$y + 1.26}]
            }
            q1 - q2 {
                # diode connection, then a stack to this unit's M3 track
                rect metal1 [expr {$x - 0.925}] [expr {$y - 1.25}] [expr {$x - 0.605}] [expr {$y + 1.26}]
                rect metal1 [expr {$x + 0.605}] [expr {$y - 1.25}] [expr {$x + 0.925}] [expr {$y + 1.26}]
                set track [expr {[unit_kind $column $row] eq "q1" ? $va_offset : $nq_offset}]
                set xv [expr {$x + $track}]
                rect metal2 [expr {$xv - 0.2}] [expr {$y + 1.02}] [expr {$xv + 0.2}] [expr {$y + 1.6}]
                via via1 $xv [expr {$y + 1.14}]
                via via2 $xv [expr {$y + 1.395}]
            }
        }
    }
}

set map [dict create dummy x q1 1 q2 2]
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set line ""
    for {set column 0} {$column < $columns} {incr column} {
        append line [dict get $map [unit_kind $column $row]]
    }
    puts "npn row $row: $line"
}

set array_left [expr {$array_x - 3.35}]
set array_right [expr {$array_x + ($columns - 1) * $pitch_x + 3.35}]
set array_bottom [expr {$array_y - 3.33}]
set array_top [expr {$array_y + ($rows - 1) * $pitch_y + 3.78}]

# Substrate ring: ptap, contacts in its outer half, and on the sides via1 in its inner half under a Metal2 vss spine
set ring_gap 1.0
set ring_width 1.2
set ring_left [expr {$array_left - $ring_gap - $ring_width}]
set ring_right [expr {$array_right + $ring_gap + $ring_width}]
set ring_bottom [expr {$array_bottom - $ring_gap - $ring_width}]
set ring_top [expr {$array_top + $ring_gap + $ring_width}]
foreach {x1 y1 x2 y2 cx1 cy1 cx2 cy2} [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}] \
            [expr {$ring_left + 0.15}] [expr {$ring_bottom + 0.15}] [expr {$ring_right - 0.15}] [expr {$ring_bottom + 0.45}] \
        $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top \
            [expr {$ring_left + 0.15}] [expr {$ring_top - 0.45}] [expr {$ring_right - 0.15}] [expr {$ring_top - 0.15}] \
        $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top \
            [expr {$ring_left + 0.15}] [expr {$ring_bottom + 0.15}] [expr {$ring_left + 0.45}] [expr {$ring_top - 0.15}] \
        [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top \
            [expr {$ring_right - 0.45}] [expr {$ring_bottom + 0.15}] [expr {$ring_right - 0.15}] [expr {$ring_top - 0.15}]] {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc $cx1 $cy1 $cx2 $cy2
}
set spine_left [expr {$ring_left + 0.9}]
set spine_right [expr {$ring_right - 0.9}]
foreach x [list $spine_left $spine_right] {
    rect metal2 [expr {$x - 0.5}] $ring_bottom [expr {$x + 0.5}] $ring_top
    rect via1 [expr {$x - 0.1}] [expr {$ring_bottom + $ring_width + 0.2}] [expr {$x + 0.1}] [expr {$ring_top - $ring_width - 0.2}]
}

# Emitter rails, one per row, spine to spine
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_y + $row * $pitch_y}]
    rect metal2 $ring_left [expr {$y - 0.77}] $ring_right [expr {$y + 0.785}]
}

# Metal3 tracks: nq down to its bus under the array, va up to its bus over it
set nq_bus_y [expr {$ring_bottom - 1.5}]
set va_bus_y [expr {$ring_top + 1.5}]
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [expr {$array_x + $column * $pitch_x}]
    set q1_rows {}
    set q2_rows {}
    for {set row 1} {$row < $rows - 1} {incr row} {
        lappend [unit_kind $column $row]_rows $row
    }
    set top_q2 [expr {$array_y + [lindex $q2_rows end] * $pitch_y + 1.6}]
    rect metal3 [expr {$x + $nq_offset - 0.2}] [expr {$nq_bus_y - 0.5}] [expr {$x + $nq_offset + 0.2}] $top_q2
    if {[llength $q1_rows] > 0} {
        set low_q1 [expr {$array_y + [lindex $q1_rows 0] * $pitch_y + 1.0}]
        rect metal3 [expr {$x + $va_offset - 0.2}] $low_q1 [expr {$x + $va_offset + 0.2}] [expr {$va_bus_y + 0.5}]
    }
}
set first_x [expr {$array_x + $pitch_x}]
set last_x [expr {$array_x + ($columns - 2) * $pitch_x}]
rect metal3 [expr {$first_x + $va_offset - 0.2}] [expr {$va_bus_y - 0.5}] [expr {$ring_right + 3.0}] [expr {$va_bus_y + 0.5}]

# ---------------------------------------------------------------------------
# Resistor array
# ---------------------------------------------------------------------------

# Folded units: R2a and R2b 60 x 33.5 um, R1 8 x 28.75 um, R3_0 40 x 28.075 um, R3 taps 15 x 4.6 um.
# Each unit divides its resistor exactly on the 5 nm grid, and the counts are even, so both ends of a chain come out on top.
set unit_length [dict create r2a 33.5 r2b 33.5 r3_0 28.075 r1 28.75 dummy 33.5 tap 4.6 tapdummy 4.6]
set unit_cell [dict create r2a rppd_r2 r2b rppd_r2 r3_0 rppd_r30 r1 rppd_r1 dummy rppd_r2 tap rppd_tap tapdummy rppd_tap]
set unit_count [dict create r2a 60 r2b 60 r3_0 40 r1 8]
set level [dict create r2a 0 r2b 1 r3_0 2 r1 3]

# Interleave: fill half the row by largest deficit, then mirror it, so each resistor's centroid is the row's centre
set half 84
set placed [dict create r2a 0 r2b 0 r3_0 0 r1 0]
set sequence {}
for {set position 0} {$position < $half} {incr position} {
    set best ""
    set best_deficit -1e9
    foreach name {r2a r2b r3_0 r1} {
        set target [expr {[dict get $unit_count $name] / 2.0 * ($position + 1) / $half}]
        set deficit [expr {$target - [dict get $placed $name]}]
        if {$deficit > $best_deficit + 1e-9} {
            set best $name
            set best_deficit $deficit
        }
    }
    lappend sequence $best
    dict incr placed $best
}
set sequence [concat dummy $sequence [lreverse $sequence] dummy]
set tap_start [expr {[llength $sequence] + 3}]
set sequence [concat $sequence {{} {} {}} tapdummy [lrepeat 15 tap] tapdummy]
set letters [dict create r2a A r2b B r3_0 C r1 D dummy x tap T tapdummy x {} .]
puts "rppd row: [join [lmap name $sequence {dict get $letters $name}] {}]"

# At 0.86 um the EXTBlock of neighbours would merge, but Sal.d then fails beside the head of a shorter unit,
# so the units stand apart with EXTB.b (0.31 um) between them
set strip_pitch 1.25
set row_x [expr {$array_x - 20.0}]
set row_top 48.0
set level_top [expr {$row_top + 0.43 + 0.55}]
set level_pitch 0.6
set level_bottom [expr {$row_top - 33.5 - 0.43 - 0.55}]

proc strip_x {position} {
    global row_x strip_pitch
    return [expr {$row_x + $position * $strip_pitch}]
}

# Head stub from a strip's end to its level, with the via1 onto that level's Metal2
proc stub {position side length lvl} {
    global row_top level_top level_bottom level_pitch
    set x [strip_x $position]
    if {$side eq "top"} {
        set y [expr {$level_top + $lvl * $level_pitch}]
        rect metal1 [expr {$x + 0.02}] [expr {$row_top + 0.13}] [expr {$x + 0.48}] [expr {$y + 0.15}]
    } else {
        set y [expr {$level_bottom - $lvl * $level_pitch}]
        rect metal1 [expr {$x + 0.02}] [expr {$y - 0.15}] [expr {$x + 0.48}] [expr {$row_top - $length - 0.13}]
    }
    via via1 [expr {$x + 0.25}] $y
    return $y
}

proc level_wire {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) + 0.25 - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.25 + 0.15}] [expr {$y + 0.15}]
}

set strips [dict create r2a {} r2b {} r3_0 {} r1 {}]
set position 0
foreach name $sequence {
    if {$name ne ""} {
        set length [dict get $unit_length $name]
        set x [strip_x $position]
        place [dict get $unit_cell $name] $x [expr {$row_top - $length}]
        if {[dict exists $strips $name]} {
            dict lappend strips $name $position
        } elseif {[string match *dummy $name]} {
            # shorted end dummy
            rect metal1 [expr {$x + 0.02}] [expr {$row_top - $length - 0.43}] [expr {$x + 0.48}] [expr {$row_top + 0.43}]
        }
    }
    incr position
}

# Series chains: pairs (0,1), (2,3) ... joined below, (1,2), (3,4) ... above; both ends stay above
set ends [dict create]
foreach name {r2a r2b r3_0 r1} {
    set list [dict get $strips $name]
    set length [dict get $unit_length $name]
    set lvl [dict get $level $name]
    for {set index 0} {$index < [llength $list] - 1} {incr index} {
        set from [lindex $list $index]
        set to [lindex $list [expr {$index + 1}]]
        set side [expr {$index % 2 == 0 ? "bottom" : "top"}]
        set y [stub $from $side $length $lvl]
        stub $to $side $length $lvl
        level_wire $y [strip_x $from] [strip_x $to]
    }
    dict set ends $name [list [lindex $list 0] [lindex $list end]]
    stub [lindex $list 0] top $length $lvl
    stub [lindex $list end] top $length $lvl
}

# R3 tap chain: t(k) joins strips k and k+1, above for even k and below for odd k
set tap_first [expr {$tap_start + 1}]
for {set k 0} {$k <= 15} {incr k} {
    set left [expr {$tap_first + $k - 1}]
    set x1 [strip_x [expr {$k == 0 ? $tap_first : $left}]]
    set x2 [strip_x [expr {$k == 15 ? $left : $left + 1}]]
    if {$k % 2 == 0} {
        set y1 [expr {$row_top + 0.13}]
        set y2 [expr {$row_top + 0.43}]
    } else {
        set y1 [expr {$row_top - 4.6 - 0.43}]
        set y2 [expr {$row_top - 4.6 - 0.13}]
    }
    rect metal1 [expr {$x1 + 0.02}] $y1 [expr {$x2 + 0.48}] $y2
    pin t$k metal1 [expr {$x1 + 0.02}] $y1 [expr {$x1 + 0.48}] $y2
}

# Chain ends onto Metal3 straps: vss and nq at the left, va, vb and t0 at the right
proc level_y {name} {
    global level level_top level_pitch
    return [expr {$level_top + [dict get $level $name] * $level_pitch}]
}
set left_end [strip_x 0]
set vss_x [expr {$left_end - 3.0}]
set nq_x [expr {$left_end - 1.5}]
set right_end [strip_x [expr {$tap_start - 3}]]
set va_x [expr {$right_end + 1.0}]
set vb_x [expr {$right_end + 2.5}]

foreach name {r2a r2b r3_0} {
    level_wire [level_y $name] $vss_x [strip_x [lindex [dict get $ends $name] 0]]
}
level_wire [level_y r1] $nq_x [strip_x [lindex [dict get $ends r1] 0]]
level_wire [level_y r2a] [strip_x [lindex [dict get $ends r2a] 1]] $va_x
level_wire [level_y r2b] [strip_x [lindex [dict get $ends r2b] 1]] $vb_x
level_wire [level_y r1] [strip_x [lindex [dict get $ends r1] 1]] $vb_x
level_wire [level_y r3_0] [strip_x [lindex [dict get $ends r3_0] 1]] [strip_x $tap_first]
stub $tap_first top 4.6 [dict get $level r3_0]

set strap_bottom [expr {$level_top - 0.4}]
set strap_top [expr {$level_top + 3 * $level_pitch + 0.4}]
foreach {x names} [list $va_x r2a $vb_x {r2b r1}] {
    rect metal3 [expr {$x + 0.05}] $strap_bottom [expr {$x + 0.45}] $strap_top
    foreach name $names {
        via via2 [expr {$x + 0.25}] [level_y $name]
    }
}

# vss: strap from the vss levels up to the bottom ring, then Metal2 across to the left spine
set tie_y [expr {$ring_bottom + 0.6}]
rect metal3 [expr {$vss_x + 0.05}] [expr {[level_y r2a] - 0.4}] [expr {$vss_x + 0.45}] [expr {$tie_y + 0.4}]
foreach name {r2a r2b r3_0} {
    via via2 [expr {$vss_x + 0.25}] [level_y $name]
}
rect metal2 [expr {$vss_x + 0.05}] [expr {$tie_y - 0.3}] [expr {$spine_left + 0.5}] [expr {$tie_y + 0.3}]
via via2 [expr {$vss_x + 0.25}] $tie_y

# nq: strap from R1's level up into the nq bus
rect metal3 [expr {$nq_x + 0.05}] [expr {[level_y r1] - 0.4}] [expr {$nq_x + 0.45}] [expr {$nq_bus_y + 0.5}]
via via2 [expr {$nq_x + 0.25}] [level_y r1]
rect metal3 [expr {$nq_x + 0.05}] [expr {$nq_bus_y - 0.5}] [expr {$last_x + $nq_offset + 0.2}] [expr {$nq_bus_y + 0.5}]

# va: bus down the right side onto the R2a strap
set va_drop [expr {$ring_right + 2.0}]
rect metal3 $va_drop [expr {$strap_top - 1.0}] [expr {$va_drop + 1.0}] [expr {$va_bus_y + 0.5}]
rect metal3 [expr {$va_x + 0.05}] [expr {$strap_top - 1.0}] [expr {$va_drop + 1.0}] $strap_top

# Pins
pin vss metal2 [expr {$spine_left - 0.5}] [expr {$ring_bottom + 2.0}] [expr {$spine_left + 0.5}] [expr {$ring_bottom + 3.0}]
pin va metal3 $va_drop [expr {$va_bus_y - 0.5}] [expr {$va_drop + 1.0}] [expr {$va_bus_y + 0.5}]
pin vb metal3 [expr {$vb_x + 0.05}] [expr {$strap_top - 0.4}] [expr {$vb_x + 0.45}] $strap_top
pin nq metal3 [expr {$nq_x + 0.05}] [expr {$nq_bus_y - 0.5}] [expr {$nq_x + 0.45}] [expr {$nq_bus_y + 0.5}] 0

select top cell
puts "grove_core bbox [box values]"
gds write $build/grove_core.gds
quit -noprompt
