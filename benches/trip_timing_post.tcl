# ---------------------------------------------------------------------------
# trip_timing_post.tcl  trip delays of benches/trip_timing.sp
# ---------------------------------------------------------------------------
# Pairs each fall of VINT through VTH with the next rise of CMP_I through
# VDDD/2 and prints the median delay, the spread (largest less smallest) and
# the number of trips more than 5 ns before the median, which are trips
# taken on the comparator's other branch within its hysteresis band.
set root [file dirname [file dirname [file normalize [info script]]]]
set bench trip_timing_post
source [file join $root tcl benchenv.tcl]
source [file join $root tcl outdecode.tcl]

set folder [require_env SIGNOFF_DIR]
set vddd   [require_env SIGNOFF_VDDD]
set table [outdecode::read_table [file join $folder trip.dat]]
set time  [outdecode::column $table time]
set vth   [lindex [outdecode::column $table v(vth)] 0]
set falls [outdecode::crossings $time [outdecode::column $table v(vint)] $vth fall]
set rises [outdecode::crossings $time [outdecode::column $table v(cmp_i)] [expr {$vddd / 2}] rise]
if {[llength $falls] != 12} {
    fail "[llength $falls] falls of VINT through VTH, expected 12"
}

# each fall's trip is the first rise of CMP_I within 1 us before or after
# the fall
set delays {}
foreach fall $falls {
    set trip {}
    foreach rise $rises {
        if {abs($rise - $fall) < 1e-6} {
            set trip $rise
            break
        }
    }
    if {$trip eq ""} {
        fail "no trip within 1 us of the fall at [format %.4g $fall] s"
    }
    lappend delays [expr {($trip - $fall) * 1e9}]
}
set sorted [lsort -real $delays]
set median [expr {([lindex $sorted 5] + [lindex $sorted 6]) / 2.0}]
set early  [llength [lmap d $delays {expr {$d < $median - 5 ? $d : [continue]}}]]
puts "# trip delays in ns: [join [lmap d $delays {format %.2f $d}] {, }]"
puts [format "trip_delay_ns = %.3f" $median]
puts [format "trip_spread_ns = %.3f" [expr {[lindex $sorted end] - [lindex $sorted 0]}]]
puts "trip_early = $early"
