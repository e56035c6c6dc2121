# ---------------------------------------------------------------------------
# gatenet.test  tcltest cases for the gate netlist converter
# ---------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl gatenet.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_cells [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# port lists in the kit's order, outputs first and supplies last
set library {
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
}
set cells [gatenet::library $library]

proc convert {text} {
    gatenet::subckt [gatenet::parse $text] $::cells
}

# netlist of one module around BODY
proc small {body} {
    return "module m(a, y);\n  input a;\n  output y;\n  wire n;\n$body\nendmodule\n"
}

# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

test library-ports {continuation lines join the port list} -body {
    dict get $cells sg13g2_dfrbpq_1
} -result {Q CLK D RESET_B VDD VSS}

test library-empty {a file without subcircuits fails} -body {
    gatenet::library "* nothing here\n"
} -returnCodes error -result {no .subckt in the cell library}

# ---------------------------------------------------------------------------
# Conversion
# ---------------------------------------------------------------------------

test small-netlist {the case netlist gives its expected subcircuit} -body {
    set design [gatenet::read [file join $here cases gatenet_small.v]]
    string equal [gatenet::subckt $design $cells] \
        [textfile::read [file join $here cases gatenet_small.spice]]
} -result 1

test pin-order {pins follow the library, whatever the Verilog order} -body {
    list [convert [small "  sg13g2_inv_1 u (.A(a), .Y(y));"]] \
        [convert [small "  sg13g2_inv_1 u (.Y(y), .A(a));"]]
} -result [lrepeat 2 ".subckt m a y VDD VSS\nxu y a VDD VSS sg13g2_inv_1\n.ends m\n"]

test bus-names {bus bits become legal names, most significant first} -body {
    set text "module b(d, q);\n  input \[1:0\] d;\n  output \[0:1\] q;\n"
    append text "  sg13g2_inv_1 u0 (.A(d\[0\]), .Y(q\[0\]));\n"
    append text "  sg13g2_inv_1 u1 (.A(d\[1\]), .Y(q\[1\]));\nendmodule\n"
    lindex [split [convert $text] \n] 0
} -result {.subckt b d_1 d_0 q_0 q_1 VDD VSS}

test constants {constants tie pins to the supplies} -body {
    lindex [split [convert [small "  sg13g2_nand2_1 u (.A(1'b1), .B(1'b0), .Y(y));"]] \n] 1
} -result {xu y VDD VSS VDD VSS sg13g2_nand2_1}

test assign-alias {an assigned wire takes the port name} -body {
    lindex [split [convert [small "  sg13g2_inv_1 u (.A(a), .Y(n));\n  assign y = n;"]] \n] 1
} -result {xu y a VDD VSS sg13g2_inv_1}

test comments {both comment forms are skipped} -body {
    lindex [split [convert [small "  // note\n  sg13g2_inv_1 /* here */ u (.A(a), .Y(y));"]] \n] 1
} -result {xu y a VDD VSS sg13g2_inv_1}

test kit-library {the kit's own library orders the flop pins} -body {
    set kit [gatenet::library [textfile::read $kit_cells]]
    set text [small "  wire c;\n  sg13g2_dfrbpq_1 f (.RESET_B(a), .D(n), .CLK(c), .Q(y));"]
    lindex [split [gatenet::subckt [gatenet::parse $text] $kit] \n] 1
} -result {xf y c n a VDD VSS sg13g2_dfrbpq_1}

# ---------------------------------------------------------------------------
# Faults
# ---------------------------------------------------------------------------

test unknown-cell {a cell that the library lacks fails} -body {
    convert [small "  nokit_inv_1 u (.A(a), .Y(y));"]
} -returnCodes error -result {instance u: cell nokit_inv_1 is not in the library}

test missing-pin {a library pin without a connection fails} -body {
    convert [small "  sg13g2_nand2_1 u (.A(a), .Y(y));"]
} -returnCodes error -result {instance u: pin B of sg13g2_nand2_1 is not connected}

test extra-pin {a pin that the cell does not have fails} -body {
    convert [small "  sg13g2_inv_1 u (.A(a), .B(n), .Y(y));"]
} -returnCodes error -result {instance u: sg13g2_inv_1 has no pin B}

test empty-pin {an empty connection fails} -body {
    convert [small "  sg13g2_inv_1 u (.A(a), .Y());"]
} -returnCodes error -result {instance u: pin Y is not connected}

test positional {connections by position fail} -body {
    convert [small "  sg13g2_inv_1 u (y, a);"]
} -returnCodes error -result {instance u: only named connections are read}

test undeclared {a net without a declaration fails} -body {
    convert [small "  sg13g2_inv_1 u (.A(b), .Y(y));"]
} -returnCodes error -result {net b is not declared}

test missing-comma {a garbled connection list fails} -body {
    convert [small "  sg13g2_inv_1 u (.A(a) .Y(y));"]
} -returnCodes error -result {instance u: expected ',' or ')', found '.'}

test stray-text {text that is no Verilog token fails with its line} -body {
    convert [small "  sg13g2_inv_1 u (.A(a), .Y(y)); #"]
} -returnCodes error -result {unexpected text near line 5: '#'}

test truncated {a netlist cut short fails} -body {
    convert "module m(a, y);\n  input a;\n  output y;\n  sg13g2_inv_1 u (.A(a),"
} -returnCodes error -result {unexpected end of netlist}

test folded-names {names that differ only in case fail} -body {
    convert [small "  wire N;\n  sg13g2_inv_1 u (.A(a), .Y(n));\n  sg13g2_inv_1 v (.A(n), .Y(N));"]
} -returnCodes error -result {nets n and N both become N}

test joined-ports {two ports joined by an assign fail} -body {
    convert [small "  assign y = a;"]
} -returnCodes error -result {a and y are joined by assigns}

test unreadable {a file that cannot be read fails} -body {
    gatenet::read [file join $here cases nosuch.v]
} -returnCodes error -match glob -result {cannot read */nosuch.v}

test command-line {the command line exits non-zero on an error} -body {
    set output [file join [temporaryDirectory] gatenet_out.spice]
    list [catch {exec tclsh [file join $root tcl gatenet.tcl] \
        [file join $here cases nosuch.v] $kit_cells $output 2>@1} message] \
        [string match {gatenet: cannot read*} $message] [file exists $output]
} -result {1 1 0}

cleanupTests
