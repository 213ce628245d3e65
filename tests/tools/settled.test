# Tests of the settled-output measurement (tb/inc/settled.inc) on signals with a known answer
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]

# ngspice on one case: the exit code, then settle_mv and vref_settled (empty when not printed)
proc settled {name} {
    global cases
    set status 0
    set output ""
    try {
        set output [exec -ignorestderr ngspice -b [file join $cases settled_$name.sp] 2>@1]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
        set output $message
    }
    set figure ""
    set settled ""
    regexp -line {^settle_mv = (\S+)$} $output -> figure
    regexp -line {^vref_settled = (\S+)$} $output -> settled
    list $status $figure $settled
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test settled-above {filter 0.4 mV over the tap, drop 0.1 mV, offset +0.2 mV: settles to 0.6001 V, reads 0.5 mV} -body {
    lassign [settled above] status figure settled
    list $status [near $figure 0.5 0.005] [near $settled 0.6001 1e-6]
} -result {0 1 1}

test settled-below {filter 0.9 mV under the tap, drop 0.1 mV, offset -0.3 mV: settles to 0.5996 V, reads 0.8 mV} -body {
    lassign [settled below] status figure settled
    list $status [near $figure 0.8 0.005] [near $settled 0.5996 1e-6]
} -result {0 1 1}

test settled-settled {filter at the tap less its drop reads zero, so the drop and the offset enter with the right signs} -body {
    lassign [settled settled] status figure settled
    list $status [expr {$figure < 0.005}] [near $settled 0.6001 1e-6]
} -result {0 1 1}

test settled-rising {a free tap that moves by +80 uV over its last period fails a 50 uV limit} -body {
    lassign [settled rising] status figure settled
    list [expr {$status != 0}] $figure
} -result {1 {}}

test settled-falling {a free tap that moves by -80 uV fails as well} -body {
    lassign [settled falling] status figure settled
    list [expr {$status != 0}] $figure
} -result {1 {}}

test settled-missing {no filter output node fails and prints no figure} -body {
    lassign [settled missing] status figure settled
    list [expr {$status != 0}] $figure
} -result {1 {}}

test settled-short {a run that ends before 100 us fails and prints no figure} -body {
    lassign [settled short] status figure settled
    list [expr {$status != 0}] $figure
} -result {1 {}}

test settled-no-limit {a deck that sets no drift limit fails and prints no figure} -body {
    lassign [settled nolimit] status figure settled
    list [expr {$status != 0}] $figure
} -result {1 {}}

test settled-no-drop {a deck that sets no filter drop fails and prints no figure} -body {
    lassign [settled nodrop] status figure settled
    list [expr {$status != 0}] $figure
} -result {1 {}}

test settled-garbled {a filter drop that is not a number fails and prints no figure} -body {
    lassign [settled garbled] status figure settled
    list [expr {$status != 0}] $figure
} -result {1 {}}

cleanupTests
