#!/usr/bin/env tclsh
# Put a table of signoff sim figures (spec/values.csv), one column per corner,
# between the crossings markers of a Markdown file.
# usage: tclsh tools/crossings_table.tcl VALUES_CSV FILE CORNER ...

proc fail {message} {
    puts stderr "crossings_table: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path} channel]} {
        fail "can't read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] < 3} {
    fail "usage: crossings_table.tcl VALUES_CSV FILE CORNER ..."
}
set corners [lassign $argv values target]

# values: row,where,value,unit,netlist
set lines [split [string trim [read_file $values]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$values does not start with the signoff header"
}
set rows {}
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5} {
        fail "$values: can't read line '$line'"
    }
    lassign $fields row where value unit
    if {![string is double -strict $value]} {
        fail "$values: $row at $where has no number: $value"
    }
    if {$where ni $corners} {
        continue
    }
    if {$row ni $rows} {
        lappend rows $row
    }
    set figure($row,$where) $value
    set units($row) $unit
}
if {![llength $rows]} {
    fail "$values has no figure at [join $corners {, }]"
}

# table, a missing figure shown as such
set table "| Row | Unit | [join $corners { | }] |\n|---|---|[string repeat ---| [llength $corners]]\n"
foreach row $rows {
    set cells {}
    foreach corner $corners {
        if {[info exists figure($row,$corner)]} {
            lappend cells $figure($row,$corner)
        } else {
            lappend cells "no figure"
        }
    }
    append table "| $row | $units($row) | [join $cells { | }] |\n"
}

# replace what lies between the markers
set text [read_file $target]
set begin "<!-- crossings begin -->\n"
set end "<!-- crossings end -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    fail "$target has no crossings markers"
}
set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]$table[string range $text $last end]"
set channel [open $target w]
puts -nonewline $channel $text
close $channel
