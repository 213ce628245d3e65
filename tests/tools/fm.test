# Tests of tools/fm.tcl on the small density plots in tests/cases
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root tools fm.tcl]
set cases [file join $root tests cases]

proc run {raw args} {
    global script cases
    set status [catch {exec tclsh $script {*}[lrange $args 0 end-1] [file join $cases $raw] [lindex $args end]} output]
    return [list $status $output]
}

# a figure rounded to the given decimals, or none where it was not printed
proc figure {output name decimals} {
    if {![regexp "(?n)^$name = (\\S+)$" $output -> value]} {
        return none
    }
    return [format %.${decimals}f $value]
}

proc figures {output} {
    list [figure $output density_uvrms 3] [figure $output fm_hz 2] [figure $output snr_db 3] \
        [figure $output phase_noise_100hz_dbc 3] [figure $output phase_noise_1khz_dbc 3] \
        [figure $output phase_noise_10khz_dbc 3]
}

# Flat 40 uVrms over the band through 20 MHz/V: 800 Hz of residual FM and
# 21.938 dB against 10 kHz, and L(f) = (Vn K0p / (sqrt(2) f))^2 falls 20 dB a
# decade from -24.944 dBc/Hz at 100 Hz. The chopped device's 1/f flicker
# would add 26 uVrms if it were left in, and its thermal part stays.
test flat-known-answer {flat density, chopped flicker removed} -body {
    lassign [run fm_flat.raw xgrove.xea.xm1] status output
    list $status {*}[figures $output]
} -result {0 40.000 800.00 21.938 -24.944 -44.944 -64.944}

test flat-defaults {-k0p 20 and -deviation 10 are the defaults} -body {
    lassign [run fm_flat.raw -k0p 20 -deviation 10 xgrove.xea.xm1] status output
    list $status {*}[figures $output]
} -result {0 40.000 800.00 21.938 -24.944 -44.944 -64.944}

test flat-gain {twice the gain gives twice the FM and 6 dB more phase noise} -body {
    lassign [run fm_flat.raw -k0p 40 xgrove.xea.xm1] status output
    list $status {*}[figures $output]
} -result {0 40.000 1600.00 15.918 -18.924 -38.924 -58.924}

test flat-deviation {half the deviation costs 6 dB of SNR and nothing else} -body {
    lassign [run fm_flat.raw -deviation 5 xgrove.xea.xm1] status output
    list $status {*}[figures $output]
} -result {0 40.000 800.00 15.918 -24.944 -44.944 -64.944}

# 1/f flicker of 50 uVrms on xea.xm1 (in two entries) and 30 uVrms on
# xcore.xmb, on a grid from 3 Hz to 30 kHz. A power law between points is
# exact here, where a trapezoid would give 44 uVrms for the 30.
test two-known-answer {the chopped device's flicker goes, the other stays} -body {
    lassign [run fm_two.raw xgrove.xea.xm1] status output
    list $status {*}[figures $output]
} -result {0 30.000 600.00 24.437 -15.841 -45.841 -75.841}

test two-swapped {the other device chopped gives the other answer} -body {
    lassign [run fm_two_swapped.raw xgrove.xea.xm1] status output
    list $status {*}[figures $output]
} -result {0 50.000 1000.00 20.000 -11.404 -41.404 -71.404}

test two-other-chopped {chopping xcore.xmb in the first plot matches the swapped one} -body {
    lassign [run fm_two.raw xgrove.xcore.xmb] status output
    list $status {*}[figures $output]
} -result {0 50.000 1000.00 20.000 -11.404 -41.404 -71.404}

# flat but zero at 3 kHz: the stretches on each side of the zero are taken as
# straight, 5490 Hz of the flat density in all, which gives 30 uVrms
test zero-density {a zero in the density} -body {
    lassign [run fm_zero.raw xgrove.xea.xm1] status output
    list $status {*}[figures $output]
} -result {0 30.000 600.00 24.437 -24.843 -44.843 -64.843}

# failures
test from-20hz {a density that starts above 10 Hz fails} -body {
    lindex [run fm_from_20hz.raw xgrove.xea.xm1] 0
} -result 1

test to-5khz {a density that stops below 10 kHz fails} -body {
    lindex [run fm_to_5khz.raw xgrove.xea.xm1] 0
} -result 1

test missing-file {a missing file fails} -body {
    lindex [run no_such_file.raw xgrove.xea.xm1] 0
} -result 1

test cut-off {a cut-off value table fails} -body {
    lindex [run fm_cut.raw xgrove.xea.xm1] 0
} -result 1

test nan {a nan in the values fails} -body {
    lindex [run fm_nan.raw xgrove.xea.xm1] 0
} -result 1

test garbled {a garbled number fails} -body {
    lindex [run fm_garbled.raw xgrove.xea.xm1] 0
} -result 1

test unsorted {frequencies out of order fail} -body {
    lindex [run fm_unsorted.raw xgrove.xea.xm1] 0
} -result 1

test total {a total that the sources do not add up to fails} -body {
    lindex [run fm_total.raw xgrove.xea.xm1] 0
} -result 1

test integrated {the integrated plot in place of the densities fails} -body {
    lindex [run fm_integrated.raw xgrove.xea.xm1] 0
} -result 1

test nothing-chopped-named {a chopped device that is not in the plot fails} -body {
    lindex [run fm_flat.raw xgrove.xea.xm9] 0
} -result 1

test bad-gain {a gain that is no positive number fails} -body {
    list [lindex [run fm_flat.raw -k0p 0 xgrove.xea.xm1] 0] [lindex [run fm_flat.raw -k0p 20MHz xgrove.xea.xm1] 0]
} -result {1 1}

test no-device {a plot with no chopped device named fails} -body {
    set status [catch {exec tclsh $script [file join $cases fm_flat.raw]}]
} -result 1

cleanupTests
