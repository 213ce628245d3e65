# Tests of the 200 kHz ripple measurement (tb/inc/ripple.inc) on signals with a known answer
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]

# ngspice on one case: the exit code, then the figure (empty when none is printed)
proc ripple {name} {
    global cases
    set status 0
    set output ""
    try {
        set output [exec -ignorestderr ngspice -b [file join $cases ripple_$name.sp] 2>@1]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
        set output $message
    }
    set figure ""
    regexp -line {^ripple_uv = (\S+)$} $output -> figure
    list $status $figure
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test ripple-sine {100 uV at 200 kHz reads 100 uV} -body {
    lassign [ripple sine] status figure
    list $status [near $figure 100 1]
} -result {0 1}

test ripple-double {200 uV reads twice the 100 uV case} -body {
    lassign [ripple double] status figure
    list $status [near $figure 200 2]
} -result {0 1}

test ripple-mixed {quadrature phase counts, 100 and 400 kHz do not} -body {
    lassign [ripple mixed] status figure
    list $status [near $figure 50 1]
} -result {0 1}

test ripple-constant {a constant reads zero, so the mean is taken out with the right sign} -body {
    lassign [ripple constant] status figure
    list $status [expr {$figure < 0.1}]
} -result {0 1}

test ripple-missing {no vref node fails and prints no figure} -body {
    lassign [ripple missing] status figure
    list [expr {$status != 0}] $figure
} -result {1 {}}

test ripple-short {a run that ends before 100 us fails and prints no figure} -body {
    lassign [ripple short] status figure
    list [expr {$status != 0}] $figure
} -result {1 {}}

test ripple-ramp {a settling ramp of -8 V/s alone reads zero, not 2a / (2 pi 200 kHz)} -body {
    lassign [ripple ramp] status figure
    list $status [expr {$figure < 0.1}]
} -result {0 1}

test ripple-ramp-sine {100 uV at 200 kHz on the same ramp reads 100 uV} -body {
    lassign [ripple ramp_sine] status figure
    list $status [near $figure 100 1]
} -result {0 1}

test ripple-drift {1.5 mV of falling drift over the window fails a 1 mV limit} -body {
    lassign [ripple drift] status figure
    list [expr {$status != 0}] $figure
} -result {1 {}}

test ripple-rising {1.5 mV of rising drift fails as well} -body {
    lassign [ripple rising] status figure
    list [expr {$status != 0}] $figure
} -result {1 {}}

test ripple-no-limit {a deck that sets no drift limit fails and prints no figure} -body {
    lassign [ripple nolimit] status figure
    list [expr {$status != 0}] $figure
} -result {1 {}}

cleanupTests
