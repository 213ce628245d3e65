# Parameter fits and figures of the GROVE real-number model

namespace eval model_fit {}

# Numbers that Tcl's expr reads as finite reals
proc model_fit::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

proc model_fit::read_text {path} {
    if {[catch {open $path} channel]} {
        error "can't read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# The fit deck's log: the 16 codes, the supply step, the temperature points
# and the state figures. Every part must be present exactly once.
proc model_fit::read_fit_log {path} {
    set codes {}
    set temps {}
    set figures {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^code (\S+) (\S+)$} $line -> code value]} {
            if {![string is integer -strict $code] || $code < 0 || $code > 15} {
                error "code out of range in '$line'"
            }
            if {[dict exists $codes $code]} {
                error "code $code is listed twice"
            }
            dict set codes $code [number $value "code $code"]
        } elseif {[regexp {^temp (\S+) (\S+)$} $line -> celsius value]} {
            set celsius [number $celsius "a temperature"]
            set key [format %g $celsius]
            if {[dict exists $temps $key]} {
                error "temperature $key is listed twice"
            }
            dict set temps $key [number $value "vref at $key C"]
        } elseif {[regexp {^supply_step (\S+) (\S+)$} $line -> volts value]} {
            if {[dict exists $figures supply_step]} {
                error "the supply step is listed twice"
            }
            dict set figures supply_step [list [number $volts "the stepped supply"] [number $value "vref at the stepped supply"]]
        } elseif {[regexp {^(fast_v|core_ua|fast_sweep_v|chop_ok_min_v|chop_fast_max_v) = (\S*)$} $line -> name value]} {
            dict set figures $name [number $value $name]
        }
    }
    if {[dict size $codes] != 16} {
        error "$path holds [dict size $codes] trim codes, not 16"
    }
    foreach name {supply_step fast_v core_ua fast_sweep_v chop_ok_min_v chop_fast_max_v} {
        if {![dict exists $figures $name]} {
            error "$path has no $name"
        }
    }
    if {[dict size $temps] == 0} {
        error "$path has no temperature points"
    }
    return [dict create codes $codes temps $temps figures $figures]
}

# Named figures printed as "name = value"
proc model_fit::read_figures {path names} {
    set text [read_text $path]
    set result {}
    foreach name $names {
        if {![regexp -line "^\\s*$name = (\\S*)\\s*\$" $text -> value]} {
            error "$path has no $name"
        }
        dict set result $name [number $value $name]
    }
    return $result
}

# Value at the reference temperature, slope and curvature of the parabola
# through three points, one of them at the reference
proc model_fit::parabola {points reference} {
    if {[llength $points] != 3} {
        error "a parabola needs three points, not [llength $points]"
    }
    set known {}
    foreach point $points {
        lassign $point celsius value
        lappend known [expr {double($celsius) - $reference}] [expr {double($value)}]
    }
    lassign $known x0 y0 x1 y1 x2 y2
    if {$x0 == $x1 || $x1 == $x2 || $x0 == $x2} {
        error "the three temperatures must differ"
    }

    # Lagrange form, expanded about the reference
    set d0 [expr {$y0 / (($x0 - $x1) * ($x0 - $x2))}]
    set d1 [expr {$y1 / (($x1 - $x0) * ($x1 - $x2))}]
    set d2 [expr {$y2 / (($x2 - $x0) * ($x2 - $x1))}]
    set curvature [expr {$d0 + $d1 + $d2}]
    set slope [expr {-($d0 * ($x1 + $x2) + $d1 * ($x0 + $x2) + $d2 * ($x0 + $x1))}]
    set value [expr {$d0 * $x1 * $x2 + $d1 * $x0 * $x2 + $d2 * $x0 * $x1}]
    return [list $value $slope $curvature]
}

