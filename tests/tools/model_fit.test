# Tests of the model's parameter fits and figures (tools/model_fit.tcl) on inputs with a known answer
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root tools model_fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# 0.6 V + 10 uV/C - 0.2 uV/C2 about 27 C
proc bandgap {celsius} {
    set offset [expr {$celsius - 27.0}]
    expr {0.6 + 1e-5 * $offset - 2e-7 * $offset * $offset}
}

# line, offset and a tone at 200 kHz, phase taken from the edge at 2.5 us
proc record {amplitude phase {slope 0.1}} {
    set samples {}
    set omega [expr {2 * acos(-1) * 200e3}]
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 10e-9}]
        lappend samples $time [expr {0.6 + $slope * $time + $amplitude * cos($omega * ($time - 2.5e-6) + $phase)}]
    }
    return $samples
}

# parabola

test parabola-known {offset, slope and curvature of a known parabola} -body {
    set points {}
    foreach celsius {-20 27 85} {
        lappend points [list $celsius [bandgap $celsius]]
    }
    lassign [model_fit::parabola $points 27] value slope curvature
    list [near $value 0.6 1e-12] [near $slope 1e-5 1e-12] [near $curvature -2e-7 1e-14]
} -result {1 1 1}

test parabola-order {the points may come in any order} -body {
    set points {}
    foreach celsius {85 -20 27} {
        lappend points [list $celsius [bandgap $celsius]]
    }
    lassign [model_fit::parabola $points 27] value slope curvature
    list [near $slope 1e-5 1e-12] [near $curvature -2e-7 1e-14]
} -result {1 1}

test parabola-double {twice the slope reads twice} -body {
    set points {}
    foreach celsius {-20 27 85} {
        lappend points [list $celsius [expr {0.6 + 2e-5 * ($celsius - 27)}]]
    }
    lassign [model_fit::parabola $points 27] value slope curvature
    list [near $slope 2e-5 1e-12] [near $curvature 0 1e-14]
} -result {1 1}

test parabola-two-points {two points are refused} -body {
    model_fit::parabola {{-20 0.6} {85 0.6}} 27
} -returnCodes error -match glob -result {*three points*}

test parabola-same-temperature {a repeated temperature is refused} -body {
    model_fit::parabola {{-20 0.6} {-20 0.61} {85 0.6}} 27
} -returnCodes error -match glob -result {*must differ*}

# tone

test tone-known {2 uV at 200 kHz on a ramp reads 2 uV and its phase} -body {
    lassign [model_fit::tone [record 2e-6 0.5] 200e3 2.5e-6] amplitude phase
    list [near $amplitude 2e-6 2e-8] [near $phase 0.5 0.01]
} -result {1 1}

test tone-double {4 uV reads twice the 2 uV case} -body {
    lassign [model_fit::tone [record 4e-6 0.5] 200e3 2.5e-6] amplitude phase
    near $amplitude 4e-6 4e-8
} -result 1

test tone-sign {a tone of opposite sign reads the phase shifted by pi} -body {
    lassign [model_fit::tone [record -2e-6 0.5] 200e3 2.5e-6] amplitude phase
    list [near $amplitude 2e-6 2e-8] [near [expr {abs($phase)}] [expr {acos(-1) - 0.5}] 0.01]
} -result {1 1}

test tone-ramp-only {a ramp alone has no tone} -body {
    lassign [model_fit::tone [record 0 0 1.0] 200e3 2.5e-6] amplitude phase
    expr {$amplitude < 1e-9}
} -result 1

test tone-falling-time {times that do not rise are refused} -body {
    model_fit::tone {0 0.6 1e-8 0.6 3e-8 0.6 2e-8 0.6 4e-8 0.6 5e-8 0.6 6e-8 0.6 7e-8 0.6 8e-8 0.6} 200e3 0
} -returnCodes error -match glob -result {*must rise*}

test tone-short {a record of a few samples is refused} -body {
    model_fit::tone {0 0.6 1e-8 0.6} 200e3 0
} -returnCodes error -match glob -result {*at least 8 samples*}

test wrdata-garbled {a line with three fields is refused} -body {
    model_fit::read_wrdata [file join $cases model_wrdata_garbled.txt] 0 1
} -returnCodes error -match glob -result {*not a time and a value*}

