# ---------------------------------------------------------------------------
# cputable.test  tcltest cases for the CPU table
# ---------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl cputable.tcl]
set cases [file join $here cases cputable]

test times-1 {the children's line of times is summed, user and system} -body {
    cputable::times_cpu "0m0.010s 0m0.002s\n6m30.500s 0m2.250s\n"
} -result 392.75

test times-2 {a times file that is not two lines gives no figure} -body {
    cputable::times_cpu "6m30.500s 0m2.250s\n"
} -result {}

test times-3 {a field that is not minutes and seconds gives no figure} -body {
    cputable::times_cpu "0m0.010s 0m0.002s\n390.5 2.25\n"
} -result {}

test run-1 {a run with cpu.txt takes its CPU from it, not from rusage} -body {
    set r [cputable::run [file join $cases spec conversion tt]]
    list [dict get $r cpu] [dict get $r wall] [dict get $r accepted] \
        [dict get $r rejected] [dict get $r iterations] [dict get $r stopped]
} -result {392.75 0 61021 9980 250100 -}

test run-2 {a run that stopped gives its stop time and the CPU of cpu.txt} -body {
    set r [cputable::run [file join $cases spec conversion ss_cold]]
    list [dict get $r cpu] [dict get $r iterations] [dict get $r stopped]
} -result {63.0 - {52.1 us}}

test run-3 {without cpu.txt the elapsed time of rusage is taken and marked wall} -body {
    set r [cputable::run [file join $cases spec integrator tt]]
    list [dict get $r cpu] [dict get $r wall]
} -result {12.500 1}

test main-1 {the table sums each bench and the wall share} -body {
    set output [exec tclsh [file join [file dirname $here] tcl cputable.tcl] $cases]
    list [regexp -line {^conversion\s+455\.8$} $output] \
        [regexp -line {^integrator\s+12\.5$} $output] \
        [regexp -line {^total\s+468\.2$} $output] \
        [regexp -line {^of it wall \(w\)\s+12\.5$} $output] \
        [regexp -line {^integrator\s+tt\s+12\.5w\s} $output]
} -result {1 1 1 1 1}

test main-2 {a folder without spec fails} -body {
    catch {exec tclsh [file join [file dirname $here] tcl cputable.tcl] $here} message
} -result 1

cleanupTests
