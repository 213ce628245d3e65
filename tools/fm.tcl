#!/usr/bin/env tclsh
# Residual FM and phase-noise-limited FSK SNR that the reference's output noise
# causes through an oscillator's supply pushing gain.
# usage: tclsh tools/fm.tcl ?-k0p MHZ_PER_V? ?-deviation KHZ? RAW DEVICE ...
# RAW is the noise-density plot (noise1, per source) written as an ASCII raw
# file, and each DEVICE an instance path whose flicker is chopped, as for
# tools/noise_report.tcl.

proc fail {message} {
    puts stderr "fm: $message"
    exit 1
}

# band of the FSK baseband, Hz, and the offsets at which L(f) is printed
set low 10.0
set high 10e3
set offsets {100 100hz 1e3 1khz 10e3 10khz}

# {names numbers count points}, the numbers point by point, each point
# led by its index
proc read_density {path} {
    if {[catch {open $path} channel]} {
        fail "can't read $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp {(?n)^Plotname: Noise Spectral Density Curves$} $text]} {
        fail "$path is not a noise-density plot"
    }
    if {![regexp {(?n)^Flags: real$} $text]} {
        fail "$path is not a real plot"
    }
    if {![regexp {No\. Variables:\s+(\d+)} $text -> count] || ![regexp {No\. Points:\s+(\d+)} $text -> points]} {
        fail "$path has no variable or point count"
    }
    set start [string first "Variables:\n" $text]
    set values [string first "Values:\n" $text]
    if {$start < 0 || $values < 0} {
        fail "$path is not an ASCII raw file"
    }

    set names {}
    foreach line [split [string trimright [string range $text [expr {$start + 11}] [expr {$values - 1}]]] \n] {
        if {![regexp {^\t(\d+)\t([^\t]+)\t(\S+)} $line -> index name type] || $index != [llength $names]} {
            fail "unreadable variable line: $line"
        }
        set expected [expr {[llength $names] ? "voltage-density" : "frequency"}]
        if {$type ne $expected} {
            fail "variable $name is of type $type, not $expected"
        }
        lappend names $name
    }

    # nan and inf are caught here, the rest by expr as each value is read
    set numbers [string range $text [expr {$values + 8}] end]
    if {[regexp {[^-+0-9.eE \t\n]} $numbers]} {
        fail "$path has a value table with more than numbers"
    }
    if {[llength $names] != $count || [llength $numbers] != $points * ($count + 1)} {
        fail "$path lists [llength $names] names and [llength $numbers] numbers for $count variables at $points points"
    }
    if {$points < 2} {
        fail "$path has fewer than two frequencies"
    }
    return [list $names $numbers $count $points]
}

# A per-source entry is onoise_<device>.<model>_<source>; the bare
# onoise_<device>.<model> lines are per-device sums and are left out.
source [file join [file dirname [info script]] noise_sources.tcl]

# {device source}, {} for a per-device sum; anything else fails
proc source_of {name} {
    return [noise_source $name [string range $name 7 end]]
}

# Power density S between two points taken as a power law, a straight line on
# log axes. That is exact for flat and 1/f stretches, and it is how ngspice
# integrates its own noise. A stretch with a zero end is taken as straight.
proc density_at {f1 s1 f2 s2 f} {
    if {$s1 > 0 && $s2 > 0} {
        return [expr {$s1 * pow($f / $f1, log($s2 / $s1) / log($f2 / $f1))}]
    }
    return [expr {$s1 + ($s2 - $s1) * ($f - $f1) / ($f2 - $f1)}]
}

proc area {f1 s1 f2 s2} {
    if {$s1 > 0 && $s2 > 0} {
        set ratio [expr {$f2 / $f1}]
        set power [expr {log($s2 / $s1) / log($ratio) + 1}]
        if {abs($power) < 1e-9} {
            return [expr {$s1 * $f1 * log($ratio)}]
        }
        return [expr {$s1 * $f1 * (pow($ratio, $power) - 1) / $power}]
    }
    return [expr {($s1 + $s2) * ($f2 - $f1) / 2}]
}

# integral of S from low to high over increasing frequencies that span them
proc integrate {frequencies densities low high} {
    set sum 0.0
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set f1 [lindex $frequencies [expr {$i - 1}]]
        set f2 [lindex $frequencies $i]
        set s1 [lindex $densities [expr {$i - 1}]]
        set s2 [lindex $densities $i]
        set from [expr {max($f1, $low)}]
        set to [expr {min($f2, $high)}]
        if {$from >= $to} {
            continue
        }
        set sum [expr {$sum + [area $from [density_at $f1 $s1 $f2 $s2 $from] $to [density_at $f1 $s1 $f2 $s2 $to]]}]
    }
    return $sum
}

proc interpolate {frequencies densities f} {
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set f2 [lindex $frequencies $i]
        if {$f2 >= $f * (1 - 1e-6)} {
            set j [expr {$i - 1}]
            return [density_at [lindex $frequencies $j] [lindex $densities $j] $f2 [lindex $densities $i] $f]
        }
    }
    fail "no density at $f Hz"
}

