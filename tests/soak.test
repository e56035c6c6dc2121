# ---------------------------------------------------------------------------
# soak.test  tcltest cases for the soak table
# ---------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl soak.tcl]
set cases [file join $here cases soak]

test point-1 {a point gives its settings, both figures, CPU and iterations} -body {
    set p [soak::point $cases low]
    list [dict get $p rlead] [dict get $p clock_shift] [dict get $p m3_error_ppm] \
        [dict get $p m3_ramp_error_ppm] [dict get $p cpu] [dict get $p iterations]
} -result {30 0.1 4.5 2.0 251.0 150000}

test point-2 {a run that stopped fails} -body {
    soak::point $cases stopped
} -returnCodes error -match glob -result {stopped: the run stopped at 755.0 us}

test point-3 {a frame error fails} -body {
    soak::point $cases frame
} -returnCodes error -result {frame: 2 frame errors}

test point-4 {a garbled figure is no figure} -body {
    soak::point $cases garbled
} -returnCodes error -result {garbled: no m3_error_ppm in the run's output}

test point-5 {a deck without a setting fails} -body {
    soak::point $cases unset
} -returnCodes error -result {unset: run.sp sets no rlead}

test point-6 {a missing point fails} -body {
    soak::point $cases absent
} -returnCodes error -result {absent: 0 runs, expected one}

test worst-1 {the larger OUT figure wins, in both orders} -body {
    set low  [soak::point $cases low]
    set high [soak::point $cases high]
    list [dict get [soak::worst [list $low $high]] name] [dict get [soak::worst [list $high $low]] name]
} -result {high high}

test main-1 {the table fails when one point did not run through} -body {
    exec tclsh [file join [file dirname $here] tcl soak.tcl] $cases low stopped
} -returnCodes error -match glob -result {*soak: 1 of 2 points did not run through and decode*}

cleanupTests
