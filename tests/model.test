# ---------------------------------------------------------------------------
# model.test  tcltest cases for the front-end model in Icarus
# ---------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl frontend.tcl]

set work [makeDirectory model_test]
set image [file join $work conversion.vvp]
exec iverilog -g2012 -Wall -Wno-timescale -o $image \
    [file join $root model conversion_tb.sv] [file join $root model frontend.sv] \
    [file join $root rtl sequencer.sv]

# typical parameters with some lines replaced
set typical [split [string trim [exec cat [file join $here cases frontend_tt.txt]]] \n]

proc parameters {name changes} {
    global typical work
    set lines {}
    foreach line $typical {
        set key [lindex $line 0]
        if {[dict exists $changes $key]} {
            set value [dict get $changes $key]
            if {$value ne ""} {
                lappend lines "$key $value"
            }
        } else {
            lappend lines $line
        }
    }
    set path [file join $work $name.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc reduced {path} {
    exec vvp -n $::image +frontend=$path +fast=1 2>@1
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

# A factor of 2 in any term of M3 or a swapped sign is far outside 20 ppm FS.
test reduced-plus {reduced conversion at +2 % gives M3 = 0.64} -body {
    set result [frontend::conversion [frontend::rises [reduced [parameters plus {}]]] 0.02]
    expr {abs([dict get $result error_ppm]) < 20}
} -result 1

test reduced-minus {reduced conversion at -2 % gives M3 = -0.64} -body {
    set result [frontend::conversion [frontend::rises [reduced [parameters minus {imbalance -0.02}]]] -0.02]
    expr {abs([dict get $result error_ppm]) < 20}
} -result 1

# Iint and every capacitor twice as large leave the phase times and M3.
# Only the bridge lines and taps see twice the charge, which moved M3 by
# 2.3 ppm FS when written, so 5 ppm FS is allowed.
test scaled-cancels {Iint, Cint, C_X and each Ci doubled cancel in M3} -body {
    set base [frontend::conversion [frontend::rises [reduced [parameters base {}]]] 0.02]
    set changes {}
    foreach line $typical {
        lassign $line key value
        if {$key in {iint cint cx ci1 ci2 ci3 ci4}} {
            dict set changes $key [expr {2 * $value}]
        }
    }
    set scaled [frontend::conversion [frontend::rises [reduced [parameters scaled $changes]]] 0.02]
    list [expr {abs([dict get $scaled error_ppm] - [dict get $base error_ppm]) < 5}] \
        [expr {abs([dict get $scaled frame_s] / [dict get $base frame_s] - 1) < 0.01}]
} -result {1 1}

# The park holds Vint at VCM, below VTH, so the start needs recovery dumps
# and a priming interval. OUT's first edge is the frame's first, after the
# wait of 16 us at least.
test start-first-frame {the first frame after the start decodes, after the wait} -body {
    set output [reduced [parameters start {}]]
    regexp -line {^released (\S+)$} $output -> released
    regexp -line {^start_dumps (\d+)$} $output -> dumps
    set rises [frontend::rises $output]
    list [dict get [outdecode::decode $rises] first] [expr {$released >= 17e-6}] \
        [expr {[lindex $rises 0] - $released > 0}] [expr {$dumps >= 2}]
} -result {0 1 1 1}

# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------

test missing-parameter {a missing parameter is fatal} -body {
    reduced [parameters missing {hyst ""}]
} -returnCodes error -match glob -result {*1 of 26 parameters missing*}

test garbled-parameter {a value that is not a number is fatal} -body {
    reduced [parameters garbled {cx 2x3e-11}]
} -returnCodes error -match glob -result {*unreadable line*}

test unknown-parameter {an unknown name is fatal} -body {
    reduced [parameters unknown {cbus "0.2e-12\ncbus_b 0.2e-12"}]
} -returnCodes error -match glob -result {*unknown parameter cbus_b*}

test no-file {a missing parameter file is fatal} -body {
    reduced [file join $work none.txt]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