# arguments
proc number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

set k0p 20.0
set deviation 10.0
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    if {![number $value] || $value <= 0} {
        fail "$option needs a positive number, not '$value'"
    }
    switch -- $option {
        -k0p {set k0p $value}
        -deviation {set deviation $value}
        default {fail "unknown option $option"}
    }
}
if {[llength $argv] < 2} {
    fail "usage: fm.tcl ?-k0p MHZ_PER_V? ?-deviation KHZ? RAW DEVICE ..."
}
set gain [expr {$k0p * 1e6}]
set deviation_hz [expr {$deviation * 1e3}]
set path [lindex $argv 0]
set chopped [lrange $argv 1 end]
lassign [read_density $path] names numbers count points

# what each column is
set roles {}
array set found {}
foreach name $names {
    if {$name eq "frequency"} {
        lappend roles frequency
    } elseif {$name eq "onoise_spectrum"} {
        lappend roles total
    } elseif {![string match onoise_* $name] || ![llength [set parts [source_of $name]]]} {
        lappend roles skip
    } else {
        lassign $parts device source
        set owner {}
        foreach instance $chopped {
            if {[string first ".$instance." ".$device"] >= 0} {
                set owner $instance
            }
        }
        if {$owner ne "" && $source eq "flicker"} {
            lappend roles removed
            set found($owner) 1
        } else {
            lappend roles kept
        }
    }
}
if {[lsearch -exact $roles total] < 0} {
    fail "no onoise_spectrum in the plot"
}
foreach instance $chopped {
    if {![info exists found($instance)]} {
        fail "no flicker source of $instance in the plot"
    }
}

# kept power density at every frequency, checked against the total
set frequencies {}
set densities {}
set position 0
for {set point 0} {$point < $points} {incr point} {
    if {[lindex $numbers $position] ne $point} {
        fail "$path has point [lindex $numbers $position] where point $point belongs"
    }
    incr position
    set kept 0.0
    set removed 0.0
    set total {}
    foreach role $roles {
        set value [lindex $numbers $position]
        incr position
        if {[catch {expr {double($value)}} number] || $number < 0} {
            fail "$path has a value that is no noise density: $value"
        }
        switch -- $role {
            frequency {set frequency $number}
            total {set total $number}
            kept {set kept [expr {$kept + $number * $number}]}
            removed {set removed [expr {$removed + $number * $number}]}
        }
    }
    if {$frequency <= 0 || ([llength $frequencies] && $frequency <= [lindex $frequencies end])} {
        fail "$path has frequency $frequency out of order"
    }
    set sum [expr {sqrt($kept + $removed)}]
    if {abs($sum - $total) > 0.01 * $total} {
        fail "the sources add up to [format %.4g $sum] V/rtHz at $frequency Hz, not the total [format %.4g $total]"
    }
    lappend frequencies $frequency
    lappend densities $kept
}

# ngspice steps its frequencies by ratios, so the ends may be off by rounding
if {[lindex $frequencies 0] > $low * (1 + 1e-6) || [lindex $frequencies end] < $high * (1 - 1e-6)} {
    fail "the density covers [lindex $frequencies 0] to [lindex $frequencies end] Hz, not $low to $high Hz"
}

# Equations of "Tracking Phase Noise In Short-Range Radios". L(f) is Eq. 32
# with the supply gain K0p of Eq. 36, [Vn(f) K0p / (sqrt(2) f)]^2. At 10 Hz
# the unchopped flicker takes it above 0 dBc/Hz, where a real spectrum
# flattens, so we print it from 100 Hz up. The residual FM of Eq. 43 does not
# suffer from that, because 2 f^2 L(f) is the frequency noise K0p^2 Vn(f)^2.
proc phase_noise {density frequency} {
    global gain
    expr {$density * $gain * $gain / (2 * $frequency * $frequency)}
}

set sidebands {}
foreach frequency $frequencies density $densities {
    lappend sidebands [expr {2 * $frequency * $frequency * [phase_noise $density $frequency]}]
}
set noise [expr {sqrt([integrate $frequencies $densities $low $high])}]
set residual [expr {sqrt([integrate $frequencies $sidebands $low $high])}]
if {$residual <= 0} {
    fail "no noise left in the band"
}

puts [format "FM from the output noise, K0p %g MHz/V, deviation %g kHz, %g Hz to %g Hz, chopped flicker removed" \
    $k0p $deviation $low $high]
puts [format "density_uvrms = %.4f" [expr {$noise * 1e6}]]
foreach {offset label} $offsets {
    set phase [phase_noise [interpolate $frequencies $densities $offset] $offset]
    if {$phase <= 0} {
        fail "no noise at $offset Hz"
    }
    puts [format "phase_noise_${label}_dbc = %.3f" [expr {10 * log10($phase)}]]
}
puts [format "fm_hz = %.3f" $residual]

# Eq. 44 against the intended deviation
puts [format "snr_db = %.4f" [expr {10 * log10($deviation_hz ** 2 / $residual ** 2)}]]