test wrdata-nan {a nan sample is refused} -body {
    model_fit::read_wrdata [file join $cases model_wrdata_nan.txt] 0 1
} -returnCodes error -match glob -result {*not a number*}

test wrdata-missing {a missing file is refused} -body {
    model_fit::read_wrdata [file join $cases model_no_such_file.txt] 0 1
} -returnCodes error -match glob -result {*can't read*}

# box and error

test box-known {0.6 to 0.6006 V over 105 C} -body {
    near [model_fit::box_tc {-20 0.6 85 0.6006}] [expr {0.0006 / (0.6003 * 105) * 1e6}] 1e-9
} -result 1

test box-both-orders {the box does not depend on which end is high} -body {
    list [near [model_fit::box_tc {-20 0.6006 27 0.6003 85 0.6}] [expr {0.0006 / (0.6003 * 105) * 1e6}] 1e-9] \
        [near [model_fit::box_tc {-20 0.6 27 0.6003 85 0.6006}] [expr {0.0006 / (0.6003 * 105) * 1e6}] 1e-9]
} -result {1 1}

test box-one-point {one point is refused} -body {
    model_fit::box_tc {27 0.6}
} -returnCodes error -match glob -result {*at least two*}

test error-both-orders {the worst difference is found wherever it is} -body {
    set transistors {-20 0.6 27 0.6 85 0.6}
    list [near [model_fit::max_error {-20 0.6010 27 0.6002 85 0.6} $transistors] 0.001 1e-12] \
        [near [model_fit::max_error {-20 0.6 27 0.6002 85 0.5990} $transistors] 0.001 1e-12]
} -result {1 1}

test error-missing-point {a model point without a transistor point is refused} -body {
    model_fit::max_error {-20 0.6 30 0.6} {-20 0.6 27 0.6}
} -returnCodes error -match glob -result {*no transistor point at 30 C*}

# logs

test fit-log-good {a whole log gives 16 codes, 106 points and the state} -body {
    set fit [model_fit::read_fit_log [file join $cases model_fit_good.log]]
    list [dict size [dict get $fit codes]] [dict size [dict get $fit temps]] \
        [near [dict get $fit codes 15] [expr {0.6 * 1.028}] 1e-6] [near [dict get $fit temps -20] [bandgap -20] 1e-6] \
        [dict get $fit figures supply_step]
} -result {16 106 1 1 {1.26 0.59994}}

test fit-log-missing-code {a log without code 5 is refused} -body {
    model_fit::read_fit_log [file join $cases model_fit_missing_code.log]
} -returnCodes error -match glob -result {*15 trim codes*}

test fit-log-garbled {a garbled reading is refused} -body {
    model_fit::read_fit_log [file join $cases model_fit_garbled.log]
} -returnCodes error -match glob -result {*code 3 is not a number*}

test figures-missing {a figure that is not printed is refused} -body {
    model_fit::read_figures [file join $cases model_fit_good.log] {fast_v tau_slow_us}
} -returnCodes error -match glob -result {*no tau_slow_us*}

# the bench itself: no figure without its inputs

proc bench {args} {
    global root
    set status 0
    try {
        set output [exec -ignorestderr env {*}$args tclsh [file join $root tools model_bench.tcl] 2>@1]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
        set output $message
    }
    list $status [regexp -line {^\S+ = } $output]
}

test bench-no-corner {without signoff's variables the bench fails and prints no figure} -body {
    bench -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR -u SIGNOFF_CORNER -u SIGNOFF_VDD
} -result {1 0}

test bench-missing-netlist {a netlist that is not there fails the bench} -body {
    set folder [makeDirectory model_bench_missing]
    bench SIGNOFF_HEADER=[file join $folder header.spice] SIGNOFF_NETLIST=[file join $folder cells.spice] \
        SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2
} -result {1 0}

test bench-garbled-supply {a supply that is not a number fails the bench} -body {
    set folder [makeDirectory model_bench_garbled]
    bench SIGNOFF_HEADER=[file join $folder header.spice] SIGNOFF_NETLIST=[file join $folder cells.spice] \
        SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2x
} -result {1 0}

cleanupTests
