# ---------------------------------------------------------------------------
# trip_timing.test  tcltest cases for the trip-timing post script
# ---------------------------------------------------------------------------
# The input tests/cases/trip_timing.dat is written here by
# tests/cases/trip_timing_gen.tcl.
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set post [file join [file dirname $here] benches trip_timing_post.tcl]
set cases [file join $here cases]

# Runs the post script on a copy of TABLE in a fresh folder, returns its output
proc post_on {table} {
    set folder [makeDirectory trip_run]
    file copy -force $table [file join $folder trip.dat]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDDD) 1.2
    set status [catch {exec tclsh $::post 2>@1} output]
    array unset ::env SIGNOFF_*
    removeDirectory trip_run
    return [list $status $output]
}

test post-1 {median, spread and early trips of twelve falls, two of them early} -body {
    lassign [post_on [file join $cases trip_timing.dat]] status output
    list $status [regexp -line {^trip_delay_ns = 20\.000$} $output] \
        [regexp -line {^trip_spread_ns = 50\.000$} $output] \
        [regexp -line {^trip_early = 2$} $output]
} -result {0 1 1 1}

test post-2 {every delay is listed in a comment line, in order} -body {
    lassign [post_on [file join $cases trip_timing.dat]] status output
    regexp -line {^# trip delays in ns: (.*)$} $output -> delays
    set delays
} -result {20.00, 20.00, 20.00, -20.00, 20.00, 20.00, 20.00, 20.00, -30.00, 20.00, 20.00, 20.00}

test post-3 {a table with fewer than twelve falls fails} -body {
    set lines [split [string trim [tcltest::viewFile [file join $cases trip_timing.dat]]] \n]
    set short [makeFile [join [lrange $lines 0 1000] \n] short.dat]
    lassign [post_on $short] status output
    removeFile short.dat
    list $status [string match "*falls of VINT through VTH, expected 12*" $output]
} -result {1 1}

test post-4 {a fall with no trip within 1 us fails} -body {
    set lines [split [string trim [tcltest::viewFile [file join $cases trip_timing.dat]]] \n]
    set flat [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lassign $line t v vth c
        if {$t > 6e-6 && $t < 8e-6} {
            set c 0.000000
        }
        lappend flat " $t $v $vth $c"
    }
    set file [makeFile [join $flat \n] flat.dat]
    lassign [post_on $file] status output
    removeFile flat.dat
    list $status [string match "*no trip within 1 us*" $output]
} -result {1 1}

test post-5 {without SIGNOFF_DIR the script fails} -body {
    array unset ::env SIGNOFF_*
    catch {exec tclsh $post 2>@1}
} -result 1

cleanupTests
