# ---------------------------------------------------------------------------
# all.tcl  runs every tcltest file and fails on any failure
# ---------------------------------------------------------------------------
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set failed 0
set passed 0

foreach path [lsort [glob -directory $here *.test]] {
    set output [exec tclsh $path 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "all.tcl: no tcltest summary from [file tail $path]"
        exit 1
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        puts "all.tcl: [file tail $path] skipped $skip cases"
        incr failed $skip
    }
}

puts "tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
