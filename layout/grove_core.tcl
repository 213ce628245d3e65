# grove_core layout: kit cells and PCells placed and wired with plain boxes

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
foreach cell {rppd_r2 rppd_r1 rppd_r30 rppd_tap rhigh_rf pmos_mirror pmos_cascode pmos_switch pmos_bias pmos_sense pmos_sense_cascode pmos_casbias nmos_bias nmos_bypass cmim_50 cmim_40} {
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

# Folded units: R2a and R2b 60 x 33.5 um, R1 10 x 22.73 um, R3_0 40 x 27.875 um, R3 taps 15 x 4.565 um.
# A tap of 4.567 um is off the 5 nm grid, so it is drawn 2 nm short (0.04 %, inside the LVS tolerance).
# Each unit divides its resistor exactly on the 5 nm grid, and the counts are even, so both ends of a chain come out on top.
set tap_length 4.565
set unit_length [dict create r2a 33.5 r2b 33.5 r3_0 27.875 r1 22.73 dummy 33.5 tap $tap_length tapdummy $tap_length]
set unit_cell [dict create r2a rppd_r2 r2b rppd_r2 r3_0 rppd_r30 r1 rppd_r1 dummy rppd_r2 tap rppd_tap tapdummy rppd_tap]
set unit_count [dict create r2a 60 r2b 60 r3_0 40 r1 10]
set level [dict create r2a 0 r2b 1 r3_0 2 r1 3]

# Interleave: fill half the row by largest deficit, then mirror it, so each resistor's centroid is the row's centre
set half 85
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
        set y1 [expr {$row_top - $tap_length - 0.43}]
        set y2 [expr {$row_top - $tap_length - 0.13}]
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
stub $tap_first top $tap_length [dict get $level r3_0]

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

# ---------------------------------------------------------------------------
# Wiring helpers for the MOS, rhigh and MIM cells
# ---------------------------------------------------------------------------

proc hwire {layer y x1 x2 {half 0.2}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Source or drain column k of a PCell MOS placed at x
proc column {x l k} {
    return [expr {$x + 0.15 + $k * ($l + 0.38)}]
}

# Via1 on a contact column, with the column widened under it
proc column_via {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Poly strip joining the gate ends above the channel, a contact at gate_x, and via1 unless metal1 is enough
proc gate_strip {x y w l ng gate_x {up 1}} {
    set top [expr {$y + $w / $ng}]
    rect poly [expr {$x + 0.34}] [expr {$top + 0.1}] [expr {$x + 0.34 + $ng * $l + ($ng - 1) * 0.38}] [expr {$top + 0.8}]
    set gate_y [expr {$top + 0.45}]
    rect pc [expr {$gate_x - 0.08}] [expr {$gate_y - 0.08}] [expr {$gate_x + 0.08}] [expr {$gate_y + 0.08}]
    rect metal1 [expr {$gate_x - 0.18}] [expr {$gate_y - 0.18}] [expr {$gate_x + 0.18}] [expr {$gate_y + 0.18}]
    if {$up} {
        via via1 $gate_x $gate_y
        rect metal2 [expr {$gate_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.2}]
    }
    return $gate_y
}

# Via stack from Metal<from> up to Metal<to>; TopMetal1 is metal6
proc stack {x y from to} {
    rect metal$from [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        } else {
            via via$level $x $y
            set upper [expr {$level + 1}]
            rect metal$upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

proc tap_strip {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# ---------------------------------------------------------------------------
# Mirror: six 10/50 fingers, A B O O B A from the bottom, sources on the left
# ---------------------------------------------------------------------------

set mirror_x 145.0
set mirror_y 62.0
set mirror_pitch 14.5
set mirror_order {ca cb co co cb ca}
set track_x [dict create ca 198.2 cb 199.7 co 201.2]
set drain_x [column $mirror_x 50 1]
set vg_x [expr {$mirror_x + 25.34}]
set track_rows [dict create ca {} cb {} co {}]

set row 0
foreach drain $mirror_order {
    set y [expr {$mirror_y + $row * $mirror_pitch}]
    place pmos_mirror $mirror_x $y
    set gate_y [gate_strip $mirror_x $y 10 50 1 $vg_x]
    if {$row == 0} {
        set vg_bottom $gate_y
    }
    set vg_top $gate_y
    set tx [dict get $track_x $drain]
    column_via $drain_x [expr {$y + 5}]
    hwire metal2 [expr {$y + 5}] $drain_x $tx
    via via2 $tx [expr {$y + 5}]
    dict lappend track_rows $drain [expr {$y + 5}]
    lappend well_ties [expr {$y + 11.6}]
    incr row
}

# ---------------------------------------------------------------------------
# Cascodes, each in its own well tied to its source
# ---------------------------------------------------------------------------

set cascode_x 205.0
set cascode_y [dict create ca 68.0 cb 88.0 co 108.0]
set cascode_out [dict create ca va cb vb co t15]
set out_x [dict create ca 229.0 cb 230.5 co 232.0]
set out_dy [dict create ca 7.0 cb 5.0 co 5.0]
set vcas_x [expr {$cascode_x + 5.34}]

foreach name {ca cb co} {
    set y [dict get $cascode_y $name]
    place pmos_cascode $cascode_x $y
    rect nwell [expr {$cascode_x - 1.2}] [expr {$y - 3.0}] [expr {$cascode_x + 22.3}] [expr {$y + 11.5}]
    tap_strip n [expr {$cascode_x - 0.5}] [expr {$y - 2.2}] [expr {$cascode_x + 21.5}] [expr {$y - 1.2}]
    foreach k {0 2} {
        set cx [column $cascode_x 10 $k]
        rect metal1 [expr {$cx - 0.08}] [expr {$y - 1.5}] [expr {$cx + 0.08}] [expr {$y + 1.0}]
    }
    set gate_y [gate_strip $cascode_x $y 20 10 2 $vcas_x]
    via via2 $vcas_x $gate_y
    if {$name eq "ca"} {
        set vcas_bottom $gate_y
    }

    # source and well from the mirror track
    set tx [dict get $track_x $name]
    set tie_y [expr {$y - 1.7}]
    hwire metal2 $tie_y $tx [expr {$cascode_x - 0.2}]
    via via1 [expr {$cascode_x - 0.2}] $tie_y
    via via2 $tx $tie_y
    dict lappend track_rows $name $tie_y

    # drain to its output track
    set out_y [expr {$y + [dict get $out_dy $name]}]
    set ox [dict get $out_x $name]
    column_via [column $cascode_x 10 1] $out_y
    hwire metal2 $out_y [column $cascode_x 10 1] $ox
    via via2 $ox $out_y
    dict set out_y_of $name $out_y
}

foreach name {ca cb co} {
    set rows [lsort -real [dict get $track_rows $name]]
    vwire metal3 [dict get $track_x $name] [lindex $rows 0] [lindex $rows end]
}

# va: up to Metal4 and across to the va drop beside the bipolar array
set va_y [dict get $out_y_of ca]
stack 229.0 $va_y 3 4
hwire metal4 $va_y [expr {$va_drop + 0.5}] 229.0 0.25
via via3 [expr {$va_drop + 0.5}] $va_y

# vb: down to a Metal3 run into the vb strap
set vb_run_y 49.65
vwire metal3 230.5 $vb_run_y [dict get $out_y_of cb]
rect metal3 [expr {$vb_x + 0.05}] [expr {$vb_run_y - 0.25}] 230.7 [expr {$vb_run_y + 0.25}]

# t15: down to the last tap unit, where the R3 string ends
set t15_y 43.155
set t15_x [expr {[strip_x [expr {$tap_first + 14}]] + 0.25}]
vwire metal3 232.0 $t15_y [dict get $out_y_of co]
via via2 232.0 $t15_y
hwire metal2 $t15_y $t15_x 232.0
via via1 $t15_x $t15_y

# ---------------------------------------------------------------------------
# Bias rows over the mirror: MCB, MSE, then MIA MIB MIC, then the power-down switch
# ---------------------------------------------------------------------------

# Every PMOS row has an nSD well tie within LU.a's 20 um: a strip over each row, joined at the east end
set mcb_y [expr {$mirror_y + 6 * $mirror_pitch}]
place pmos_casbias $mirror_x $mcb_y
set mcb_gate_x 190.0
set gate_y [gate_strip $mirror_x $mcb_y 2.2 50 1 $mcb_gate_x]
lappend well_ties [expr {$mcb_y + 3.8}]
set mcb_drain_y [expr {$mcb_y + 1.1}]
column_via $drain_x $mcb_drain_y
vwire metal2 $mcb_gate_x $mcb_drain_y $gate_y
hwire metal2 $mcb_drain_y $mcb_gate_x $vcas_x
via via2 $vcas_x $mcb_drain_y
vwire metal3 $vcas_x $vcas_bottom $mcb_drain_y

set mse_y [expr {$mcb_y + 6.5}]
place pmos_sense $mirror_x $mse_y
set mse_gate_y [gate_strip $mirror_x $mse_y 5 50 1 $vg_x]
lappend well_ties [expr {$mse_y + 6.6}]

# CSE in its own well on cse, in line with the cascodes, gate on the vcas line
set cse_x $cascode_x
set cse_y [expr {$mcb_y + 2.0}]
place pmos_sense_cascode $cse_x $cse_y
rect nwell [expr {$cse_x - 1.2}] [expr {$cse_y - 3.0}] [expr {$cse_x + 11.5}] [expr {$cse_y + 6.5}]
tap_strip n [expr {$cse_x - 0.5}] [expr {$cse_y - 2.2}] [expr {$cse_x + 10.9}] [expr {$cse_y - 1.2}]
set cse_source [column $cse_x 10 0]
rect metal1 [expr {$cse_source - 0.08}] [expr {$cse_y - 1.5}] [expr {$cse_source + 0.08}] [expr {$cse_y + 1.0}]
set cse_gate_y [gate_strip $cse_x $cse_y 5 10 1 $vcas_x]
via via2 $vcas_x $cse_gate_y
vwire metal3 $vcas_x $mcb_drain_y $cse_gate_y

# cse: MSE's drain to the CSE well tie, on Metal3 past the vg link
set mse_drain_y [expr {$mse_y + 2.5}]
set cse_tie_y [expr {$cse_y - 1.7}]
set cse_jog_x 201.2
column_via $drain_x $mse_drain_y
hwire metal2 $mse_drain_y $drain_x $cse_jog_x
via via2 $cse_jog_x $mse_drain_y
vwire metal3 $cse_jog_x $cse_tie_y $mse_drain_y
via via2 $cse_jog_x $cse_tie_y
hwire metal2 $cse_tie_y $cse_jog_x [expr {$cse_x - 0.2}]
via via1 [expr {$cse_x - 0.2}] $cse_tie_y

# sense: CSE's drain
set sense_y [expr {$cse_y + 2.5}]
set cse_drain [column $cse_x 10 1]
column_via $cse_drain $sense_y
hwire metal2 $sense_y $cse_drain [expr {$cse_drain + 1.2}]
set sense_pin [list [expr {$cse_drain + 0.4}] [expr {$sense_y - 0.2}] [expr {$cse_drain + 1.4}] [expr {$sense_y + 0.2}]]

# vg line over the mirror gate contacts, up to MSE
vwire metal2 $vg_x $vg_bottom $mse_gate_y

foreach y $well_ties {
    tap_strip n 145.6 $y 197.2 [expr {$y + 1.0}]
}
tap_strip n 196.4 60.0 197.2 [lindex $well_ties end]
tap_strip n 141.0 60.0 197.2 61.0

set bias_y [expr {$mse_y + 9.0}]
set bias_x [dict create iamp $mirror_x ibuf [expr {$mirror_x + 23.0}] nb [expr {$mirror_x + 46.0}]]
set vgf_y [expr {$bias_y + 2.45}]
set bias_drain_y [expr {$bias_y + 1.3}]
set vdds_link_y [expr {$bias_y - 0.5}]
set vdds_top [expr {$bias_y + 3.0}]
rect metal1 143.6 $mirror_y [expr {$mirror_x + 0.23}] $vdds_top
via via1 144.4 $vdds_link_y
foreach name {iamp ibuf nb} {
    set x [dict get $bias_x $name]
    place pmos_bias $x $bias_y
    gate_strip $x $bias_y 2 20 1 [expr {$x + 10.34}]
    set source_x [column $x 20 0]
    if {$name ne "iamp"} {
        rect metal1 [expr {$source_x - 0.15}] [expr {$vdds_link_y - 0.3}] [expr {$source_x + 0.15}] [expr {$bias_y + 0.5}]
        via via1 $source_x $vdds_link_y
    }
    set dx [column $x 20 1]
    column_via $dx $bias_drain_y
    via via2 $dx $bias_drain_y
    dict set bias_drain $name $dx
}
hwire metal2 $vdds_link_y 144.4 [column [dict get $bias_x nb] 20 0]
set vgf_east 270.0
hwire metal2 $vgf_y [expr {$mirror_x + 10.34}] $vgf_east

# vdd rail: a well tie over the bias row, from the west tap strip past MIC
set vdd_rail_y [expr {$bias_y + 4.1}]
tap_strip n 141.0 [expr {$vdd_rail_y - 0.5}] 212.0 [expr {$vdd_rail_y + 0.5}]

# Power-down switch: drain (middle column) on vdds, outer columns on vdd
set switch_y [expr {$bias_y + 6.0}]
place pmos_switch $mirror_x $switch_y
set en_y [gate_strip $mirror_x $switch_y 10 0.5 2 [expr {$mirror_x + 0.59}]]
set en_top [expr {$en_y + 2.2}]
vwire metal2 [expr {$mirror_x + 0.59}] $en_y $en_top
foreach k {0 2} {
    set cx [column $mirror_x 0.5 $k]
    rect metal1 [expr {$cx - 0.08}] $vdd_rail_y [expr {$cx + 0.08}] [expr {$switch_y + 0.5}]
}
set drain_sw [column $mirror_x 0.5 1]
set sw_via_y [expr {$switch_y + 2.5}]
column_via $drain_sw $sw_via_y
hwire metal2 $sw_via_y 144.4 $drain_sw
vwire metal2 144.4 [expr {$vdds_top - 0.2}] $sw_via_y
via via1 144.4 [expr {$vdds_top - 0.2}]

set pin_top [expr {$switch_y + 9.0}]
foreach name {iamp ibuf} {
    vwire metal3 [dict get $bias_drain $name] $bias_drain_y $pin_top
}

# Main well with its vdd tap down the west side
rect nwell 139.8 59.5 197.7 [expr {$switch_y + 7.0}]
rect nwell 197.7 [expr {$bias_y - 1.5}] 212.5 [expr {$vdd_rail_y + 1.0}]
tap_strip n 141.0 60.0 142.0 [expr {$vdd_rail_y + 0.5}]

# ---------------------------------------------------------------------------
# NMOS: MND, MNS and the bypass MBY over a substrate tie
# ---------------------------------------------------------------------------

set nmos_y 121.0
set mnd_x 238.0
set mns_x 245.0
set mby_x 252.0
tap_strip p 237.0 118.5 255.0 119.5
foreach x [list $mnd_x $mns_x] {
    place nmos_bias $x $nmos_y
    set sx [column $x 4 0]
    rect metal1 [expr {$sx - 0.08}] 119.0 [expr {$sx + 0.08}] [expr {$nmos_y + 0.5}]
}

# MND diode and the MNS gate on one Metal1 run
set nb_gate_y [gate_strip $mnd_x $nmos_y 2 4 1 [expr {$mnd_x + 2.34}] 0]
gate_strip $mns_x $nmos_y 2 4 1 [expr {$mns_x + 2.34}] 0
rect metal1 [expr {$mnd_x + 2.16}] [expr {$nb_gate_y - 0.18}] [expr {$mns_x + 2.52}] [expr {$nb_gate_y + 0.18}]
set mnd_drain [column $mnd_x 4 1]
rect metal1 [expr {$mnd_drain - 0.08}] [expr {$nmos_y + 1.5}] [expr {$mnd_drain + 0.08}] 126.0
column_via $mnd_drain 126.0
hwire metal2 126.0 [dict get $bias_drain nb] $mnd_drain
via via2 [dict get $bias_drain nb] 126.0
vwire metal3 [dict get $bias_drain nb] 126.0 $bias_drain_y

# MNS drain to vcas
set mns_drain [column $mns_x 4 1]
column_via $mns_drain 122.0
hwire metal2 122.0 $vcas_x $mns_drain
via via2 $vcas_x 122.0

# vss: Metal4 from the right spine of the bipolar ring to the tie
set vss_y 119.0
stack $spine_right $vss_y 2 4
hwire metal4 $vss_y $spine_right 254.0 0.25
stack 254.0 $vss_y 1 4

# ---------------------------------------------------------------------------
# RF: 40 rhigh units of 45 um in series, both ends at the bottom
# ---------------------------------------------------------------------------

set rf_x 218.0
set rf_y 132.0
set rf_units 40
set rf_length 45.0
for {set unit 0} {$unit < $rf_units} {incr unit} {
    place rhigh_rf [expr {$rf_x + $unit * 1.25}] $rf_y
}
for {set unit 0} {$unit < $rf_units - 1} {incr unit} {
    set x [expr {$rf_x + $unit * 1.25}]
    if {$unit % 2 == 0} {
        rect metal1 [expr {$x + 0.02}] [expr {$rf_y + $rf_length + 0.15}] [expr {$x + 1.25 + 0.48}] [expr {$rf_y + $rf_length + 0.41}]
    } else {
        rect metal1 [expr {$x + 0.02}] [expr {$rf_y - 0.41}] [expr {$x + 1.25 + 0.48}] [expr {$rf_y - 0.15}]
    }
}
set rf_tap_y [expr {$rf_y - 0.55}]
foreach unit [list 0 [expr {$rf_units - 1}]] {
    set x [expr {$rf_x + $unit * 1.25 + 0.25}]
    rect metal1 [expr {$x - 0.23}] [expr {$rf_tap_y - 0.25}] [expr {$x + 0.23}] [expr {$rf_y - 0.15}]
    via via1 $x $rf_tap_y
    rect metal2 [expr {$x - 0.2}] [expr {$rf_tap_y - 0.2}] [expr {$x + 0.2}] [expr {$rf_tap_y + 0.2}]
}
set rf_vg_x [expr {$rf_x + 0.25}]
set rf_vgf_x [expr {$rf_x + ($rf_units - 1) * 1.25 + 0.25}]

# ---------------------------------------------------------------------------
# Bias bypass MBY (vg to vgf while fast is high), kept beside RF
# ---------------------------------------------------------------------------

place nmos_bypass $mby_x $nmos_y
set fast_x [expr {$mby_x + 0.59}]
set fast_gate_y [gate_strip $mby_x $nmos_y 4 0.5 1 $fast_x]
vwire metal2 $fast_x $fast_gate_y 128.0
set mby_vg [column $mby_x 0.5 0]
set mby_vgf [column $mby_x 0.5 1]
column_via $mby_vg 124.5
column_via $mby_vgf 122.0

# vg east: one Metal3 riser joins the mirror line, RF and MBY
set vg_riser 236.0
set vg_link_y [expr {$mcb_y + 5.4}]
hwire metal2 $vg_link_y $vg_x $vg_riser
hwire metal2 $rf_tap_y $rf_vg_x $vg_riser
hwire metal2 124.5 $vg_riser $mby_vg
vwire metal3 $vg_riser 124.5 $vg_link_y
foreach y [list 124.5 $rf_tap_y $vg_link_y] {
    via via2 $vg_riser $y
}

# vgf east: riser from MBY past RF to the bias gates and the CF feed
hwire metal2 122.0 $mby_vgf $vgf_east
hwire metal2 $rf_tap_y $rf_vgf_x $vgf_east
set cf_feed_y 140.0
vwire metal3 $vgf_east 122.0 $vgf_y
foreach y [list 122.0 $rf_tap_y $vgf_y] {
    via via2 $vgf_east $y
}

# ---------------------------------------------------------------------------
# MIM: CG4 over the rppd row, the 100 x 100 um capacitors as two 100 x 50 um halves below it
# ---------------------------------------------------------------------------

# MIM.g allows 5625 um2 a device, so CG, CG2, CG3 and CF are drawn as parallel halves.
place cmim_40 -18.0 10.5
set mim_columns {-18.0 85.0}
set mim_rows {-45.0 -97.0 -149.0 -201.0}
# halves from the top: CG CG CG2 CG2 on the left, CG3 CG3 CF CF on the right
foreach y $mim_rows {
    foreach x $mim_columns {
        place cmim_50 $x $y
    }
}

# bottom plates: Metal5 bridges, all vdd
rect metal5 60.0 -46.0 70.0 11.0
foreach x {60.0 160.0} {
    rect metal5 $x -203.0 [expr {$x + 10.0}] -44.0
}
foreach y $mim_rows {
    rect metal5 82.0 [expr {$y + 20.0}] 85.5 [expr {$y + 30.0}]
}

# top plates: TopMetal1 straps, vg everywhere but CF
rect metal6 30.0 3.0 33.0 12.0
foreach y {-48.5 -100.5 -152.5} {
    rect metal6 30.0 $y 33.0 [expr {$y + 5.0}]
}
foreach y {-48.5 -152.5} {
    rect metal6 130.0 $y 133.0 [expr {$y + 5.0}]
}
rect metal6 81.0 -20.0 86.0 -17.0

# vg: TopMetal1 from CG3 up to a stack on the first mirror gate contact
rect metal6 [expr {$vg_x - 1.0}] 3.0 [expr {$vg_x + 1.0}] [expr {$vg_bottom + 1.0}]
stack $vg_x $vg_bottom 2 6

# vgf: TopMetal1 from CF round the east side to the vgf riser
set cf_east 281.5
rect metal6 184.0 -125.0 [expr {$cf_east + 1.0}] -122.0
rect metal6 [expr {$cf_east - 1.0}] -125.0 [expr {$cf_east + 1.0}] [expr {$cf_feed_y + 1.0}]
stack $cf_east $cf_feed_y 3 6
hwire metal3 $cf_feed_y $vgf_east $cf_east

# vdd: Metal5 from the capacitor plates to the well tap
set vdd_drop_y 63.0
rect metal5 140.5 4.0 142.5 [expr {$vdd_drop_y + 0.5}]
stack 141.5 $vdd_drop_y 1 5

# Pins
pin vdd metal1 141.0 100.0 142.0 101.0
pin vg metal2 [expr {$vg_x - 0.2}] 100.0 [expr {$vg_x + 0.2}] 101.0
pin en_n metal2 [expr {$mirror_x + 0.39}] [expr {$en_top - 1.0}] [expr {$mirror_x + 0.79}] [expr {$en_top + 0.2}]
pin sense metal2 {*}$sense_pin
foreach name {iamp ibuf} {
    set x [dict get $bias_drain $name]
    pin $name metal3 [expr {$x - 0.2}] [expr {$pin_top - 1.0}] [expr {$x + 0.2}] [expr {$pin_top + 0.2}]
}
pin fast metal2 [expr {$fast_x - 0.2}] 127.2 [expr {$fast_x + 0.2}] 128.2
pin vss metal2 [expr {$spine_left - 0.5}] [expr {$ring_bottom + 2.0}] [expr {$spine_left + 0.5}] [expr {$ring_bottom + 3.0}]
pin va metal3 $va_drop [expr {$va_bus_y - 0.5}] [expr {$va_drop + 1.0}] [expr {$va_bus_y + 0.5}]
pin vb metal3 [expr {$vb_x + 0.05}] [expr {$strap_top - 0.4}] [expr {$vb_x + 0.45}] $strap_top
pin nq metal3 [expr {$nq_x + 0.05}] [expr {$nq_bus_y - 0.5}] [expr {$nq_x + 0.45}] [expr {$nq_bus_y + 0.5}] 0

select top cell
puts "grove_core bbox [box values]"
gds write $build/grove_core.gds
quit -noprompt
