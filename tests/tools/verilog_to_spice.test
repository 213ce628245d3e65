# tcltest suite for tools/verilog_to_spice.tcl (run: tclsh tests/tools/verilog_to_spice.test)

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set tool [file join $root tools verilog_to_spice.tcl]
set cases [file join $root tests cases]
# The kit's cell netlist is an input of every case, so a run without it must fail, not skip.
if {![info exists env(PDK_ROOT)]} {
    puts stderr "verilog_to_spice.test: PDK_ROOT is not set"
    exit 1
}
set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {![file readable $library]} {
    puts stderr "verilog_to_spice.test: cannot read $library"
    exit 1
}

set scratch [file join /tmp verilog_to_spice_test_[pid]]
set errorDir ${scratch}_stderr
file mkdir $scratch $errorDir
configure -tmpdir $scratch

# exit code, standard output and standard error of one converter run
proc convert {netlist top} {
    global tool library errorDir
    set errors [file join $errorDir convert.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $tool $netlist $library $top 2> $errors} output details]} {
        set status [dict get $details -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code -1
        }
        set output ""
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [list $code $output $message]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# one module around a body of statements
proc netlist {name body} {
    return [makeFile "module ${name}(a, b, y);\n  input a;\n  input b;\n  output y;\n$body\nendmodule" $name.v]
}

test known-answer {two kit cells land on their SPICE port order} -body {
    lassign [convert [file join $cases verilog_to_spice_two_cells.v] two_cells] code output
    list $code [expr {"$output\n" eq [read_file [file join $cases verilog_to_spice_two_cells.spice]]}]
} -result {0 1}

test supply-pins {VDD and VSS of every cell go to vdd and vss} -body {
    set file [netlist supplies "  sg13g2_inv_1 inverter (.A(a), .Y(y));"]
    lassign [convert $file supplies] code output
    list $code [lindex [split $output \n] 2]
} -result {0 {Xinverter y a vdd vss sg13g2_inv_1}}

test open-pin {an empty connection becomes its own open net} -body {
    set file [netlist open_pin "  sg13g2_dfrbp_1 flop (.CLK(a), .D(b), .RESET_B(b), .Q(y), .Q_N());"]
    lassign [convert $file open_pin] code output
    list $code [lindex [split $output \n] 2]
} -result {0 {Xflop y flop_Q_N_open a b b vdd vss sg13g2_dfrbp_1}}

test input-wire {a declaration written as input wire is accepted} -body {
    set file [makeFile "module ports(a, y);\n  input wire a;\n  output wire y;\n  sg13g2_inv_1 inverter (.A(a), .Y(y));\nendmodule" ports.v]
    lassign [convert $file ports] code output
    list $code [lindex [split $output \n] 1]
} -result {0 {.subckt ports a y vdd vss}}

test ansi-header {a port list with directions in the header stops the run} -body {
    set file [makeFile "module ansi(input a, output y);\n  sg13g2_inv_1 inverter (.A(a), .Y(y));\nendmodule" ansi.v]
    lassign [convert $file ansi] code output message
    list $code [string match "*expected ')'*" $message]
} -result {1 1}

test garbled {a garbled instance stops the run} -body {
    lassign [convert [file join $cases verilog_to_spice_garbled.v] garbled] code output message
    list $code [string match "*expected ')'*" $message]
} -result {1 1}

test unknown-cell {a cell missing from the kit stops the run} -body {
    lassign [convert [file join $cases verilog_to_spice_unknown_cell.v] unknown_cell] code output message
    list $code [string match "*unknown cell sg13g2_inv_3*" $message]
} -result {1 1}

test assign {an assign statement stops the run} -body {
    set file [netlist with_assign "  assign y = a;"]
    lassign [convert $file with_assign] code output message
    list $code [string match "*assign statement*" $message]
} -result {1 1}

test missing-port {a cell pin left out stops the run} -body {
    set file [netlist missing_port "  sg13g2_nand2_1 gate (.A(a), .Y(y));"]
    lassign [convert $file missing_port] code output message
    list $code [string match "*pin B of sg13g2_nand2_1 is not connected*" $message]
} -result {1 1}

test unknown-pin {a pin the cell does not have stops the run} -body {
    set file [netlist unknown_pin "  sg13g2_inv_1 inverter (.A(a), .Z(y));"]
    lassign [convert $file unknown_pin] code output message
    list $code [string match "*has no pin Z*" $message]
} -result {1 1}

test constant {a constant on a pin stops the run} -body {
    set file [netlist constant "  sg13g2_nand2_1 gate (.A(a), .B(1'b1), .Y(y));"]
    lassign [convert $file constant] code output message
    list $code [string match "*not a plain net*" $message]
} -result {1 1}

test bus {a bus declaration stops the run} -body {
    set file [netlist bus "  wire \[1:0\] pair;\n  sg13g2_inv_1 inverter (.A(a), .Y(y));"]
    lassign [convert $file bus] code output message
    list $code [string match "*bus declaration*" $message]
} -result {1 1}

test undeclared-net {a net that is never declared stops the run} -body {
    set file [netlist undeclared "  sg13g2_inv_1 inverter (.A(c), .Y(y));"]
    lassign [convert $file undeclared] code output message
    list $code [string match "*undeclared net c*" $message]
} -result {1 1}

test name-clash {nets that differ only in case stop the run} -body {
    set file [netlist clash "  wire n;\n  wire N;\n  sg13g2_inv_1 first (.A(a), .Y(n));\n  sg13g2_inv_1 second (.A(n), .Y(N));"]
    lassign [convert $file clash] code output message
    list $code [string match "*both map to*" $message]
} -result {1 1}

test wrong-top {a module other than the top stops the run} -body {
    set file [netlist other "  sg13g2_inv_1 inverter (.A(a), .Y(y));"]
    lassign [convert $file grove_seq] code output message
    list $code [string match "*not grove_seq*" $message]
} -result {1 1}

test usage {a wrong argument count exits with 2} -body {
    set errors [file join $errorDir usage.txt]
    catch {exec [info nameofexecutable] $tool only_one 2> $errors} output details
    lindex [dict get $details -errorcode] 2
} -result 2

cleanupTests
file delete -force $scratch $errorDir
