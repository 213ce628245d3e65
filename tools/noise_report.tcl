#!/usr/bin/env tclsh
# Output noise of the reference from an ngspice .noise run, with the flicker
# of the chopped devices taken out, because chopping moves it to 200 kHz.
# usage: tclsh tools/noise_report.tcl RAW DEVICE ...
# RAW is the integrated-noise plot written as an ASCII raw file, and each
# DEVICE an instance path whose flicker is chopped (xgrove.xea.xm1).

proc fail {message} {
    puts stderr "noise_report: $message"
    exit 1
}

proc read_integrated {path} {
    if {[catch {open $path} channel]} {
        fail "can't read $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp {Plotname: Integrated Noise} $text]} {
        fail "$path is not an integrated-noise plot"
    }
    if {![regexp {No\. Variables:\s+(\d+)} $text -> count] || ![regexp {No\. Points:\s+1\s} $text]} {
        fail "$path has no variable count or more than one point"
    }
    set start [string first "Variables:\n" $text]
    set values [string first "Values:\n" $text]
    if {$start < 0 || $values < 0} {
        fail "$path is not an ASCII raw file"
    }
    set names {}
    foreach line [split [string trim [string range $text [expr {$start + 11}] [expr {$values - 1}]]] \n] {
        if {![regexp {^\s*\d+\s+v\((.+)\)\s+voltage\s*$} $line -> name]} {
            fail "unreadable variable line: $line"
        }
        lappend names $name
    }
    set numbers [lrange [string range $text [expr {$values + 8}] end] 1 end]
    if {[llength $names] != $count || [llength $numbers] != $count} {
        fail "$path lists [llength $names] names and [llength $numbers] values, not $count"
    }
    foreach number $numbers {
        if {![string is double -strict $number] || $number < 0} {
            fail "$path has a value that is no noise figure: $number"
        }
    }
    return [list $names $numbers]
}

# A per-source entry is onoise_total_<device>.<model>_<source>; the bare
# onoise_total_<device>.<model> lines are per-device sums and are left out.
source [file join [file dirname [info script]] noise_sources.tcl]

# {device source}, {} for a per-device sum; anything else fails
proc source_of {name} {
    return [noise_source $name [string trimright [string range $name 13 end] :]]
}

if {[llength $argv] < 2} {
    fail "usage: noise_report.tcl RAW DEVICE ..."
}
set chopped [lrange $argv 1 end]
lassign [read_integrated [lindex $argv 0]] names numbers

set total {}
set kept 0.0
set removed 0.0
array set found {}
array set share {}
foreach name $names value $numbers {
    if {$name eq "onoise_total"} {
        set total $value
        continue
    }
    if {![string match onoise_total_* $name]} {
        continue
    }
    set parts [source_of $name]
    if {![llength $parts]} {
        continue
    }
    lassign $parts device source
    set square [expr {$value * $value}]
    set owner {}
    foreach instance $chopped {
        if {[string first ".$instance." ".$device"] >= 0} {
            set owner $instance
        }
    }
    if {$owner ne "" && $source eq "flicker"} {
        set removed [expr {$removed + $square}]
        set found($owner) 1
        continue
    }
    set kept [expr {$kept + $square}]
    regsub {^[nqr]\.} $device {} label
    regsub {\.[nqr]\w+$} $label {} label
    if {![info exists share($label)]} {
        set share($label) 0.0
    }
    set share($label) [expr {$share($label) + $square}]
}

if {$total eq ""} {
    fail "no onoise_total in the plot"
}
foreach instance $chopped {
    if {![info exists found($instance)]} {
        fail "no flicker source of $instance in the plot"
    }
}
set sum [expr {sqrt($kept + $removed)}]
if {abs($sum - $total) > 0.01 * $total} {
    fail "the sources add up to [format %.4g $sum] V, not the total [format %.4g $total] V"
}

puts "Estimate from .noise with the switches held in one phase and the chopped flicker removed"
puts [format "noise_uvrms = %.4f" [expr {sqrt($kept) * 1e6}]]
puts [format "noise_with_flicker_uvrms = %.4f" [expr {$total * 1e6}]]
puts [format "chopped_flicker_uvrms = %.4f" [expr {sqrt($removed) * 1e6}]]
puts "Largest contributors, uVrms:"
set ranked [lsort -stride 2 -index 1 -real -decreasing [array get share]]
foreach {label square} [lrange $ranked 0 15] {
    puts [format "  %8.3f  %s" [expr {sqrt($square) * 1e6}] $label]
}
