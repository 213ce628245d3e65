# Tests of the crossings table writer (tools/crossings_table.tcl)
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
set tool [file join $root tools crossings_table.tcl]
set work [file join $root build crossings_table_cases]
file mkdir $work

# the tool on a copy of a case file: the exit code, then the copy's text
proc table {values readme args} {
    global cases tool work
    set copy [file join $work $readme]
    file copy -force [file join $cases $readme] $copy
    set status 0
    try {
        exec tclsh $tool [file join $cases $values] $copy {*}$args 2>@1
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set channel [open $copy]
    set text [read $channel]
    close $channel
    list $status $text
}

test crossings-known {figures land under their corners, a gap says so, tt is left out} -body {
    lassign [table crossings_values.csv crossings_readme.md ss_hot ff_cold] status text
    list $status \
        [string match "*| Row | Unit | ss_hot | ff_cold |*" $text] \
        [string match "*| pm_core | deg | 71.5 | 80.25 |*" $text] \
        [string match "*| trim_order |  | 0 | 1 |*" $text] \
        [string match "*| psrr | dB | no figure | 55.2 |*" $text] \
        [string match "*78.6961*" $text]
} -result {0 1 1 1 1 0}

test crossings-order {the columns follow the corners as named} -body {
    lassign [table crossings_values.csv crossings_readme.md ff_cold ss_hot] status text
    list $status [string match "*| pm_core | deg | 80.25 | 71.5 |*" $text]
} -result {0 1}

test crossings-rest {text outside the markers stays and the old table goes} -body {
    lassign [table crossings_values.csv crossings_readme.md ss_hot ff_cold] status text
    list $status [string match "*Text before.*<!-- crossings begin -->*<!-- crossings end -->*Text after.*" $text] \
        [string match "*old table*" $text]
} -result {0 1 0}

test crossings-garbled {a value that is not a number fails and leaves the file} -body {
    lassign [table crossings_garbled.csv crossings_readme.md ss_hot] status text
    list [expr {$status != 0}] [string match "*old table*" $text]
} -result {1 1}

test crossings-no-markers {a file without markers fails} -body {
    lassign [table crossings_values.csv crossings_nomarkers.md ss_hot] status text
    expr {$status != 0}
} -result 1

test crossings-missing {a missing values file fails} -body {
    lassign [table crossings_absent.csv crossings_readme.md ss_hot] status text
    list [expr {$status != 0}] [string match "*old table*" $text]
} -result {1 1}

test crossings-no-corner {no figure at any named corner fails} -body {
    lassign [table crossings_values.csv crossings_readme.md slow_cold] status text
    list [expr {$status != 0}] [string match "*old table*" $text]
} -result {1 1}

cleanupTests