# Tone at one frequency in a sampled record {time value ...}: least squares of
# mean, line, cosine and sine. Returns the amplitude and the phase of
# A cos(2 pi f (t - t0) + phase).
proc model_fit::tone {samples frequency start} {
    if {[llength $samples] < 16 || [llength $samples] % 2} {
        error "a tone fit needs at least 8 samples"
    }
    set count [expr {[llength $samples] / 2}]
    set first [lindex $samples 0]
    set last [lindex $samples end-1]
    if {!($last > $first)} {
        error "the record's time does not rise"
    }
    set middle [expr {($first + $last) / 2.0}]
    set omega [expr {2.0 * acos(-1) * $frequency}]

    # normal equations of the four columns
    set columns 4
    for {set i 0} {$i < $columns} {incr i} {
        set right($i) 0.0
        for {set j 0} {$j < $columns} {incr j} {
            set matrix($i,$j) 0.0
        }
    }
    set previous -Inf
    foreach {time value} $samples {
        set time [number $time "a sample time"]
        set value [number $value "a sample value"]
        if {$time <= $previous} {
            error "sample times must rise"
        }
        set previous $time
        set row [list 1.0 [expr {$time - $middle}] [expr {cos($omega * ($time - $start))}] [expr {sin($omega * ($time - $start))}]]
        for {set i 0} {$i < $columns} {incr i} {
            set right($i) [expr {$right($i) + [lindex $row $i] * $value}]
            for {set j 0} {$j < $columns} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set k 0} {$k < $columns} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $columns} {incr i} {
            if {abs($matrix($i,$k)) > abs($matrix($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($matrix($pivot,$k)) < 1e-30} {
            error "the record does not resolve a tone at $frequency Hz"
        }
        if {$pivot != $k} {
            for {set j 0} {$j < $columns} {incr j} {
                set swap $matrix($k,$j)
                set matrix($k,$j) $matrix($pivot,$j)
                set matrix($pivot,$j) $swap
            }
            set swap $right($k)
            set right($k) $right($pivot)
            set right($pivot) $swap
        }
        for {set i 0} {$i < $columns} {incr i} {
            if {$i == $k} continue
            set factor [expr {$matrix($i,$k) / $matrix($k,$k)}]
            for {set j $k} {$j < $columns} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $factor * $matrix($k,$j)}]
            }
            set right($i) [expr {$right($i) - $factor * $right($k)}]
        }
    }
    set in_phase [expr {$right(2) / $matrix(2,2)}]
    set quadrature [expr {$right(3) / $matrix(3,3)}]

    # a cos(x) + b sin(x) = A cos(x + phase) with A cos(phase) = a, A sin(phase) = -b
    set amplitude [expr {hypot($in_phase, $quadrature)}]
    set phase [expr {atan2(-$quadrature, $in_phase)}]
    return [list $amplitude $phase]
}

# Samples from an ngspice wrdata file: time and one value a line
proc model_fit::read_wrdata {path from to} {
    set samples {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2} {
            error "$path has a line that is not a time and a value: '$line'"
        }
        lassign $line time value
        set time [number $time "a time in $path"]
        set value [number $value "a value in $path"]
        if {$time >= $from && $time <= $to} {
            lappend samples $time $value
        }
    }
    if {[llength $samples] == 0} {
        error "$path has no samples from $from to $to s"
    }
    return $samples
}

# Box temperature coefficient in ppm/C of {celsius value ...}
proc model_fit::box_tc {points} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "a box needs at least two temperature points"
    }
    set values {}
    set temps {}
    foreach {celsius value} $points {
        lappend temps [number $celsius "a temperature"]
        lappend values [number $value "a value"]
    }
    set span [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    if {$span <= 0 || $mean <= 0} {
        error "a box needs a temperature span and a positive output"
    }
    return [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / ($mean * $span) * 1e6}]
}

# Largest |model - transistors| over the model's temperatures; every one of
# them must have a transistor point
proc model_fit::max_error {model transistors} {
    if {[dict size $model] == 0} {
        error "the model gave no points"
    }
    set worst -1.0
    dict for {celsius value} $model {
        set key [format %g $celsius]
        if {![dict exists $transistors $key]} {
            error "no transistor point at $key C"
        }
        set difference [expr {abs($value - [dict get $transistors $key])}]
        if {$difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}
